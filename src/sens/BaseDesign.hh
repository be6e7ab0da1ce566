// SPDX-License-Identifier: Apache-2.0
#pragma once

// The base set's design: the runs that span the validated box (ΔVthn,
// ΔVthp in ±50 mV, T in −40..125 C), the transient controls they run at and
// the terms each entry kind is fitted with. docs/sensitivity.md has the
// measurement behind every choice.

#include "sens/DesignFit.hh"
#include "sens/RunSet.hh"

#include <array>
#include <string>
#include <vector>

namespace yaps {

struct BaseDesign {
  std::string name;               // part of the stored run sets' names
  std::vector<DesignRun> runs;
  std::array<KindTerms, 4> terms; // indexed by EntryKind
  size_t wholeRuns() const;
  size_t leakageRuns() const;
};

const BaseDesign& defaultBaseDesign();

// The controls of the design's runs: the char's largest step (5 ps) for
// arcs, hidden power and leakage, 2 ps and 18 bisections for the
// constraint searches (docs/sensitivity.md).
void useDesignControls(chr::FlowOptions& flow);

} // namespace yaps
