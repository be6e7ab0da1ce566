// SPDX-License-Identifier: Apache-2.0
#pragma once

// Our characterised cells against the kit's shipped tables (the independent
// reference): per cell and table kind, the median and 90th percentile of the
// relative error.

#include "char/CharFlow.hh"

#include <string>
#include <vector>

namespace yaps::chr {

// Energies below this magnitude (pJ) are compared on an absolute scale: the
// error is divided by the floor instead of the reference value. It is our
// measured integration noise: the largest |default − tight| energy difference
// over all seven cells at the nominal point, the char defaults (largest step
// 5 ps and the per-edge rule) against a largest step of 1 ps with reltol 1e-4
// (`yaps validate --noise-study --tstep 5e-12`, 2026-12-16, after the per-edge step
// rule: lpflow_clkinvkapwr_8 Y/A rise_power[2,6], 2.36356 vs 2.36406 pJ;
// 0.97 fJ at a fixed 5 ps before; docs/transient.md).
constexpr double kEnergyFloorPj = 4.94e-4;

struct KindStats {
  std::string cell, kind; // kind: cell_rise, ..., output_power, hidden_power, ...
  bool isTiming = false, isPower = false;
  std::vector<double> errors; // relative, per entry
  double median = 0, p90 = 0, worst = 0;
  std::string worstWhere;
};

// One table of one arc: "X A cell_fall".
struct TableStats {
  std::string cell, table; // table: "<pin> <related pin> <group>"
  bool isTiming = false;
  double median = 0, worst = 0;
  std::string worstWhere;
};

struct CellVerdict {
  std::string cell;
  double timingMedian = 0, powerMedian = 0;
  // Leakage per `when` state; reported, no bound yet (UNMET.md).
  double leakageMedian = 0;
  bool pass = false;
};

struct CompareSummary {
  std::vector<KindStats> kinds;
  std::vector<TableStats> tables;
  std::vector<CellVerdict> cells;
  // The gates of the medians (util/Gates.hh): shipped.timing_median, or
  // extracted.timing_median for extracted netlists, and shipped.power_median.
  std::string timingGate = "shipped.timing_median", powerGate = "shipped.power_median";
  double timingBound = 0.25, powerBound = 0.35; // their limits, for reports
  bool pass = false;
};

// `extracted`: the cells ran from Magic's extraction, judged by the 10% gate.
CompareSummary compareWithShipped(const FlowResult &result, bool extracted = false);
std::string formatCompareSummary(const CompareSummary &s);
// The stats of one arc table, or nullptr.
const TableStats *findTable(const CompareSummary &s, const std::string &cell,
                            const std::string &table);
void writeCompareReport(const std::string &path, const CompareSummary &s,
                        const FlowResult &result);

} // namespace yaps::chr
