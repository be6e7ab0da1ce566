// SPDX-License-Identifier: Apache-2.0
#pragma once

// Direct characterisation of one cell at one condition: the reference
// (shipped) Liberty gives the structure (pins, functions, which arcs, grids,
// `when` states), our ngspice runs give every value, the kit's LEF the area.
// Each entry kind has its planner: arcs, hidden power and constraints here,
// leakage (LeakagePlanner), min_pulse_width (PulseWidthPlanner), the pins'
// limits from the tables (PinLimits).

#include "char/CellName.hh"
#include "char/CellNetlist.hh"
#include "char/CharOptions.hh"
#include "char/LeakagePlanner.hh"
#include "char/PinState.hh"
#include "char/PulseWidthPlanner.hh"
#include "liberty/LibertyModel.hh"
#include "sens/Condition.hh"
#include "spice/NgspiceRunner.hh"

#include <map>
#include <string>
#include <vector>

namespace yaps::chr {

// What to measure for a cell, and where each result lands.
struct ArcPlan {
  std::string outPin, relatedPin, timingType, deck;
  PinState side;          // held inputs
  // What the function says of the output on the input's first edge (a
  // rising one): the measured direction must agree.
  bool outRisesFirst = true;
  std::vector<double> slews, loads;
  // Decks of the arc: deck k holds slew rows [firstRow[k], firstRow[k+1]), so
  // that a big cell's arc does not leave the other cores idle at the end.
  std::vector<size_t> jobs, firstRow;
  size_t deckOfRow(size_t row) const {
    size_t k = 0;
    while (k + 1 < firstRow.size() && firstRow[k + 1] <= row)
      ++k;
    return k;
  }
  size_t jobOfRow(size_t row) const { return jobs.at(deckOfRow(row)); }
  size_t pointOf(size_t row, size_t load) const {
    return (row - firstRow.at(deckOfRow(row))) * loads.size() + load;
  }
};

struct HiddenPlan {
  std::string pin, outPin, when;
  // The `when` of the states in which `pin` switches the output ("" if it
  // never does): the pin's complement group, valued as the mean of its held
  // states, the hidden energy the output arcs are written net of.
  std::string switchingWhen;
  PinState side; // may name a latch's stored output
  std::vector<double> slews;
  double load = 0;
  size_t job = 0;
};

// setup_falling / hold_falling of a latch's data pin against its enable:
// one bisection deck per D edge.
struct ConstraintPlan {
  std::string pin, relatedPin, timingType;
  std::vector<double> relatedSlews, constrainedSlews;
  size_t jobRise = 0, jobFall = 0;
};

struct CellPlan {
  liberty::Cell reference;
  CellNetlist netlist;
  std::vector<std::string> supplies; // power pins whose net feeds a device
  std::vector<ArcPlan> arcs;
  std::vector<HiddenPlan> hidden;
  std::vector<ConstraintPlan> constraints;
  std::vector<PulseWidthPlan> pulseWidths;
  LeakagePlan leakage;
  // The supply whose energy group also books the nwell's (VPB) charge: pFET
  // drain junctions and gate-to-body capacitance sit on the nwell, which is
  // tied to a supply, so its charge is that supply's energy (docs/energy.md).
  std::string nwellSupply;
  // The cell's decks are jobs [firstJob, endJob) of the list plan() filled.
  size_t firstJob = 0, endJob = 0;
  // µm², the placement boundary of the cell's layout (its LEF MACRO's SIZE),
  // which planFlow reads once for every cell of a flow.
  double area = 0;
};

class Characteriser {
public:
  Characteriser(liberty::LibraryHeader header, CharOptions options);

  // Adds the cell's decks to `jobs` and returns the plan that reads them back.
  CellPlan plan(const liberty::Cell &reference, const CellNetlist &netlist,
                std::vector<spice::DeckJob> &jobs) const;
  // Builds the Liberty cell from the deck results (indexed like `jobs`).
  liberty::Cell assemble(const CellPlan &plan,
                         const std::vector<spice::DeckResult> &results) const;

  const CharOptions &options() const { return options_; }
  const liberty::LibraryHeader &header() const { return header_; }

private:
  liberty::LibraryHeader header_;
  CharOptions options_;
};

// The states of the other pins in which toggling `pin` holds the output
// (hidden power is measured there) and those in which it switches the output,
// from the output's function. A latch's data pin: enable low holds, high
// switches; its enable: D equal to the stored Q holds, D != Q switches (those
// states name the output pin). Each state is a `when` minterm.
struct PinStates {
  std::vector<PinState> held, switching;
};
PinStates hiddenPinStates(const liberty::Cell &reference, const std::string &pin);

} // namespace yaps::chr
