// SPDX-License-Identifier: Apache-2.0
#pragma once

#include <stdexcept>
#include <string>

namespace yaps {

// Messages print as "[ERROR SPC-0042] text": a module prefix and an id that is
// unique within the module, so a user can search for it.
std::string formatMessage(const char* severity, const char* module, int id,
                          const std::string& text);

// A mistake of the user's (bad input, missing file): clear and actionable.
class UserError : public std::runtime_error {
public:
  UserError(const char* module, int id, const std::string& text)
      : std::runtime_error(formatMessage("ERROR", module, id, text)) {}
};

// A fault of ours or of a tool we drive (a failed measure, a crashed simulator).
class InternalError : public std::runtime_error {
public:
  InternalError(const char* module, int id, const std::string& text)
      : std::runtime_error(formatMessage("ERROR", module, id, text)) {}
};

// Prints a warning to stderr.
void warn(const char* module, int id, const std::string& text);
// Prints an informational line to stderr.
void info(const char* module, int id, const std::string& text);

} // namespace yaps
