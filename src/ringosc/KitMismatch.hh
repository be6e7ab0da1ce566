// SPDX-License-Identifier: Apache-2.0
#pragma once

// The kit's own threshold mismatch. Each model bin of the sky130 device
// files adds MC_MM_SWITCH·AGAUSS(0,1,1)·slope/sqrt(l·w·mult) to vth0, with the
// slope (V·um) from the device's mismatch corner file; the bin (lmin..lmax,
// wmin..wmax) decides which slope parameter it names. Yaps draws the same
// Gaussian per device and applies it as delvto, which adds to vth0 as the
// kit's term does.

#include <string>
#include <vector>

namespace yaps::ro {

class KitMismatch {
public:
  // Reads <model>__tt.pm3.spice and <model>__mismatch.corner.spice from the
  // kit's libs.ref/sky130_fd_pr/spice. UserError (RO-0130..0133) when a file
  // is missing or names a slope it does not define.
  static KitMismatch load(const std::string &model);
  // From the texts themselves (the tests use captured copies).
  static KitMismatch parse(const std::string &model, const std::string &pm3,
                           const std::string &mismatchCorner);

  // σ of vth0 (mV) of one device of this drawn size (um), mult = 1. A size
  // in no bin is a UserError (RO-0134) naming it.
  double sigmaMv(double wUm, double lUm) const;
  // The slope (V·um) the bin of this size names, and that parameter's name.
  double slopeVum(double wUm, double lUm, std::string *name = nullptr) const;

  const std::string &model() const { return model_; }
  struct Bin {
    double lmin = 0, lmax = 0, wmin = 0, wmax = 0; // metres, as the kit writes them
    std::string slopeName;
    double slopeVum = 0;
  };
  const std::vector<Bin> &bins() const { return bins_; }

private:
  std::string model_;
  std::vector<Bin> bins_;
};

} // namespace yaps::ro
