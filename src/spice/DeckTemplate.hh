// SPDX-License-Identifier: Apache-2.0
#pragma once

#include <map>
#include <string>

namespace yaps::spice {

// A SPICE deck template under decks/: plain ngspice text with {{key}}
// placeholders. Filling checks both ways: a placeholder without a value and a
// value without a placeholder are errors, so a typo cannot pass silently.
class DeckTemplate {
public:
  DeckTemplate(std::string name, std::string text);
  // Loads decks/<name> from the decks folder (YAPS_DECKS or the source tree).
  static DeckTemplate load(const std::string &name);
  std::string fill(const std::map<std::string, std::string> &values) const;
  const std::string &name() const { return name_; }

private:
  std::string name_;
  std::string text_;
};

// The folder holding the deck templates.
std::string decksDir();
// Reads a whole file; a missing file is a UserError naming it.
std::string readTextFile(const std::string &path);
// Writes a file atomically (temp file + rename).
void writeTextFileAtomic(const std::string &path, const std::string &text);

} // namespace yaps::spice
