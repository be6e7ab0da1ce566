// SPDX-License-Identifier: Apache-2.0
#include "spice/DeckCache.hh"

#include "spice/DeckTemplate.hh"
#include "spice/Sha256.hh"
#include "util/Message.hh"

#include <filesystem>
#include <sstream>

namespace yaps::spice {

namespace fs = std::filesystem;

static const char *kFooter = "@yaps-cache-sha256 ";

DeckCache::DeckCache(std::string dir) : dir_(std::move(dir)) {}

std::string DeckCache::key(const std::string &deckText,
                           const std::string &ngspiceVersion) {
  return sha256Hex(deckText + "\n* ngspice: " + ngspiceVersion + "\n");
}

std::string DeckCache::pathOf(const std::string &key) const {
  return dir_ + "/" + key.substr(0, 2) + "/" + key + ".meas";
}

std::optional<std::string> DeckCache::load(const std::string &key) const {
  std::string path = pathOf(key);
  if (!fs::exists(path))
    return std::nullopt;
  std::string text = readTextFile(path);
  size_t at = text.rfind(kFooter);
  if (at == std::string::npos) {
    warn("SPC", 30, "cache entry " + path + " is truncated; re-running");
    return std::nullopt;
  }
  std::string body = text.substr(0, at);
  std::string sum = text.substr(at + std::string(kFooter).size());
  while (!sum.empty() && (sum.back() == '\n' || sum.back() == '\r'))
    sum.pop_back();
  if (sum != sha256Hex(body)) {
    warn("SPC", 31, "cache entry " + path + " is corrupt; re-running");
    return std::nullopt;
  }
  return body;
}

void DeckCache::store(const std::string &key,
                      const std::string &measureText) const {
  writeTextFileAtomic(pathOf(key),
                      measureText + kFooter + sha256Hex(measureText) + "\n");
}

std::string measureLines(const std::string &ngspiceOutput) {
  std::istringstream in(ngspiceOutput);
  std::string line, out;
  bool inPoint = false;
  while (std::getline(in, line)) {
    if (line.rfind("@yaps", 0) == 0) {
      out += line + "\n";
      inPoint = line.rfind("@yaps-point", 0) == 0;
      continue;
    }
    if (inPoint && line.find(" = ") != std::string::npos)
      out += line + "\n";
  }
  return out;
}

} // namespace yaps::spice
