// SPDX-License-Identifier: Apache-2.0
#pragma once

// The subset of SDC that our designs' boundaries use (tests/cases/designs/
// *.sdc): create_clock, set_input_transition, set_load, set_case_analysis and
// set_power_activity, read into values, so that a test can drive an ngspice
// deck with the same boundary and compare it with the spec. Commands outside
// the subset that set no boundary value (set_input_delay, set_output_delay)
// are passed over; any other command is a UserError naming it and the line.

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace yaps::liberty {

struct SdcActivity {
  double activity = 0; // transitions per clock period
  double duty = 0;     // probability of 1
};

struct SdcBoundary {
  std::string name;
  std::optional<double> clockPeriod;     // ns
  std::string clockPort;                 // empty: a virtual clock
  std::optional<double> inputTransition; // ns, on every input
  // set_load per port; "*" for [all_outputs].
  std::map<std::string, double> loads;   // pF
  std::map<std::string, bool> caseAnalysis;
  std::map<std::string, SdcActivity> activities;
  // The load of a port: its own, else the all-outputs one; none: UserError.
  double loadOf(const std::string &port) const;
};

SdcBoundary readSdc(const std::string &text, const std::string &name);
SdcBoundary readSdcFile(const std::string &path);

} // namespace yaps::liberty
