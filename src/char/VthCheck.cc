// SPDX-License-Identifier: Apache-2.0
#include "char/VthCheck.hh"

#include "char/CellNetlist.hh"
#include "char/CharFlow.hh"
#include "spice/DeckTemplate.hh"
#include "util/Message.hh"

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

std::string trim(const std::string &s) {
  size_t b = s.find_first_not_of(" \t");
  if (b == std::string::npos)
    return "";
  return s.substr(b, s.find_last_not_of(" \t") - b + 1);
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
    char *end = nullptr;
    double v = std::strtod(item.c_str(), &end);
    if (item.empty() || *end != '\0' || !std::isfinite(v))
      throw UserError("VTH", idBad,
                      std::string(what) + " '" + item + "' in '" + text +
                          "' is not a number");
    out.push_back(v);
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
  return ".subckt yaps_dev d g s b\nX0 d g s b " + d.model + " w=" + d.wText +
         " l=" + d.lText + "\n.ends yaps_dev\n";
}

spice::DeckJob vthDeck(const VthDevice &d, const VthCheckOptions &o) {
  std::string wrapper = wrapperSubckt(d);
  // The shifts go through the characterisation's own delvto lines.
  CellNetlist net = CellNetlist::parse(wrapper, "yaps_dev", "vth-check wrapper");
  std::string device = flattenedDeviceName("xdut", net.devices().at(0));
  std::string apply, remove;
  for (size_t i = 0; i < o.shiftsMv.size(); ++i) {
    double s = o.shiftsMv[i];
    std::string on = net.delvtoLines("xdut", Condition{s, s, 25});
    std::string off = net.delvtoLines("xdut", Condition{-s, -s, 25});
    if (on.empty())
      continue;
    apply += "    if is eq " + std::to_string(i) + "\n" + on + "    end\n";
    remove += "    if is eq " + std::to_string(i) + "\n" + off + "    end\n";
  }
  std::string temps, vds;
  for (double t : o.tempsC)
    temps += (temps.empty() ? "" : " ") + num(t);
  for (double v : o.vdsV)
    vds += (vds.empty() ? "" : " ") + num(v);
  double pol = d.isPfet() ? -1 : 1;
  std::string title = d.model + " w=" + d.wText + " l=" + d.lText;
  auto tpl = spice::DeckTemplate::load("vth_sweep.sp");
  spice::DeckJob job;
  job.name = "vth-check/" + d.model.substr(std::string(kPrefix).size()) + "/w" +
             num(d.wUm) + "_l" + num(d.lUm);
  job.text = tpl.fill({{"title", title},
                       {"models", spice::modelLibPath()},
                       {"wrapper_subckt", wrapper},
                       {"options", o.spiceOptions},
                       {"device", device},
                       {"temps", temps},
                       {"vds_list", vds},
                       {"shift_count", std::to_string(o.shiftsMv.size())},
                       {"apply_shift", apply},
                       {"remove_shift", remove},
                       {"polarity", num(pol)},
                       {"vg_stop", num(pol * o.vgStop)},
                       {"vg_step", num(pol * o.vgStep)}});
  job.points = static_cast<int>(o.tempsC.size() * o.shiftsMv.size() *
                                o.vdsV.size()) *
               gridPoints(o);
  job.expected = {"vgs", "id", "vth", "veff"};
  return job;
}

VthCheckResult analyseVth(const std::vector<VthDevice> &devices,
                          const VthCheckOptions &o,
                          const std::vector<spice::DeckResult> &results) {
  VthCheckResult r;
  r.devices = devices;
  const int np = gridPoints(o);
  const size_t ns = o.shiftsMv.size(), nv = o.vdsV.size();
  size_t zero = indexOf(o.shiftsMv, 0.0);
  for (size_t di = 0; di < devices.size(); ++di) {
    const auto &pts = results.at(di).points;
    auto curve = [&](size_t it, size_t is, size_t iv, const char *key) {
      std::vector<double> v(np);
      size_t base = ((it * ns + is) * nv + iv) * np;
      for (int k = 0; k < np; ++k)
        v[k] = pts.at(base + k).at(key);
      return v;
    };
    const double current = o.currentPerSquare * devices[di].wOverL;
    for (size_t it = 0; it < o.tempsC.size(); ++it) {
      for (size_t iv = 0; iv < nv; ++iv) {
        bool sat = o.vdsV[iv] > 0.5;
        std::string where = results[di].name + " T=" + num(o.tempsC[it]) +
                            " |Vds|=" + num(o.vdsV[iv]);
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
          row.vthCcV = constantCurrentVth(c, current, w);
          row.ccMv = (row.vthCcV - cc0) * 1e3;
          row.gmMv = (maxGmVth(c, o.vdsV[iv], sat, w) - gm0) * 1e3;
          row.modelMv = (curve(it, is, iv, "vth").at(0) - model0) * 1e3;
          row.equalVeffMv =
              (crossingVoltage(c.vgs, curve(it, is, iv, "veff"), veffTarget, w) -
               veffV0) * 1e3;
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

bool VthCheckResult::pass(const VthCheckOptions &o) const {
  for (const auto &d : devices)
    if (worstCcLowMv(d.model) > o.boundMv)
      return false;
  return !devices.empty();
}

VthCheckResult runVthCheck(const VthCheckOptions &o,
                           const spice::RunnerConfig &runnerConfig) {
  if (std::find(o.shiftsMv.begin(), o.shiftsMv.end(), 0.0) == o.shiftsMv.end())
    throw UserError("VTH", 15, "the shift list must hold 0: every shift is "
                               "measured against the unshifted device");
  auto t0 = std::chrono::steady_clock::now();
  std::vector<VthDevice> devices = missionDevices(o.kinds);
  std::vector<spice::DeckJob> jobs;
  for (const auto &d : devices)
    jobs.push_back(vthDeck(d, o));
  spice::NgspiceRunner runner(runnerConfig);
  auto results = runner.run(jobs);
  VthCheckResult r = analyseVth(devices, o, results);
  r.decks = results.size();
  for (const auto &res : results)
    r.decksCached += res.fromCache ? 1 : 0;
  r.ngspiceVersion = runner.ngspiceVersion();
  r.seconds =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return r;
}

namespace {

std::string shortKind(const std::string &model) {
  return model.rfind(kPrefix, 0) == 0 ? model.substr(std::string(kPrefix).size())
                                      : model;
}

struct Worst {
  double cc = 0, gm = 0, model = 0, veff = 0;
  void add(const VthRow &r) {
    cc = std::max(cc, std::fabs(r.ccMv - r.requestedMv));
    gm = std::max(gm, std::fabs(r.gmMv - r.requestedMv));
    model = std::max(model, std::fabs(r.modelMv - r.requestedMv));
    veff = std::max(veff, std::fabs(r.equalVeffMv - r.requestedMv));
  }
};

} // namespace

std::string formatVthReport(const VthCheckResult &r, const VthCheckOptions &o) {
  std::ostringstream out;
  const double lowVds = *std::min_element(o.vdsV.begin(), o.vdsV.end());
  out << "# Threshold-shift check (`yaps vth-check`)\n\n"
      << "Every number below comes from our own ngspice runs (" << r.ngspiceVersion
      << ", models `combined/sky130.lib.spice` section `tt`): " << r.decks
      << " decks (" << r.decksCached << " from cache), " << fixed(r.seconds, 1)
      << " s wall time.\n\n"
      << "## Method\n\n"
      << "- Each device kind and size that the seven lpflow cells use is wrapped in "
         "`.subckt yaps_dev d g s b` as `X0` and placed as `xdut`, so its "
         "flattened name is `m.xdut.x0.m<model>`, the form characterisation alters. "
         "The requested shift is applied by `CellNetlist::delvtoLines(\"xdut\", "
         "condition)`, the same function the characterisation decks use (ΔVthn added "
         "to nfet `delvto`, ΔVthp subtracted from pfet `delvto`), and removed by the "
         "same function with the negated shift.\n"
      << "- Source and bulk at 0 V; |V_GS| swept 0.." << num(o.vgStop) << " V in "
      << num(o.vgStep * 1e3) << " mV steps at |V_DS| = ";
  for (size_t i = 0; i < o.vdsV.size(); ++i)
    out << (i ? " and " : "") << num(o.vdsV[i]) << " V";
  out << "; temperatures set with `option temp`. pMOS voltages and currents are "
         "taken as magnitudes, so a positive extracted ΔVth means |Vth| rose.\n"
      << "- **Constant current (cc)**: |V_GS| where |I_D| = "
      << num(o.currentPerSquare * 1e9)
      << " nA · W/L, log-linear interpolation between sweep points.\n"
      << "- **Max g_m (gm)**: tangent at the steepest point extrapolated to zero; "
         "on I_D minus |V_DS|/2 at low |V_DS|, on sqrt(I_D) at high |V_DS|.\n"
      << "- **BSIM4 vth (model)**: the device's own `vth` output (the threshold "
         "the model computes, including DIBL).\n"
      << "- **Equal vgsteff (veff)**: the |V_GS| step that brings BSIM4's "
         "`vgsteff` of the shifted device back to the unshifted device's value at "
         "its constant-current point; it separates the threshold term from the "
         "current prefactor (mobility).\n"
      << "- ΔVth is each method's value minus the unshifted device's at the same "
         "temperature and |V_DS|. Acceptance: worst |cc − requested| ≤ "
      << num(o.boundMv) << " mV at |V_DS| = " << num(lowVds) << " V.\n\n";

  out << "## Summary\n\n"
      << "| kind | sizes | worst cc, low V_DS (mV) | worst cc, high V_DS | worst gm "
         "| worst model vth | worst equal-vgsteff | verdict |\n"
      << "|---|---|---|---|---|---|---|---|\n";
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
    bool ok = r.worstCcLowMv(kind) <= o.boundMv;
    out << "| " << shortKind(kind) << " | " << sizes << " | " << fixed(low.cc, 2)
        << " | " << fixed(high.cc, 2) << " | " << fixed(std::max(low.gm, high.gm), 2)
        << " | " << fixed(std::max(low.model, high.model), 3) << " | "
        << fixed(std::max(low.veff, high.veff), 3) << " | "
        << (ok ? "PASS" : "**FAIL**") << " |\n";
  }
  out << "\nOverall: " << (r.pass(o) ? "PASS" : "**FAIL**")
      << " (bound " << num(o.boundMv) << " mV, constant current, low V_DS).\n\n";

  Worst all;
  for (const auto &row : r.rows)
    all.add(row);
  const bool thresholdExact = all.model <= 0.01 && all.veff <= 0.05;
  out << "## Why the pfet misses by constant current\n\n"
      << "Measured in this run, over every kind, size, temperature and V_DS: "
         "BSIM4's own `vth` moves by the requested amount to within "
      << fixed(all.model, 4) << " mV, and the V_GS that restores `vgsteff` to "
         "within "
      << fixed(all.veff, 3) << " mV. "
      << (thresholdExact
              ? "So the `delvto` path shifts the threshold itself exactly, with "
                "the sign the CLI documents. "
              : "**That is more than 0.01 mV / 0.05 mV: the reading below does "
                "not hold for this run and must be re-examined.** ")
      << "The constant-current shift differs because the current at "
         "equal vgsteff is not the same: `delvto` adds to BSIM4's `vth0`, and with "
         "`mobMod = 0` (all three kinds) the effective vertical field of the "
         "mobility model is (vgsteff + 2·Vth)/toxe, so the shift also changes the "
         "mobility. For the nfets a higher Vth lowers the mobility a little, so "
         "their constant-current shift comes out slightly larger than requested; "
         "for pfet_01v8_hvt a higher |Vth| raises the mobility by a few percent, which at the same gate "
         "voltage gives more current, so the constant-current |V_GS| moves by less "
         "than the request (and by less still at larger currents, where mobility "
         "weighs more). It is not the current criterion (it persists down to "
         "deep subthreshold), not the body term (V_BS = 0), and not the kit's "
         "pfet subckt (mult = 1, nf = 1, and its `delvto` expression is only "
         "evaluated once; `alter` adds to the result). Scaling the applied `delvto` "
         "to make the constant-current figure match would move BSIM4's threshold "
         "by more than requested, so `delvtoLines` is unchanged.\n\n";

  out << "## Devices\n\n| kind | W (µm) | L (µm) | W/L | I_D criterion | cells |\n"
      << "|---|---|---|---|---|---|\n";
  for (const auto &d : r.devices) {
    out << "| " << shortKind(d.model) << " | " << num(d.wUm) << " | " << num(d.lUm)
        << " | " << fixed(d.wOverL, 3) << " | "
        << fixed(o.currentPerSquare * d.wOverL * 1e9, 1) << " nA | ";
    for (size_t i = 0; i < d.cells.size(); ++i)
      out << (i ? ", " : "") << d.cells[i];
    out << " |\n";
  }

  out << "\n## Extracted ΔVth by constant current against requested\n\n"
      << "Cells give the extracted shift in mV; the last columns give the worst "
         "|extracted − requested| of each method over the row's shifts.\n";
  for (size_t di = 0; di < r.devices.size(); ++di) {
    const auto &d = r.devices[di];
    out << "\n### " << shortKind(d.model) << " W=" << num(d.wUm) << " L="
        << num(d.lUm) << "\n\n| T (C) | abs(V_DS) (V) | cc Vth at 0 (V) |";
    for (double s : o.shiftsMv)
      out << " " << (s > 0 ? "+" : "") << num(s) << " |";
    out << " worst cc | worst gm | worst model | worst veff |\n|---|---|---|";
    for (size_t i = 0; i < o.shiftsMv.size() + 4; ++i)
      out << "---|";
    out << "\n";
    for (double t : o.tempsC)
      for (double v : o.vdsV) {
        Worst w;
        double vth0 = 0;
        std::ostringstream cells;
        for (const auto &row : r.rows)
          if (row.device == di && row.tempC == t && row.vdsV == v) {
            w.add(row);
            cells << " " << fixed(row.ccMv, 2) << " |";
            if (row.requestedMv == 0)
              vth0 = row.vthCcV;
          }
        out << "| " << num(t) << " | " << num(v) << " | " << fixed(vth0, 4) << " |"
            << cells.str() << " " << fixed(w.cc, 2) << " | " << fixed(w.gm, 2)
            << " | " << fixed(w.model, 3) << " | " << fixed(w.veff, 3) << " |\n";
      }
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
