// SPDX-License-Identifier: Apache-2.0
#include "verify/CellLogic.hh"

#include "util/Message.hh"

#include <algorithm>

namespace yaps::verify {

std::string CellState::label() const {
  std::string s;
  for (const auto &[pin, v] : inputs)
    s += (s.empty() ? "" : " ") + pin + "=" + (v ? "1" : "0");
  return s;
}

CellLogic::CellLogic(const liberty::Cell &cell) : cellName_(cell.name) {
  for (const auto &p : cell.pins) {
    if (p.direction == "input")
      inputs_.push_back(p.name);
    else if (p.direction == "output") {
      outputs_.push_back(p.name);
      if (p.function.empty())
        throw UserError("VER", 1, "cell " + cell.name + " pin " + p.name +
                                      ": an output without a function cannot "
                                      "be verified");
      functions_.emplace(p.name, liberty::BoolExpr::parse(p.function));
    }
  }
  if (cell.latch)
    latch_ = LatchLogic{cell.latch->iq, cell.latch->iqn, "", "",
                        liberty::BoolExpr::parse(cell.latch->dataIn),
                        liberty::BoolExpr::parse(cell.latch->enable)};
  if (latch_) {
    // The pins the latch's data and enable expressions read: one each in a
    // latch a testbench can write.
    auto one = [&](const liberty::BoolExpr &e, const char *what) {
      auto vars = e.variables();
      if (vars.size() != 1)
        throw UserError("VER", 2, "cell " + cell.name + ": the latch's " + what +
                                      " reads " + std::to_string(vars.size()) +
                                      " pins; the reference drives one");
      return *vars.begin();
    };
    latch_->dataPin = one(latch_->data, "data_in");
    latch_->enablePin = one(latch_->enable, "enable");
  }
  for (const auto &[pin, f] : functions_)
    for (const auto &v : f.variables()) {
      bool known = std::find(inputs_.begin(), inputs_.end(), v) != inputs_.end() ||
                   (latch_ && (v == latch_->iq || v == latch_->iqn));
      if (!known)
        throw UserError("VER", 3, "cell " + cell.name + " pin " + pin +
                                      ": function reads '" + v +
                                      "', neither an input nor the latch's state");
    }
}

const std::string &CellLogic::enablePin() const {
  if (!latch_)
    throw InternalError("VER", 4, cellName_ + ": no latch");
  return latch_->enablePin;
}

const std::string &CellLogic::dataPin() const {
  if (!latch_)
    throw InternalError("VER", 5, cellName_ + ": no latch");
  return latch_->dataPin;
}

bool CellLogic::enabled(const std::map<std::string, bool> &inputs) const {
  return latch_ && latch_->enable.evaluate(inputs);
}

bool CellLogic::latchNext(const CellState &s) const {
  if (!latch_)
    return false;
  return latch_->enable.evaluate(s.inputs) ? latch_->data.evaluate(s.inputs)
                                           : s.stored;
}

std::map<std::string, bool> CellLogic::values(const CellState &s) const {
  std::map<std::string, bool> v = s.inputs;
  if (latch_) {
    bool q = latchNext(s);
    v[latch_->iq] = q;
    if (!latch_->iqn.empty())
      v[latch_->iqn] = !q;
  }
  return v;
}

bool CellLogic::output(const std::string &pin, const CellState &s) const {
  auto it = functions_.find(pin);
  if (it == functions_.end())
    throw InternalError("VER", 6, cellName_ + ": no output " + pin);
  return it->second.evaluate(values(s));
}

bool CellLogic::isSequential(const std::string &pin) const {
  if (!latch_)
    return false;
  auto vars = functions_.at(pin).variables();
  return vars.count(latch_->iq) || vars.count(latch_->iqn);
}

std::vector<CellState> CellLogic::allStates(const std::string &pin) const {
  std::vector<std::string> free;
  for (const auto &in : inputs_)
    if (in != pin)
      free.push_back(in);
  const int storedBits = latch_ ? 1 : 0;
  const size_t n = free.size() + storedBits;
  std::vector<CellState> states;
  for (size_t code = 0; code < (size_t{1} << n); ++code) {
    CellState s;
    for (size_t i = 0; i < free.size(); ++i)
      s.inputs[free[i]] = (code >> i) & 1;
    if (!pin.empty())
      s.inputs[pin] = false;
    if (latch_) {
      s.stored = (code >> free.size()) & 1;
      // A transparent latch stores its data: other values are no state.
      if (latch_->enable.evaluate(s.inputs) &&
          latch_->data.evaluate(s.inputs) != s.stored)
        continue;
    }
    states.push_back(s);
  }
  return states;
}

bool CellLogic::satisfies(const std::string &when, const CellState &s) const {
  if (when.empty())
    return true;
  liberty::BoolExpr w = liberty::BoolExpr::parse(when);
  std::map<std::string, bool> v = s.inputs;
  for (const auto &var : w.variables()) {
    if (v.count(var))
      continue;
    if (!functions_.count(var))
      throw UserError("VER", 7, "cell " + cellName_ + ": when \"" + when +
                                    "\" reads '" + var + "', not a pin of the cell");
    // An output in a `when` is the level the cell holds before the edge: a
    // latch's stored value, or a combinational output's level.
    if (isSequential(var)) {
      std::map<std::string, bool> m = s.inputs;
      m[latch_->iq] = s.stored;
      if (!latch_->iqn.empty())
        m[latch_->iqn] = !s.stored;
      v[var] = functions_.at(var).evaluate(m);
    } else {
      v[var] = output(var, s);
    }
  }
  return w.evaluate(v);
}

std::vector<CellState> CellLogic::statesOf(const std::string &when,
                                           const std::string &pin) const {
  std::vector<CellState> out;
  for (const auto &s : allStates(pin))
    if (satisfies(when, s))
      out.push_back(s);
  return out;
}

bool CellLogic::holds(const std::string &pin, const CellState &s) const {
  CellState lo = s, hi = s;
  lo.inputs[pin] = false;
  hi.inputs[pin] = true;
  for (const auto &o : outputs_)
    if (output(o, lo) != output(o, hi))
      return false;
  return true;
}

CellState CellLogic::sensitising(const std::string &pin,
                                 const std::string &out) const {
  for (const auto &s : allStates(pin)) {
    CellState hi = s;
    hi.inputs[pin] = true;
    if (output(out, s) != output(out, hi))
      return s;
  }
  throw UserError("VER", 8, "cell " + cellName_ + ": no state in which " + pin +
                                " moves " + out);
}

} // namespace yaps::verify
