// SPDX-License-Identifier: Apache-2.0
#pragma once

// Liberty syntax to a tree of groups and attributes; no meaning is attached
// here (that is LibertyReader's job), so any Liberty file parses.

#include <string>
#include <vector>

namespace yaps::liberty {

// "name : value ;" (simple) or "name(v1, v2, ...);" (complex). Quotes are
// stripped from values; a simple attribute has exactly one value.
struct Attribute {
  std::string name;
  std::vector<std::string> values;
  bool isComplex = false;
  int line = 0;

  // The first value, or "" when there is none.
  const std::string &value() const;
};

// "type(args) { attributes and groups }".
struct Group {
  std::string type;
  std::vector<std::string> args;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  int line = 0;
  // The file or text name the group was parsed from; set on the top group.
  std::string source;

  // The first argument, or "" when there is none.
  const std::string &name() const;
  // The first attribute called name, or nullptr.
  const Attribute *findAttribute(const std::string &name) const;
  // The first value of attribute name, or fallback when it is absent.
  std::string attributeValue(const std::string &name,
                             const std::string &fallback = "") const;
  // The first subgroup of this type (and, if given, first argument), or nullptr.
  const Group *findGroup(const std::string &type) const;
  const Group *findGroup(const std::string &type, const std::string &arg) const;
  // Every subgroup of this type, in file order.
  std::vector<const Group *> groupsOfType(const std::string &type) const;
};

// The deepest group nesting a file may have. Real Liberty nests about five
// deep (library/cell/pin/timing/table); the limit keeps a hostile file from
// exhausting the stack of the recursive parser.
constexpr int kMaxGroupDepth = 64;

// Parses a whole file; the top-level group (normally "library") is returned.
// Syntax errors throw UserError "file:line: expected ... got ...", and so do
// groups nested deeper than kMaxGroupDepth.
Group parseLibertyFile(const std::string &path);
// Parses text; sourceName is used in error messages.
Group parseLibertyText(const std::string &text, const std::string &sourceName);

} // namespace yaps::liberty
