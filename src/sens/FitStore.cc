// SPDX-License-Identifier: Apache-2.0
#include "sens/FitStore.hh"

#include "sens/Anchor.hh"
#include "spice/DeckTemplate.hh"
#include "spice/Sha256.hh"
#include "util/Message.hh"
#include "util/TokenReader.hh"

#include <cstdio>
#include <fstream>
#include <sstream>

namespace yaps {

namespace {

constexpr const char* kMagic = "yaps-fit-v1";

void appendBytes(std::string& s, const Eigen::VectorXd& v) {
  s.append(reinterpret_cast<const char*>(v.data()),
           static_cast<size_t>(v.size()) * sizeof(double));
}

void appendNumber(std::string& s, double x) {
  char b[40];
  std::snprintf(b, sizeof b, "%.17g|", x);
  s += b;
}

} // namespace

std::string fitKey(const CellAnchor& a, const BasisConstants& c, const BasisFitOptions& o) {
  std::string s = std::string(kMagic) + "|" + a.cell + "|";
  const AnchorSamples& m = a.samples;
  for (double x : {m.base.dVthnMv, m.base.dVthpMv, m.base.tempC, m.stepVthnMv, m.stepVthpMv,
                   m.stepTempC, c.vddV, c.vth0nV, c.vth0pV, c.tRefC, c.subthresholdN,
                   c.nmosShiftSign, c.pmosShiftSign, o.relTolerance,
                   static_cast<double>(o.maxIterations), o.fitAlpha ? 1.0 : 0.0,
                   o.fitMobility ? 1.0 : 0.0, o.fitKvt ? 1.0 : 0.0})
    appendNumber(s, x);
  appendBytes(s, o.entryWeights);
  for (const Eigen::VectorXd* v : m.allRuns()) appendBytes(s, *v);
  return spice::sha256Hex(s);
}

std::optional<std::vector<StoredFit>> loadFits(const std::string& path, const std::string& key) {
  TokenReader in(path);
  if (!in) return std::nullopt;
  std::string magic, k;
  size_t count = 0;
  in >> magic >> k >> count;
  if (!in || magic != kMagic) {
    warn("SNS", 60, "fit file '" + path + "' is unreadable; the fit is redone");
    return std::nullopt;
  }
  if (k != key) return std::nullopt; // the anchor or the options changed
  std::vector<StoredFit> out(count);
  for (StoredFit& f : out) {
    std::string word;
    int kind = 0;
    in >> word >> kind;
    f.kind = static_cast<BasisKind>(kind);
    if (word == "failed") {
      f.fitted = false;
      f.failure = in.restOfLine();
      continue;
    }
    if (word != "fitted") break;
    f.fitted = true;
    long n = 0;
    int converged = 0;
    PolarityParams& pn = f.params.n;
    PolarityParams& pp = f.params.p;
    in >> pn.alpha >> pn.mobilityExp >> pn.kvtMvPerK >> pp.alpha >> pp.mobilityExp >>
        pp.kvtMvPerK >> converged >> f.report.iterations >> f.report.rmsRelative >> n;
    if (!in || n < 0) break;
    f.report.converged = converged != 0;
    f.coefficients.resize(n, 3);
    f.report.entryRmsRelative.resize(n);
    for (long i = 0; i < n; ++i)
      in >> f.coefficients(i, 0) >> f.coefficients(i, 1) >> f.coefficients(i, 2) >>
          f.report.entryRmsRelative(i);
  }
  if (!in) {
    warn("SNS", 61, "fit file '" + path + "' is truncated; the fit is redone");
    return std::nullopt;
  }
  return out;
}

void saveFits(const std::string& path, const std::string& key,
              const std::vector<StoredFit>& fits) {
  std::ostringstream os;
  os.precision(17);
  os << kMagic << " " << key << " " << fits.size() << "\n";
  for (const StoredFit& f : fits) {
    if (!f.fitted) {
      std::string why = f.failure;
      for (char& ch : why)
        if (ch == '\n' || ch == '\r') ch = ' ';
      os << "failed " << static_cast<int>(f.kind) << " " << why << "\n";
      continue;
    }
    const PolarityParams& pn = f.params.n;
    const PolarityParams& pp = f.params.p;
    os << "fitted " << static_cast<int>(f.kind) << " " << pn.alpha << " " << pn.mobilityExp
       << " " << pn.kvtMvPerK << " " << pp.alpha << " " << pp.mobilityExp << " "
       << pp.kvtMvPerK << " " << (f.report.converged ? 1 : 0) << " " << f.report.iterations
       << " " << f.report.rmsRelative << " " << f.coefficients.rows() << "\n";
    for (Eigen::Index i = 0; i < f.coefficients.rows(); ++i)
      os << f.coefficients(i, 0) << " " << f.coefficients(i, 1) << " "
         << f.coefficients(i, 2) << " " << f.report.entryRmsRelative(i) << "\n";
  }
  spice::writeTextFileAtomic(path, os.str());
}

} // namespace yaps
