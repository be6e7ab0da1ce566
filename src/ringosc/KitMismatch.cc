// SPDX-License-Identifier: Apache-2.0
#include "ringosc/KitMismatch.hh"

#include "spice/DeckTemplate.hh"
#include "spice/NgspiceRunner.hh"
#include "util/Message.hh"
#include "util/NumberText.hh"

#include <cmath>
#include <filesystem>
#include <map>
#include <regex>
#include <sstream>

namespace yaps::ro {

namespace {

// "a = 1 b=2" and "+ a = 1" as name/value pairs.
std::map<std::string, std::string> assignments(std::string line) {
  for (char &c : line)
    if (c == '=')
      c = ' ';
  std::istringstream in(line);
  std::vector<std::string> w;
  for (std::string t; in >> t;)
    w.push_back(t);
  std::map<std::string, std::string> out;
  for (size_t i = 0; i + 1 < w.size(); ++i)
    out[w[i]] = w[i + 1];
  return out;
}

} // namespace

KitMismatch KitMismatch::parse(const std::string &model, const std::string &pm3,
                               const std::string &mismatchCorner) {
  std::map<std::string, double> slopes;
  {
    static const std::regex param(R"(^\.param\s+([A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+))");
    std::istringstream in(mismatchCorner);
    for (std::string line; std::getline(in, line);) {
      std::smatch m;
      if (!std::regex_search(line, m, param))
        continue;
      std::string why;
      const auto v = readFiniteNumber(m[2], &why);
      if (!v)
        throw UserError("RO", 135, model + ": mismatch parameter " + m[1].str() + " '" +
                                       m[2].str() + "' " + why);
      slopes[m[1]] = *v;
    }
  }
  KitMismatch out;
  out.model_ = model;
  static const std::regex slopeTerm(R"(\(([A-Za-z0-9_]+)/sqrt\(l\*w\*mult\)\))");
  const std::string head = ".model " + model + "__model.";
  std::istringstream in(pm3);
  for (std::string line; std::getline(in, line);) {
    if (line.rfind(head, 0) == 0) {
      out.bins_.emplace_back();
      continue;
    }
    if (out.bins_.empty() || line.empty() || line[0] != '+')
      continue;
    Bin &b = out.bins_.back();
    if (line.find("lmin") != std::string::npos || line.find("wmin") != std::string::npos) {
      auto a = assignments(line);
      for (auto [key, field] : {std::pair<const char *, double *>{"lmin", &b.lmin},
                                {"lmax", &b.lmax}, {"wmin", &b.wmin}, {"wmax", &b.wmax}})
        if (a.count(key)) {
          std::string why;
          const auto v = readFiniteNumber(a[key], &why);
          if (!v)
            throw UserError("RO", 136, model + ": bin " + std::to_string(out.bins_.size() - 1) +
                                           " " + key + " '" + a[key] + "' " + why);
          *field = *v;
        }
    }
    std::smatch m;
    if (line.find("vth0 =") != std::string::npos && std::regex_search(line, m, slopeTerm)) {
      b.slopeName = m[1];
      auto it = slopes.find(b.slopeName);
      if (it == slopes.end())
        throw UserError("RO", 130, model + ": a bin's vth0 names the mismatch slope '" +
                                       b.slopeName + "', which its mismatch corner file does not define");
      b.slopeVum = it->second;
    }
  }
  if (out.bins_.empty())
    throw UserError("RO", 131, model + ": no '" + head + "<k>' model bins in its tt model file");
  for (const Bin &b : out.bins_)
    if (b.slopeName.empty() || !(b.lmax > b.lmin) || !(b.wmax > b.wmin))
      throw UserError("RO", 132, model + ": a model bin without lmin/lmax/wmin/wmax or a vth0 "
                                         "mismatch term (expected both in every bin)");
  return out;
}

KitMismatch KitMismatch::load(const std::string &model) {
  const std::filesystem::path dir =
      std::filesystem::path(spice::pdkRoot()) / "libs.ref/sky130_fd_pr/spice";
  const auto pm3 = dir / (model + "__tt.pm3.spice");
  const auto corner = dir / (model + "__mismatch.corner.spice");
  for (const auto &p : {pm3, corner})
    if (!std::filesystem::exists(p))
      throw UserError("RO", 133, "the kit has no " + p.string() + " (the tt model and mismatch "
                                                                  "corner of " + model + ")");
  return parse(model, spice::readTextFile(pm3.string()), spice::readTextFile(corner.string()));
}

double KitMismatch::slopeVum(double wUm, double lUm, std::string *name) const {
  const double w = wUm * 1e-6, l = lUm * 1e-6;
  // BSIM binning: lmin <= L < lmax, wmin <= W < wmax (metres).
  for (const Bin &b : bins_)
    if (l >= b.lmin && l < b.lmax && w >= b.wmin && w < b.wmax) {
      if (name)
        *name = b.slopeName;
      return b.slopeVum;
    }
  throw UserError("RO", 134, model_ + " w=" + std::to_string(wUm) + " l=" + std::to_string(lUm) +
                                 " um lies in none of its " + std::to_string(bins_.size()) + " bins");
}

double KitMismatch::sigmaMv(double wUm, double lUm) const {
  // slope (V·um) / sqrt(l·w) with l and w in um: the kit's netlists are
  // written in um under `.option scale=1.0u`, and its subckt parameters l and
  // w are those numbers.
  return 1e3 * slopeVum(wUm, lUm) / std::sqrt(wUm * lUm);
}

} // namespace yaps::ro
