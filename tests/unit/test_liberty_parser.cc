// SPDX-License-Identifier: Apache-2.0
#include "liberty/LibertyParser.hh"
#include "util/Message.hh"

#include <gtest/gtest.h>

#include <chrono>
#include <cstdlib>
#include <string>

using namespace yaps::liberty;

namespace {

std::string caseFile(const std::string &name) {
  return std::string(YAPS_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

// The message of the UserError that parsing path throws, or "" if none.
std::string parseError(const std::string &path) {
  try {
    parseLibertyFile(path);
  } catch (const yaps::UserError &e) {
    return e.what();
  }
  return "";
}

} // namespace

TEST(LibertyParser, SmallCase) {
  Group lib = parseLibertyFile(caseFile("small.lib"));
  EXPECT_EQ(lib.type, "library");
  EXPECT_EQ(lib.name(), "tiny");
  EXPECT_EQ(lib.line, 2);
  EXPECT_EQ(lib.attributeValue("time_unit"), "1ns");
  EXPECT_EQ(lib.attributeValue("delay_model"), "table_lookup");
  const Attribute *cap = lib.findAttribute("capacitive_load_unit");
  ASSERT_NE(cap, nullptr);
  EXPECT_TRUE(cap->isComplex);
  EXPECT_EQ(cap->values, (std::vector<std::string>{"1", "pf"}));
  EXPECT_EQ(cap->line, 6);
  const Attribute *tu = lib.findAttribute("time_unit");
  ASSERT_NE(tu, nullptr);
  EXPECT_FALSE(tu->isComplex);
  EXPECT_EQ(lib.findAttribute("no_such"), nullptr);

  const Group *tmpl = lib.findGroup("lu_table_template", "t2");
  ASSERT_NE(tmpl, nullptr);
  EXPECT_EQ(tmpl->attributeValue("variable_2"), "total_output_net_capacitance");

  const Group *cell = lib.findGroup("cell", "INV");
  ASSERT_NE(cell, nullptr);
  std::vector<const Group *> pins = cell->groupsOfType("pin");
  ASSERT_EQ(pins.size(), 2u);
  EXPECT_EQ(pins[0]->args, (std::vector<std::string>{"A", "B"}));
  const Group *timing = pins[1]->findGroup("timing");
  ASSERT_NE(timing, nullptr);
  EXPECT_TRUE(timing->args.empty());
  const Group *rise = timing->findGroup("cell_rise");
  ASSERT_NE(rise, nullptr);
  const Attribute *values = rise->findAttribute("values");
  ASSERT_NE(values, nullptr);
  // The backslash continuation joins the two rows of one attribute.
  EXPECT_EQ(values->values,
            (std::vector<std::string>{"1.0, 2.0", "3.0, -4.5e-1"}));
  EXPECT_EQ(values->line, 31);
  EXPECT_EQ(rise->line, 28);
}

TEST(LibertyParser, TextWithCommentsAndContinuations) {
  Group g = parseLibertyText("library(x) { /* a\n b */ a : 1 ; // c\n"
                             " b(\"p, q\", \\\n r); g() { } }",
                             "inline");
  EXPECT_EQ(g.attributeValue("a"), "1");
  const Attribute *b = g.findAttribute("b");
  ASSERT_NE(b, nullptr);
  EXPECT_EQ(b->line, 3);
  EXPECT_EQ(b->values, (std::vector<std::string>{"p, q", "r"}));
  ASSERT_EQ(g.groups.size(), 1u);
  EXPECT_EQ(g.groups[0].line, 4);
}

TEST(LibertyParser, MissingSemicolonNamesFileAndLine) {
  std::string msg = parseError(caseFile("missing_semicolon.lib"));
  EXPECT_NE(msg.find("[ERROR LIB-"), std::string::npos) << msg;
  EXPECT_NE(msg.find("missing_semicolon.lib:4:"), std::string::npos) << msg;
  EXPECT_NE(msg.find("expected ';'"), std::string::npos) << msg;
}

TEST(LibertyParser, UnclosedGroupNamesFileAndLine) {
  std::string msg = parseError(caseFile("unclosed_group.lib"));
  EXPECT_NE(msg.find("unclosed_group.lib:4:"), std::string::npos) << msg;
  EXPECT_NE(msg.find("expected '}'"), std::string::npos) << msg;
  EXPECT_NE(msg.find("got end of file"), std::string::npos) << msg;
}

TEST(LibertyParser, BadTokenNamesFileAndLine) {
  std::string msg = parseError(caseFile("bad_token.lib"));
  EXPECT_NE(msg.find("bad_token.lib:4:"), std::string::npos) << msg;
  EXPECT_NE(msg.find("expected ':' or '('"), std::string::npos) << msg;
  EXPECT_NE(msg.find("got ')'"), std::string::npos) << msg;
}

TEST(LibertyParser, UnterminatedStringAndComment) {
  EXPECT_THROW(parseLibertyText("library(x) {\n a : \"open;\n}", "s"), yaps::UserError);
  EXPECT_THROW(parseLibertyText("library(x) {\n /* open\n}", "s"), yaps::UserError);
  EXPECT_THROW(parseLibertyText("library(x) { } extra", "s"), yaps::UserError);
  EXPECT_THROW(parseLibertyFile(caseFile("no_such_file.lib")), yaps::UserError);
}

TEST(LibertyParser, WholeShippedLibrary) {
  const char *pdk = std::getenv("PDK_ROOT");
  ASSERT_NE(pdk, nullptr) << "PDK_ROOT must point at the folder holding sky130A";
  std::string path = std::string(pdk) +
      "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
  Group lib = parseLibertyFile(path);
  EXPECT_EQ(lib.type, "library");
  EXPECT_EQ(lib.name(), "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_GT(lib.groupsOfType("cell").size(), 400u);
  EXPECT_NE(lib.findGroup("cell", "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16"), nullptr);
}

namespace {

// A library whose groups nest depth deep, the library counted: one group
// opens on each line.
std::string nested(int depth) {
  std::string text = "library(deep) {\n";
  for (int i = 1; i < depth; ++i)
    text += "g() {\n";
  for (int i = 0; i < depth; ++i)
    text += "}\n";
  return text;
}

} // namespace

TEST(LibertyParser, NestingUpToTheLimitParses) {
  Group g = parseLibertyText(nested(kMaxGroupDepth), "deep.lib");
  int depth = 1;
  for (const Group *at = &g; !at->groups.empty(); at = &at->groups.front())
    ++depth;
  EXPECT_EQ(depth, kMaxGroupDepth);
}

TEST(LibertyParser, NestingPastTheLimitIsRefused) {
  for (int depth : {kMaxGroupDepth + 1, 50000}) {
    const std::string text = nested(depth);
    if (depth == 50000) {
      EXPECT_GT(text.size(), 300000u); // the size of the file that crashed the parser
    }
    std::string msg;
    try {
      parseLibertyText(text, "deep.lib");
    } catch (const yaps::UserError &e) {
      msg = e.what();
    }
    EXPECT_NE(msg.find("[ERROR LIB-0115]"), std::string::npos) << msg;
    // The first group too deep opens on line kMaxGroupDepth + 1.
    EXPECT_NE(msg.find("deep.lib:" + std::to_string(kMaxGroupDepth + 1) + ":"),
              std::string::npos) << msg;
    EXPECT_NE(msg.find("nested deeper than " + std::to_string(kMaxGroupDepth)),
              std::string::npos) << msg;
  }
}

TEST(LibertyParser, TopGroupKnowsItsSource) {
  EXPECT_EQ(parseLibertyText("library(x) { }", "named.lib").source, "named.lib");
  EXPECT_EQ(parseLibertyFile(caseFile("small.lib")).source, caseFile("small.lib"));
}
