// SPDX-License-Identifier: Apache-2.0
#include "sens/BaseDesign.hh"

#include "sens/Surrogate.hh"

#include <algorithm>

namespace yaps {

size_t BaseDesign::wholeRuns() const {
  return static_cast<size_t>(std::count_if(runs.begin(), runs.end(),
                                           [](const DesignRun& r) { return !r.leakageOnly; }));
}

size_t BaseDesign::leakageRuns() const { return runs.size() - wholeRuns(); }

namespace {

BaseDesign makeDefault() {
  BaseDesign d;
  d.name = "v4";
  // Whole runs: a 3 x 3 grid of the thresholds (0 and +-50 mV each) at -15,
  // 40 and 95 C, and the thresholds at rest 25 C either side of each grid.
  for (double t : {-15.0, 40.0, 95.0}) {
    for (double n : {0.0, 50.0, -50.0})
      for (double p : {0.0, 50.0, -50.0}) d.runs.push_back({{n, p, t}, false});
    d.runs.push_back({{0, 0, t + 25}, false});
    d.runs.push_back({{0, 0, t - 25}, false});
  }
  // Timing, power and capacitance: the biquadratic in the thresholds times
  // (1, t, t^2), and t^3 (28 terms over the 33 runs).
  KindTerms poly;
  poly.coordinates = KindTerms::Coordinates::Plain;
  for (int c = 0; c <= 2; ++c)
    for (int a = 0; a <= 2; ++a)
      for (int b = 0; b <= 2; ++b) poly.monomials.push_back({a, b, c});
  poly.monomials.push_back({0, 0, 3});
  // Leakage: operating points alone on a grid, the thresholds at -50, 0 and
  // +50 mV and the temperature every 15 C (108 points a cell; about half a
  // characterisation of all seven cells).
  KindTerms leak;
  leak.model = KindTerms::Model::Grid;
  leak.gridVthnMv = {-50, 0, 50};
  leak.gridVthpMv = {-50, 0, 50};
  for (double t = -40; t <= 125 + 1e-9; t += 15) leak.gridTempC.push_back(t);
  leak.gridTempPoints = 4;
  for (double n : leak.gridVthnMv)
    for (double p : leak.gridVthpMv)
      for (double t : leak.gridTempC) d.runs.push_back({{n, p, t}, true});
  d.terms[static_cast<size_t>(EntryKind::Timing)] = poly;
  d.terms[static_cast<size_t>(EntryKind::Power)] = poly;
  d.terms[static_cast<size_t>(EntryKind::Capacitance)] = poly;
  d.terms[static_cast<size_t>(EntryKind::Leakage)] = leak;
  return d;
}

} // namespace

const BaseDesign& defaultBaseDesign() {
  static const BaseDesign d = makeDefault();
  return d;
}

void useDesignControls(chr::FlowOptions& flow) {
  flow.charOptions.tstep = "5e-12";
  flow.charOptions.constraintTstep = "2e-12";
  flow.charOptions.bisections = 18;
}

} // namespace yaps
