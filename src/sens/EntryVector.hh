// SPDX-License-Identifier: Apache-2.0
#pragma once

// A Liberty cell seen as one vector of numbers: every timing and power table
// entry, every leakage value and pin capacitance, in a fixed traversal order,
// so the sensitivity maths can work on plain Eigen vectors and write back.

#include "liberty/LibertyModel.hh"

#include <Eigen/Dense>
#include <functional>
#include <string>
#include <vector>

namespace yaps {

// What physical quantity an entry is; it decides the model family and the
// report group.
enum class EntryKind { Timing, Power, Leakage, Capacitance };

const char* entryKindName(EntryKind k);

struct EntryInfo {
  EntryKind kind = EntryKind::Timing;
  std::string cell, pin, related, pg, when;
  std::string table; // "cell_rise", "rise_power", "leakage_power", ...
  int row = -1, col = -1; // -1 for scalars
  double index1 = 0, index2 = 0; // table axes (slew, load) at that entry
  // "cell/pin/related/pg/when/table[i,j]".
  std::string name() const;
  // "pin/related/pg/when": the histogram group of one arc.
  std::string arc() const;
  // A setup or hold constraint (found by bisection): its noise is its own.
  bool isConstraint() const { return table.find("_constraint") != std::string::npos; }
};

// The entries of one cell, in the traversal order of visitEntries.
struct EntryVector {
  std::vector<EntryInfo> info;
  Eigen::VectorXd values;
  Eigen::Index size() const { return values.size(); }
};

// Calls `f` for every numeric entry of the cell in a fixed order; `f` may
// change the value.
void visitEntries(liberty::Cell& cell, const std::string& shortName,
                  const std::function<void(const EntryInfo&, double&)>& f);

EntryVector flattenCell(const liberty::Cell& cell, const std::string& shortName);

// Writes values back in the order of flattenCell; throws InternalError
// (SNS-0040) if the count differs from the cell's entries.
void applyEntries(liberty::Cell& cell, const std::string& shortName,
                  const Eigen::VectorXd& values);

} // namespace yaps
