// SPDX-License-Identifier: Apache-2.0
#include "util/TokenReader.hh"

#include <charconv>
#include <fstream>

namespace yaps {

namespace {
bool isSpace(char c) { return c == ' ' || c == '\n' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }
} // namespace

TokenReader::TokenReader(const std::string& path) {
  std::ifstream in(path, std::ios::binary | std::ios::ate);
  if (!in) { ok_ = false; return; }
  const std::streamoff size = in.tellg();
  data_.resize(static_cast<size_t>(size));
  in.seekg(0);
  if (!in.read(data_.data(), size)) ok_ = false;
}

std::string_view TokenReader::word() {
  while (pos_ < data_.size() && isSpace(data_[pos_])) ++pos_;
  const size_t start = pos_;
  while (pos_ < data_.size() && !isSpace(data_[pos_])) ++pos_;
  if (start == pos_) ok_ = false;
  return std::string_view(data_).substr(start, pos_ - start);
}

template <class T> TokenReader& TokenReader::number(T& x) {
  if (!ok_) return *this;
  const std::string_view w = word();
  if (!ok_) return *this;
  const char* end = w.data() + w.size();
  const char* first = w.data();
  if constexpr (std::is_floating_point_v<T>) {
    // from_chars takes no leading '+'; the stored files never write one, but be lenient.
    if (first != end && *first == '+') ++first;
    auto r = std::from_chars(first, end, x);
    if (r.ec != std::errc() || r.ptr != end) ok_ = false;
  } else {
    auto r = std::from_chars(first, end, x);
    if (r.ec != std::errc() || r.ptr != end) ok_ = false;
  }
  return *this;
}

TokenReader& TokenReader::operator>>(double& x) { return number(x); }
TokenReader& TokenReader::operator>>(long& x) { return number(x); }
TokenReader& TokenReader::operator>>(int& x) { return number(x); }
TokenReader& TokenReader::operator>>(size_t& x) { return number(x); }
TokenReader& TokenReader::operator>>(std::string& s) {
  if (!ok_) return *this;
  std::string_view w = word();
  if (ok_) s.assign(w);
  return *this;
}

std::string TokenReader::restOfLine() {
  size_t end = data_.find('\n', pos_);
  if (end == std::string::npos) end = data_.size();
  std::string s = data_.substr(pos_, end - pos_);
  pos_ = end;
  if (!s.empty() && s[0] == ' ') s.erase(0, 1);
  return s;
}

} // namespace yaps
