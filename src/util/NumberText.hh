// SPDX-License-Identifier: Apache-2.0
#pragma once

// Numbers typed by a user (options, condition files, SDC, fault files): one
// reading for all, so that "nan", "inf", "1e999" and "12abc" are refused the
// same way everywhere instead of becoming a value that no range check stops
// (every comparison with NaN is false).

#include <optional>
#include <string>

namespace yaps {

// Reads the whole text as one finite number (leading and trailing blanks
// allowed). Empty optional, with why set to a short phrase ("is not a number",
// "is not a finite number"), when it is not.
std::optional<double> readFiniteNumber(const std::string &text, std::string *why = nullptr);

// The same for a whole number (digits only, with an optional sign) that fits
// in a long.
std::optional<long> readWholeNumber(const std::string &text, std::string *why = nullptr);

// Why a text is not a finite number in lo..hi, as one phrase for a message
// ("'nan' is not a finite number", "'400' lies outside -273..400"); empty
// when it is one.
std::string numberInRangeProblem(const std::string &text, double lo, double hi);
std::string wholeInRangeProblem(const std::string &text, long lo, long hi);

} // namespace yaps
