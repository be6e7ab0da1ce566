// SPDX-License-Identifier: Apache-2.0
#include "ringosc/RingOscillator.hh"

#include "spice/DeckTemplate.hh"
#include "util/Message.hh"

#include <algorithm>
#include <cstdio>
#include <set>
#include <sstream>

namespace yaps::ro {

namespace {

std::string fmt(double v) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.9g", v);
  return buf;
}

} // namespace

std::string SupplyPoint::label() const {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.2f/%.2f", vpwr, kapwr);
  return buf;
}

double SupplyPoint::tstop(double periodScale) const {
  return 1.25 * (skipCycles + cycles + 1) * periodS * periodScale;
}

std::vector<RingConfig> standardConfigs() {
  // Nominal periods measured at (0, 0, 25 C) with these decks (docs/ringosc.md),
  // re-measured after the junction-area estimate (e7ae259) slowed every ring
  // by up to 35 %; 400 steps per period, 20 cycles after 2 settling cycles
  // (noise in reports/ro.md).
  std::vector<RingConfig> c;
  c.push_back({"bal", "drive",
               "strong-inversion nfet_01v8 and pfet_01v8_hvt on equal rails",
               {{1.8, 1.8, 0.891e-9}, {1.3, 1.3, 2.151e-9}}});
  c.push_back({"kapwr_low", "drive",
               "inverter pull-up pfet_01v8_hvt with |Vgs| = KAPWR < VPWR; isolation "
               "cells' input nfet driven only to KAPWR",
               {{1.8, 1.3, 1.145e-9}, {1.4, 1.0, 3.521e-9}}});
  c.push_back({"vpwr_low", "drive",
               "inverter pull-down nfet_01v8 with Vgs = VPWR < KAPWR and the "
               "VPWR-powered isolation cells",
               {{1.3, 1.8, 2.356e-9}, {1.0, 1.4, 14.19e-9}}});
  c.push_back({"near_vt", "sub-threshold",
               "pfet_01v8_hvt pull-ups in weak inversion (|Vgs| = VDD below or at "
               "|Vthp|): sub-threshold current carries every rising edge",
               {{0.6, 0.6, 2.041e-6}, {0.7, 0.7, 0.3958e-6}}});
  // The leakage ring: node n1 has no pull-up but the off pfets of an
  // lpflow_clkinvkapwr_4 whose input is held at KAPWR (the enable); each
  // rising edge of n1 is their sub-threshold current charging n1.
  RingConfig leak{"leak_en", "leakage",
                  "sub-threshold current of the 4 um of off pfet_01v8_hvt "
                  "(Vgs = 0, held off by A = KAPWR) charging n1",
                  {{1.8, 1.8, 601.6e-6, 2200, 2, 10}},
                  RingTopology::LeakPullUp};
  c.push_back(leak);
  return c;
}

const std::vector<std::string> &ringMeasureNames() {
  static const std::vector<std::string> names{"freq", "e_vpwr", "e_kapwr"};
  return names;
}

RingNetlist RingNetlist::loadFromKit() {
  RingNetlist r;
  const std::string p = "sky130_fd_sc_hd__lpflow_";
  // Odd-inverting: three inverters, three non-inverting isolation cells.
  r.stages_ = {
      {"xi1", p + "clkinvkapwr_1", "n0 kapwr vgnd vnb vpb vpwr n1"},
      {"xb1", p + "isobufsrc_4", "n1 sleep vgnd vnb vpb vpwr n2"},
      {"xi2", p + "clkinvkapwr_1", "n2 kapwr vgnd vnb vpb vpwr n3"},
      {"xb2", p + "inputiso1n_1", "n3 sleep_b vgnd vnb vpb vpwr n4"},
      {"xi3", p + "clkinvkapwr_1", "n4 kapwr vgnd vnb vpb vpwr n5"},
      {"xb3", p + "inputiso0p_1", "n5 sleep vgnd vnb vpb vpwr n0"},
  };
  // Leakage ring: xi1's pfets are shorted out (KAPWR pin on its own output),
  // so n1 is pulled down by its nfet and pulled up only by the leakage of the
  // off pfets of xk (A = KAPWR holds them off; its nfets have drain, source
  // and body on n1, so they neither conduct nor add junction leakage).
  r.leakStages_ = r.stages_;
  r.leakStages_[0] = {"xi1", p + "clkinvkapwr_1", "n0 n1 vgnd vnb vpb vpwr n1"};
  r.leakStages_.insert(r.leakStages_.begin() + 1,
                       {"xk", p + "clkinvkapwr_4", "kapwr kapwr n1 n1 vpb vpwr n1"});
  std::string file = spice::cellSpicePath();
  for (const auto *list : {&r.stages_, &r.leakStages_})
    for (const auto &s : *list)
      if (!r.cells_.count(s.cell))
        r.cells_.emplace(s.cell, chr::CellNetlist::load(file, s.cell));
  return r;
}

const chr::CellNetlist &RingNetlist::cell(const std::string &name) const {
  auto it = cells_.find(name);
  if (it == cells_.end())
    throw InternalError("RO", 101, "ring cell '" + name + "' not loaded");
  return it->second;
}

std::vector<RingNetlist::RingDevice> RingNetlist::devices(RingTopology t) const {
  std::vector<RingDevice> out;
  for (const auto &s : stages(t))
    for (const auto &d : cell(s.cell).devices())
      out.push_back({chr::flattenedDeviceName(s.inst, d), d.isNfet(), d.wUm, d.lUm, d.model});
  return out;
}

std::vector<chr::DeviceSize> RingNetlist::deviceSizes() const {
  std::vector<chr::CellNetlist> nets;
  for (const auto &[name, c] : cells_)
    nets.push_back(c);
  return chr::deviceSizes(nets);
}

std::string RingNetlist::subckts() const {
  std::string out;
  for (const auto &[name, c] : cells_)
    out += c.subcktText() + "\n";
  return out;
}

std::string RingNetlist::stageLines(RingTopology t) const {
  std::string out;
  for (const auto &s : stages(t))
    out += s.inst + " " + s.pins + " " + s.cell + "\n";
  return out;
}

spice::DeckJob buildRingDeck(const RingNetlist &ring, const RingConfig &config,
                             const SupplyPoint &point, const Condition &condition,
                             const chr::DelvtoMap &map,
                             const DeviceOffsets &mismatch, double periodScale,
                             double stepScale) {
  static const spice::DeckTemplate tmpl = spice::DeckTemplate::load("ring.sp");
  std::string delvto;
  // Mismatch offsets are threshold magnitudes added to the global request
  // (CellNetlist::delvtoLines); entries of another topology's devices match
  // no device here.
  for (const auto &s : ring.stages(config.topology))
    delvto += ring.cell(s.cell).delvtoLines(s.inst, condition, map, &mismatch);
  std::ostringstream enables;
  // SLEEP low and SLEEP_B high: every isolation cell passes its input.
  enables << "vsleep sleep 0 0\nvsleep_b sleep_b 0 " << fmt(point.vpwr) << "\n";
  std::map<std::string, std::string> v{
      {"title", config.name + " " + point.label()},
      {"models", spice::modelSection()},
      {"cells", ring.subckts()},
      {"temp", fmt(condition.tempC)},
      {"options", point.spiceOptions},
      {"vpwr", fmt(point.vpwr)},
      {"kapwr", fmt(point.kapwr)},
      {"vpb", fmt(std::max(point.vpwr, point.kapwr))},
      {"enables", enables.str()},
      {"stages", ring.stageLines(config.topology)},
      {"probe", "n0"},
      {"delvto", delvto},
      {"tstep", fmt(point.tstep() * stepScale)},
      {"tstop", fmt(point.tstop(periodScale))},
      {"vmid", fmt(point.vpwr / 2)},
      {"rise_a", std::to_string(point.skipCycles + 1)},
      {"rise_b", std::to_string(point.skipCycles + 1 + point.cycles)},
      {"cycles", std::to_string(point.cycles)},
  };
  spice::DeckJob job;
  char cond[96];
  std::snprintf(cond, sizeof cond, "%+.4g/%+.4g/%.4gC", condition.dVthnMv,
                condition.dVthpMv, condition.tempC);
  job.name = "ring/" + config.name + "@" + point.label() + "/" + cond +
             (mismatch.empty() ? "" : "/mm");
  job.text = tmpl.fill(v);
  job.points = 1;
  job.expected = ringMeasureNames();
  return job;
}

} // namespace yaps::ro
