// SPDX-License-Identifier: Apache-2.0
#pragma once

// The `.option` line a user gives (--spice-options), checked before any deck
// runs: ngspice ignores an option name it does not know without a word, and
// on a bad value it prints a line and goes on with its default, so a typo
// would give other numbers with exit 0.

#include <string>

namespace yaps::spice {

// Every word of the line is `name=value` or a bare flag that ngspice's
// manual lists for .options (general, DC, transient and element options);
// values are numbers (SPICE suffixes allowed) except method (gear,
// trap or trapezoidal). A UserError naming the word and what was expected
// otherwise.
void checkOptionLine(const std::string &line);

// The lines of an ngspice log that say an option was rejected ("bad type
// given for option", "unsupported integration method", ...); empty when
// none. A deck whose log has one is an error: its values were computed with
// other controls than asked.
std::string rejectedOptions(const std::string &ngspiceOutput);

} // namespace yaps::spice
