# Transient controls

Each table point's transient runs with a largest step chosen for that point (issue 14, finding 2). A fixed step
cannot serve both ends of a table: the 10 ps-slew, smallest-load points have output edges of 8–14 ps, the 1.5 ns
rows edges a hundred times slower.

## The rule (CharOptions, decks/*.sp)

- **Arcs** (decks/arc.sp, latch_enable.sp): the largest step is the fastest edge's full ramp / 20, the full
  ramp being the 20–80% transition / 0.6 (the header's slew thresholds). The fastest edge is the input's or the
  output's: a deck first uses the output edge of the same load in the last slew row, then measures the point's own
  and re-runs the point at the finer step when its edge asks for one at least 1.25× finer. Every point prints the
  step it ran at.
- **Hidden power** (hidden.sp): the input's ramp / 40. The output is held, so only the input's ramp is known,
  and the inner nodes switch faster than a slow input: at ramp / 20 a 0.7 fJ entry of lpflow_inputiso1n_1
  (SLEEP_B rising, slew 0.053 ns) misses a 0.25 ps run by 0.027 fJ (3.9%), at ramp / 40 by 0.007 fJ (1.2%).
- **Bisections** (latch_setup.sp, latch_hold.sp, latch_pulse.sp): the faster ramp / 4. They judge pass or fail by
  Q's levels, not its edge times; on lpflow_inputisolatch_1 every setup, hold and min_pulse_width entry at ramp / 1
  (so the 5 ps cap), ramp / 4, ramp / 20, ramp / 40 and a fixed 1 ps agrees within one bisection quantum
  (6 ns / 2^12 = 1.46 ps).
- Bounds: 0.1 ps below, `--tstep` above (5 ps by default; the surrogate's anchors use 2 ps).
- **Runs that stop short**: a transient that ends before its stop time ("timestep too small") is re-run at 0.7× its
  step, at most three times in all. At a fixed 1 ps step the latch's SLEEP_B->Q deck stopped at 11.9165 ns of
  point 45 (slew 1.5 ns, load 0.009 pF) on a breakpoint of the enable; steps of 0.9, 1.0, 1.1 and 1.2 ps stopped
  there, 0.5, 0.7, 0.8, 1.5, 1.8 and 2 ps did not, nor did the same step with the breakpoint 0.05 ps away. With the
  re-run that deck completes (point 45 ran at 0.7 ps). A bisection deck counts the trials that stayed short after
  their re-runs and a count above zero is an error naming the deck and the point.

## Measured against a 0.25 ps run

Worst |difference| over every entry of the table (energies relative to max(|value|, 1 fJ)), plain netlists, 25 °C:

| cell, table | fixed 5 ps | fixed 2 ps | fixed 1 ps | the rule |
|---|---|---|---|---|
| lpflow_clkinvkapwr_8 cell_fall | 2.09% | 0.33% | 0.13% | 0.14% |
| lpflow_clkinvkapwr_8 cell_rise | 3.34% | 0.74% | 0.15% | 0.15% |
| lpflow_clkinvkapwr_8 fall_transition | 8.91% | 2.29% | 0.63% | 0.37% |
| lpflow_clkinvkapwr_8 rise_transition | 8.08% | 1.67% | 0.37% | 0.35% |
| lpflow_clkinvkapwr_8 rise_power | 2.03% | 0.72% | 0.22% | 0.22% |
| lpflow_clkinvkapwr_8 fall_power | 15.56% | 5.66% | 1.15% | 0.76% |
| lpflow_inputiso1n_1 X/A rise_transition | 4.79% | 0.80% | 0.19% | 0.59% |
| lpflow_inputiso1n_1 X/SLEEP_B rise_transition | 5.32% | 0.69% | 0.20% | 0.57% |
| lpflow_inputiso1n_1 SLEEP_B hidden rise_power | 11.96% | 2.44% | 0.33% | 1.19% |
| lpflow_clkbufkapwr_2 rise / fall_transition | 6.64% / 5.94% | | | 0.38% / 0.52% |
| lpflow_clkbufkapwr_2 rise / fall_power | 1.34% / 1.58% | | | 0.21% / 0.40% |
| lpflow_isobufsrc_4 X/SLEEP cell_fall, fall_transition | 3.63%, 4.70% | | | 0.31%, 0.44% |
| lpflow_isobufsrc_4 X/SLEEP fall_power | 35.99% | | | 3.88% (0.039 fJ on a −0.79 fJ entry where it crosses zero) |

The error goes roughly as (step / edge)²: a fixed step's error lives where the output edge is fast (the smallest
loads of the fast rows), and at the largest loads every step agrees to 0.01%. The test
`TransientStep.SmallestSlewRowWithinTwoPercentOfQuarterPicosecond` runs the smallest-slew row of
lpflow_clkinvkapwr_8 in a deck of its own at a fixed 0.25 ps and holds Yaps to 2%: worst 0.37% (fall_transition),
and the fixed 5 ps step (`--steps-per-edge 1`) to more than 2%: 7.0%.

Arcs that follow only the output's edge, not the input's, cost no less (measured on four cells: 81.9 s against 74.0 s of
arc decks), since the first row's input edge is about as fast as its output edges.

## Cost

All seven cells at the nominal condition on one core, no cache, CPU seconds (the same host, both runs at once):
182.9 s before (a fixed 5 ps step; the leakage a 40 ns transient) and 344.4 s now: arcs 111.7 → 248.5 s, hidden
power 9.0 → 28.7 s, setup and hold 56.9 → 60.2 s, leakage 5.3 → 1.7 s, min_pulse_width (new) 5.3 s. See
reports/bench.md for the whole run against ngspice's own limit. lpflow_clkinvkapwr_8's arc deck (49 points): 12.3 s at a fixed 5 ps,
17.6 s with the rule, 224 s at a fixed 0.25 ps; lpflow_inputiso1n_1's A->X: 5.6 s, 9.0 s and 107 s.

## The noise this leaves

`yaps validate --noise-study` at the nominal point, all seven cells, against a largest step of 1 ps with reltol
1e-4 (2026-12-16): at the char defaults (5 ps cap) timing 0.39 ps, energies 0.494 fJ (`kEnergyFloorPj`, the
floor of `yaps compare` (and of `yaps check`, which `yaps verify` replaced); it was 0.97 fJ at a fixed 5 ps), constraints 1.10 ps (one bisection
quantum at 12 bisections is 1.46 ps); at the surrogate's controls (2 ps cap, 18 bisections) timing 0.142 ps,
energies 0.184 fJ, constraints 0.206 ps (docs/sensitivity.md, `SurrogateOptions::floor*`).
