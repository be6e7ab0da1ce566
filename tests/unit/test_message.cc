// SPDX-License-Identifier: Apache-2.0
#include "util/Message.hh"

#include <gtest/gtest.h>

TEST(Message, FormatsModuleAndId) {
  EXPECT_EQ(yaps::formatMessage("ERROR", "SPC", 42, "deck x failed"),
            "[ERROR SPC-0042] deck x failed");
  yaps::UserError e("CLI", 7, "bad --temp");
  EXPECT_STREQ(e.what(), "[ERROR CLI-0007] bad --temp");
}
