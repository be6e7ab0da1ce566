// SPDX-License-Identifier: Apache-2.0
#include "verify/VerifyBounds.hh"

#include "util/Message.hh"

#include <algorithm>
#include <cmath>

namespace yaps::verify {

const std::vector<EntryBound> &allBounds() {
  static const std::vector<EntryBound> bounds{
      {EntryKind::Timing, "timing", 0.05, 0.0005, "ns",
       "issue 15: 5%. Floor 0.5 ps (it acts below 10 ps): the characteriser's step error on the "
       "fastest edges (0.76% of a 20 ps transition against a 0.25 ps run, 0.15 ps, docs/transient.md) "
       "plus the reference's, at most 0.2 ps on delays against reltol 1e-7, trtol 0.1 "
       "(reports/verify.md; 0.93 ps on a ns-long transition)"},
      {EntryKind::Power, "power", 0.10, 0.0006, "pJ",
       "issue 15: 10%. Floor 0.6 fJ (it acts below 6 fJ, where fall_power crosses zero): the "
       "characteriser's measured run noise on energies (0.494 fJ, kEnergyFloorPj) plus the "
       "reference's on hidden power, at most 0.07 fJ against reltol 1e-7, trtol 0.1 "
       "(reports/verify.md; 1.2 fJ on a 0.4 pJ arc entry)"},
      {EntryKind::Capacitance, "capacitance", 0.10, 0, "pF", "issue 15: 10%"},
      {EntryKind::Leakage, "leakage", 0.15, 0, "nW",
       "issue 15: 15%. The reference reads a 1 ms transient into the state (a different analysis "
       "from the characteriser's operating point); no floor"},
      {EntryKind::Constraint, "constraint", 0.10, 0.002, "ns",
       "issue 15: 10% or the bisection resolution: the characteriser halves 6 ns twelve times "
       "(1.46 ps), the reference 16 times; 2 ps covers both quanta"},
      {EntryKind::PulseWidth, "min_pulse_width", 0.10, 0.002, "ns",
       "as the constraints: 10% or the two searches' quanta (2 ps)"},
      {EntryKind::MaxCap, "max_capacitance", 0.05, 0, "ns",
       "the worst output transition at max_capacitance against the slew it is the limit for: the "
       "timing bound (5%), since the transition is what the limit is defined by"},
      {EntryKind::Sense, "timing_sense/type", 0, 0.5, "code",
       "exact: the measured direction code (+1 positive_unate, -1 negative_unate, 0 non_unate; +1 "
       "rising_edge, -1 falling_edge, 0 combinational) must equal the written one"},
      {EntryKind::Level, "function/latch", 0, 0.1, "VDD",
       "the output within 10% of VDD of the level the function (or the latch) gives"},
  };
  return bounds;
}

const EntryBound &boundOf(EntryKind kind) {
  for (const auto &b : allBounds())
    if (b.kind == kind)
      return b;
  throw InternalError("VER", 30, "no bound for an entry kind");
}

double boundError(const EntryBound &b, double model, double reference) {
  const double d = std::fabs(model - reference);
  if (b.relative <= 0)
    return d / b.floor;
  return d / std::max(std::fabs(reference), b.floor / b.relative);
}

double boundLimit(const EntryBound &b) { return b.relative > 0 ? b.relative : 1.0; }

bool withinBound(const EntryBound &b, double model, double reference) {
  return boundError(b, model, reference) <= boundLimit(b);
}

} // namespace yaps::verify
