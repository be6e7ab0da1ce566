// SPDX-License-Identifier: Apache-2.0
#include "sens/JointQuadratic.hh"

#include "util/Message.hh"

#include <algorithm>
#include <cmath>
#include <functional>
#include <set>

namespace yaps {

JointFit jointPolynomial(const std::vector<const AnchorSamples*>& anchors,
                         const Condition& target, const JointOptions& o) {
  if (anchors.empty()) throw UserError("SNS", 70, "joint polynomial needs at least one anchor");
  const Eigen::Index entries = anchors.front()->entryCount();
  std::vector<Condition> conds;
  std::vector<const Eigen::VectorXd*> rows;
  std::set<double> baseN, baseP, baseT, temps;
  bool allMixed = true, anyMixed = false;
  for (const AnchorSamples* a : anchors) {
    if (a->entryCount() != entries)
      throw UserError("SNS", 76, "joint polynomial: anchors differ in entry count");
    for (const Condition& c : a->allConditions()) {
      conds.push_back(c);
      temps.insert(c.tempC);
    }
    for (const Eigen::VectorXd* v : a->allRuns()) rows.push_back(v);
    baseN.insert(a->base.dVthnMv);
    baseP.insert(a->base.dVthpMv);
    baseT.insert(a->base.tempC);
    allMixed = allMixed && a->hasMixed();
    anyMixed = anyMixed || a->hasMixed();
  }
  auto coord = [&](const Condition& c) {
    return Eigen::Vector3d(c.dVthnMv / o.scale.vthnMv, c.dVthpMv / o.scale.vthpMv,
                           (c.tempC - Condition::kReferenceTempC) / o.scale.tempC);
  };
  // Monomials n^a·p^b·t^c. A term is taken only where the runs identify it:
  // a cross term with T needs one axis stepped at two base temperatures; n·p
  // needs the mixed runs or anchors at two thresholds; the rest of the
  // biquadratic in (n, p) needs every anchor's 3 × 3 grid.
  struct Mono { int a, b, c; };
  std::vector<Mono> monos = {{0, 0, 0}, {1, 0, 0}, {0, 1, 0}, {0, 0, 1},
                             {2, 0, 0}, {0, 2, 0}, {0, 0, 2}};
  const bool twoT = baseT.size() >= 2;
  if (twoT) monos.insert(monos.end(), {{1, 0, 1}, {0, 1, 1}});
  if (anyMixed || baseN.size() >= 2 || baseP.size() >= 2) monos.push_back({1, 1, 0});
  if (allMixed) {
    // The full biquadratic in (n, p), times 1, t (two base temperatures) and
    // t² (three).
    monos.insert(monos.end(), {{2, 1, 0}, {1, 2, 0}, {2, 2, 0}});
    const int tDegree = std::min<int>(static_cast<int>(baseT.size()) - 1, 2);
    for (int c = 1; c <= tDegree; ++c)
      for (int a = 0; a <= 2; ++a)
        for (int b = 0; b <= 2; ++b) {
          if (a + b == 0) continue;
          const bool present = std::any_of(monos.begin(), monos.end(), [&](const Mono& m) {
            return m.a == a && m.b == b && m.c == c;
          });
          if (!present) monos.push_back({a, b, c});
        }
  }
  if (o.cubicTemperature && temps.size() >= 4) monos.push_back({0, 0, 3});
  using Term = std::function<double(const Eigen::Vector3d&)>;
  std::vector<std::pair<std::string, Term>> terms;
  for (const Mono& mo : monos) {
    std::string name;
    const char* axis[3] = {"n", "p", "t"};
    const int e[3] = {mo.a, mo.b, mo.c};
    for (int i = 0; i < 3; ++i) {
      if (e[i] == 0) continue;
      if (!name.empty()) name += "*";
      name += axis[i];
      if (e[i] > 1) name += "^" + std::to_string(e[i]);
    }
    terms.push_back({name.empty() ? "1" : name, [mo](const Eigen::Vector3d& x) {
                       return std::pow(x(0), mo.a) * std::pow(x(1), mo.b) * std::pow(x(2), mo.c);
                     }});
  }

  const Eigen::Index m = static_cast<Eigen::Index>(conds.size());
  const Eigen::Index k = static_cast<Eigen::Index>(terms.size());
  Eigen::MatrixXd a(m, k), y(m, entries);
  const Eigen::Vector3d xt = coord(target);
  for (Eigen::Index i = 0; i < m; ++i) {
    const Eigen::Vector3d x = coord(conds[static_cast<size_t>(i)]);
    const double d = (x - xt).norm();
    const double w = o.weightRadius > 0 ? 1.0 / (1.0 + (d / o.weightRadius) * (d / o.weightRadius)) : 1.0;
    const double sw = std::sqrt(w);
    for (Eigen::Index j = 0; j < k; ++j) a(i, j) = sw * terms[static_cast<size_t>(j)].second(x);
    y.row(i) = sw * rows[static_cast<size_t>(i)]->transpose();
  }
  // Entries fitted as log(value): those asked for whose every run is positive.
  std::vector<bool> logged(static_cast<size_t>(entries), false);
  for (Eigen::Index e = 0; e < entries; ++e) {
    if (static_cast<size_t>(e) >= o.logEntry.size() || !o.logEntry[static_cast<size_t>(e)]) continue;
    // Positive, or (with a floor) no run below -logFloor: a run that small is
    // noise around zero; a truly negative entry stays fitted in values.
    bool positive = true;
    for (const Eigen::VectorXd* r : rows) positive = positive && (*r)(e) > -o.logFloor;
    if (!positive) continue;
    logged[static_cast<size_t>(e)] = true;
    for (Eigen::Index i = 0; i < m; ++i)
      y(i, e) = a(i, 0) * std::log(std::max((*rows[static_cast<size_t>(i)])(e), o.logFloor));
  }
  Eigen::RowVectorXd at(k);
  for (Eigen::Index j = 0; j < k; ++j) at(j) = terms[static_cast<size_t>(j)].second(xt);
  const Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(a);
  if (qr.rank() < k)
    throw InternalError("SNS", 71, "joint polynomial: " + std::to_string(k) + " terms but rank " +
                                       std::to_string(qr.rank()) + " over " +
                                       std::to_string(m) + " runs");
  const Eigen::MatrixXd coef = qr.solve(y); // k × entries
  JointFit out;
  out.values = (at * coef).transpose();
  for (Eigen::Index e = 0; e < entries; ++e)
    if (logged[static_cast<size_t>(e)]) out.values(e) = std::exp(out.values(e));
  for (const auto& t : terms) out.terms.push_back(t.first);
  out.runs = m;
  return out;
}

} // namespace yaps
