// SPDX-License-Identifier: Apache-2.0
#include "liberty/LibertyParser.hh"

#include "util/Message.hh"

#include <fstream>
#include <sstream>

namespace yaps::liberty {

const std::string &Attribute::value() const {
  static const std::string empty;
  return values.empty() ? empty : values.front();
}

const std::string &Group::name() const {
  static const std::string empty;
  return args.empty() ? empty : args.front();
}

const Attribute *Group::findAttribute(const std::string &attrName) const {
  for (const Attribute &a : attributes)
    if (a.name == attrName)
      return &a;
  return nullptr;
}

std::string Group::attributeValue(const std::string &attrName,
                                  const std::string &fallback) const {
  const Attribute *a = findAttribute(attrName);
  return a && !a->values.empty() ? a->values.front() : fallback;
}

const Group *Group::findGroup(const std::string &groupType) const {
  for (const Group &g : groups)
    if (g.type == groupType)
      return &g;
  return nullptr;
}

const Group *Group::findGroup(const std::string &groupType,
                              const std::string &arg) const {
  for (const Group &g : groups)
    if (g.type == groupType && !g.args.empty() && g.args.front() == arg)
      return &g;
  return nullptr;
}

std::vector<const Group *> Group::groupsOfType(const std::string &groupType) const {
  std::vector<const Group *> found;
  for (const Group &g : groups)
    if (g.type == groupType)
      found.push_back(&g);
  return found;
}

namespace {

enum class TokenKind { Word, String, Punct, End };

struct Token {
  TokenKind kind = TokenKind::End;
  std::string text; // word, unquoted string, or the punctuation character
  int line = 0;
};

// A single-pass lexer over the whole text with one token of lookahead.
class Lexer {
public:
  Lexer(const std::string &text, const std::string &source)
      : text_(text), source_(source) {
    advance();
  }

  const Token &peek() const { return next_; }

  Token take() {
    Token t = std::move(next_);
    advance();
    return t;
  }

  bool isPunct(char c) const {
    return next_.kind == TokenKind::Punct && next_.text[0] == c;
  }

  [[noreturn]] void fail(const std::string &expected) const {
    std::string got;
    switch (next_.kind) {
    case TokenKind::End: got = "end of file"; break;
    case TokenKind::String: got = "string \"" + next_.text + "\""; break;
    default: got = "'" + next_.text + "'"; break;
    }
    throw UserError("LIB", 1, source_ + ":" + std::to_string(next_.line) +
                                  ": expected " + expected + " got " + got);
  }

  void expect(char c) {
    if (!isPunct(c))
      fail(std::string("'") + c + "'");
    advance();
  }

private:
  static bool isPunctChar(char c) {
    return c == '{' || c == '}' || c == '(' || c == ')' || c == ':' ||
           c == ';' || c == ',';
  }

  void skipBlank() {
    const size_t n = text_.size();
    while (pos_ < n) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f') {
        ++pos_;
      } else if (c == '\\' && pos_ + 1 < n &&
                 (text_[pos_ + 1] == '\n' || text_[pos_ + 1] == '\r')) {
        ++pos_; // line continuation: the newline is counted on the next turn
      } else if (c == '/' && pos_ + 1 < n && text_[pos_ + 1] == '*') {
        int startLine = line_;
        size_t end = text_.find("*/", pos_ + 2);
        if (end == std::string::npos)
          throw UserError("LIB", 2, source_ + ":" + std::to_string(startLine) +
                                        ": expected '*/' got end of file");
        for (size_t i = pos_; i < end; ++i)
          line_ += text_[i] == '\n';
        pos_ = end + 2;
      } else if (c == '/' && pos_ + 1 < n && text_[pos_ + 1] == '/') {
        while (pos_ < n && text_[pos_] != '\n')
          ++pos_;
      } else {
        break;
      }
    }
  }

  void advance() {
    skipBlank();
    next_.line = line_;
    next_.text.clear();
    const size_t n = text_.size();
    if (pos_ >= n) {
      next_.kind = TokenKind::End;
      return;
    }
    char c = text_[pos_];
    if (isPunctChar(c)) {
      next_.kind = TokenKind::Punct;
      next_.text.assign(1, c);
      ++pos_;
    } else if (c == '"') {
      next_.kind = TokenKind::String;
      int startLine = line_;
      ++pos_;
      while (true) {
        if (pos_ >= n)
          throw UserError("LIB", 3, source_ + ":" + std::to_string(startLine) +
                                        ": expected closing '\"' got end of file");
        char d = text_[pos_];
        if (d == '"')
          break;
        if (d == '\\' && pos_ + 1 < n) {
          char e = text_[pos_ + 1];
          if (e == '\n' || e == '\r') { // continuation inside a string
            pos_ += (e == '\r' && pos_ + 2 < n && text_[pos_ + 2] == '\n') ? 3 : 2;
            ++line_;
            continue;
          }
          next_.text += d;
          next_.text += e;
          pos_ += 2;
          continue;
        }
        if (d == '\n')
          ++line_;
        next_.text += d;
        ++pos_;
      }
      ++pos_;
    } else {
      next_.kind = TokenKind::Word;
      size_t start = pos_;
      while (pos_ < n) {
        char d = text_[pos_];
        if (isPunctChar(d) || d == '"' || d == ' ' || d == '\t' || d == '\n' ||
            d == '\r' || d == '\\')
          break;
        if (d == '/' && pos_ + 1 < n &&
            (text_[pos_ + 1] == '*' || text_[pos_ + 1] == '/'))
          break;
        ++pos_;
      }
      if (pos_ == start) { // a stray backslash
        next_.kind = TokenKind::Punct;
        next_.text.assign(1, c);
        ++pos_;
      } else {
        next_.text.assign(text_, start, pos_ - start);
      }
    }
  }

  const std::string &text_;
  const std::string &source_;
  size_t pos_ = 0;
  int line_ = 1;
  Token next_;
};

class Parser {
public:
  Parser(const std::string &text, const std::string &source)
      : lex_(text, source), source_(source) {}

  Group parseTop() {
    if (lex_.peek().kind != TokenKind::Word)
      lex_.fail("a group name such as 'library'");
    Token name = lex_.take();
    if (!lex_.isPunct('('))
      lex_.fail("'(' after '" + name.text + "'");
    Group top;
    top.type = name.text;
    top.line = name.line;
    top.source = source_;
    top.args = parseArgs();
    if (!lex_.isPunct('{'))
      lex_.fail("'{' to open group '" + name.text + "'");
    parseBody(top, 1);
    if (lex_.isPunct(';'))
      lex_.take();
    if (lex_.peek().kind != TokenKind::End)
      lex_.fail("end of file after the '" + top.type + "' group");
    return top;
  }

private:
  static bool isValueToken(const Token &t) {
    return t.kind == TokenKind::Word || t.kind == TokenKind::String;
  }

  // "(" [value {"," value}] ")"; commas are optional between values.
  std::vector<std::string> parseArgs() {
    lex_.expect('(');
    std::vector<std::string> args;
    while (!lex_.isPunct(')')) {
      if (!isValueToken(lex_.peek()))
        lex_.fail("a value or ')'");
      args.push_back(lex_.take().text);
      if (lex_.isPunct(','))
        lex_.take();
    }
    lex_.take();
    return args;
  }

  // "{" statements "}"; the caller has seen the "{". depth is the group's
  // nesting level, 1 for the top group.
  void parseBody(Group &group, int depth) {
    if (depth > kMaxGroupDepth)
      throw UserError("LIB", 115, source_ + ":" + std::to_string(group.line) +
                                      ": groups nested deeper than " +
                                      std::to_string(kMaxGroupDepth) + " at group '" +
                                      group.type +
                                      "'; a Liberty library nests about 5 deep");
    lex_.expect('{');
    while (!lex_.isPunct('}')) {
      if (lex_.peek().kind == TokenKind::End)
        lex_.fail("'}' to close group '" + group.type + "' opened at line " +
                  std::to_string(group.line));
      parseStatement(group, depth);
    }
    lex_.take();
  }

  void parseStatement(Group &parent, int parentDepth) {
    if (lex_.peek().kind != TokenKind::Word)
      lex_.fail("an attribute or group name");
    Token name = lex_.take();
    if (lex_.isPunct(':')) {
      lex_.take();
      if (!isValueToken(lex_.peek()))
        lex_.fail("a value after '" + name.text + " :'");
      Attribute attr;
      attr.name = std::move(name.text);
      attr.line = name.line;
      std::string value = lex_.take().text;
      // Unquoted expressions such as "a + b" are kept as one value.
      while (lex_.peek().kind == TokenKind::Word &&
             lex_.peek().line == attr.line)
        value += " " + lex_.take().text;
      attr.values.push_back(std::move(value));
      if (lex_.isPunct(';'))
        lex_.take();
      else if (!lex_.isPunct('}') && lex_.peek().line == attr.line)
        lex_.fail("';' after attribute '" + attr.name + "'");
      parent.attributes.push_back(std::move(attr));
    } else if (lex_.isPunct('(')) {
      std::vector<std::string> args = parseArgs();
      if (lex_.isPunct('{')) {
        Group group;
        group.type = std::move(name.text);
        group.args = std::move(args);
        group.line = name.line;
        parseBody(group, parentDepth + 1);
        if (lex_.isPunct(';'))
          lex_.take();
        parent.groups.push_back(std::move(group));
      } else {
        Attribute attr;
        attr.name = std::move(name.text);
        attr.values = std::move(args);
        attr.isComplex = true;
        attr.line = name.line;
        if (lex_.isPunct(';'))
          lex_.take();
        else if (!lex_.isPunct('}') && lex_.peek().line == attr.line)
          lex_.fail("';' after '" + attr.name + "(...)'");
        parent.attributes.push_back(std::move(attr));
      }
    } else {
      lex_.fail("':' or '(' after '" + name.text + "'");
    }
  }

  Lexer lex_;
  const std::string &source_;
};

} // namespace

Group parseLibertyText(const std::string &text, const std::string &sourceName) {
  Parser parser(text, sourceName);
  return parser.parseTop();
}

Group parseLibertyFile(const std::string &path) {
  std::ifstream in(path, std::ios::binary);
  if (!in)
    throw UserError("LIB", 4, "cannot open Liberty file '" + path + "'");
  std::ostringstream buf;
  buf << in.rdbuf();
  return parseLibertyText(buf.str(), path);
}

} // namespace yaps::liberty
