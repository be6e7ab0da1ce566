// SPDX-License-Identifier: Apache-2.0
#include "sens/DesignFit.hh"

#include "util/Message.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace yaps {

namespace {

// The box the base set spans: ΔVth ±50 mV, T −40..125 C (centre 42.5 C).
constexpr double kHalfVthMv = 50.0;
constexpr double kCentreC = 42.5;
constexpr double kHalfTempC = 82.5;
constexpr double kKelvin = 273.15;
// Tc/T − 1 over the box: −0.21..+0.35; this scale keeps it near ±1.
constexpr double kHalfArrhenius = 0.25;

std::string formatCondition(const Condition& c) {
  char b[96];
  std::snprintf(b, sizeof b, "(%g mV, %g mV, %g C)", c.dVthnMv, c.dVthpMv, c.tempC);
  return b;
}

double monomial(const Eigen::Vector3d& x, const std::array<int, 3>& m) {
  return std::pow(x(0), m[0]) * std::pow(x(1), m[1]) * std::pow(x(2), m[2]);
}

} // namespace

Eigen::Vector3d designCoordinates(const Condition& c, KindTerms::Coordinates coordinates) {
  if (coordinates == KindTerms::Coordinates::Plain)
    return {c.dVthnMv / kHalfVthMv, c.dVthpMv / kHalfVthMv, (c.tempC - kCentreC) / kHalfTempC};
  const double r = (kCentreC + kKelvin) / (c.tempC + kKelvin);
  return {c.dVthnMv / kHalfVthMv * r, c.dVthpMv / kHalfVthMv * r, (r - 1) / kHalfArrhenius};
}

std::string monomialName(const std::array<int, 3>& m) {
  std::string name;
  const char* axis[3] = {"n", "p", "t"};
  for (int i = 0; i < 3; ++i) {
    if (m[static_cast<size_t>(i)] == 0) continue;
    if (!name.empty()) name += "*";
    name += axis[i];
    if (m[static_cast<size_t>(i)] > 1) name += "^" + std::to_string(m[static_cast<size_t>(i)]);
  }
  return name.empty() ? "1" : name;
}

DesignFit::DesignFit(const RunSet& set, const std::array<KindTerms, 4>& terms) {
  size_ = set.values.cols();
  model_.assign(static_cast<size_t>(size_), "design");
  for (int k = 0; k < 4; ++k) {
    KindFit f;
    f.terms = terms[static_cast<size_t>(k)];
    for (size_t i = 0; i < set.info.size(); ++i)
      if (static_cast<int>(set.info[i].kind) == k) f.entries.push_back(static_cast<Eigen::Index>(i));
    if (f.entries.empty()) continue;
    // The runs that measured this kind (a leakage-only run holds NaN elsewhere).
    std::vector<Eigen::Index> rows;
    for (Eigen::Index r = 0; r < set.values.rows(); ++r) {
      bool all = true;
      for (Eigen::Index e : f.entries) all = all && std::isfinite(set.values(r, e));
      if (all) rows.push_back(r);
    }
    const Eigen::Index m = static_cast<Eigen::Index>(rows.size());
    const Eigen::Index nt = static_cast<Eigen::Index>(f.terms.monomials.size());
    const Eigen::Index ne = static_cast<Eigen::Index>(f.entries.size());
    runs_[static_cast<size_t>(k)] = m;
    Eigen::MatrixXd a(m, nt), y(m, ne);
    for (Eigen::Index i = 0; i < m; ++i) {
      const DesignRun& run = set.runs.at(static_cast<size_t>(rows[static_cast<size_t>(i)]));
      const Eigen::Vector3d x = designCoordinates(run.at, f.terms.coordinates);
      for (Eigen::Index j = 0; j < nt; ++j)
        a(i, j) = monomial(x, f.terms.monomials[static_cast<size_t>(j)]);
      for (Eigen::Index j = 0; j < ne; ++j)
        y(i, j) = set.values(rows[static_cast<size_t>(i)], f.entries[static_cast<size_t>(j)]);
    }
    f.logged.assign(static_cast<size_t>(ne), false);
    if (f.terms.model == KindTerms::Model::Grid) {
      // Every node of the grid must be a run; its log values are the table.
      const size_t nn = f.terms.gridVthnMv.size(), np = f.terms.gridVthpMv.size(),
                   nt = f.terms.gridTempC.size();
      f.coef.resize(static_cast<Eigen::Index>(nn * np * nt), ne);
      for (size_t a = 0; a < nn; ++a)
        for (size_t b = 0; b < np; ++b)
          for (size_t c = 0; c < nt; ++c) {
            const Condition node{f.terms.gridVthnMv[a], f.terms.gridVthpMv[b], f.terms.gridTempC[c]};
            long row = -1;
            for (Eigen::Index r : rows)
              if (set.runs.at(static_cast<size_t>(r)).at.scaledDistance(node) < 1e-9) row = r;
            if (row < 0)
              throw InternalError("SNS", 91, std::string("design grid of ") +
                                                 entryKindName(static_cast<EntryKind>(k)) +
                                                 ": no run at node " + formatCondition(node));
            const Eigen::Index at = static_cast<Eigen::Index>((a * np + b) * nt + c);
            for (Eigen::Index j = 0; j < ne; ++j) {
              const double v = set.values(row, f.entries[static_cast<size_t>(j)]);
              if (!(v > 0))
                throw InternalError("SNS", 92, std::string("design grid of ") +
                                                   entryKindName(static_cast<EntryKind>(k)) +
                                                   ": a value that is not positive at " +
                                                   formatCondition(node));
              f.coef(at, j) = std::log(v);
            }
          }
      for (Eigen::Index j = 0; j < ne; ++j) {
        f.logged[static_cast<size_t>(j)] = true;
        model_[static_cast<size_t>(f.entries[static_cast<size_t>(j)])] = "design-grid";
      }
      kinds_.push_back(std::move(f));
      continue;
    }
    if (f.terms.logSpace)
      for (Eigen::Index j = 0; j < ne; ++j) {
        if ((y.col(j).array() > 0).all()) {
          f.logged[static_cast<size_t>(j)] = true;
          y.col(j) = y.col(j).array().log().matrix();
          model_[static_cast<size_t>(f.entries[static_cast<size_t>(j)])] = "design-log";
        }
      }
    const Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(a);
    if (m < nt || qr.rank() < nt)
      throw InternalError("SNS", 86, std::string("design fit of ") +
                                         entryKindName(static_cast<EntryKind>(k)) + ": " +
                                         std::to_string(nt) + " terms but rank " +
                                         std::to_string(qr.rank()) + " over " +
                                         std::to_string(m) + " runs");
    f.coef = qr.solve(y);
    kinds_.push_back(std::move(f));
  }
}

Eigen::RowVectorXd DesignFit::gridWeights(const KindTerms& t, const Condition& target) {
  // Lagrange weights of the nodes `xs` at x.
  auto lagrange = [](const std::vector<double>& xs, double x) {
    std::vector<double> w(xs.size(), 1.0);
    for (size_t i = 0; i < xs.size(); ++i)
      for (size_t j = 0; j < xs.size(); ++j)
        if (j != i) w[i] *= (x - xs[j]) / (xs[i] - xs[j]);
    return w;
  };
  const std::vector<double> wn = lagrange(t.gridVthnMv, target.dVthnMv);
  const std::vector<double> wp = lagrange(t.gridVthpMv, target.dVthpMv);
  // Temperature: the nearest levels in 1/T.
  const size_t nt = t.gridTempC.size();
  const size_t k = std::min(nt, static_cast<size_t>(std::max(1, t.gridTempPoints)));
  std::vector<size_t> order(nt);
  for (size_t i = 0; i < nt; ++i) order[i] = i;
  std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) {
    return std::abs(t.gridTempC[a] - target.tempC) < std::abs(t.gridTempC[b] - target.tempC);
  });
  order.resize(k);
  std::vector<double> xs;
  for (size_t i : order) xs.push_back(1.0 / (t.gridTempC[i] + kKelvin));
  const std::vector<double> wk = lagrange(xs, 1.0 / (target.tempC + kKelvin));
  std::vector<double> wt(nt, 0.0);
  for (size_t i = 0; i < k; ++i) wt[order[i]] = wk[i];
  Eigen::RowVectorXd w(static_cast<Eigen::Index>(wn.size() * wp.size() * nt));
  for (size_t a = 0; a < wn.size(); ++a)
    for (size_t b = 0; b < wp.size(); ++b)
      for (size_t c = 0; c < nt; ++c)
        w(static_cast<Eigen::Index>((a * wp.size() + b) * nt + c)) = wn[a] * wp[b] * wt[c];
  return w;
}

Eigen::VectorXd DesignFit::predict(const Condition& target) const {
  Eigen::VectorXd out = Eigen::VectorXd::Constant(size_, std::nan(""));
  for (const KindFit& f : kinds_) {
    if (f.terms.model == KindTerms::Model::Grid) {
      const Eigen::RowVectorXd v = gridWeights(f.terms, target) * f.coef;
      for (size_t j = 0; j < f.entries.size(); ++j)
        out(f.entries[j]) = std::exp(v(static_cast<Eigen::Index>(j)));
      continue;
    }
    const Eigen::Vector3d x = designCoordinates(target, f.terms.coordinates);
    Eigen::RowVectorXd at(static_cast<Eigen::Index>(f.terms.monomials.size()));
    for (size_t j = 0; j < f.terms.monomials.size(); ++j)
      at(static_cast<Eigen::Index>(j)) = monomial(x, f.terms.monomials[j]);
    const Eigen::RowVectorXd v = at * f.coef;
    for (size_t j = 0; j < f.entries.size(); ++j)
      out(f.entries[j]) = f.logged[j] ? std::exp(v(static_cast<Eigen::Index>(j)))
                                      : v(static_cast<Eigen::Index>(j));
  }
  return out;
}

} // namespace yaps
