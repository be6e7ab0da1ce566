// SPDX-License-Identifier: Apache-2.0
#pragma once

// The controls of one direct characterisation: the condition, the transient
// and DC controls every deck runs at, and the constraint searches' counts.

#include "char/DelvtoMap.hh"
#include "sens/Condition.hh"

#include <string>

namespace yaps::chr {

struct CharOptions {
  Condition condition;
  // Requested shift -> applied delvto (DelvtoMap.hh); planFlow calibrates it
  // for the condition's temperature and the cells' devices.
  DelvtoMap delvto;
  double vdd = 1.8;
  // Transient step: each point's largest step is the fastest edge's full
  // ramp / stepsPerEdge (the input's, and on arcs the output's as measured:
  // decks/arc.sp), within [stepMin, tstep]. A fixed step does not serve both
  // ends of a table: at 5 ps the 10 ps-slew, smallest-load points of
  // lpflow_clkinvkapwr_8 miss a 0.25 ps run by +6.6% (fall_transition) and
  // -15.6% (fall_power), while the 1.5 ns rows agree to 0.01%. The error goes
  // as (step / edge)^2: one twentieth of the edge keeps every entry of that
  // cell within 0.76% of the 0.25 ps run (fall_power; transitions 0.37%,
  // docs/transient.md).
  std::string tstep = "5e-12"; // s, the largest step (--tstep)
  double stepMin = 1e-13;      // s
  double stepsPerEdge = 20;
  // The bisection decks (setup, hold, min_pulse_width) judge pass or fail by
  // Q's levels, not its edge times: on lpflow_inputisolatch_1 every entry at
  // the ramp / 1 (so 5 ps), ramp / 20, ramp / 40 and a fixed 1 ps agrees
  // within one bisection quantum (1.46 ps), so these decks take ramp / 4,
  // a quarter of the CPU of ramp / 20 (docs/transient.md).
  double constraintStepsPerEdge = 4;
  // The constraint searches' own largest step (setup, hold, min_pulse_width);
  // empty: tstep. The surrogate's runs take the arcs at tstep 5 ps but the
  // searches at 2 ps, where a constraint near zero needs 0.2 ps
  // (docs/sensitivity.md).
  std::string constraintTstep;
  const std::string &bisectionTstep() const {
    return constraintTstep.empty() ? tstep : constraintTstep;
  }
  // Hidden-power decks know only the input's ramp, and the cell's inner
  // nodes switch faster than a slow input: at ramp / 20 a 0.7 fJ hidden entry
  // of lpflow_inputiso1n_1 (SLEEP_B, slew 0.053 ns) misses a 0.25 ps run by
  // 0.027 fJ (3.9%), at ramp / 40 by 0.007 fJ (1.2%), for twice the CPU of
  // decks that are a tenth of a cell's.
  double hiddenStepsPerEdge = 40;
  // A transient that stops short ('timestep too small', seen on the latch's
  // SLEEP_B->Q deck at some steps) is re-run at 0.7x its step; this many
  // re-runs in all per point, also for the refinement of arc.sp.
  int retries = 3;
  std::string options = "method=gear";
  // Leakage operating points: ngspice's default gmin (1e-12 S) puts 1.8 pA
  // across every junction at 1.8 V, more than many states leak (the
  // lpflow_clkinvkapwr_8 `!A` state: 14.6 pA at 1e-12, 0.246 pA at 1e-18;
  // 1e-19 moves no state by more than 0.1%, docs/leakage.md).
  double gmin = 1e-18;
  double windowBase = 2e-9;  // s, plus two input ramps
  double windowAtMaxLoad = 12e-9; // s added at the grid's largest load
  int bisections = 12;            // constraint search: 6 ns / 2^12 = 1.5 ps
  // min_pulse_width: the flat top searched over, and the time after the pulse
  // closes by which Q must sit at the new D (its last ns is checked).
  double pulseFlatMax = 4e-9;
  // Plan the leakage operating points alone (CellPlan::leakage); a plan so
  // made is read with assembleLeakage, not Characteriser::assemble.
  bool leakageOnly = false;
  double pulseSettle = 8e-9;
};

} // namespace yaps::chr
