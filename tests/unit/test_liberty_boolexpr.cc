// SPDX-License-Identifier: Apache-2.0
#include "liberty/BoolExpr.hh"
#include "util/Message.hh"

#include <gtest/gtest.h>

using namespace yaps::liberty;

TEST(BoolExpr, IsolationFunction) {
  BoolExpr e = BoolExpr::parse("(A&!SLEEP)");
  EXPECT_EQ(e.variables(), (std::set<std::string>{"A", "SLEEP"}));
  EXPECT_TRUE(e.evaluate({{"A", true}, {"SLEEP", false}}));
  EXPECT_FALSE(e.evaluate({{"A", true}, {"SLEEP", true}}));
  EXPECT_FALSE(e.evaluate({{"A", false}, {"SLEEP", false}}));
  EXPECT_EQ(e.toLiberty(), "A&!SLEEP");
}

TEST(BoolExpr, OrOfParenthesised) {
  BoolExpr e = BoolExpr::parse("(A) | (!SLEEP_B)");
  EXPECT_EQ(e.toLiberty(), "A|!SLEEP_B");
  EXPECT_TRUE(e.evaluate({{"A", false}, {"SLEEP_B", false}}));
  EXPECT_FALSE(e.evaluate({{"A", false}, {"SLEEP_B", true}}));
  EXPECT_TRUE(e.evaluate({{"A", true}, {"SLEEP_B", true}}));
}

TEST(BoolExpr, SingleIdentifierAndWhen) {
  BoolExpr iq = BoolExpr::parse("IQ");
  EXPECT_EQ(iq.toLiberty(), "IQ");
  EXPECT_TRUE(iq.evaluate({{"IQ", true}}));
  BoolExpr when = BoolExpr::parse("!D&SLEEP_B&Q");
  EXPECT_EQ(when.variables(), (std::set<std::string>{"D", "Q", "SLEEP_B"}));
  EXPECT_TRUE(when.evaluate({{"D", false}, {"SLEEP_B", true}, {"Q", true}}));
  EXPECT_FALSE(when.evaluate({{"D", true}, {"SLEEP_B", true}, {"Q", true}}));
  EXPECT_EQ(when.toLiberty(), "!D&SLEEP_B&Q");
}

TEST(BoolExpr, OperatorsAndPrecedence) {
  // '+' and '*' are '|' and '&'; postfix '\'' is '!'.
  EXPECT_EQ(BoolExpr::parse("A*B + C'").toLiberty(), "A&B|!C");
  EXPECT_EQ(BoolExpr::parse("(!KAPWR+VGND)").toLiberty(), "!KAPWR|VGND");
  EXPECT_EQ(BoolExpr::parse("A&(B|C)").toLiberty(), "A&(B|C)");
  EXPECT_EQ(BoolExpr::parse("!(A&B)").toLiberty(), "!(A&B)");
  EXPECT_EQ(BoolExpr::parse("(A&B)'").toLiberty(), "!(A&B)");
  EXPECT_EQ(BoolExpr::parse("A|(B|C)").toLiberty(), "A|(B|C)");
  EXPECT_EQ(BoolExpr::parse("(A|B)|C").toLiberty(), "A|B|C");
  // '^' binds tighter than '&'.
  BoolExpr x = BoolExpr::parse("A^B&C");
  EXPECT_EQ(x.toLiberty(), "A^B&C");
  EXPECT_FALSE(x.evaluate({{"A", true}, {"B", true}, {"C", true}}));
  EXPECT_TRUE(x.evaluate({{"A", true}, {"B", false}, {"C", true}}));
  EXPECT_TRUE(BoolExpr::parse("1").evaluate({}));
  EXPECT_FALSE(BoolExpr::parse("A&0").evaluate({{"A", true}}));
  EXPECT_TRUE(BoolExpr::parse("A^B").variables().count("B"));
}

TEST(BoolExpr, CanonicalFormReparses) {
  for (const char *text : {"(A&!SLEEP)", "(A) | (!SLEEP_B)", "!(A^B)&(C|D')",
                           "A|B&C^D"}) {
    BoolExpr e = BoolExpr::parse(text);
    EXPECT_EQ(BoolExpr::parse(e.toLiberty()).toLiberty(), e.toLiberty()) << text;
  }
}

TEST(BoolExpr, CopyIsIndependent) {
  BoolExpr a = BoolExpr::parse("A|B");
  BoolExpr b = a;
  a = BoolExpr::parse("C");
  EXPECT_EQ(b.toLiberty(), "A|B");
  EXPECT_EQ(a.toLiberty(), "C");
}

TEST(BoolExpr, Errors) {
  EXPECT_THROW(BoolExpr::parse("(A&B"), yaps::UserError);
  EXPECT_THROW(BoolExpr::parse("A&"), yaps::UserError);
  EXPECT_THROW(BoolExpr::parse("A B"), yaps::UserError);
  EXPECT_THROW(BoolExpr::parse(""), yaps::UserError);
  try {
    BoolExpr::parse("A&!SLEEP").evaluate({{"A", true}});
    FAIL() << "no error for a missing variable";
  } catch (const yaps::UserError &e) {
    EXPECT_NE(std::string(e.what()).find("'SLEEP'"), std::string::npos) << e.what();
  }
}
