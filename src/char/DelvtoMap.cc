// SPDX-License-Identifier: Apache-2.0
#include "char/DelvtoMap.hh"

#include "spice/DeckTemplate.hh"
#include "util/Message.hh"
#include "util/Text.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>

namespace yaps::chr {

namespace {

const char *kPrefix = "sky130_fd_pr__";

std::string num(double v) { return formatNumber(v, 9); }

// Sizes as keys: read from different texts (0.55 or 550000u) they differ in
// the last bits, so they are compared at 1e-6 µm.
DeviceSize key(const DeviceSize &s) {
  return DeviceSize{s.model, std::round(s.wUm * 1e6) / 1e6,
                    std::round(s.lUm * 1e6) / 1e6};
}

} // namespace

std::string shortModelName(const std::string &model) {
  return model.rfind(kPrefix, 0) == 0 ? model.substr(std::string(kPrefix).size())
                                      : model;
}

std::string deviceWrapperSubckt(const DeviceSize &size) {
  return ".subckt yaps_dev d g s b\nX0 d g s b " + size.model + " w=" + num(size.wUm) +
         " l=" + num(size.lUm) + "\n.ends yaps_dev\n";
}

bool DeviceSize::isPfet() const {
  return model.find("pfet") != std::string::npos;
}

std::string DeviceSize::label() const {
  return shortModelName(model) + " w=" + num(wUm) + " l=" + num(lUm);
}

std::vector<DeviceSize> deviceSizes(const std::vector<CellNetlist> &netlists) {
  std::set<DeviceSize> seen;
  for (const auto &n : netlists)
    for (const auto &d : n.devices())
      seen.insert(key(DeviceSize{d.model, d.wUm, d.lUm}));
  return {seen.begin(), seen.end()};
}

double DelvtoCurve::applied(double requestedMv, const std::string &what) const {
  const auto &x = measuredMv;
  const auto &y = appliedMv;
  if (x.size() < 4 || x.size() != y.size())
    throw InternalError("DVT", 1, what + ": calibration curve needs four or "
                                         "more points");
  if (requestedMv < x.front() || requestedMv > x.back())
    throw UserError("DVT", 2, what + ": requested threshold shift " +
                                  num(requestedMv) +
                                  " mV lies outside the calibrated range " +
                                  num(x.front()) + " .. " + num(x.back()) +
                                  " mV");
  // The four points around the request (clamped at the ends), Lagrange
  // cubic in the measured shift: the curve is near linear and smooth.
  size_t k = std::upper_bound(x.begin(), x.end(), requestedMv) - x.begin();
  size_t first = k < 2 ? 0 : std::min(k - 2, x.size() - 4);
  double sum = 0;
  for (size_t i = first; i < first + 4; ++i) {
    double term = y[i];
    for (size_t j = first; j < first + 4; ++j)
      if (j != i)
        term *= (requestedMv - x[j]) / (x[i] - x[j]);
    sum += term;
  }
  return sum;
}

VthDefinition parseVthDefinition(const std::string &text) {
  if (text == "cc")
    return VthDefinition::ConstantCurrent;
  if (text == "model")
    return VthDefinition::Model;
  throw UserError("DVT", 3, "threshold definition '" + text +
                                "': expected cc (the constant-current "
                                "threshold moves by the request) or model "
                                "(BSIM4's vth0 moves by the request)");
}

std::string vthDefinitionName(VthDefinition d) {
  return d == VthDefinition::ConstantCurrent ? "cc" : "model";
}

bool DelvtoMap::has(const DeviceSize &size, double tempC) const {
  return definition_ == VthDefinition::Model ||
         curves_.count({key(size), tempC}) > 0;
}

void DelvtoMap::add(const DeviceSize &size, double tempC, DelvtoCurve curve) {
  curves_[{key(size), tempC}] = std::move(curve);
}

double DelvtoMap::appliedMv(const DeviceSize &size, double tempC,
                            double requestedMv) const {
  if (definition_ == VthDefinition::Model || requestedMv == 0)
    return requestedMv;
  auto it = curves_.find({key(size), tempC});
  if (it == curves_.end())
    throw InternalError("DVT", 4, "no delvto calibration for " + size.label() +
                                      " at " + num(tempC) +
                                      " C: calibrateDelvto() was not run for "
                                      "this condition");
  return it->second.applied(requestedMv,
                            size.label() + " at " + num(tempC) + " C");
}

spice::DeckJob delvtoCalibrationDeck(const DeviceSize &size, double tempC,
                                     const DelvtoCalibrationOptions &o) {
  const std::string wrapper = deviceWrapperSubckt(size);
  // The flattened name characterisation alters, taken from the same code.
  CellNetlist net = CellNetlist::parse(wrapper, "yaps_dev", "calibration wrapper");
  const std::string device = flattenedDeviceName("xdut", net.devices().at(0));
  const int half = static_cast<int>(std::lround(o.gridMaxMv / o.gridStepMv));
  const double pol = size.isPfet() ? -1 : 1;
  const double current = o.currentPerSquare * size.wUm / size.lUm;
  static const spice::DeckTemplate tpl =
      spice::DeckTemplate::load("vth_calibrate.sp");
  spice::DeckJob job;
  job.name = "delvto-calibration/" + shortModelName(size.model) + "/w" +
             num(size.wUm) + "_l" + num(size.lUm) + "/" + num(tempC) + "C";
  job.text = tpl.fill({{"title", size.label() + " at " + num(tempC) + " C"},
                       {"models", spice::modelSection()},
                       {"wrapper_subckt", wrapper},
                       {"options", o.spiceOptions},
                       {"vds", num(o.vdsV)},
                       {"vd", num(pol * o.vdsV)},
                       {"current", num(current)},
                       {"log_current", num(std::log(current))},
                       {"temp", num(tempC)},
                       {"grid_count", std::to_string(2 * half + 1)},
                       {"grid_half", std::to_string(half)},
                       {"grid_step", num(o.gridStepMv * 1e-3)},
                       {"device", device},
                       {"polarity", num(pol)},
                       {"vg_stop", num(pol * o.vgStop)},
                       {"vg_step", num(pol * o.vgStep)}});
  job.points = 2 * half + 1;
  job.expected = {"d", "cc"};
  return job;
}

DelvtoCurve readDelvtoCurve(const spice::DeckResult &r) {
  DelvtoCurve c;
  double cc0 = 0;
  bool zero = false;
  for (const auto &p : r.points) {
    double d = p.at("d") * 1e3;
    if (std::fabs(d) < 1e-6) {
      cc0 = p.at("cc");
      zero = true;
    }
  }
  if (!zero)
    throw InternalError("DVT", 5, r.name + ": the delvto grid holds no 0");
  for (const auto &p : r.points) {
    double d = p.at("d") * 1e3;
    c.appliedMv.push_back(std::fabs(d) < 1e-6 ? 0.0 : d);
    c.measuredMv.push_back((p.at("cc") - cc0) * 1e3);
  }
  for (size_t i = 1; i < c.measuredMv.size(); ++i)
    if (!(c.appliedMv[i] > c.appliedMv[i - 1]) ||
        !(c.measuredMv[i] > c.measuredMv[i - 1]))
      throw InternalError(
          "DVT", 6,
          r.name + ": the constant-current threshold does not rise with "
                   "delvto between " +
              num(c.appliedMv[i - 1]) + " and " + num(c.appliedMv[i]) +
              " mV (" + num(c.measuredMv[i - 1]) + ", " +
              num(c.measuredMv[i]) + " mV)");
  return c;
}

void calibrateDelvto(DelvtoMap &map, const std::vector<DeviceSize> &sizes,
                     const std::vector<double> &tempsC,
                     const spice::RunnerConfig &runner,
                     const DelvtoCalibrationOptions &o) {
  if (map.definition() == VthDefinition::Model)
    return;
  std::vector<spice::DeckJob> jobs;
  std::vector<std::pair<DeviceSize, double>> keys;
  for (double t : tempsC)
    for (const auto &s : sizes) {
      if (map.has(s, t) ||
          std::find(keys.begin(), keys.end(), std::make_pair(s, t)) != keys.end())
        continue;
      keys.emplace_back(s, t);
      jobs.push_back(delvtoCalibrationDeck(s, t, o));
    }
  if (jobs.empty())
    return;
  spice::RunnerConfig rc = runner;
  rc.progress = false;
  spice::NgspiceRunner pool(rc);
  const auto results = pool.run(jobs);
  for (size_t i = 0; i < keys.size(); ++i)
    map.add(keys[i].first, keys[i].second, readDelvtoCurve(results[i]));
}

} // namespace yaps::chr
