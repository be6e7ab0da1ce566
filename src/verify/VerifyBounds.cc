// SPDX-License-Identifier: Apache-2.0
#include "verify/VerifyBounds.hh"

#include <algorithm>
#include <cmath>

namespace yaps::verify {

namespace {

const char *gateName(EntryKind k) {
  switch (k) {
  case EntryKind::Timing: return "verify.timing";
  case EntryKind::Power: return "verify.power";
  case EntryKind::Capacitance: return "verify.capacitance";
  case EntryKind::Leakage: return "verify.leakage";
  case EntryKind::Constraint: return "verify.constraint";
  case EntryKind::PulseWidth: return "verify.min_pulse_width";
  case EntryKind::MaxCap: return "verify.max_capacitance";
  case EntryKind::Sense: return "verify.sense";
  case EntryKind::Level: return "verify.level";
  }
  return "";
}

} // namespace

const Gate &boundOf(EntryKind kind) { return gate(gateName(kind)); }

std::vector<const Gate *> allBounds() {
  std::vector<const Gate *> out;
  for (EntryKind k : {EntryKind::Timing, EntryKind::Power, EntryKind::Capacitance,
                      EntryKind::Leakage, EntryKind::Constraint, EntryKind::PulseWidth,
                      EntryKind::MaxCap, EntryKind::Sense, EntryKind::Level})
    out.push_back(&boundOf(k));
  return out;
}

double boundError(const Gate &b, double model, double reference) {
  // A value that is not a number is as far from any other as can be: it
  // must rank as the worst error, never as 0 (NaN fails every comparison).
  if (!std::isfinite(model) || !std::isfinite(reference))
    return INFINITY;
  const double d = std::fabs(model - reference);
  if (b.form != GateForm::Relative)
    return d;
  const double scale = std::max(std::fabs(reference), b.floor / b.limit);
  return scale > 0 ? d / scale : (d > 0 ? INFINITY : 0);
}

double boundLimit(const Gate &b) { return b.limit; }

bool withinBound(const Gate &b, double model, double reference) {
  return b.form == GateForm::Relative ? gatePasses(b, model, reference)
                                      : gatePasses(b, model - reference);
}

} // namespace yaps::verify
