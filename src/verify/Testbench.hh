// SPDX-License-Identifier: Apache-2.0
#pragma once

// The reference's testbenches. Each is one ngspice transient of the kit's
// transistor netlist (decks/ref/sequence.sp): every input starts at a level,
// then a sequence of events follows, each an edge of one input (or a wait)
// that opens a window of its own. In every window the deck measures the
// input's and the output's threshold crossings (whichever way the output
// moves, if it moves), the output's levels at both ends, the charge each
// supply and the switching input deliver, and each supply's mean current at
// the window's end (the static current of the state it settles into).
//
// Nothing here is shared with the characteriser: the deck templates live in
// decks/ref/, and the measures are read back and turned into Liberty values
// by verify/Reference.cc alone.

#include "spice/NgspiceRunner.hh"

#include <map>
#include <string>
#include <vector>

namespace yaps::verify {

// An edge of one input (pin empty: a wait) at the start of its window.
struct Event {
  std::string pin;
  bool rise = true;
  double rampS = 0;    // 0-100% ramp
  double windowS = 0;  // window length; the next event starts at its end
  double averageS = 0; // static currents are averaged over the window's last averageS
};

// The electrical frame of every testbench of one cell at one condition.
struct BenchFrame {
  std::string cell;         // full subckt name
  std::string subckt;       // its text (junction areas, as the flow loads it)
  std::vector<std::string> ports; // in subckt order
  std::string delvto;       // control lines applying the condition
  double tempC = 25;
  // Every pg_pin's voltage (voltage_map); the sources are v_<pin>.
  std::map<std::string, double> pgVoltage;
  std::vector<std::string> inputs, outputs;
  double vdd = 1.8;
  // Header thresholds (% of vdd) and slew_derate_from_library.
  double inPct = 50, outPct = 50, slewLoPct = 20, slewHiPct = 80, derate = 1;
  std::string options; // the .option line
};

struct Testbench {
  std::string name; // "lpflow_clkbufkapwr_2/arc A->X [2,3]"
  std::map<std::string, bool> initial; // every input's level at t = 0
  std::vector<Event> events;
  std::string out;  // the output measured (and loaded)
  double loadF = 0; // its load, F
  // Where the first event starts; the time before it is quiet.
  double startS = 0.5e-9;
  // The .option line, when not the frame's (leakage benches).
  std::string options;
};

// The measures of one window, in SI units.
struct WindowResult {
  double tin = -1; // the input's threshold crossing (its existence is checked)
  // Output 50% less input 50%, and |output 80% - 20%|, each measured as one
  // trig/targ difference: ngspice keeps 7 digits of a measured time, which
  // after a 1 ms hold leaves crossing times good to a ns only. 1e3: the
  // output does not cross.
  double delay = 1e3, slewTime = 1e3;
  double va = 0, vb = 0; // output at the window's start and end
  double a = 0, b = 0;   // the window
  std::map<std::string, double> charge; // per pg_pin, and "in": the event's input
  std::map<std::string, double> iStart, iEnd; // mean static current per pg_pin
};

struct BenchResult {
  std::vector<WindowResult> windows;
};

// The values every reference deck fills alike: title, models, cell_subckt,
// temp, options, supplies (one source per pg_pin at its voltage_map value),
// dut_pins, cell, delvto.
std::map<std::string, std::string> frameValues(const BenchFrame &frame,
                                               const std::string &title);
// The deck (decks/ref/sequence.sp) of a testbench.
spice::DeckJob sequenceDeck(const BenchFrame &frame, const Testbench &tb);
// Reads its measures back.
BenchResult readSequence(const BenchFrame &frame, const Testbench &tb,
                         const spice::DeckResult &result);

// The full 0-100% ramp of an input slew (Liberty time, s): slew * derate /
// (upper - lower threshold).
double rampOfSlew(const BenchFrame &frame, double slewS);
// A Liberty transition (s) from the output's threshold crossings.
double transitionOf(const BenchFrame &frame, const WindowResult &w);

// The source name of a pin in the decks.
std::string sourceOf(const std::string &pin);
std::string nodeOf(const std::string &pin);

} // namespace yaps::verify
