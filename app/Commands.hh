// SPDX-License-Identifier: Apache-2.0
#pragma once

#include <CLI/CLI.hpp>

#include <string>

namespace yaps::app {

// Options shared by the subcommands; each subcommand registers the ones it
// takes.
struct CommonArgs {
  std::string cells = "all";
  double dvthn = 0, dvthp = 0, temp = 25;
  std::string out = "out";
  int jobs = 0;
  std::string cache;
  bool noCache = false;
  bool keep = false;
  std::string reference;
  std::string report;
  std::vector<std::string> netlists; // cell=file
  std::vector<std::string> layouts;  // cell=file.mag (extracted path)
  std::vector<std::string> schematics; // cell=file (extracted path's LVS)
  std::string netlistSource = "plain";
  std::string parasitics = "rc";
  std::string tstep; // empty: the characteriser's default
  double stepsPerEdge = 0; // 0: the characteriser's default
  int bisections = 0;      // 0: the characteriser's default
  std::string constraintTstep; // empty: --tstep
  std::string spiceOptions; // empty: the characteriser's default
  std::string vthDefinition = "cc"; // what --dvthn/--dvthp shift: cc or model
};

void registerCommands(CLI::App &app, CommonArgs &args);
int dispatch(CLI::App &app, const CommonArgs &args);
// plan, run-deck, collect (app/ScaleOutCommands.cc); dispatch returns -1
// when none of them was given.
void registerScaleOutCommands(CLI::App &app);
int dispatchScaleOutCommands(CLI::App &app);

} // namespace yaps::app
