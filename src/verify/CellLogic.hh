// SPDX-License-Identifier: Apache-2.0
#pragma once

// What the reference needs to know of a cell's logic, read from its Liberty
// group alone: the input and output pins, each output's `function`, the
// `latch` group, and the states that a `when` names. A state gives every
// input a level and, for a cell with a latch, the value it stores; an
// output named in a `when` (the latch's Q) reads that stored value.

#include "liberty/BoolExpr.hh"
#include "liberty/LibertyModel.hh"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace yaps::verify {

struct CellState {
  std::map<std::string, bool> inputs;
  // The latch's stored value; meaningful only on a cell with a latch.
  bool stored = false;
  // "A=1 SLEEP=0 (stored 1)".
  std::string label() const;
};

class CellLogic {
public:
  // Reads the pins, functions and latch of `cell`; a function that names
  // neither an input nor the latch's state is a UserError naming it.
  explicit CellLogic(const liberty::Cell &cell);

  const std::vector<std::string> &inputs() const { return inputs_; }
  const std::vector<std::string> &outputs() const { return outputs_; }
  bool hasLatch() const { return latch_.has_value(); }
  const std::string &enablePin() const;
  const std::string &dataPin() const;

  // The latch's enable expression is true at these inputs.
  bool enabled(const std::map<std::string, bool> &inputs) const;
  // The latch's next state: its data when enabled, else what it stores.
  bool latchNext(const CellState &s) const;
  // An output's level in a state (after the latch has taken its next state).
  bool output(const std::string &pin, const CellState &s) const;
  // True when the output's function reads the latch's state.
  bool isSequential(const std::string &pin) const;

  // Every state (inputs and, with a latch, the stored value) in which `when`
  // holds, with `pin` (if not empty) left at 0: the pin the deck toggles.
  // Output pins named in `when` read the stored value; any other name is a
  // UserError naming the `when`. States are in a fixed order.
  std::vector<CellState> statesOf(const std::string &when,
                                  const std::string &pin = "") const;
  // True when `when` holds in state s (outputs read as in statesOf); an
  // empty `when` always holds.
  bool satisfies(const std::string &when, const CellState &s) const;
  // True when toggling `pin` in state s moves no output.
  bool holds(const std::string &pin, const CellState &s) const;
  // The first state (fixed order) in which toggling `pin` moves `out` both
  // ways, with `pin` at 0; none: UserError naming both.
  CellState sensitising(const std::string &pin, const std::string &out) const;

private:
  std::vector<std::string> inputs_, outputs_;
  std::map<std::string, liberty::BoolExpr> functions_;
  struct LatchLogic {
    std::string iq, iqn, dataPin, enablePin;
    liberty::BoolExpr data, enable;
  };
  std::optional<LatchLogic> latch_;
  std::string cellName_;
  std::vector<CellState> allStates(const std::string &pin) const;
  std::map<std::string, bool> values(const CellState &s) const;
};

} // namespace yaps::verify
