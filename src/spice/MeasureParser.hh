// SPDX-License-Identifier: Apache-2.0
#pragma once

#include <map>
#include <string>
#include <vector>

namespace yaps::spice {

// The measures of one table point: measure name to value.
using PointMeasures = std::map<std::string, double>;

// Parses the output of a deck that follows our protocol: for each point the
// deck prints a line "@yaps-point <index>" and then `print`s its measures as
// "name = value" lines; it ends with "@yaps-end". Every point 0..points-1 must
// carry every expected measure; anything missing is an InternalError that
// names the deck, the point, the measure and ngspice's own complaint.
std::vector<PointMeasures> parseMeasures(const std::string &output,
                                         const std::string &deckName,
                                         int points,
                                         const std::vector<std::string> &expected);

// The lines of ngspice output that explain a failure (errors, failed
// measures, timestep too small), at most a few.
std::string ngspiceComplaints(const std::string &output);

} // namespace yaps::spice
