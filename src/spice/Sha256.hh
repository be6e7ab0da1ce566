// SPDX-License-Identifier: Apache-2.0
#pragma once

#include <string>

namespace yaps::spice {

// Hex SHA-256 of a byte string; the cache key of a deck.
std::string sha256Hex(const std::string &data);

} // namespace yaps::spice
