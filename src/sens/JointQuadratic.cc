// SPDX-License-Identifier: Apache-2.0
#include "sens/JointQuadratic.hh"

#include "util/Message.hh"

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
  for (const AnchorSamples* a : anchors) {
    if (a->entryCount() != entries)
      throw UserError("SNS", 70, "joint polynomial: anchors differ in entry count");
    const auto c = a->conditions();
    const Eigen::VectorXd* v[7] = {&a->atBase,   &a->vthnPlus, &a->vthnMinus, &a->vthpPlus,
                                   &a->vthpMinus, &a->tempPlus, &a->tempMinus};
    for (int j = 0; j < 7; ++j) {
      conds.push_back(c[static_cast<size_t>(j)]);
      rows.push_back(v[j]);
      temps.insert(c[static_cast<size_t>(j)].tempC);
    }
    baseN.insert(a->base.dVthnMv);
    baseP.insert(a->base.dVthpMv);
    baseT.insert(a->base.tempC);
  }
  auto coord = [&](const Condition& c) {
    return Eigen::Vector3d(c.dVthnMv / o.scale.vthnMv, c.dVthpMv / o.scale.vthpMv,
                           (c.tempC - Condition::kReferenceTempC) / o.scale.tempC);
  };
  using Term = std::function<double(const Eigen::Vector3d&)>;
  std::vector<std::pair<std::string, Term>> terms = {
      {"1", [](const Eigen::Vector3d&) { return 1.0; }},
      {"n", [](const Eigen::Vector3d& x) { return x(0); }},
      {"p", [](const Eigen::Vector3d& x) { return x(1); }},
      {"t", [](const Eigen::Vector3d& x) { return x(2); }},
      {"n^2", [](const Eigen::Vector3d& x) { return x(0) * x(0); }},
      {"p^2", [](const Eigen::Vector3d& x) { return x(1) * x(1); }},
      {"t^2", [](const Eigen::Vector3d& x) { return x(2) * x(2); }},
  };
  // A cross term is identified when one axis is stepped at two or more
  // levels of the other: anchors at distinct base values of that other axis.
  if (baseT.size() >= 2) {
    terms.push_back({"n*t", [](const Eigen::Vector3d& x) { return x(0) * x(2); }});
    terms.push_back({"p*t", [](const Eigen::Vector3d& x) { return x(1) * x(2); }});
  }
  if (baseN.size() >= 2 || baseP.size() >= 2)
    terms.push_back({"n*p", [](const Eigen::Vector3d& x) { return x(0) * x(1); }});
  if (o.cubicTemperature && temps.size() >= 4)
    terms.push_back({"t^3", [](const Eigen::Vector3d& x) { return x(2) * x(2) * x(2); }});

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
  for (const auto& t : terms) out.terms.push_back(t.first);
  out.runs = m;
  return out;
}

} // namespace yaps
