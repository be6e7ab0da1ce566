// SPDX-License-Identifier: Apache-2.0
// The models block every deck carries: section tt of the kit's combined
// sky130.lib.spice with its includes made absolute (NgspiceRunner.hh).
#include "spice/NgspiceRunner.hh"
#include "util/Message.hh"

#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <sstream>

using namespace yaps;

TEST(ModelSection, SectionTtWithAbsoluteIncludesThatExist) {
  YAPS_REQUIRE_KIT();
  const std::string text = spice::modelSection("tt");
  std::istringstream in(text);
  std::string line;
  int includes = 0;
  while (std::getline(in, line)) {
    EXPECT_NE(line.rfind(".lib", 0), 0u) << "no .lib line may remain: " << line;
    if (line.rfind(".include \"", 0) == 0) {
      std::string file = line.substr(10, line.find('"', 10) - 10);
      EXPECT_TRUE(std::filesystem::path(file).is_absolute()) << file;
      EXPECT_TRUE(std::filesystem::exists(file)) << file;
      ++includes;
    }
  }
  // The kit's tt section: parameters (3), continuous models (6), legacy (4).
  EXPECT_EQ(includes, 13) << text;
  EXPECT_NE(text.find("models_fet.spice"), std::string::npos);
  EXPECT_NE(text.find(".param MC_MM_SWITCH=0"), std::string::npos) << text;
}

TEST(ModelSection, UnknownSectionIsAnErrorNamingIt) {
  YAPS_REQUIRE_KIT();
  try {
    spice::modelSection("no_such_corner");
    FAIL() << "no error";
  } catch (const UserError &e) {
    EXPECT_NE(std::string(e.what()).find("no_such_corner"), std::string::npos) << e.what();
  }
}
