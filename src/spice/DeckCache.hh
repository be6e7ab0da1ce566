// SPDX-License-Identifier: Apache-2.0
#pragma once

#include <optional>
#include <string>

namespace yaps::spice {

// Results of decks keyed by SHA-256 of (deck text + ngspice version). An
// entry holds the measure lines of a run and ends with a checksum line, so a
// truncated or corrupt entry is detected and the deck re-run.
class DeckCache {
public:
  explicit DeckCache(std::string dir);
  static std::string key(const std::string &deckText,
                         const std::string &ngspiceVersion);
  std::optional<std::string> load(const std::string &key) const;
  void store(const std::string &key, const std::string &measureText) const;
  std::string pathOf(const std::string &key) const;
  const std::string &dir() const { return dir_; }

private:
  std::string dir_;
};

// Keeps only the lines that the measure protocol needs.
std::string measureLines(const std::string &ngspiceOutput);

} // namespace yaps::spice
