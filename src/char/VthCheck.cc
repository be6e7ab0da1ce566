// SPDX-License-Identifier: Apache-2.0
#include "char/VthCheck.hh"

#include "char/CellNetlist.hh"
#include "char/CharFlow.hh"
#include "spice/DeckTemplate.hh"
#include "util/Message.hh"
#include "util/NumberText.hh"
#include "util/Text.hh"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <sstream>

namespace yaps::chr {

namespace {

const char *kPrefix = "sky130_fd_pr__";
const double kMaxShiftMv = 300.0;

std::string num(double v) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.9g", v);
  return buf;
}

std::string fixed(double v, int digits) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.*f", digits, v);
  if (std::string(buf).find_first_not_of("-0.") == std::string::npos)
    std::snprintf(buf, sizeof buf, "%.*f", digits, 0.0);
  return buf;
}


std::vector<std::string> splitList(const std::string &text) {
  std::vector<std::string> out;
  std::stringstream ss(text);
  std::string item;
  while (std::getline(ss, item, ','))
    out.push_back(trim(item));
  return out;
}

std::vector<double> parseNumbers(const std::string &text, const char *what,
                                 int idEmpty, int idBad) {
  std::vector<double> out;
  for (const auto &item : splitList(text)) {
    const std::optional<double> v = readFiniteNumber(item);
    if (!v)
      throw UserError("VTH", idBad,
                      std::string(what) + " '" + item + "' in '" + text +
                          "' is not a number");
    out.push_back(*v);
  }
  if (out.empty())
    throw UserError("VTH", idEmpty, std::string(what) + " list is empty");
  return out;
}

// Index of `x` in `v`, which must hold it.
size_t indexOf(const std::vector<double> &v, double x) {
  for (size_t i = 0; i < v.size(); ++i)
    if (std::fabs(v[i] - x) < 1e-9)
      return i;
  throw InternalError("VTH", 20, "value " + num(x) + " not in the sweep list");
}

int gridPoints(const VthCheckOptions &o) {
  return static_cast<int>(std::lround(o.vgStop / o.vgStep)) + 1;
}

} // namespace

double crossingVoltage(const std::vector<double> &vgs,
                       const std::vector<double> &y, double target,
                       const std::string &what) {
  if (vgs.size() != y.size() || vgs.size() < 2)
    throw InternalError("VTH", 1, what + ": I-V curve needs at least two "
                                         "points of equal length");
  if (!(target > 0))
    throw InternalError("VTH", 2, what + ": crossing target must be positive");
  if (y[0] >= target)
    throw InternalError("VTH", 3, what + ": curve starts at " + num(y[0]) +
                                      ", above the target " + num(target));
  for (size_t k = 1; k < y.size(); ++k) {
    if (y[k] < target)
      continue;
    double a = std::log(std::max(y[k - 1], 1e-300));
    double b = std::log(y[k]);
    double t = (std::log(target) - a) / (b - a);
    return vgs[k - 1] + t * (vgs[k] - vgs[k - 1]);
  }
  throw InternalError("VTH", 4, what + ": curve never reaches " + num(target) +
                                    " (largest " +
                                    num(*std::max_element(y.begin(), y.end())) +
                                    ")");
}

double constantCurrentVth(const IvCurve &c, double current,
                          const std::string &what) {
  return crossingVoltage(c.vgs, c.id, current, what);
}

double maxGmVth(const IvCurve &c, double vdsAbs, bool saturation,
                const std::string &what) {
  if (c.vgs.size() != c.id.size() || c.vgs.size() < 3)
    throw InternalError("VTH", 5, what + ": I-V curve needs at least three "
                                         "points of equal length");
  std::vector<double> y(c.id.size());
  for (size_t k = 0; k < y.size(); ++k)
    y[k] = saturation ? std::sqrt(std::max(c.id[k], 0.0)) : c.id[k];
  size_t best = 0;
  double bestSlope = 0;
  for (size_t k = 1; k + 1 < y.size(); ++k) {
    double slope = (y[k + 1] - y[k - 1]) / (c.vgs[k + 1] - c.vgs[k - 1]);
    if (slope > bestSlope) {
      bestSlope = slope;
      best = k;
    }
  }
  if (best == 0)
    throw InternalError("VTH", 6, what + ": I_D never rises, no g_m maximum");
  double v = c.vgs[best] - y[best] / bestSlope;
  return saturation ? v : v - vdsAbs / 2;
}

double logInterpolate(const std::vector<double> &vgs,
                      const std::vector<double> &y, double v,
                      const std::string &what) {
  if (vgs.size() != y.size() || vgs.size() < 2 || v < vgs.front() ||
      v > vgs.back())
    throw InternalError("VTH", 7, what + ": |V_GS| " + num(v) +
                                      " lies outside the sweep");
  size_t k = 1;
  while (k + 1 < vgs.size() && vgs[k] < v)
    ++k;
  double t = (v - vgs[k - 1]) / (vgs[k] - vgs[k - 1]);
  double a = std::log(std::max(y[k - 1], 1e-300)), b = std::log(std::max(y[k], 1e-300));
  return std::exp(a + t * (b - a));
}

ProportionalFit fitProportional(const std::vector<double> &requested,
                                const std::vector<double> &err) {
  if (requested.size() != err.size())
    throw InternalError("VTH", 8, "proportional fit: lists of unequal length");
  double sxy = 0, sxx = 0;
  for (size_t i = 0; i < requested.size(); ++i) {
    sxy += requested[i] * err[i];
    sxx += requested[i] * requested[i];
  }
  ProportionalFit f;
  f.slope = sxx > 0 ? sxy / sxx : 0;
  for (size_t i = 0; i < requested.size(); ++i)
    f.maxResidual =
        std::max(f.maxResidual, std::fabs(err[i] - f.slope * requested[i]));
  return f;
}

bool VthDevice::isPfet() const {
  return model.find("pfet") != std::string::npos;
}

const std::vector<std::string> &vthDeviceKinds() {
  static const std::vector<std::string> kinds = {
      "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8",
      "sky130_fd_pr__pfet_01v8_hvt"};
  return kinds;
}

std::vector<double> parseShiftList(const std::string &text) {
  auto v = parseNumbers(text, "threshold shift (mV)", 7, 8);
  for (double s : v)
    if (std::fabs(s) > kMaxShiftMv)
      throw UserError("VTH", 9, "threshold shift " + num(s) + " mV in '" +
                                    text + "' lies beyond ±300 mV");
  return v;
}

std::vector<double> parseTemperatureList(const std::string &text) {
  auto v = parseNumbers(text, "temperature (C)", 10, 11);
  for (double t : v)
    if (t < -273 || t > 400)
      throw UserError("VTH", 12, "temperature " + num(t) + " C in '" + text +
                                     "' lies outside -273..400 C");
  return v;
}

std::vector<std::string> parseDeviceKinds(const std::string &text) {
  std::vector<std::string> out;
  for (const auto &item : splitList(text)) {
    std::string full = item.rfind(kPrefix, 0) == 0 ? item : kPrefix + item;
    const auto &known = vthDeviceKinds();
    if (std::find(known.begin(), known.end(), full) == known.end())
      throw UserError("VTH", 13, "unknown device kind '" + item +
                                     "': expected nfet_01v8, "
                                     "special_nfet_01v8 or pfet_01v8_hvt");
    if (std::find(out.begin(), out.end(), full) == out.end())
      out.push_back(full);
  }
  if (out.empty())
    throw UserError("VTH", 14, "device kind list is empty");
  return out;
}

std::vector<VthDevice> missionDevices(const std::vector<std::string> &kinds) {
  std::vector<VthDevice> out;
  for (const auto &kind : kinds) {
    for (const auto &cell : missionCells()) {
      CellNetlist net =
          CellNetlist::load(spice::cellSpicePath(), fullCellName(cell));
      for (const auto &d : net.devices()) {
        if (d.model != kind)
          continue;
        // Sizes in µm; the kit's scale=1e-6 makes a plain number µm.
        std::string w = num(d.wUm), l = num(d.lUm);
        auto it = std::find_if(out.begin(), out.end(), [&](const VthDevice &v) {
          return v.model == kind && v.wText == w && v.lText == l;
        });
        if (it == out.end()) {
          VthDevice v;
          v.model = kind;
          v.wText = w;
          v.lText = l;
          v.wUm = d.wUm;
          v.lUm = d.lUm;
          v.wOverL = d.wUm / d.lUm;
          out.push_back(v);
          it = out.end() - 1;
        }
        if (std::find(it->cells.begin(), it->cells.end(), cell) == it->cells.end())
          it->cells.push_back(cell);
      }
    }
  }
  auto rank = [&](const VthDevice &v) {
    return std::find(kinds.begin(), kinds.end(), v.model) - kinds.begin();
  };
  std::stable_sort(out.begin(), out.end(),
                   [&](const VthDevice &a, const VthDevice &b) {
                     if (rank(a) != rank(b))
                       return rank(a) < rank(b);
                     return a.wUm != b.wUm ? a.wUm < b.wUm : a.lUm < b.lUm;
                   });
  return out;
}

std::string wrapperSubckt(const VthDevice &d) {
  return deviceWrapperSubckt(deviceSize(d));
}

DeviceSize deviceSize(const VthDevice &d) {
  return DeviceSize{d.model, d.wUm, d.lUm};
}

spice::DeckJob vthDeck(const VthDevice &d, double tempC,
                       const VthCheckOptions &o, const DelvtoMap &map) {
  std::string wrapper = wrapperSubckt(d);
  // The shifts go through the characterisation's own delvto lines.
  CellNetlist net = CellNetlist::parse(wrapper, "yaps_dev", "vth-check wrapper");
  std::string device = flattenedDeviceName("xdut", net.devices().at(0));
  std::string apply, remove;
  for (size_t i = 0; i < o.shiftsMv.size(); ++i) {
    double s = o.shiftsMv[i];
    std::string on = net.delvtoLines("xdut", Condition{s, s, tempC}, map);
    if (on.empty())
      continue;
    // Undo by the same applied magnitude, negated (the model definition: the
    // request itself).
    double applied = map.appliedMv(deviceSize(d), tempC, s);
    std::string off = net.delvtoLines("xdut", Condition{-applied, -applied, tempC},
                                      DelvtoMap(VthDefinition::Model));
    apply += "    if is eq " + std::to_string(i) + "\n" + on + "    end\n";
    remove += "    if is eq " + std::to_string(i) + "\n" + off + "    end\n";
  }
  std::string vds;
  for (double v : o.vdsV)
    vds += (vds.empty() ? "" : " ") + num(v);
  double pol = d.isPfet() ? -1 : 1;
  std::string title = d.model + " w=" + d.wText + " l=" + d.lText + " at " +
                      num(tempC) + " C, threshold definition " +
                      vthDefinitionName(map.definition());
  auto tpl = spice::DeckTemplate::load("vth_sweep.sp");
  spice::DeckJob job;
  job.name = "vth-check/" + d.model.substr(std::string(kPrefix).size()) + "/w" +
             num(d.wUm) + "_l" + num(d.lUm) + "/" + num(tempC) + "C";
  job.text = tpl.fill({{"title", title},
                       {"models", spice::modelSection()},
                       {"wrapper_subckt", wrapper},
                       {"options", o.spiceOptions},
                       {"device", device},
                       {"temps", num(tempC)},
                       {"vds_list", vds},
                       {"shift_count", std::to_string(o.shiftsMv.size())},
                       {"apply_shift", apply},
                       {"remove_shift", remove},
                       {"polarity", num(pol)},
                       {"vg_stop", num(pol * o.vgStop)},
                       {"vg_step", num(pol * o.vgStep)}});
  job.points = static_cast<int>(o.shiftsMv.size() * o.vdsV.size()) * gridPoints(o);
  job.expected = {"vgs", "id", "vth", "veff"};
  return job;
}

VthCheckResult analyseVth(const std::vector<VthDevice> &devices,
                          const VthCheckOptions &o, const DelvtoMap &map,
                          const std::vector<spice::DeckResult> &results) {
  VthCheckResult r;
  r.devices = devices;
  const int np = gridPoints(o);
  const size_t ns = o.shiftsMv.size(), nv = o.vdsV.size();
  size_t zero = indexOf(o.shiftsMv, 0.0);
  const size_t nt = o.tempsC.size();
  for (size_t di = 0; di < devices.size(); ++di) {
    const double current = o.currentPerSquare * devices[di].wOverL;
    for (size_t it = 0; it < nt; ++it) {
      const spice::DeckResult &res = results.at(di * nt + it);
      auto curve = [&](size_t, size_t is, size_t iv, const char *key) {
        std::vector<double> v(np);
        size_t base = (is * nv + iv) * np;
        for (int k = 0; k < np; ++k)
          v[k] = res.points.at(base + k).at(key);
        return v;
      };
      for (size_t iv = 0; iv < nv; ++iv) {
        bool sat = o.vdsV[iv] > 0.5;
        std::string where = res.name + " |Vds|=" + num(o.vdsV[iv]);
        IvCurve ref{curve(it, zero, iv, "vgs"), curve(it, zero, iv, "id")};
        double cc0 = constantCurrentVth(ref, current, where + " shift 0");
        double gm0 = maxGmVth(ref, o.vdsV[iv], sat, where + " shift 0");
        double model0 = curve(it, zero, iv, "vth").at(0);
        std::vector<double> veff0 = curve(it, zero, iv, "veff");
        // vgsteff of the unshifted device at its constant-current point.
        double veffTarget = 0;
        {
          auto &vg = ref.vgs;
          for (size_t k = 1; k < vg.size(); ++k)
            if (vg[k] >= cc0) {
              double t = (cc0 - vg[k - 1]) / (vg[k] - vg[k - 1]);
              veffTarget = std::exp(std::log(veff0[k - 1]) +
                                    t * (std::log(veff0[k]) - std::log(veff0[k - 1])));
              break;
            }
        }
        double veffV0 = crossingVoltage(ref.vgs, veff0, veffTarget, where);
        for (size_t is = 0; is < ns; ++is) {
          std::string w = where + " shift " + num(o.shiftsMv[is]) + " mV";
          IvCurve c{curve(it, is, iv, "vgs"), curve(it, is, iv, "id")};
          VthRow row;
          row.device = di;
          row.tempC = o.tempsC[it];
          row.vdsV = o.vdsV[iv];
          row.requestedMv = o.shiftsMv[is];
          row.appliedMv =
              map.appliedMv(deviceSize(devices[di]), o.tempsC[it], row.requestedMv);
          row.vthCcV = constantCurrentVth(c, current, w);
          row.ccMv = (row.vthCcV - cc0) * 1e3;
          row.gmMv = (maxGmVth(c, o.vdsV[iv], sat, w) - gm0) * 1e3;
          row.modelMv = (curve(it, is, iv, "vth").at(0) - model0) * 1e3;
          double veffV =
              crossingVoltage(c.vgs, curve(it, is, iv, "veff"), veffTarget, w);
          row.equalVeffMv = (veffV - veffV0) * 1e3;
          row.currentChangeEqualVeff =
              logInterpolate(c.vgs, c.id, veffV, w) /
                  logInterpolate(ref.vgs, ref.id, veffV0, w) -
              1;
          r.rows.push_back(row);
        }
      }
    }
  }
  return r;
}

double VthCheckResult::worstCcLowMv(const std::string &model) const {
  double lowVds = 1e9;
  for (const auto &row : rows)
    lowVds = std::min(lowVds, row.vdsV);
  double worst = 0;
  for (const auto &row : rows)
    if (devices[row.device].model == model && row.vdsV == lowVds)
      worst = std::max(worst, std::fabs(row.ccMv - row.requestedMv));
  return worst;
}

double VthCheckResult::worstModelMv(const std::string &model) const {
  double worst = 0;
  for (const auto &row : rows)
    if (devices[row.device].model == model)
      worst = std::max(worst, std::fabs(row.modelMv - row.appliedMv));
  return worst;
}

bool VthCheckResult::pass(const VthCheckOptions &o) const {
  for (const auto &d : devices)
    if (worstCcLowMv(d.model) > o.boundMv)
      return false;
  return !devices.empty();
}

bool VthCheckResult::thresholdProofHolds(const VthCheckOptions &o) const {
  for (const auto &d : devices)
    if (worstModelMv(d.model) > o.boundMv)
      return false;
  return !devices.empty();
}

int vthCheckExitCode(const VthCheckResult &r, const VthCheckOptions &o) {
  if (!r.thresholdProofHolds(o))
    return 4;
  return r.pass(o) ? 0 : 3;
}

VthCheckResult runVthCheck(const VthCheckOptions &o,
                           const spice::RunnerConfig &runnerConfig) {
  if (std::find(o.shiftsMv.begin(), o.shiftsMv.end(), 0.0) == o.shiftsMv.end())
    throw UserError("VTH", 15, "the shift list must hold 0: every shift is "
                               "measured against the unshifted device");
  auto t0 = std::chrono::steady_clock::now();
  std::vector<VthDevice> devices = missionDevices(o.kinds);
  // The calibration decks first (the check's decks need their delvto).
  DelvtoMap map(o.definition);
  std::vector<DeviceSize> sizes;
  for (const auto &d : devices)
    sizes.push_back(deviceSize(d));
  calibrateDelvto(map, sizes, o.tempsC, runnerConfig);
  std::vector<spice::DeckJob> jobs;
  for (const auto &d : devices)
    for (double t : o.tempsC)
      jobs.push_back(vthDeck(d, t, o, map));
  spice::NgspiceRunner runner(runnerConfig);
  auto results = runner.run(jobs);
  VthCheckResult r = analyseVth(devices, o, map, results);
  r.calibrationDecks = map.curves().size();
  r.decks = results.size();
  for (const auto &res : results)
    r.decksCached += res.fromCache ? 1 : 0;
  r.ngspiceVersion = runner.ngspiceVersion();
  r.seconds =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return r;
}

namespace {

std::string signedFixed(double v, int digits) {
  std::string t = fixed(v, digits);
  return (v > 0 && t.find_first_not_of("0.") != std::string::npos ? "+" : "") + t;
}

struct Worst {
  double cc = 0, gm = 0, model = 0, veff = 0, excess = 0;
  void add(const VthRow &r) {
    cc = std::max(cc, std::fabs(r.ccMv - r.requestedMv));
    gm = std::max(gm, std::fabs(r.gmMv - r.requestedMv));
    model = std::max(model, std::fabs(r.modelMv - r.appliedMv));
    veff = std::max(veff, std::fabs(r.equalVeffMv - r.appliedMv));
    excess = std::max(excess, std::fabs(r.appliedMv - r.requestedMv));
  }
};

// The mobility reading of one (device, T, |V_DS|): how the gap between
// delvto and the constant-current shift scales with the shift, and how much
// the current moves at equal vgsteff. The gap is cc − requested when delvto
// is the request (model definition), delvto − requested when delvto is
// calibrated so that cc = requested (cc definition).
struct MobilityTerm {
  ProportionalFit fit;
  double currentChangeAtMax = 0; // at the largest positive shift
  double largestShift = 0;
  bool signsAgree = true; // the gap has the sign the current change predicts
};

MobilityTerm mobilityTerm(const VthCheckResult &r, bool cc, size_t device,
                          double tempC, double vdsV) {
  MobilityTerm m;
  std::vector<double> req, err;
  for (const auto &row : r.rows) {
    if (row.device != device || row.tempC != tempC || row.vdsV != vdsV)
      continue;
    double e = cc ? row.appliedMv - row.requestedMv : row.ccMv - row.requestedMv;
    req.push_back(row.requestedMv);
    err.push_back(e);
    if (row.requestedMv > m.largestShift) {
      m.largestShift = row.requestedMv;
      m.currentChangeAtMax = row.currentChangeEqualVeff;
    }
    // More current at equal vgsteff needs less gate: with delvto = request
    // the cc shift falls short, so the calibrated delvto exceeds the request.
    double di = row.currentChangeEqualVeff;
    if (row.requestedMv != 0 && std::fabs(e) > 0.01 && (cc ? e * di < 0 : e * di > 0))
      m.signsAgree = false;
  }
  m.fit = fitProportional(req, err);
  return m;
}

struct Range {
  double lo = 1e300, hi = -1e300;
  void add(double v) {
    lo = std::min(lo, v);
    hi = std::max(hi, v);
  }
  std::string text(int digits, double scale = 1) const {
    return signedFixed(lo * scale, digits) + " .. " + signedFixed(hi * scale, digits);
  }
};

} // namespace

std::string formatVthReport(const VthCheckResult &r, const VthCheckOptions &o) {
  std::ostringstream out;
  const double lowVds = *std::min_element(o.vdsV.begin(), o.vdsV.end());
  const std::string bound = num(o.boundMv);
  const bool cc = o.definition == VthDefinition::ConstantCurrent;
  out << "# Threshold-shift check (`yaps vth-check`)\n\n"
      << "Every number below comes from our own ngspice runs (" << r.ngspiceVersion
      << ", models `combined/sky130.lib.spice` section `tt`): " << r.decks
      << " sweep decks (" << r.decksCached << " from cache)";
  if (cc)
    out << " after " << r.calibrationDecks << " delvto calibration decks";
  out << ", " << fixed(r.seconds, 1) << " s wall time. Threshold definition `"
      << vthDefinitionName(o.definition) << "`"
      << (cc ? " (the default): a request is applied as the delvto that moves "
               "the constant-current threshold by it, calibrated per device "
               "kind, size and temperature"
             : ": a request is applied as delvto itself (BSIM4's vth0 moves by "
               "it)")
      << ". Shifts";
  for (double s : o.shiftsMv)
    out << " " << signedFixed(s, 0);
  out << " mV; temperatures";
  for (double t : o.tempsC)
    out << " " << num(t);
  out << " C; |V_DS|";
  for (double v : o.vdsV)
    out << " " << num(v);
  out << " V. Method: `docs/vth_check.md`.\n\n";

  out << "## Acceptance\n\n"
      << "Threshold proof: worst |extracted − requested| ≤ " << bound
      << " mV by the constant-current method (I_D = "
      << num(o.currentPerSquare * 1e9) << " nA · W/L) at |V_DS| = " << num(lowVds)
      << " V. The bound is not widened.\n\n"
      << "| kind | sizes | cc, low V_DS (mV) | cc verdict | cc, high V_DS | max g_m "
         "| delvto − request | BSIM4 vth − delvto | path verdict |\n"
      << "|---|---|---|---|---|---|---|---|---|\n";
  for (const auto &kind : o.kinds) {
    Worst low, high;
    int sizes = 0;
    for (const auto &d : r.devices)
      sizes += d.model == kind;
    if (!sizes)
      continue;
    for (const auto &row : r.rows)
      if (r.devices[row.device].model == kind)
        (row.vdsV == lowVds ? low : high).add(row);
    out << "| " << shortModelName(kind) << " | " << sizes << " | " << fixed(low.cc, 2)
        << " | " << (low.cc <= o.boundMv ? "PASS" : "**FAIL**") << " | "
        << fixed(high.cc, 2) << " | " << fixed(std::max(low.gm, high.gm), 2)
        << " | " << fixed(std::max(low.excess, high.excess), 2) << " | "
        << fixed(r.worstModelMv(kind), 3) << " | "
        << (r.worstModelMv(kind) <= o.boundMv ? "PASS" : "**FAIL**") << " |\n";
  }
  out << "\nFigures are the worst |difference| in mV over every size, "
         "temperature and shift of the kind. \"delvto − request\" is what the "
         "calibration adds (0 under the model definition); \"BSIM4 vth − "
         "delvto\" proves the delvto lines reach the device.\n\n"
      << "- Constant-current criterion: " << (r.pass(o) ? "PASS" : "**FAIL**")
      << (r.pass(o) ? "." : " (the mobility term below; measured, not waived).")
      << "\n- Path proof, BSIM4's own `vth` moves by the applied delvto within "
      << bound << " mV: " << (r.thresholdProofHolds(o) ? "PASS" : "**FAIL**")
      << (r.thresholdProofHolds(o)
              ? ": the delvto lines characterisation uses reach every device "
                "with the documented sign."
              : ": the delvto lines do not reach the device as written.")
      << "\n- `yaps vth-check` exit status: " << vthCheckExitCode(r, o)
      << " (0 all pass, 3 constant current fails with the path holding, 4 the "
         "path fails).\n"
      << "- Not bound: |V_DS| = 1.8 V and max g_m. Their thresholds include "
         "DIBL and the strong-inversion mobility, so they move by the request "
         "only to the figures above.\n\n";

  // The mobility term, measured.
  Worst all;
  for (const auto &row : r.rows)
    all.add(row);
  out << "## Why delvto and the constant-current threshold differ: the "
         "mobility term, measured\n\n"
      << "`delvto` adds to BSIM4's `vth0`; with `mobMod = 0` (all three kinds) "
         "the vertical field of the mobility model is (vgsteff + 2·Vth)/toxe, so "
         "the shift also changes the mobility and with it the current at equal "
         "gate overdrive. Three measurements per (device, T) at low |V_DS| test "
         "that reading:\n\n"
      << "1. Compared at equal BSIM4 `vgsteff` instead of equal current, the "
         "shift is the applied delvto to within "
      << fixed(all.veff, 3) << " mV (worst of all rows): the threshold term is "
         "exact.\n"
      << "2. At that equal `vgsteff` the current is not the same: the change "
         "below (\"ΔI at equal vgsteff\") is the mobility factor.\n"
      << (cc ? "3. The delvto that meets the request differs from it in "
               "proportion to the shift (a least-squares line through the "
               "origin leaves the residual below), with the sign of the "
               "current change: more current at equal overdrive needs more "
               "delvto.\n\n"
             : "3. The cc error is proportional to the shift: a least-squares "
               "line through the origin leaves the residual below, and its sign "
               "opposes the current change (more current at equal overdrive "
               "needs less gate, so the cc shift falls short).\n\n")
      << "| kind | " << (cc ? "(delvto − request) / request" : "cc error / shift")
      << " | fit residual (mV) | ΔI at equal "
         "vgsteff, largest + shift | sign agrees |\n|---|---|---|---|---|\n";
  for (const auto &kind : o.kinds) {
    Range slope, dI;
    double resid = 0;
    bool agree = true, any = false;
    for (size_t di = 0; di < r.devices.size(); ++di) {
      if (r.devices[di].model != kind)
        continue;
      for (double t : o.tempsC) {
        MobilityTerm m = mobilityTerm(r, cc, di, t, lowVds);
        any = true;
        slope.add(m.fit.slope);
        resid = std::max(resid, m.fit.maxResidual);
        dI.add(m.currentChangeAtMax);
        agree = agree && m.signsAgree;
      }
    }
    if (!any)
      continue;
    out << "| " << shortModelName(kind) << " | " << slope.text(2, 100) << " % | "
        << fixed(resid, 3) << " | " << dI.text(2, 100) << " % | "
        << (agree ? "yes" : "**no**") << " |\n";
  }
  out << "\n"
      << (cc ? "A ΔVth from an ageing or mismatch study is a measured shift, so "
               "the default applies the calibrated delvto: BSIM4's vth0 then "
               "moves by the request plus the fraction above. "
               "`--vth-definition model` applies the request to vth0 instead; "
               "the constant-current figure then misses by a fraction of the "
               "same size (`yaps vth-check --vth-definition model`, "
               "reports/vth_check_model.md). "
             : "Scaling the applied `delvto` to make the constant-current figure "
               "match is what the default `--vth-definition cc` does. ")
      << "The body term plays no part (V_BS = 0).\n\n";

  out << "## Per device, size and temperature\n\n"
      << "Differences in mV (worst over the shifts); \"gap/shift\" is the "
         "proportional fit's slope of "
      << (cc ? "delvto − request" : "cc − request")
      << "; ΔI at equal vgsteff at the "
         "largest positive shift, low V_DS.\n\n"
      << "| kind | W/L (µm) | T (C) | cc Vth at 0, low V_DS (V) | cc low | cc "
         "high | gap/shift | ΔI equal vgsteff | max g_m | BSIM4 vth − delvto | "
         "equal vgsteff − delvto |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (size_t di = 0; di < r.devices.size(); ++di) {
    const auto &d = r.devices[di];
    for (double t : o.tempsC) {
      Worst low, high;
      double vth0 = 0;
      for (const auto &row : r.rows)
        if (row.device == di && row.tempC == t) {
          (row.vdsV == lowVds ? low : high).add(row);
          if (row.vdsV == lowVds && row.requestedMv == 0)
            vth0 = row.vthCcV;
        }
      MobilityTerm m = mobilityTerm(r, cc, di, t, lowVds);
      out << "| " << shortModelName(d.model) << " | " << num(d.wUm) << "/" << num(d.lUm)
          << " | " << num(t) << " | " << fixed(vth0, 4) << " | " << fixed(low.cc, 2)
          << " | " << fixed(high.cc, 2) << " | " << signedFixed(m.fit.slope * 100, 2)
          << " % | " << signedFixed(m.currentChangeAtMax * 100, 2) << " % | "
          << fixed(std::max(low.gm, high.gm), 2) << " | "
          << fixed(std::max(low.model, high.model), 3) << " | "
          << fixed(std::max(low.veff, high.veff), 3) << " |\n";
    }
  }

  out << "\n## Devices\n\n| kind | W/L (µm) | I_D criterion | cells |\n"
      << "|---|---|---|---|\n";
  for (const auto &d : r.devices) {
    out << "| " << shortModelName(d.model) << " | " << num(d.wUm) << "/" << num(d.lUm)
        << " | " << fixed(o.currentPerSquare * d.wOverL * 1e9, 1) << " nA | ";
    for (size_t i = 0; i < d.cells.size(); ++i)
      out << (i ? ", " : "") << d.cells[i];
    out << " |\n";
  }
  return out.str();
}

void writeVthReport(const std::string &path, const VthCheckResult &result,
                    const VthCheckOptions &options) {
  std::filesystem::path dir = std::filesystem::path(path).parent_path();
  if (!dir.empty())
    std::filesystem::create_directories(dir);
  spice::writeTextFileAtomic(path, formatVthReport(result, options));
}

} // namespace yaps::chr
