// SPDX-License-Identifier: Apache-2.0
#include "liberty/Sdc.hh"

#include "util/Message.hh"
#include "util/NumberText.hh"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace yaps::liberty {

namespace {

// Splits a line into words, keeping [...] and {...} groups as one word
// without their brackets' contents split.
std::vector<std::string> words(const std::string &line) {
  std::vector<std::string> out;
  std::string cur;
  int depth = 0;
  for (char c : line) {
    if ((c == ' ' || c == '\t') && depth == 0) {
      if (!cur.empty())
        out.push_back(cur);
      cur.clear();
      continue;
    }
    if (c == '[' || c == '{')
      ++depth;
    if (c == ']' || c == '}')
      --depth;
    cur += c;
  }
  if (!cur.empty())
    out.push_back(cur);
  return out;
}

// The ports a [get_ports x], [get_ports {a b}], [all_inputs] or
// [all_outputs] word names; "*" for all.
std::vector<std::string> ports(const std::string &w) {
  if (w == "[all_outputs]" || w == "[all_inputs]")
    return {"*"};
  const std::string head = "[get_ports ";
  if (w.rfind(head, 0) != 0 || w.back() != ']')
    return {};
  std::string inner = w.substr(head.size(), w.size() - head.size() - 1);
  if (!inner.empty() && inner.front() == '{')
    inner = inner.substr(1, inner.size() - 2);
  std::istringstream in(inner);
  std::vector<std::string> out;
  for (std::string p; in >> p;)
    out.push_back(p);
  return out;
}

} // namespace

double SdcBoundary::loadOf(const std::string &port) const {
  auto it = loads.find(port);
  if (it == loads.end())
    it = loads.find("*");
  if (it == loads.end())
    throw UserError("SDC", 1, name + ": no set_load for port " + port);
  return it->second;
}

SdcBoundary readSdc(const std::string &text, const std::string &name) {
  SdcBoundary b;
  b.name = name;
  std::istringstream in(text);
  int n = 0;
  for (std::string line; std::getline(in, line);) {
    ++n;
    const std::string at = name + ":" + std::to_string(n);
    if (line.find('#') != std::string::npos)
      line = line.substr(0, line.find('#'));
    std::vector<std::string> w = words(line);
    if (w.empty())
      continue;
    auto number = [&](const std::string &t) {
      std::string why;
      const std::optional<double> v = readFiniteNumber(t, &why);
      if (!v)
        throw UserError("SDC", 2, at + ": '" + t + "' " + why);
      return *v;
    };
    // The ports a word names; a form outside the subset is an error, never
    // an empty list that would drop the command.
    auto portsOf = [&](const std::string &word) {
      std::vector<std::string> p = ports(word);
      if (p.empty())
        throw UserError("SDC", 6, at + ": '" + word + "' names no ports the reader knows "
                                               "([get_ports ...], [all_inputs], [all_outputs])");
      return p;
    };
    auto option = [&](const std::string &opt) -> std::string {
      for (size_t i = 1; i + 1 < w.size(); ++i)
        if (w[i] == opt)
          return w[i + 1];
      throw UserError("SDC", 3, at + ": " + w[0] + " without " + opt);
    };
    const std::string &cmd = w[0];
    if (cmd == "create_clock") {
      b.clockPeriod = number(option("-period"));
      if (w.back().rfind("[get_ports", 0) == 0)
        b.clockPort = ports(w.back()).at(0);
    } else if (cmd == "set_input_transition" && w.size() >= 3) {
      b.inputTransition = number(w[1]);
    } else if (cmd == "set_load" && w.size() >= 3) {
      for (const auto &p : portsOf(w[2]))
        b.loads[p] = number(w[1]);
    } else if (cmd == "set_case_analysis" && w.size() >= 3) {
      for (const auto &p : portsOf(w[2]))
        b.caseAnalysis[p] = number(w[1]) != 0;
    } else if (cmd == "set_power_activity") {
      SdcActivity a{number(option("-activity")), number(option("-duty"))};
      for (const auto &p : portsOf(option("-input_ports")))
        b.activities[p] = a;
    } else if (cmd == "set_input_delay" || cmd == "set_output_delay") {
      continue; // no boundary value of ours: the paths start and end at 0
    } else {
      throw UserError("SDC", 4, at + ": '" + cmd + "' is outside the SDC subset Yaps reads");
    }
  }
  return b;
}

SdcBoundary readSdcFile(const std::string &path) {
  std::ifstream in(path);
  if (!in)
    throw UserError("SDC", 5, "cannot open SDC file '" + path + "'");
  std::stringstream ss;
  ss << in.rdbuf();
  return readSdc(ss.str(), std::filesystem::path(path).filename().string());
}

} // namespace yaps::liberty
