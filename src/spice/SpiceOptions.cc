// SPDX-License-Identifier: Apache-2.0
#include "spice/SpiceOptions.hh"

#include "util/Message.hh"
#include "util/Text.hh"

#include <map>
#include <regex>
#include <sstream>

namespace yaps::spice {

namespace {

enum class OptionValue { Flag, Number, Method };

// ngspice's .options (manual, chapter "Simulator Variables"/".options").
const std::map<std::string, OptionValue> &knownOptions() {
  static const std::map<std::string, OptionValue> known{
      // general
      {"acct", OptionValue::Flag}, {"noacct", OptionValue::Flag},
      {"noinit", OptionValue::Flag}, {"list", OptionValue::Flag},
      {"norefvalue", OptionValue::Flag}, {"nopage", OptionValue::Flag},
      {"node", OptionValue::Flag}, {"opts", OptionValue::Flag},
      {"savecurrents", OptionValue::Flag}, {"seed", OptionValue::Number},
      {"seedinfo", OptionValue::Flag}, {"temp", OptionValue::Number},
      {"tnom", OptionValue::Number}, {"warn", OptionValue::Number},
      {"maxwarns", OptionValue::Number}, {"cshunt", OptionValue::Number},
      {"klu", OptionValue::Flag}, {"sparse", OptionValue::Flag},
      // DC
      {"abstol", OptionValue::Number}, {"gmin", OptionValue::Number},
      {"gminsteps", OptionValue::Number}, {"gshunt", OptionValue::Number},
      {"itl1", OptionValue::Number}, {"itl2", OptionValue::Number},
      {"keepopinfo", OptionValue::Flag}, {"noopiter", OptionValue::Flag},
      {"pivrel", OptionValue::Number}, {"pivtol", OptionValue::Number},
      {"reltol", OptionValue::Number}, {"rseries", OptionValue::Number},
      {"rshunt", OptionValue::Number}, {"vntol", OptionValue::Number},
      {"noopac", OptionValue::Flag},
      // transient
      {"autostop", OptionValue::Flag}, {"chgtol", OptionValue::Number},
      {"interp", OptionValue::Flag}, {"itl3", OptionValue::Number},
      {"itl4", OptionValue::Number}, {"itl5", OptionValue::Number},
      {"itl6", OptionValue::Number}, {"maxevtiter", OptionValue::Number},
      {"maxopalter", OptionValue::Number}, {"maxord", OptionValue::Number},
      {"method", OptionValue::Method}, {"noopalter", OptionValue::Flag},
      {"ramptime", OptionValue::Number}, {"srcsteps", OptionValue::Number},
      {"trtol", OptionValue::Number}, {"xmu", OptionValue::Number},
      // elements
      {"badmos3", OptionValue::Flag}, {"defad", OptionValue::Number},
      {"defas", OptionValue::Number}, {"defl", OptionValue::Number},
      {"defw", OptionValue::Number}, {"scale", OptionValue::Number},
      {"trytocompact", OptionValue::Flag}};
  return known;
}

} // namespace

void checkOptionLine(const std::string &line) {
  // A SPICE number: digits, an exponent and one scale suffix (1e-4, 10p, 2meg).
  static const std::regex number(
      R"([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|mil|[fpnumkgt])?[a-z]*)",
      std::regex::icase);
  std::istringstream in(line);
  std::string word;
  bool any = false;
  while (in >> word) {
    any = true;
    const size_t eq = word.find('=');
    const std::string name = lower(word.substr(0, eq));
    const std::string value = eq == std::string::npos ? "" : word.substr(eq + 1);
    auto it = knownOptions().find(name);
    if (it == knownOptions().end())
      throw UserError("SPC", 60, "--spice-options '" + line + "': '" + name +
                                     "' is not an ngspice option (ngspice ignores unknown "
                                     "options without a word); expected names such as "
                                     "method, reltol, abstol, vntol, trtol, gmin, itl4");
    switch (it->second) {
    case OptionValue::Flag:
      if (eq != std::string::npos)
        throw UserError("SPC", 61, "--spice-options '" + line + "': '" + name +
                                       "' is a flag and takes no value");
      break;
    case OptionValue::Number:
      if (!std::regex_match(value, number))
        throw UserError("SPC", 62, "--spice-options '" + line + "': " + name + "='" +
                                       value + "': expected a number");
      break;
    case OptionValue::Method: {
      const std::string m = lower(value);
      if (m != "gear" && m != "trap" && m != "trapezoidal")
        throw UserError("SPC", 63, "--spice-options '" + line + "': method='" + value +
                                       "': expected gear, trap or trapezoidal");
      break;
    }
    }
  }
  if (!any)
    throw UserError("SPC", 64, "--spice-options is empty: expected ngspice options such as "
                               "'method=gear reltol=1e-4'");
}

std::string rejectedOptions(const std::string &out) {
  std::istringstream in(out);
  std::string line, found;
  while (std::getline(in, line))
    if (line.find("bad type given for option") != std::string::npos ||
        line.find("unsupported integration method") != std::string::npos ||
        line.find("unknown option") != std::string::npos ||
        line.find("no such option") != std::string::npos)
      found += (found.empty() ? "" : "; ") + line;
  return found;
}

} // namespace yaps::spice
