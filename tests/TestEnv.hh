// SPDX-License-Identifier: Apache-2.0
#pragma once

// What every test that runs the kit or its tools needs: the kit is required
// (a test without it fails with a message, it is never skipped), the deck
// cache that scripts/test.sh shares between test processes, and scratch
// folders of their own (util/TempDir.hh).

#include "util/TempDir.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <string>

// Fails the test (fatally) when PDK_ROOT does not name the kit's root.
#define YAPS_REQUIRE_KIT()                                                     \
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr)                                  \
      << "PDK_ROOT must point at the folder holding sky130A: this test runs "  \
         "the kit's netlists and models"

namespace yaps::test {

// $YAPS_CACHE (scripts/test.sh makes one per run, so that the first test
// fills what the others read); without it, one folder in the build tree, so
// that a test run alone or by name (ctest -R) finds what an earlier part of
// the same test stored (a base set its second surrogate loads) and what an
// earlier run of it left.
inline std::string cacheDir() {
  const char *c = std::getenv("YAPS_CACHE");
  return c && *c ? c : YAPS_TEST_CACHE;
}

} // namespace yaps::test
