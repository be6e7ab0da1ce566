// SPDX-License-Identifier: Apache-2.0
#pragma once

// Direct characterisation of one cell at one condition: the reference
// (shipped) Liberty gives the structure (pins, functions, arcs, grids, `when`
// states), our ngspice runs give every value.

#include "char/CellNetlist.hh"
#include "char/DelvtoMap.hh"
#include "liberty/LibertyModel.hh"
#include "sens/Condition.hh"
#include "spice/NgspiceRunner.hh"

#include <map>
#include <string>
#include <vector>

namespace yaps::chr {

struct CharOptions {
  Condition condition;
  // Requested shift -> applied delvto (DelvtoMap.hh); planFlow calibrates it
  // for the condition's temperature and the cells' devices.
  DelvtoMap delvto;
  double vdd = 1.8;
  // Transient controls; the step bounds the solver's largest step (ngspice
  // takes min(tstep, span/50) as its largest step: these decks run step-
  // capped, so CPU goes as 1/tstep). 5 ps: against tstep 1e-12 with reltol
  // 1e-4 the largest run-to-run difference of lpflow_clkbufkapwr_2 and
  // lpflow_isobufsrc_4 is 1.05 ps (timing) and 0.97 fJ (power); 2 ps cuts
  // that to 0.15 ps / 0.16 fJ for 1.6x the CPU, and 2.7x on one core (use
  // --tstep 2e-12 for studies that need it; docs/sensitivity.md).
  std::string tstep = "5e-12";
  std::string options = "method=gear";
  double windowBase = 2e-9;  // s, plus two input ramps
  double windowAtMaxLoad = 12e-9; // s added at the grid's largest load
  int bisections = 12;            // constraint search: 6 ns / 2^12 = 1.5 ps
};

using PinState = std::map<std::string, bool>;

// What to measure for a cell, and where each result lands.
struct ArcPlan {
  std::string outPin, relatedPin, timingSense, timingType, deck;
  PinState side;          // held inputs
  bool outRisesFirst = true; // output edge on the input's (or enable's) first edge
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
  PinState side;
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

struct LeakagePlan {
  std::vector<std::string> whens;
  std::vector<PinState> states; // may name the output (a latch's stored Q)
  size_t job = 0;
};

struct CellPlan {
  liberty::Cell reference;
  CellNetlist netlist;
  std::vector<std::string> supplies; // power pins whose net feeds a device
  std::vector<ArcPlan> arcs;
  std::vector<HiddenPlan> hidden;
  std::vector<ConstraintPlan> constraints;
  LeakagePlan leakage;
  // The supply whose energy group also books the nwell's (VPB) charge: pFET
  // drain junctions and gate-to-body capacitance sit on the nwell, which is
  // tied to a supply, so its charge is that supply's energy (docs/energy.md).
  std::string nwellSupply;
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
  std::map<std::string, std::string> commonValues(const CellPlan &plan,
                                                  const std::string &title) const;
  std::string slewList(const std::vector<double> &v) const;

  liberty::LibraryHeader header_;
  CharOptions options_;
};

// The states of the other inputs in which toggling `pin` holds the output
// (hidden power is measured there) and those in which it switches the output,
// from the output's function (a latch's data pin: enable low holds, high
// switches). A state names only input pins, so each is a `when` minterm.
struct PinStates {
  std::vector<PinState> held, switching;
};
PinStates hiddenPinStates(const liberty::Cell &reference, const std::string &pin);
// A `when` minterm in the order of the cell's pins: "!A&SLEEP".
std::string whenMinterm(const liberty::Cell &cell, const PinState &s);
// The `when` of a set of states: their minterms joined by '|', "" if none.
std::string whenOfStates(const liberty::Cell &cell,
                         const std::vector<PinState> &states);

// Short cell name: "lpflow_clkbufkapwr_2" for "sky130_fd_sc_hd__lpflow_clkbufkapwr_2".
std::string shortCellName(const std::string &cellName);
std::string fullCellName(const std::string &shortName);

} // namespace yaps::chr
