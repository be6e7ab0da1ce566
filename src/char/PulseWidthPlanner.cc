// SPDX-License-Identifier: Apache-2.0
#include "char/PulseWidthPlanner.hh"

#include "char/CellName.hh"
#include "char/DeckValues.hh"
#include "char/LatchState.hh"
#include "spice/DeckTemplate.hh"
#include "util/Message.hh"
#include "util/Text.hh"

#include <algorithm>

namespace yaps::chr {

std::vector<PulseWidthPlan>
planPulseWidths(const CharOptions &options, const liberty::LibraryHeader &header,
                const liberty::Cell &reference, const CellNetlist &netlist,
                double loadPf, std::vector<spice::DeckJob> &jobs) {
  const std::string name = shortCellName(reference.name);
  std::vector<PulseWidthPlan> plans;
  for (const auto &pin : reference.pins)
    for (const auto &arc : pin.timings) {
      if (arc.timingType != "min_pulse_width")
        continue;
      const auto &latch = reference.latch;
      auto rise = arc.tables.find("rise_constraint");
      if (!latch || pin.name != latch->enable || arc.tables.count("fall_constraint") ||
          rise == arc.tables.end() || rise->second.empty())
        throw InternalError("CHR", 75,
                            "cell " + name + ": min_pulse_width on " + pin.name +
                                " is characterised for a latch's enable with a "
                                "rise_constraint (high pulse) only");
      PulseWidthPlan p;
      p.pin = pin.name;
      p.relatedPin = arc.relatedPin.empty() ? pin.name : arc.relatedPin;
      p.relatedOutputPin = latchOutputPin(reference);
      p.templateName = rise->second.templateName;
      p.slews = rise->second.index1;
      if (p.slews.size() < 2)
        throw InternalError("CHR", 76, "cell " + name + ": min_pulse_width on " +
                                           pin.name + " has fewer than two slews");
      for (bool dRises : {true, false}) {
        DeckValues v = commonDeckValues(
            options, netlist,
            name + " min_pulse_width " + pin.name + (dRises ? " D rise" : " D fall"));
        addThresholdValues(v, header);
        v.erase("in_pct");
        v.erase("out_pct");
        addTransientValues(v, options, options.constraintStepsPerEdge, true);
        v["clk_node"] = lower(pin.name);
        v["data_node"] = lower(latch->dataIn);
        v["out_node"] = lower(p.relatedOutputPin);
        v["d_old"] = dRises ? "0" : spiceNumber(options.vdd);
        v["d_new"] = dRises ? spiceNumber(options.vdd) : "0";
        v["load"] = spiceNumber(loadPf * 1e-12);
        v["clk_slews"] = secondsList(p.slews);
        v["iterations"] = std::to_string(options.bisections);
        v["flat_max"] = spiceNumber(options.pulseFlatMax);
        v["settle"] = spiceNumber(options.pulseSettle);
        spice::DeckJob job;
        job.name = name + "/min_pulse_width " + pin.name + (dRises ? " D rise" : " D fall");
        job.text = spice::DeckTemplate::load("latch_pulse.sp").fill(v);
        job.points = static_cast<int>(p.slews.size());
        // Every point is a bisection of transients of about 12 ns + the pulse
        // (cost: steps x devices, as the other planners count it).
        const double rampFrac = (header.slewUpperThresholdPctRise -
                                 header.slewLowerThresholdPctRise) / 100;
        double steps = 0;
        for (double slew : p.slews) {
          double ramp = slew * 1e-9 / rampFrac;
          double step = largestStep(options, ramp, options.constraintStepsPerEdge, true);
          steps += (options.bisections + 2) * (12e-9 + 3 * ramp) / step;
        }
        job.cost = steps * static_cast<double>(netlist.devices().size());
        job.expected = {"width", "resolution", "edgelimited", "nohi", "step", "short"};
        (dRises ? p.jobRise : p.jobFall) = jobs.size();
        jobs.push_back(std::move(job));
      }
      plans.push_back(std::move(p));
    }
  return plans;
}

std::vector<PulseWidthResult>
assemblePulseWidths(const std::vector<PulseWidthPlan> &plans,
                    const std::vector<spice::DeckResult> &results) {
  std::vector<PulseWidthResult> out;
  for (const auto &p : plans) {
    PulseWidthResult r;
    r.pin = p.pin;
    r.arc.relatedPin = p.relatedPin;
    r.arc.relatedOutputPin = p.relatedOutputPin;
    r.arc.timingType = "min_pulse_width";
    liberty::Table t;
    t.templateName = p.templateName;
    t.index1 = p.slews;
    t.values = Eigen::MatrixXd::Zero(1, static_cast<Eigen::Index>(p.slews.size()));
    for (size_t i = 0; i < p.slews.size(); ++i) {
      double width = 0;
      bool limited = true;
      for (size_t job : {p.jobRise, p.jobFall}) {
        const auto &res = results.at(job);
        const auto &m = res.points.at(i);
        const std::string where = "deck " + res.name + ", point " + std::to_string(i);
        if (m.at("short") > 0)
          throw InternalError("CHR", 77, where + ": " + spiceNumber(m.at("short")) +
                                             " bisection trials stopped short after "
                                             "their re-runs or lost a measure");
        if (m.at("nohi") > 0)
          throw InternalError("CHR", 78, where + ": a pulse of flat top " +
                                             "beyond the search's bound still "
                                             "leaves Q short of the new D");
        width = std::max(width, m.at("width"));
        limited = limited && m.at("edgelimited") > 0;
      }
      t.values(0, static_cast<Eigen::Index>(i)) = width * 1e9;
      r.edgeLimited.push_back(limited);
    }
    r.arc.tables["rise_constraint"] = t;
    out.push_back(std::move(r));
  }
  return out;
}

} // namespace yaps::chr
