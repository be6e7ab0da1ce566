// SPDX-License-Identifier: Apache-2.0
#pragma once

// Whitespace-separated words and numbers of a whole file, read at once and
// converted with std::from_chars: the stored anchors and fits are read on
// every prediction, and istream extraction of doubles was most of its time.
// After a failed read ok() stays false, like an istream's state.

#include <string>
#include <string_view>

namespace yaps {

class TokenReader {
public:
  // Reads the file; ok() is false if it cannot be opened.
  explicit TokenReader(const std::string& path);

  std::string_view word();          // empty and !ok() at the end
  TokenReader& operator>>(double& x);
  TokenReader& operator>>(long& x);
  TokenReader& operator>>(int& x);
  TokenReader& operator>>(size_t& x);
  TokenReader& operator>>(std::string& s);
  // The rest of the current line (without the newline).
  std::string restOfLine();
  bool ok() const { return ok_; }
  explicit operator bool() const { return ok_; }

private:
  template <class T> TokenReader& number(T& x);
  std::string data_;
  size_t pos_ = 0;
  bool ok_ = true;
};

} // namespace yaps
