// SPDX-License-Identifier: Apache-2.0
#include "util/Gates.hh"

#include "util/Message.hh"
#include "util/Text.hh"

#include <algorithm>
#include <cmath>

namespace yaps {

const std::vector<Gate> &allGates() {
  using F = GateForm;
  static const std::vector<Gate> gates{
      // Against the kit's shipped tables.
      {"shipped.timing_median", F::Upper, 0.25, 0, "fraction",
       "the specification: median error against the shipped timing tables at most 25% with plain netlists, "
       "which lack wiring parasitics",
       "src/char/Compare.cc (yaps compare), SampleChar.MediansAgainstShippedTables"},
      {"shipped.power_median", F::Upper, 0.35, 0, "fraction",
       "the specification: power is looser still (35%)",
       "src/char/Compare.cc (yaps compare), SampleChar.MediansAgainstShippedTables"},
      {"extracted.timing_median", F::Upper, 0.10, 0, "fraction",
       "the specification: median error against the shipped timing tables at most 10% with extracted netlists",
       "src/char/Compare.cc (yaps compare --netlist-source extracted)"},
      // The surrogate at held-out points against direct runs: the specification's 5%,
      // with the measured integration noise as floor (yaps validate
      // --noise-study, docs/sensitivity.md: the largest |default - tight|).
      {"heldout.timing", F::Relative, 0.05, 1.42e-4, "ns",
       "the specification: 5% worst; floor the measured noise of one run on delays and transitions, 0.142 ps",
       "src/sens/Validate.cc (yaps validate), SurrogateSpice.*"},
      {"heldout.constraint", F::Relative, 0.05, 2.06e-4, "ns",
       "the specification: 5%; floor the measured noise of the latch's bisections, 0.206 ps",
       "src/sens/Validate.cc"},
      {"heldout.power", F::Relative, 0.05, 1.84e-4, "pJ",
       "the specification: 5%; floor the measured integration noise of energies, 0.184 fJ", "src/sens/Validate.cc"},
      {"heldout.capacitance", F::Relative, 0.05, 8.94e-7, "pF",
       "the specification: 5%; floor the measured noise of pin capacitances, 8.9e-7 pF", "src/sens/Validate.cc"},
      {"heldout.leakage", F::Relative, 0.05, 8.4e-7, "nW",
       "the specification: every predicted entry within 5%; floor the measured noise of one direct "
       "run's operating point: leakage at (0, 0, T) every 1 C over -40..125 C against a quadratic "
       "in log through each value's 8 neighbours scatters by up to 8.4e-7 nW where the scatter is "
       "noise (over 1% of the value: lpflow_clkinvkapwr_8 !A, 2.0% at -3 C, 6.6% at -21 C; "
       "docs/sensitivity.md). Tighter solver tolerances at one point move it by 1.1e-7 nW only",
       "src/sens/Validate.cc"},
      // Whole paths and designs against ngspice.
      {"path.delay", F::Band, 0.10, 0, "fraction",
       "the specification: 10% over whole timed paths (OpenSTA arrival against the chain's transient)",
       "StaProof.ChainDelayAgreesWithNgspice, StaProof.PredictedChainDelayAgreesWithNgspiceAtHeldOutPoint"},
      {"path.report_power", F::Band, 0.10, 0, "fraction",
       "the whole-path bound for OpenSTA's report_power against the design's transient: a design sums "
       "many interpolated look-ups, each held to 5%",
       "StaProof.ReportPowerAgreesWithNgspiceOnMappedDesign"},
      // Threshold shifts.
      {"vth.cc_shift", F::Band, 1.0, 0, "mV",
       "the specification: a direct Vth sweep proves the applied shift; the constant-current threshold "
       "(|V_DS| = 50 mV) moves by the request within 1 mV (measured at most 0.003 mV)",
       "src/char/VthCheck.cc (yaps vth-check), VthCheck.*"},
      // Phase 2.
      {"ring.vth", F::Band, 0.5, 0, "mV",
       "a recovered threshold shift within 0.5 mV of the injected one: the estimate's uncertainty from "
       "the rows' measured jitter was at most 0.076 mV over the reduced study on the specification's four sets and four across the box (errors at "
       "most 0.095 mV), so an error past 0.5 mV is a fault of the solver or the model, not noise",
       "RingStudy.RecoversTheInjectedSetsAndTheBox, judgeRecovery (yaps ro-report)"},
      {"ring.temp", F::Band, 0.5, 0, "C",
       "the recovered temperature within 0.5 C: uncertainty at most 0.049 C over the reduced study's "
       "eight sets (errors at most 0.062 C)",
       "RingStudy.RecoversTheInjectedSetsAndTheBox, judgeRecovery (yaps ro-report)"},
      {"ring.cond", F::Upper, 100.0, 0, "",
       "cond(A) of the best triple: measured 13.44; the bound only catches a lost sensitivity direction",
       "RingStudy.RecoversTheInjectedSetsAndTheBox"},
      {"ring.jitter", F::Upper, 1e-4, 0, "fraction",
       "a ring measure's jitter between conditions 0.5 mV / 0.5 C apart is what the solver can resolve: "
       "at 400 steps a period every drive and sub-threshold row measured at most 0.0074%, but "
       "vpwr_low@1.00/1.40's rows 0.078-0.164% (4.8 mV uncertainty of the best triple), 0.0017-0.0031% "
       "at 800 steps; a point with a row above the limit gets twice the steps, once, and a row still "
       "above is not ranked",
       "src/ringosc/RingStudy.cc (StudyOptions::jitterLimit)"},
      {"ring.noise", F::Upper, 1e-3, 0, "fraction",
       "a ring measure enters the ranking when it moves by less than 0.1% with twice the cycles and "
       "with half the step (measured at most 0.030%)",
       "src/ringosc/RingStudy.cc (StudyOptions::noiseLimit)"},
      // yaps verify, per entry type (docs/verify.md).
      {"verify.timing", F::Relative, 0.05, 0, "ns",
       "the specification's 5% against direct transistor-level runs, no floor: over the 2174 entries of reports/verify.md no timing entry is "
       "nearer zero than its difference allows (the reference's own noise: at most 0.2 ps on delays, "
       "0.93 ps on ns-long transitions, against reltol 1e-7, trtol 0.1)",
       "src/verify/Reference.cc (yaps verify): cell_rise, cell_fall, transitions, max_transition"},
      {"verify.power", F::Relative, 0.10, 7.0e-5, "pJ",
       "10% (measured worst 2.3% on arcs, 8.1% on a 1 fJ hidden entry: the reference integrates "
       "its own windows) with the reference's measured noise as floor: 0.070 fJ, its largest change "
       "at reltol 1e-7, trtol 0.1 over the entries below 0.7 fJ (reports/verify.md). It acts on "
       "near-zero energies (a KAPWR hidden entry of isobufsrckapwr_16 at -3.8 aJ): 114 entries pass "
       "through it, the largest difference 5.4 aJ",
       "src/verify/Reference.cc: rise_power, fall_power, hidden power"},
      {"verify.capacitance", F::Relative, 0.10, 0, "pF", "10% (measured worst 0.04%)",
       "src/verify/Reference.cc: capacitance, rise_capacitance, fall_capacitance"},
      {"verify.leakage", F::Relative, 0.15, 0, "nW",
       "15% (measured worst 1.0%). The reference reads a 1 ms transient into the state (a different analysis "
       "from the characteriser's operating point); no floor",
       "src/verify/Reference.cc: leakage_power, cell_leakage_power"},
      {"verify.constraint", F::Relative, 0.10, 0.00183, "ns",
       "10% (measured worst 8.3%, the latch at 70 C) or the bisection resolution, the two searches' quanta: the characteriser "
       "halves 6 ns twelve times (1.465 ps), the reference 24 ns (its widest bracket, both slews "
       "1.5 ns) sixteen times (0.366 ps). 3 entries pass through it, the largest difference 1.51 ps",
       "src/verify/Reference.cc: setup and hold rise/fall_constraint"},
      {"verify.min_pulse_width", F::Relative, 0.10, 0.00104, "ns",
       "10% or the two searches' quanta: the characteriser halves a 4 ns flat top twelve times "
       "(0.977 ps), the reference 4 ns sixteen times (0.061 ps); no entry passes through it",
       "src/verify/Reference.cc: min_pulse_width"},
      {"verify.max_capacitance", F::Relative, 0.05, 0, "ns",
       "the worst output transition at max_capacitance against the slew it is the limit for: the "
       "timing bound (5%), since the transition is what the limit is defined by",
       "src/verify/Reference.cc: max_capacitance"},
      {"verify.sense", F::Band, 0.5, 0, "code",
       "exact: the measured direction code (+1 positive_unate, -1 negative_unate, 0 non_unate; +1 "
       "rising_edge, -1 falling_edge, 0 combinational) must equal the written one",
       "src/verify/Reference.cc: timing_sense, timing_type"},
      {"verify.level", F::Band, 0.1, 0, "VDD",
       "the output within 10% of VDD of the level the function (or the latch) gives",
       "src/verify/Reference.cc: function, latch"},
      // Checks of the tests' own decks.
      {"leakage.own_deck", F::Relative, 0.005, 0, "fraction",
       "Yaps's leakage against an operating point written in the test: measured 0.001%",
       "Leakage.ClkinvkapwrCountsTheNwellAndIgnoresGmin"},
      {"leakage.gmin", F::Relative, 1e-3, 0, "fraction",
       "every state at gmin 1e-18 against 1e-19: measured at most 0.066% (docs/leakage.md)",
       "Leakage.ClkinvkapwrCountsTheNwellAndIgnoresGmin"},
      {"leakage.latch_transient", F::Relative, 0.01, 0, "fraction",
       "the latch's hold states' operating point against a 1 ms transient: measured at most 0.04%",
       "Leakage.LatchHoldStatesEqualTheirSettledTransient"},
      {"transient.quarter_ps", F::Upper, 0.02, 0, "fraction",
       "the smallest-slew row against a fixed 0.25 ps deck: measured at most 0.37% (a fixed 5 ps step "
       "misses by 7.0%, which this must catch)",
       "TransientStep.SmallestSlewRowWithinTwoPercentOfQuarterPicosecond"},
      {"latch.sleepb_energy", F::Relative, 0.05, 2e-4, "pJ",
       "SLEEP_B's energy per state against the test's own deck: measured 0.5%; floor 0.2 fJ",
       "LatchEnable.SleepBEnergyPerStateAgainstOwnDeck"},
      {"sample.kapwr_largest_load", F::Relative, 0.10, 0, "fraction",
       "at the largest load both edges' energy is 1/2 C V^2-sized: ours against the kit's within 10% "
       "(measured under 1%, docs/energy.md)",
       "SampleChar.KapwrEnergyConventionOnClkbufkapwr2"},
      // Sanity of a run: a failed one stops with an error naming its deck.
      {"run.settled_current", F::Upper, 1e-6, 0, "A",
       "a supply carrying more than 1 uA at a window's end has not settled into its state (static "
       "currents are pA to nA): the window is too short",
       "src/char/Characteriser.cc (CHR-0020), src/verify/Reference.cc (VER-0049)"},
      {"run.held_output", F::Upper, 0.10, 0, "VDD",
       "an output that should be held (hidden power, a closed latch, a leakage state) moves by or "
       "sits off its level by more than 10% of VDD: the state is not the one named",
       "src/char/Characteriser.cc (CHR-0021, CHR-0085), src/char/LeakagePlanner.cc (CHR-0023)"},
      {"run.settled_level", F::Upper, 0.05, 0, "VDD",
       "a reference window ends with its output more than 5% of VDD off a rail: not settled",
       "src/verify/Reference.cc (VER-0048)"},
      {"run.current_balance", F::Relative, 1e-3, 1e-15, "A",
       "a leakage state's pin currents sum to zero within 1e-3 of the largest (ngspice's own "
       "precision, seen 1.4e-4); a pin left out would miss by its whole current",
       "src/char/LeakagePlanner.cc (CHR-0073)"},
      // Throughput (bench/bench.sh reads these through `yaps gates --check`).
      {"bench.limit_share", F::Lower, 0.8, 0, "fraction",
       "yaps char at least 0.8 of the one-job limit: the worker pool, cache and assembly cost at most "
       "a fifth beyond ngspice's own work (measured 1.04)", "bench/bench.sh (reports/bench.md)"},
      {"bench.naive_ratio", F::Lower, 10.0, 0, "x",
       "yaps char at least 10x the naive way (one process per point with `.lib FILE tt`): the "
       "model load of 3 s a point is what the deck layout saves (not met: UNMET.md)", "bench/bench.sh"},
      {"bench.efficiency", F::Lower, 0.8, 0, "fraction",
       "parallel efficiency at least 80% at all cores: arcs cut into decks of slew rows keep the "
       "cores busy to the end (measured 110%)", "bench/bench.sh"},
      {"bench.predict_ratio", F::Lower, 1000.0, 0, "x",
       "yaps predict at least 1000x faster than yaps char at a new point: a prediction is a "
       "product of stored coefficients, no ngspice", "bench/bench.sh"},
      {"bench.base_set_cost", F::Upper, 4.0, 0, "char runs",
       "the base set of all seven cells costs at most four characterisations at default controls "
       "(wall): the surrogate exists to avoid a full re-characterisation at every ageing or thermal "
       "point (the specification, its opening)",
       "bench/bench.sh (reports/bench.md; not met: UNMET.md)"},
      {"bench.break_even", F::Upper, 4.0, 0, "points",
       "the base set and N predictions cost no more than N characterisations from the fourth point "
       "on: the same reason",
       "bench/bench.sh (reports/bench.md)"},
  };
  return gates;
}

const Gate &gate(const std::string &name) {
  for (const auto &g : allGates())
    if (name == g.name)
      return g;
  throw InternalError("GAT", 1, "no gate named '" + name + "'");
}

double gateRatio(const Gate &g, double value, double reference) {
  switch (g.form) {
  case GateForm::Upper:
    return value / g.limit;
  case GateForm::Lower:
    return value > 0 ? g.limit / value : INFINITY;
  case GateForm::Band:
    return std::fabs(value) / g.limit;
  case GateForm::Relative: {
    const double allowed = std::max(g.limit * std::fabs(reference), g.floor);
    const double d = std::fabs(value - reference);
    return allowed > 0 ? d / allowed : (d > 0 ? INFINITY : 0);
  }
  }
  return INFINITY;
}

bool gatePasses(const Gate &g, double value, double reference) {
  if (std::isnan(value) || std::isnan(reference))
    return false;
  return gateRatio(g, value, reference) <= 1.0;
}

std::string gateBoundText(const Gate &g) {
  const std::string unit = std::string(g.unit) == "fraction" ? "" : std::string(" ") + g.unit;
  auto v = [&](double x) {
    return std::string(g.unit) == "fraction" ? formatNumber(100 * x, 4) + "%"
                                              : formatNumber(x, 4) + unit;
  };
  switch (g.form) {
  case GateForm::Upper:
    return "<= " + v(g.limit);
  case GateForm::Lower:
    return ">= " + v(g.limit);
  case GateForm::Band:
    return "within ±" + v(g.limit);
  case GateForm::Relative:
    return formatNumber(100 * g.limit, 4) + "%" +
           (g.floor > 0 ? " or " + formatNumber(g.floor, 4) + unit : "");
  }
  return "";
}

} // namespace yaps
