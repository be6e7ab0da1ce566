// SPDX-License-Identifier: Apache-2.0
#pragma once

// Checks of the CLI's numbers and the paths a command will write, done before
// any deck runs: a mistyped option or an unwritable folder is reported at
// once, with an id, never after the simulations it would waste.

#include <CLI/CLI.hpp>

#include <string>

namespace yaps::app {

// A finite number in lo..hi: "nan", "inf" and "12abc" are refused by name
// (CLI11's Range lets NaN through, since NaN compares false).
CLI::Validator finiteIn(double lo, double hi);
// A whole number in lo..hi.
CLI::Validator wholeIn(long lo, long hi);

// The output folder: not empty, creatable, a folder and writable; a
// UserError naming the option otherwise.
void prepareOutDir(const std::string &dir, const std::string &option);
// A report file: not empty, not a folder, its folder creatable and writable.
void prepareReportPath(const std::string &path, const std::string &option);
// The deck cache: a folder that exists or can be made, or a warning and no
// cache (the run goes on without it). A folder that cannot be written is
// still read, with a warning that new results are not kept.
std::string usableCacheDir(const std::string &dir);

} // namespace yaps::app
