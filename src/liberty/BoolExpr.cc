// SPDX-License-Identifier: Apache-2.0
#include "liberty/BoolExpr.hh"

#include "util/Message.hh"

#include <cctype>

namespace yaps::liberty {

enum class BoolOp { Const, Var, Not, And, Or, Xor };

struct BoolExpr::Node {
  BoolOp op = BoolOp::Const;
  bool value = false;  // Const
  std::string name;    // Var
  std::unique_ptr<Node> left, right; // Not uses left only

  std::unique_ptr<Node> clone() const {
    auto n = std::make_unique<Node>();
    n->op = op;
    n->value = value;
    n->name = name;
    if (left)
      n->left = left->clone();
    if (right)
      n->right = right->clone();
    return n;
  }
};

namespace {

using Node = BoolExpr::Node;

std::unique_ptr<Node> makeNode(BoolOp op, std::unique_ptr<Node> l,
                               std::unique_ptr<Node> r = nullptr) {
  auto n = std::make_unique<Node>();
  n->op = op;
  n->left = std::move(l);
  n->right = std::move(r);
  return n;
}

bool isIdentChar(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' ||
         c == ']' || c == '.' || c == '$';
}

// or  := and { ('|' | '+') and }
// and := xor { ('&' | '*') xor }
// xor := unary { '^' unary }
// unary := '!' unary | primary { '\'' }
// primary := ident | '0' | '1' | '(' or ')'
class Parser {
public:
  explicit Parser(const std::string &text) : text_(text) {}

  std::unique_ptr<Node> parseAll() {
    auto n = parseOr();
    skip();
    if (pos_ < text_.size())
      fail("an operator or end of expression");
    return n;
  }

private:
  void skip() {
    while (pos_ < text_.size() &&
           std::isspace(static_cast<unsigned char>(text_[pos_])))
      ++pos_;
  }

  bool accept(char c) {
    skip();
    if (pos_ < text_.size() && text_[pos_] == c) {
      ++pos_;
      return true;
    }
    return false;
  }

  [[noreturn]] void fail(const std::string &expected) const {
    std::string got = pos_ < text_.size() ? std::string("'") + text_[pos_] + "'"
                                          : std::string("end of expression");
    throw UserError("LIB", 201, "boolean expression \"" + text_ +
                                    "\" at column " + std::to_string(pos_ + 1) +
                                    ": expected " + expected + " got " + got);
  }

  std::unique_ptr<Node> parseOr() {
    auto n = parseAnd();
    while (accept('|') || accept('+'))
      n = makeNode(BoolOp::Or, std::move(n), parseAnd());
    return n;
  }

  std::unique_ptr<Node> parseAnd() {
    auto n = parseXor();
    while (accept('&') || accept('*'))
      n = makeNode(BoolOp::And, std::move(n), parseXor());
    return n;
  }

  std::unique_ptr<Node> parseXor() {
    auto n = parseUnary();
    while (accept('^'))
      n = makeNode(BoolOp::Xor, std::move(n), parseUnary());
    return n;
  }

  std::unique_ptr<Node> parseUnary() {
    if (accept('!'))
      return makeNode(BoolOp::Not, parseUnary());
    auto n = parsePrimary();
    while (accept('\''))
      n = makeNode(BoolOp::Not, std::move(n));
    return n;
  }

  std::unique_ptr<Node> parsePrimary() {
    if (accept('(')) {
      auto n = parseOr();
      if (!accept(')'))
        fail("')'");
      return n;
    }
    skip();
    size_t start = pos_;
    while (pos_ < text_.size() && isIdentChar(text_[pos_]))
      ++pos_;
    if (pos_ == start)
      fail("an identifier, 0, 1 or '('");
    std::string word = text_.substr(start, pos_ - start);
    auto n = std::make_unique<Node>();
    if (word == "0" || word == "1") {
      n->op = BoolOp::Const;
      n->value = word == "1";
    } else {
      n->op = BoolOp::Var;
      n->name = std::move(word);
    }
    return n;
  }

  const std::string &text_;
  size_t pos_ = 0;
};

bool eval(const Node &n, const std::map<std::string, bool> &values) {
  switch (n.op) {
  case BoolOp::Const: return n.value;
  case BoolOp::Var: {
    auto it = values.find(n.name);
    if (it == values.end())
      throw UserError("LIB", 202, "boolean expression: no value for variable '" +
                                      n.name + "'");
    return it->second;
  }
  case BoolOp::Not: return !eval(*n.left, values);
  case BoolOp::And: return eval(*n.left, values) && eval(*n.right, values);
  case BoolOp::Or: return eval(*n.left, values) || eval(*n.right, values);
  case BoolOp::Xor: return eval(*n.left, values) != eval(*n.right, values);
  }
  return false;
}

void collect(const Node &n, std::set<std::string> &names) {
  if (n.op == BoolOp::Var)
    names.insert(n.name);
  if (n.left)
    collect(*n.left, names);
  if (n.right)
    collect(*n.right, names);
}

// Binding strength: larger binds tighter.
int precedence(BoolOp op) {
  switch (op) {
  case BoolOp::Or: return 1;
  case BoolOp::And: return 2;
  case BoolOp::Xor: return 3;
  default: return 4;
  }
}

void print(const Node &n, std::string &out) {
  switch (n.op) {
  case BoolOp::Const: out += n.value ? "1" : "0"; return;
  case BoolOp::Var: out += n.name; return;
  case BoolOp::Not: {
    out += '!';
    bool paren = precedence(n.left->op) < 4;
    if (paren) out += '(';
    print(*n.left, out);
    if (paren) out += ')';
    return;
  }
  default: break;
  }
  const char sym = n.op == BoolOp::And ? '&' : n.op == BoolOp::Or ? '|' : '^';
  const int p = precedence(n.op);
  // Operators are left-associative: a right operand of equal strength needs
  // parentheses only to keep the tree shape, which keeps printing canonical.
  bool lp = precedence(n.left->op) < p;
  bool rp = precedence(n.right->op) <= p;
  if (lp) out += '(';
  print(*n.left, out);
  if (lp) out += ')';
  out += sym;
  if (rp) out += '(';
  print(*n.right, out);
  if (rp) out += ')';
}

} // namespace

BoolExpr::BoolExpr(std::unique_ptr<Node> root) : root_(std::move(root)) {}
BoolExpr::BoolExpr(const BoolExpr &other)
    : root_(other.root_ ? other.root_->clone() : nullptr) {}
BoolExpr &BoolExpr::operator=(const BoolExpr &other) {
  if (this != &other)
    root_ = other.root_ ? other.root_->clone() : nullptr;
  return *this;
}
BoolExpr::BoolExpr(BoolExpr &&) noexcept = default;
BoolExpr &BoolExpr::operator=(BoolExpr &&) noexcept = default;
BoolExpr::~BoolExpr() = default;

BoolExpr BoolExpr::parse(const std::string &text) {
  Parser parser(text);
  return BoolExpr(parser.parseAll());
}

bool BoolExpr::evaluate(const std::map<std::string, bool> &values) const {
  return eval(*root_, values);
}

std::set<std::string> BoolExpr::variables() const {
  std::set<std::string> names;
  collect(*root_, names);
  return names;
}

std::string BoolExpr::toLiberty() const {
  std::string out;
  print(*root_, out);
  return out;
}

} // namespace yaps::liberty
