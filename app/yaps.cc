// SPDX-License-Identifier: Apache-2.0
// The yaps CLI: argument parsing and dispatch only.
#include "app/Commands.hh"

#include "util/Message.hh"

#include <CLI/CLI.hpp>

#include <iostream>

int main(int argc, char **argv) {
  CLI::App app{"Yaps: Liberty power tables of sky130 lpflow cells at shifted "
               "thresholds and temperature"};
  app.require_subcommand(1);
  yaps::app::CommonArgs common;
  yaps::app::registerCommands(app, common);
  yaps::app::registerScaleOutCommands(app);
  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError &e) {
    return app.exit(e);
  }
  try {
    int rc = yaps::app::dispatchScaleOutCommands(app);
    return rc >= 0 ? rc : yaps::app::dispatch(app, common);
  } catch (const yaps::UserError &e) {
    std::cerr << e.what() << "\n";
    return 2;
  } catch (const std::exception &e) {
    std::cerr << e.what() << "\n";
    return 1;
  }
}
