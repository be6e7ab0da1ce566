// SPDX-License-Identifier: Apache-2.0
// `yaps verify`'s tables from hand-built results, without ngspice: an entry
// whose model or reference is NaN fails and is the worst of its row; and a
// file that fails the structural check is refused before any deck runs.
#include "liberty/LibertyReader.hh"
#include "util/Message.hh"
#include "verify/Reference.hh"

#include <gtest/gtest.h>

#include <limits>
#include <sstream>
#include <string>
#include <vector>

using namespace yaps;
using namespace yaps::verify;

namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();
const std::string kSample =
    std::string(YAPS_SOURCE_DIR) + "/samples/lpflow_isobufsrc_4__n+0mV_p+0mV_25C.lib";

VerifiedEntry timing(const std::string &where, double model, double reference) {
  VerifiedEntry e;
  e.cell = "lpflow_isobufsrc_4";
  e.type = "cell_rise";
  e.where = where;
  e.kind = EntryKind::Timing;
  e.model = model;
  e.reference = reference;
  const EntryBound &b = boundOf(e.kind);
  e.error = boundError(b, model, reference);
  e.pass = withinBound(b, model, reference);
  return e;
}

// The cells of the summary row of an entry type, trimmed.
std::vector<std::string> rowOf(const std::string &table, const std::string &type) {
  std::istringstream in(table);
  for (std::string line; std::getline(in, line);) {
    if (line.rfind("| " + type + " |", 0) != 0)
      continue;
    std::vector<std::string> cells;
    std::string cell;
    std::istringstream parts(line.substr(2));
    while (std::getline(parts, cell, '|')) {
      const size_t a = cell.find_first_not_of(' '), b = cell.find_last_not_of(' ');
      cells.push_back(a == std::string::npos ? "" : cell.substr(a, b - a + 1));
    }
    return cells;
  }
  return {};
}

VerifyResult result(std::vector<VerifiedEntry> entries) {
  VerifyResult r;
  r.path = "model.lib";
  r.condition = "dVthn +0 mV, dVthp +0 mV, 25 C";
  r.entries = std::move(entries);
  return r;
}

TEST(VerifyFormat, TheTimingBoundIsRelative) {
  // The rows below print errors in percent.
  ASSERT_EQ(boundOf(EntryKind::Timing).form, GateForm::Relative);
  EXPECT_NEAR(timing("x", 1.02, 1.0).error, 0.02, 1e-12);
}

TEST(VerifyFormat, FiniteErrorsGiveTheLargestAsWorst) {
  const VerifyResult r = result({timing("A->X [0,0]", 1.01, 1.0),
                                 timing("A->X [1,1]", 1.02, 1.0),
                                 timing("A->X [2,2]", 1.005, 1.0)});
  const auto row = rowOf(formatVerify({r}, false), "cell_rise");
  ASSERT_EQ(row.size(), 7u);
  EXPECT_EQ(row[2], "3");
  EXPECT_EQ(row[3], "2%");
  EXPECT_EQ(row[4], "1%");
  EXPECT_EQ(row[6], "pass");
}

TEST(VerifyFormat, ANaNModelValueFailsAndIsTheWorst) {
  // The NaN comes after a larger finite error, so a comparison that is
  // false on NaN would leave 2% as the worst.
  const VerifyResult r = result({timing("A->X [0,0]", 1.01, 1.0),
                                 timing("A->X [1,1]", 1.02, 1.0),
                                 timing("A->X [2,2]", kNaN, 1.0)});
  EXPECT_FALSE(r.pass());
  const std::string table = formatVerify({r}, false);
  const auto row = rowOf(table, "cell_rise");
  ASSERT_EQ(row.size(), 7u) << table;
  EXPECT_EQ(row[2], "3");
  EXPECT_EQ(row[3], "NaN");
  EXPECT_EQ(row[4], "2%"); // the NaN counts as the largest error
  EXPECT_EQ(row[6], "FAIL (1)");
  EXPECT_NE(table.find("- lpflow_isobufsrc_4 cell_rise A->X [2,2]: model NaN reference 1 "
                       "(error NaN)"),
            std::string::npos)
      << table;

  const std::string matrix = formatVerifyMatrix({r}, false);
  EXPECT_NE(matrix.find(" NaN (3) **FAIL** |"), std::string::npos) << matrix;
  EXPECT_NE(matrix.find("- lpflow_isobufsrc_4 cell_rise A->X [2,2]: model NaN reference 1\n"),
            std::string::npos)
      << matrix;
}

TEST(VerifyFormat, ANonFiniteErrorFailsEvenWhereTheEntrySaysPass) {
  VerifiedEntry odd = timing("A->X [3,3]", 1.0, 1.0);
  odd.error = INFINITY;
  ASSERT_TRUE(odd.pass);
  const VerifyResult r = result({timing("A->X [0,0]", 1.03, 1.0), odd});
  const auto row = rowOf(formatVerify({r}, false), "cell_rise");
  ASSERT_EQ(row.size(), 7u);
  EXPECT_EQ(row[3], "inf");
  EXPECT_EQ(row[6], "FAIL (1)");
  EXPECT_NE(formatVerifyMatrix({r}, false).find(" inf (2) **FAIL** |"), std::string::npos);
}

TEST(VerifyFormat, ANaNReferenceFailsToo) {
  // The bound's error of a NaN reference reads 0; the table shows NaN.
  const VerifyResult r =
      result({timing("A->X [1,1]", 1.01, 1.0), timing("A->X [2,2]", 1.0, kNaN)});
  EXPECT_FALSE(r.pass());
  const auto row = rowOf(formatVerify({r}, false), "cell_rise");
  ASSERT_EQ(row.size(), 7u);
  EXPECT_EQ(row[3], "NaN");
  EXPECT_EQ(row[6], "FAIL (1)");
  EXPECT_NE(formatVerifyMatrix({r}, false).find(" NaN (2) **FAIL** |"), std::string::npos);
}

TEST(VerifyFormat, TheSamplePassesTheStructuralCheck) {
  const VerifyModel m = readVerifyModel(kSample);
  EXPECT_TRUE(checkVerifyModel(m).empty()) << liberty::formatProblems(checkVerifyModel(m));
}

TEST(VerifyFormat, AFileThatFailsTheStructuralCheckIsRefusedBeforeAnyDeck) {
  VerifyModel m = readVerifyModel(kSample);
  liberty::Pin *x = m.cells.at(0).findPin("X");
  ASSERT_NE(x, nullptr);
  ASSERT_FALSE(x->timings.empty());
  x->timings[0].tables.at("cell_fall").values(4, 5) = kNaN;
  VerifyOptions o;
  // A runner that could not start a deck: the refusal must come first.
  o.runner.ngspice = "/nonexistent/ngspice";
  std::string message;
  try {
    verifyModel(m, o);
  } catch (const UserError &e) {
    message = e.what();
  }
  EXPECT_NE(message.find("[ERROR VER-0070] " + kSample + ": 1 entry fails"), std::string::npos)
      << message;
  EXPECT_NE(message.find("nothing simulated"), std::string::npos) << message;
  EXPECT_NE(message.find("cell_fall [4,5] = NaN"), std::string::npos) << message;
}

} // namespace
