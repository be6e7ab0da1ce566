// SPDX-License-Identifier: Apache-2.0
#pragma once

// Per entry a least-squares polynomial over the runs of a design
// (sens/RunSet.hh), fitted once and evaluated at any target in the box.
// Each entry kind has its own terms (sens/BaseDesign.hh): the coordinates
// (plain ΔVthn, ΔVthp, T, or the subthreshold law's ΔVth/T and 1/T), the
// monomials, and whether log(value) is fitted (positive entries whose
// change is a product of factors: delays, transitions, leakage).

#include "sens/EntryVector.hh"
#include "sens/RunSet.hh"

#include <array>
#include <string>
#include <vector>

namespace yaps {

struct KindTerms {
  // Polynomial: one least-squares polynomial per entry over the box.
  // Grid: per entry, log(value) interpolated over a tensor grid of runs, the
  // thresholds through every level (Lagrange), the temperature through the
  // `gridTempPoints` levels nearest the target in 1/T (leakage: its knee
  // from the junction and subthreshold currents is too sharp for one
  // polynomial over −40..125 C, docs/sensitivity.md).
  enum class Model { Polynomial, Grid };
  Model model = Model::Polynomial;
  std::vector<double> gridVthnMv, gridVthpMv, gridTempC;
  int gridTempPoints = 4;
  // Plain: x = (ΔVthn / hn, ΔVthp / hp, (T − Tc) / hT). Arrhenius: the
  // thresholds over kT, as the subthreshold current has them, x = (ΔVthn /
  // hn · Tc/T, ΔVthp / hp · Tc/T, (Tc/T − 1) / hA), temperatures in K.
  enum class Coordinates { Plain, Arrhenius };
  Coordinates coordinates = Coordinates::Plain;
  // Monomials x0^a · x1^b · x2^c.
  std::vector<std::array<int, 3>> monomials;
  // Fit log(value) for entries positive in every run; the others in values.
  bool logSpace = false;
};

// The coordinates of a condition under a kind's terms.
Eigen::Vector3d designCoordinates(const Condition& c, KindTerms::Coordinates coordinates);
// "n", "p*t^2", ...: a monomial's name in the report and the predicted file.
std::string monomialName(const std::array<int, 3>& m);

class DesignFit {
public:
  // Fits every entry of the set; terms[k] serves EntryKind k. A kind whose
  // runs do not identify its terms (rank below the term count) is an
  // InternalError naming the kind and the design.
  DesignFit(const RunSet& set, const std::array<KindTerms, 4>& terms);

  Eigen::VectorXd predict(const Condition& target) const;
  // Per entry: "design" or "design-log".
  const std::vector<std::string>& model() const { return model_; }
  // The runs that served a kind's fit.
  Eigen::Index runsOf(EntryKind k) const { return runs_[static_cast<size_t>(k)]; }

private:
  struct KindFit {
    KindTerms terms;
    std::vector<Eigen::Index> entries;
    std::vector<bool> logged;   // per entry of the kind
    Eigen::MatrixXd coef;       // monomials × entries; Grid: nodes × entries (logs)
  };
  static Eigen::RowVectorXd gridWeights(const KindTerms& t, const Condition& target);
  std::vector<KindFit> kinds_;
  std::vector<std::string> model_;
  std::array<Eigen::Index, 4> runs_{};
  Eigen::Index size_ = 0;
};

} // namespace yaps
