// SPDX-License-Identifier: Apache-2.0
#pragma once

// Liberty boolean expressions as used by "function", "when" and
// "power_down_function": identifiers, constants 0/1, prefix '!', postfix '\'',
// '^', '&' or '*', '|' or '+', and parentheses. Precedence, tightest first:
// '!' and '\'', '^', '&', '|' (as in OpenSTA).

#include <map>
#include <memory>
#include <set>
#include <string>

namespace yaps::liberty {

class BoolExpr {
public:
  // The expression tree; defined in BoolExpr.cc.
  struct Node;

  // Parses text; syntax errors throw UserError naming the text and position.
  static BoolExpr parse(const std::string &text);

  BoolExpr(const BoolExpr &other);
  BoolExpr &operator=(const BoolExpr &other);
  BoolExpr(BoolExpr &&) noexcept;
  BoolExpr &operator=(BoolExpr &&) noexcept;
  ~BoolExpr();

  // A variable missing from values throws UserError naming it.
  bool evaluate(const std::map<std::string, bool> &values) const;
  // Every identifier in the expression, sorted.
  std::set<std::string> variables() const;
  // A canonical form: '!', '&', '|', '^', no spaces, parentheses only where
  // precedence needs them; "(A) | (!B)" prints as "A|!B".
  std::string toLiberty() const;

private:
  explicit BoolExpr(std::unique_ptr<Node> root);
  std::unique_ptr<Node> root_;
};

} // namespace yaps::liberty
