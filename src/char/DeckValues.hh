// SPDX-License-Identifier: Apache-2.0
#pragma once

// The placeholder values that every planner's decks share: the models, the
// cell's subckt and pins, the condition, the header's thresholds and the
// transient controls. One place, so that each entry kind's planner fills its
// deck the same way.

#include "char/CellNetlist.hh"
#include "char/CharOptions.hh"
#include "liberty/LibertyModel.hh"

#include <map>
#include <string>
#include <vector>

namespace yaps::chr {

using DeckValues = std::map<std::string, std::string>;

// A number as a deck writes it (%.9g).
std::string spiceNumber(double v);
// Liberty times (ns) as a deck's list of seconds: "1e-11 2.30506e-11 ...".
std::string secondsList(const std::vector<double> &ns);
// Liberty capacitances (pF) as a deck's list of farads.
std::string faradsList(const std::vector<double> &pf);

// title, models, cell_subckt, temp, options, vdd, dut_pins, cell, delvto.
DeckValues commonDeckValues(const CharOptions &options,
                            const CellNetlist &netlist,
                            const std::string &title);
// in_pct, out_pct, slew_lo_pct, slew_hi_pct from the header (rise values;
// checkThresholds() has made sure the fall ones are equal).
void addThresholdValues(DeckValues &v, const liberty::LibraryHeader &header);
// step_max, step_min, steps_per_edge (the deck kind's: CharOptions::
// stepsPerEdge, hiddenStepsPerEdge or constraintStepsPerEdge), retries.
// `bisection`: a constraint search's deck, whose largest step is
// CharOptions::bisectionTstep() .
void addTransientValues(DeckValues &v, const CharOptions &options,
                        double stepsPerEdge, bool bisection = false);
// The largest step a deck takes on an edge of full ramp `rampS` (s): the
// rule the decks apply (ramp / stepsPerEdge within [stepMin, tstep]), for
// the planners' cost estimates.
double largestStep(const CharOptions &options, double rampS, double stepsPerEdge,
                   bool bisection = false);
// The decks measure an edge at one set of levels whichever way it moves, so
// the header's rise and fall thresholds must agree; a UserError otherwise.
void checkThresholds(const liberty::LibraryHeader &header);

} // namespace yaps::chr
