// SPDX-License-Identifier: Apache-2.0
#include "char/DeckValues.hh"

#include "spice/NgspiceRunner.hh"
#include "util/Message.hh"
#include "util/Text.hh"

#include <algorithm>

namespace yaps::chr {

std::string spiceNumber(double v) { return formatNumber(v, 9); }

std::string secondsList(const std::vector<double> &ns) {
  std::string out;
  for (double x : ns)
    out += (out.empty() ? "" : " ") + spiceNumber(x * 1e-9);
  return out;
}

std::string faradsList(const std::vector<double> &pf) {
  std::string out;
  for (double x : pf)
    out += (out.empty() ? "" : " ") + spiceNumber(x * 1e-12);
  return out;
}

DeckValues commonDeckValues(const CharOptions &options,
                            const CellNetlist &netlist,
                            const std::string &title) {
  std::string pins;
  for (const auto &port : netlist.ports())
    pins += (pins.empty() ? "" : " ") + lower(port);
  return {
      {"title", title},
      {"models", spice::modelSection()},
      {"cell_subckt", netlist.subcktText()},
      {"temp", spiceNumber(options.condition.tempC)},
      {"options", options.options},
      {"vdd", spiceNumber(options.vdd)},
      {"dut_pins", pins},
      {"cell", netlist.name()},
      {"delvto", netlist.delvtoLines("xdut", options.condition, options.delvto)},
  };
}

void addThresholdValues(DeckValues &v, const liberty::LibraryHeader &header) {
  v["in_pct"] = spiceNumber(header.inputThresholdPctRise);
  v["out_pct"] = spiceNumber(header.outputThresholdPctRise);
  v["slew_lo_pct"] = spiceNumber(header.slewLowerThresholdPctRise);
  v["slew_hi_pct"] = spiceNumber(header.slewUpperThresholdPctRise);
}

void addTransientValues(DeckValues &v, const CharOptions &options,
                        double stepsPerEdge, bool bisection) {
  v["step_max"] = bisection ? options.bisectionTstep() : options.tstep;
  v["step_min"] = spiceNumber(options.stepMin);
  v["steps_per_edge"] = spiceNumber(stepsPerEdge);
  v["retries"] = std::to_string(options.retries);
}

double largestStep(const CharOptions &options, double rampS, double stepsPerEdge,
                   bool bisection) {
  return std::clamp(rampS / stepsPerEdge, options.stepMin,
                    std::stod(bisection ? options.bisectionTstep() : options.tstep));
}

void checkThresholds(const liberty::LibraryHeader &h) {
  auto same = [&](double rise, double fall, const char *name) {
    if (rise != fall)
      throw UserError("CHR", 70,
                      std::string("the reference header's ") + name +
                          " differs between rise (" + spiceNumber(rise) +
                          ") and fall (" + spiceNumber(fall) +
                          "): Yaps measures both edges at one level; expected "
                          "equal rise and fall thresholds");
  };
  same(h.inputThresholdPctRise, h.inputThresholdPctFall, "input_threshold_pct");
  same(h.outputThresholdPctRise, h.outputThresholdPctFall, "output_threshold_pct");
  same(h.slewLowerThresholdPctRise, h.slewLowerThresholdPctFall,
       "slew_lower_threshold_pct");
  same(h.slewUpperThresholdPctRise, h.slewUpperThresholdPctFall,
       "slew_upper_threshold_pct");
}

} // namespace yaps::chr
