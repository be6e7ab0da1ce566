// SPDX-License-Identifier: Apache-2.0
#pragma once

// Basis fits kept beside their anchor. A fit depends only on the anchor's
// seven runs, the basis constants and the fit options, so it is done once,
// when the anchor first serves, and read back by every later prediction:
// Levenberg–Marquardt over thousands of entries was three quarters of a
// prediction's time (reports/bench.md).

#include "sens/BasisModel.hh"

#include <optional>
#include <string>
#include <vector>

namespace yaps {

struct CellAnchor;

// One entry kind's basis fit, or the reason it failed.
struct StoredFit {
  bool fitted = false;
  std::string failure;        // the fit's error when !fitted
  BasisKind kind = BasisKind::AlphaCurrent;
  BasisParams params;
  Eigen::MatrixXd coefficients; // entries × 3
  BasisFitReport report;
};

// Digest of everything a fit depends on: the anchor's values (bit for bit),
// its base and steps, the constants and the fit options.
std::string fitKey(const CellAnchor& anchor, const BasisConstants& constants,
                   const BasisFitOptions& options);

// Reads <path>; nullopt when missing, written for another key, or damaged
// (then a warning names the file and the fit is redone).
std::optional<std::vector<StoredFit>> loadFits(const std::string& path, const std::string& key);
void saveFits(const std::string& path, const std::string& key,
              const std::vector<StoredFit>& fits);

} // namespace yaps
