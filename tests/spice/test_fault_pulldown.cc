// SPDX-License-Identifier: Apache-2.0
// Planted fault: lpflow_isobufsrc_4 with its output pull-down twice as long
// (tests/cases/faults/isobufsrc_4_pulldown_2L.spice). The model (our Liberty
// of the clean cell) is played back against a direct ngspice run of the
// transistor netlist at hand, with the 5% worst-error tolerance of
// model-versus-direct checks. The clean netlist passes; the faulty one must
// put the A->X cell_fall table outside the tolerance through a value, not
// through a simulator error. (Against the shipped tables the fault moves the
// cell_fall median from 2.6% to 19.9%, inside the 25% bound for plain
// netlists, so that looser check cannot catch it.)
#include "char/CharFlow.hh"
#include "char/Compare.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <iostream>

using namespace yaps;
namespace fs = std::filesystem;

TEST(PlantedFault, DoubledPullDownLengthOfIsobufsrc4IsCaught) {
  if (!std::getenv("PDK_ROOT"))
    GTEST_SKIP() << "PDK_ROOT is not set";
  const char *cache = std::getenv("YAPS_CACHE");
  chr::FlowOptions clean;
  clean.runner.cacheDir =
      cache ? cache : (fs::temp_directory_path() / "yaps-ci-cache").string();
  chr::FlowOptions faulty = clean;
  faulty.netlists["lpflow_isobufsrc_4"] =
      std::string(YAPS_SOURCE_DIR) +
      "/tests/cases/faults/isobufsrc_4_pulldown_2L.spice";

  const double tolerance = 0.05;
  chr::FlowResult model = chr::characterise({"lpflow_isobufsrc_4"}, clean);
  // Playback: the direct runs compared with the model as reference.
  chr::FlowResult directClean = chr::characterise({"lpflow_isobufsrc_4"}, clean);
  chr::FlowResult directFault = chr::characterise({"lpflow_isobufsrc_4"}, faulty);
  directClean.cells[0].reference = model.cells[0].cell;
  directFault.cells[0].reference = model.cells[0].cell;
  chr::CompareSummary sClean = chr::compareWithShipped(directClean);
  chr::CompareSummary sFault = chr::compareWithShipped(directFault);
  const std::string table = "X A cell_fall";
  const chr::TableStats *c = chr::findTable(sClean, "lpflow_isobufsrc_4", table);
  const chr::TableStats *f = chr::findTable(sFault, "lpflow_isobufsrc_4", table);
  ASSERT_TRUE(c && f);
  std::cout << "clean  " << table << ": median " << 100 * c->median
            << "%, worst " << 100 * c->worst << "%\n"
            << "faulty " << table << ": median " << 100 * f->median
            << "%, worst " << 100 * f->worst << "% " << f->worstWhere << "\n";
  for (const auto &t : sClean.tables)
    EXPECT_LE(t.worst, tolerance) << t.cell << " " << t.table << " " << t.worstWhere;
  EXPECT_GT(f->worst, tolerance)
      << "lpflow_isobufsrc_4 " << table << " " << f->worstWhere;
}
