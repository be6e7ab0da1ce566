// SPDX-License-Identifier: Apache-2.0
#include "sens/EntryVector.hh"

#include "util/Message.hh"

namespace yaps {

const char* entryKindName(EntryKind k) {
  switch (k) {
  case EntryKind::Timing: return "timing";
  case EntryKind::Power: return "power";
  case EntryKind::Leakage: return "leakage";
  case EntryKind::Capacitance: return "capacitance";
  }
  return "unknown";
}

std::string EntryInfo::name() const {
  std::string s = cell + "/" + pin + "/" + related + "/" + pg + "/" + when + "/" + table;
  if (row >= 0) s += "[" + std::to_string(row) + "," + std::to_string(col) + "]";
  return s;
}

std::string EntryInfo::arc() const {
  return pin + "/" + related + "/" + pg + "/" + when;
}

namespace {

void visitTable(liberty::Table& t, EntryInfo info,
                const std::function<void(const EntryInfo&, double&)>& f) {
  for (Eigen::Index r = 0; r < t.values.rows(); ++r)
    for (Eigen::Index c = 0; c < t.values.cols(); ++c) {
      info.row = static_cast<int>(r);
      info.col = static_cast<int>(c);
      info.index1 = r < static_cast<Eigen::Index>(t.index1.size()) ? t.index1[r] : 0.0;
      info.index2 = c < static_cast<Eigen::Index>(t.index2.size()) ? t.index2[c] : 0.0;
      if (t.values.rows() == 1 && t.index2.empty() &&
          c < static_cast<Eigen::Index>(t.index1.size()))
        info.index1 = t.index1[c]; // 1-D tables: one row along index_1
      f(info, t.values(r, c));
    }
}

} // namespace

void visitEntries(liberty::Cell& cell, const std::string& shortName,
                  const std::function<void(const EntryInfo&, double&)>& f) {
  for (liberty::Pin& pin : cell.pins) {
    EntryInfo base;
    base.cell = shortName;
    base.pin = pin.name;
    base.kind = EntryKind::Capacitance;
    auto cap = [&](std::optional<double>& v, const char* what) {
      if (!v) return;
      EntryInfo i = base;
      i.table = what;
      f(i, *v);
    };
    cap(pin.capacitance, "capacitance");
    cap(pin.riseCapacitance, "rise_capacitance");
    cap(pin.fallCapacitance, "fall_capacitance");
    for (liberty::TimingArc& t : pin.timings)
      for (auto& [name, table] : t.tables) {
        EntryInfo i = base;
        i.kind = EntryKind::Timing;
        i.related = t.relatedPin;
        i.when = t.when;
        i.table = t.timingType.empty() ? name : t.timingType + "." + name;
        visitTable(table, i, f);
      }
    for (liberty::InternalPower& p : pin.internalPowers) {
      EntryInfo i = base;
      i.kind = EntryKind::Power;
      i.related = p.relatedPin;
      i.pg = p.relatedPgPin;
      i.when = p.when;
      i.table = "rise_power";
      visitTable(p.risePower, i, f);
      i.table = "fall_power";
      visitTable(p.fallPower, i, f);
    }
  }
  for (liberty::LeakagePower& l : cell.leakagePowers) {
    EntryInfo i;
    i.kind = EntryKind::Leakage;
    i.cell = shortName;
    i.when = l.when;
    i.table = "leakage_power";
    f(i, l.value);
  }
  if (cell.cellLeakagePower) {
    EntryInfo i;
    i.kind = EntryKind::Leakage;
    i.cell = shortName;
    i.table = "cell_leakage_power";
    f(i, *cell.cellLeakagePower);
  }
}

EntryVector flattenCell(const liberty::Cell& cell, const std::string& shortName) {
  liberty::Cell copy = cell;
  EntryVector out;
  std::vector<double> v;
  visitEntries(copy, shortName, [&](const EntryInfo& i, double& x) {
    out.info.push_back(i);
    v.push_back(x);
  });
  out.values = Eigen::Map<Eigen::VectorXd>(v.data(), static_cast<Eigen::Index>(v.size()));
  return out;
}

void applyEntries(liberty::Cell& cell, const std::string& shortName,
                  const Eigen::VectorXd& values) {
  Eigen::Index n = 0;
  visitEntries(cell, shortName, [&](const EntryInfo&, double&) { ++n; });
  if (n != values.size())
    throw InternalError("SNS", 40, "cell " + shortName + " has " + std::to_string(n) +
                                       " entries, the vector " +
                                       std::to_string(values.size()));
  Eigen::Index k = 0;
  visitEntries(cell, shortName, [&](const EntryInfo&, double& x) { x = values(k++); });
}

} // namespace yaps
