// SPDX-License-Identifier: Apache-2.0
// Every gate of the registry (util/Gates.hh) fed a value just inside (must
// pass) and just past (must fail) each side and kind of its bound: upper and
// lower, relative and absolute floor. The cases are listed here one by one;
// a gate without its cases fails GatesHaveTheirCases, so a gate added to the
// registry needs its pair here.
#include "util/Gates.hh"
#include "util/Message.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <set>
#include <string>
#include <vector>

using namespace yaps;

namespace {

struct Case {
  const char *gate;
  const char *kind; // upper, lower, relative above/below, floor above/below
};

// Listed by hand: removing one fails GatesHaveTheirCases.
const std::vector<Case> kCases{
    {"shipped.timing_median", "upper"},
    {"shipped.power_median", "upper"},
    {"extracted.timing_median", "upper"},
    {"heldout.timing", "relative above"},
    {"heldout.timing", "relative below"},
    {"heldout.timing", "floor above"},
    {"heldout.timing", "floor below"},
    {"heldout.constraint", "relative above"},
    {"heldout.constraint", "relative below"},
    {"heldout.constraint", "floor above"},
    {"heldout.constraint", "floor below"},
    {"heldout.power", "relative above"},
    {"heldout.power", "relative below"},
    {"heldout.power", "floor above"},
    {"heldout.power", "floor below"},
    {"heldout.capacitance", "relative above"},
    {"heldout.capacitance", "relative below"},
    {"heldout.capacitance", "floor above"},
    {"heldout.capacitance", "floor below"},
    {"heldout.leakage", "relative above"},
    {"heldout.leakage", "relative below"},
    {"heldout.leakage", "floor above"},
    {"heldout.leakage", "floor below"},
    {"path.delay", "upper"},
    {"path.delay", "lower"},
    {"path.report_power", "upper"},
    {"path.report_power", "lower"},
    {"vth.cc_shift", "upper"},
    {"vth.cc_shift", "lower"},
    {"ring.vth", "upper"},
    {"ring.vth", "lower"},
    {"ring.temp", "upper"},
    {"ring.temp", "lower"},
    {"ring.cond", "upper"},
    {"ring.noise", "upper"},
    {"ring.jitter", "upper"},
    {"verify.timing", "relative above"},
    {"verify.timing", "relative below"},
    {"verify.power", "relative above"},
    {"verify.power", "relative below"},
    {"verify.power", "floor above"},
    {"verify.power", "floor below"},
    {"verify.capacitance", "relative above"},
    {"verify.capacitance", "relative below"},
    {"verify.leakage", "relative above"},
    {"verify.leakage", "relative below"},
    {"verify.constraint", "relative above"},
    {"verify.constraint", "relative below"},
    {"verify.constraint", "floor above"},
    {"verify.constraint", "floor below"},
    {"verify.min_pulse_width", "relative above"},
    {"verify.min_pulse_width", "relative below"},
    {"verify.min_pulse_width", "floor above"},
    {"verify.min_pulse_width", "floor below"},
    {"verify.max_capacitance", "relative above"},
    {"verify.max_capacitance", "relative below"},
    {"verify.sense", "upper"},
    {"verify.sense", "lower"},
    {"verify.level", "upper"},
    {"verify.level", "lower"},
    {"leakage.own_deck", "relative above"},
    {"leakage.own_deck", "relative below"},
    {"leakage.gmin", "relative above"},
    {"leakage.gmin", "relative below"},
    {"leakage.latch_transient", "relative above"},
    {"leakage.latch_transient", "relative below"},
    {"transient.quarter_ps", "upper"},
    {"latch.sleepb_energy", "relative above"},
    {"latch.sleepb_energy", "relative below"},
    {"latch.sleepb_energy", "floor above"},
    {"latch.sleepb_energy", "floor below"},
    {"sample.kapwr_largest_load", "relative above"},
    {"sample.kapwr_largest_load", "relative below"},
    {"run.settled_current", "upper"},
    {"run.held_output", "upper"},
    {"run.settled_level", "upper"},
    {"run.current_balance", "relative above"},
    {"run.current_balance", "relative below"},
    {"run.current_balance", "floor above"},
    {"run.current_balance", "floor below"},
    {"bench.limit_share", "lower"},
    {"bench.naive_ratio", "lower"},
    {"bench.efficiency", "lower"},
    {"bench.predict_ratio", "lower"},
    {"bench.base_set_cost", "upper"},
    {"bench.break_even", "upper"},
};

// The kinds a gate's form asks for.
std::vector<std::string> kindsOf(const Gate &g) {
  switch (g.form) {
  case GateForm::Upper:
    return {"upper"};
  case GateForm::Lower:
    return {"lower"};
  case GateForm::Band:
    return {"upper", "lower"};
  case GateForm::Relative: {
    std::vector<std::string> k{"relative above", "relative below"};
    if (g.floor > 0) {
      k.push_back("floor above");
      k.push_back("floor below");
    }
    return k;
  }
  }
  return {};
}

// A value (and reference) just inside (step < 0) or just past (step > 0)
// the bound on the given side.
struct Probe {
  double value, reference;
};
Probe probe(const Gate &g, const std::string &kind, double step) {
  const double f = 1 + step; // past: beyond the limit by a millionth
  if (g.form == GateForm::Upper)
    return {g.limit * f, 0};
  if (g.form == GateForm::Lower)
    return {g.limit / f, 0};
  if (g.form == GateForm::Band)
    return {(kind == "upper" ? 1 : -1) * g.limit * f, 0};
  const double sign = kind.find("above") != std::string::npos ? 1 : -1;
  if (kind.rfind("relative", 0) == 0) {
    // A reference so large that the relative part decides.
    const double r = 1e3 * std::max(1.0, g.floor / g.limit);
    return {r + sign * g.limit * r * f, r};
  }
  // A reference so small that the floor decides.
  const double r = 0.01 * g.floor / g.limit;
  return {r + sign * g.floor * f, r};
}

TEST(Gates, JustInsidePassesAndJustPastFails) {
  for (const auto &c : kCases) {
    const Gate &g = gate(c.gate);
    const Probe in = probe(g, c.kind, -1e-6), out = probe(g, c.kind, 1e-6);
    EXPECT_TRUE(gatePasses(g, in.value, in.reference))
        << c.gate << " " << c.kind << ": " << in.value << " against " << in.reference;
    EXPECT_FALSE(gatePasses(g, out.value, out.reference))
        << c.gate << " " << c.kind << ": " << out.value << " against " << out.reference;
    EXPECT_LT(gateRatio(g, in.value, in.reference), 1.0) << c.gate << " " << c.kind;
    EXPECT_GT(gateRatio(g, out.value, out.reference), 1.0) << c.gate << " " << c.kind;
  }
}

TEST(Gates, GatesHaveTheirCases) {
  std::set<std::pair<std::string, std::string>> listed;
  for (const auto &c : kCases)
    listed.emplace(c.gate, c.kind);
  for (const auto &g : allGates())
    for (const auto &k : kindsOf(g))
      EXPECT_TRUE(listed.count({g.name, k})) << "gate " << g.name << " has no case '" << k << "'";
  // And no case names a kind its gate does not have.
  for (const auto &c : kCases) {
    auto k = kindsOf(gate(c.gate));
    EXPECT_NE(std::find(k.begin(), k.end(), c.kind), k.end()) << c.gate << " " << c.kind;
  }
}

TEST(Gates, EveryGateSaysWhyAndWhere) {
  std::set<std::string> names;
  for (const auto &g : allGates()) {
    EXPECT_TRUE(names.insert(g.name).second) << "gate named twice: " << g.name;
    EXPECT_GT(std::string(g.reason).size(), 8u) << g.name;
    EXPECT_GT(std::string(g.where).size(), 4u) << g.name;
    EXPECT_GT(g.limit, 0) << g.name;
    EXPECT_GE(g.floor, 0) << g.name;
  }
  EXPECT_THROW(gate("no.such.gate"), InternalError);
  // A value that is not a number never passes.
  EXPECT_FALSE(gatePasses(gate("ring.vth"), NAN));
}

// The specification's figures and the measured ones, as the registry holds
// them.
TEST(Gates, TheMissionsBounds) {
  EXPECT_DOUBLE_EQ(gate("shipped.timing_median").limit, 0.25);
  EXPECT_DOUBLE_EQ(gate("shipped.power_median").limit, 0.35);
  EXPECT_DOUBLE_EQ(gate("extracted.timing_median").limit, 0.10);
  EXPECT_DOUBLE_EQ(gate("heldout.timing").limit, 0.05);
  EXPECT_DOUBLE_EQ(gate("path.delay").limit, 0.10);
  EXPECT_DOUBLE_EQ(gate("vth.cc_shift").limit, 1.0);
  EXPECT_DOUBLE_EQ(gate("ring.vth").limit, 0.5);
  EXPECT_DOUBLE_EQ(gate("ring.temp").limit, 0.5);
  EXPECT_DOUBLE_EQ(gate("ring.jitter").limit, 1e-4);
}

} // namespace
