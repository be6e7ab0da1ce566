// SPDX-License-Identifier: Apache-2.0
#include "spice/DeckTemplate.hh"

#include "util/Cleanup.hh"
#include "util/Message.hh"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <unistd.h>

namespace yaps::spice {

namespace fs = std::filesystem;

DeckTemplate::DeckTemplate(std::string name, std::string text)
    : name_(std::move(name)), text_(std::move(text)) {}

std::string decksDir() {
  if (const char *env = std::getenv("YAPS_DECKS"))
    return env;
  return std::string(YAPS_SOURCE_DIR) + "/decks";
}

std::string readTextFile(const std::string &path) {
  std::ifstream in(path, std::ios::binary);
  if (!in)
    throw UserError("SPC", 1, "cannot read file '" + path + "'");
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

void writeTextFileAtomic(const std::string &path, const std::string &text) {
  fs::path p(path);
  std::error_code ec;
  if (p.has_parent_path()) {
    fs::create_directories(p.parent_path(), ec);
    if (ec)
      throw UserError("SPC", 8, "cannot write file '" + path + "': cannot create its folder (" +
                                    ec.message() + ")");
  }
  std::string tmp = path + ".tmp." + std::to_string(::getpid()) + "." +
                    std::to_string(reinterpret_cast<uintptr_t>(&text));
  trackScratch(tmp);
  // The half-written file never stays behind, whatever stops the write.
  auto fail = [&](int id, const std::string &why) {
    fs::remove(tmp, ec);
    untrackScratch(tmp);
    return UserError("SPC", id, "cannot write file '" + path + "': " + why);
  };
  {
    std::ofstream out(tmp, std::ios::binary);
    if (!out)
      throw fail(2, "cannot create '" + tmp + "'");
    out << text;
    out.flush();
    if (!out)
      throw fail(3, "the write to '" + tmp + "' failed (disk full?)");
  }
  fs::rename(tmp, path, ec);
  if (ec)
    throw fail(9, "cannot move '" + tmp + "' into place (" + ec.message() + ")");
  untrackScratch(tmp);
}

DeckTemplate DeckTemplate::load(const std::string &name) {
  std::string path = decksDir() + "/" + name;
  if (!fs::exists(path))
    throw UserError("SPC", 4,
                    "deck template '" + path +
                        "' not found (set YAPS_DECKS to the decks folder)");
  return DeckTemplate(name, readTextFile(path));
}

std::string DeckTemplate::fill(
    const std::map<std::string, std::string> &values) const {
  std::string out;
  out.reserve(text_.size() * 2);
  std::set<std::string> used;
  size_t pos = 0;
  while (true) {
    size_t open = text_.find("{{", pos);
    if (open == std::string::npos) {
      out.append(text_, pos, std::string::npos);
      break;
    }
    size_t close = text_.find("}}", open);
    if (close == std::string::npos)
      throw InternalError("SPC", 5,
                          "deck template '" + name_ + "': unclosed '{{'");
    out.append(text_, pos, open - pos);
    std::string key = text_.substr(open + 2, close - open - 2);
    auto it = values.find(key);
    if (it == values.end())
      throw InternalError("SPC", 6,
                          "deck template '" + name_ + "': no value for {{" +
                              key + "}}");
    out += it->second;
    used.insert(key);
    pos = close + 2;
  }
  for (const auto &[key, value] : values)
    if (!used.count(key))
      throw InternalError("SPC", 7,
                          "deck template '" + name_ + "' has no {{" + key +
                              "}} placeholder");
  return out;
}

} // namespace yaps::spice
