// SPDX-License-Identifier: Apache-2.0
// The yaps CLI: argument parsing and dispatch only.
#include "app/Commands.hh"

#include "util/Cleanup.hh"
#include "util/Message.hh"

#include <CLI/CLI.hpp>

#include <cstring>
#include <iostream>

namespace {

// The subcommand a command line names, or "" when it names none.
std::string subcommandOf(const CLI::App &app, int argc, char **argv) {
  for (int i = 1; i < argc; ++i)
    for (const CLI::App *sub : app.get_subcommands({}))
      if (sub->get_name() == argv[i])
        return sub->get_name();
  return "";
}

std::string commandList(const CLI::App &app) {
  std::string s;
  for (const CLI::App *sub : app.get_subcommands({}))
    s += (s.empty() ? "" : ", ") + sub->get_name();
  return s;
}

} // namespace

int main(int argc, char **argv) {
  // Before any thread starts, so that every thread inherits the blocked
  // signals and the watcher alone takes them (util/Cleanup.hh).
  yaps::installSignalCleanup();
  CLI::App app{"Yaps: Liberty power tables of sky130 lpflow cells at shifted "
               "thresholds and temperature"};
  app.require_subcommand(1);
  yaps::app::CommonArgs common;
  yaps::app::registerCommands(app, common);
  yaps::app::registerScaleOutCommands(app);
  // A first word that is no option and no command is named as such, not
  // reported as an extra argument.
  if (argc > 1 && argv[1][0] != '-' && subcommandOf(app, 2, argv).empty()) {
    std::cerr << yaps::formatMessage("ERROR", "CLI", 40,
                                     std::string("unknown command '") + argv[1] +
                                         "': expected one of " + commandList(app) +
                                         " (yaps --help)")
              << "\n";
    return 2;
  }
  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError &e) {
    if (e.get_exit_code() == 0)
      return app.exit(e); // --help
    const std::string sub = subcommandOf(app, argc, argv);
    const std::string where = sub.empty() ? "yaps" : "yaps " + sub;
    std::cerr << yaps::formatMessage("ERROR", "CLI", 41,
                                     where + ": " + e.what() + " (" + where + " --help)")
              << "\n";
    return 2;
  }
  try {
    int rc = yaps::app::dispatchScaleOutCommands(app);
    return rc >= 0 ? rc : yaps::app::dispatch(app, common);
  } catch (const yaps::UserError &e) {
    std::cerr << e.what() << "\n";
    return 2;
  } catch (const std::exception &e) {
    const std::string what = e.what();
    std::cerr << (what.rfind("[ERROR", 0) == 0
                      ? what
                      : yaps::formatMessage("ERROR", "CLI", 42, "internal fault: " + what))
              << "\n";
    return 1;
  }
}
