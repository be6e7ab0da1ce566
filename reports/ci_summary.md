# CI proof summary

Figures of the proof harness on the development machine (8-core host); the time at the end is a clean clone's
whole `bash .ci/run` on 2 cores with a fresh cache.

## Model checker (`yaps check`, 5% worst error per arc table, 0.494 fJ energy floor)

| model | verdict | caught by |
|---|---|---|
| samples/ clkbufkapwr_2, clkinvkapwr_8, inputiso0p_1, inputiso1n_1, isobufsrc_4 | pass, worst 0.00% | — |
| inputiso1n_1 rise/fall swapped | fail | A->X cell_rise [6,0] 285% (model 0.5873, direct 0.1524 ns) |
| isobufsrc_4 capacitance in fF | fail | pin A capacitance 99900% (2.0566 vs 0.0020566 pF) |
| isobufsrc_4 wrong sense | fail | SLEEP->X timing_sense: positive_unate vs negative_unate, the direct run's own measured direction (until issue 14 it copied the kit's) |
| clkbufkapwr_2 energy on VPWR | fail | KAPWR group missing, rise_power [0,0] 100%; VPWR group [6,6] 0.4673 pJ vs 0 |
| inputiso1n_1 pull-up length 2x (netlist) | fail | A->X cell_rise 49%, rise_transition 46%, X max_capacitance 85% (now measured from the transitions) |

## Issue 14: independent decks in the tests (each written in the test, apart from the planner)

| check | figure | bound |
|---|---|---|
| lpflow_clkinvkapwr_8 `A` leakage: Yaps against the test's operating point | 0.0324935 / 0.0324938 nW (nwell 0.0324 nW of it) | 0.5% |
| the same, gmin 1e-18 against 1e-19, every state | worst 0.066% (`!A`) | 0.1% |
| lpflow_inputisolatch_1 hold states: operating point against a 1 ms transient | worst 0.04% | 1% |
| lpflow_clkinvkapwr_8 smallest-slew row against a fixed 0.25 ps deck | worst 0.37% (fall_transition); the fixed 5 ps step 7.0% | 2% (and the 5 ps step must exceed it) |
| SLEEP_B `D&Q` energy at 0.053 ns: Yaps against the test's deck | opening 0.00553 / 0.00556 pJ, closing 0.00893 / 0.00894 pJ | 5% + 0.2 fJ |
| SLEEP_B min_pulse_width at 0.01 ns (0.1924 ns): 1.05× sets the latch, 0.95× does not; at 0.5 and 1.5 ns the ramp itself sets it | holds | — |
| a reference Liberty with every value wrong (area, senses, limits, tables, leakage) | every entry of lpflow_clkbufkapwr_2 unchanged; area = the LEF's 5.0048 µm² | equal |

## OpenSTA against ngspice (plain netlists with estimated junctions, unconditional hidden power, nwell charge booked to its supply)

| check | STA | ngspice | agreement | bound |
|---|---|---|---|---|
| report_power internal, mapped iso_domain | 34.44 µW | 33.26 µW (supplies − switching − leakage) | +3.5% | 10% |
| report_power total | | | +2.6% | 10% |
| chain delay, rising input | 0.2716 ns | 0.2768 ns | −1.9% | 10% |
| chain delay, falling input | 0.4109 ns | 0.4097 ns | +0.3% | 10% |

## The sensitivity model played back (surrogate; lpflow_clkbufkapwr_2, base set of 3 anchors × 11 runs at tstep 2 ps)

| check | figure | bound |
|---|---|---|
| held-out points (3, seed 11), worst timing/power entry vs direct ngspice | 0.45% (882 entries) | 5% or the measured noise |
| kvt sign flipped, same check, entries served by the basis models | FAIL, worst entry basis-served | must fail |
| chain of three clkbufkapwr_2, Liberty predicted at (+37.5 mV, −41.5 mV, 108 °C), STA vs ngspice | −2.35% rising launch, −0.08% falling | 10% |

All seven cells, 8 held-out points (reports/validate.md, not in CI for time): worst 3.33% over 32 904 timing and
power entries; held-out leakage worst 53.6% (UNMET.md).

Against the shipped tables (reports/vs_shipped.md): timing medians 5.6–22.6%, power medians 4.7–12.4%, all asserted
(lpflow_isobufsrc_4 was 41.9% before the nwell's charge was measured, docs/energy.md); leakage medians 20.3–193.3%,
printed, no bound yet (UNMET.md).

Yosys maps each cell's function onto each of the 7 one-cell libraries and the iso_domain design onto the
merged library (ABC uses inputiso0p_1, inputiso1n_1, clkinvkapwr_8 for the plain logic); OpenSTA reads the
merged library with no warning.

## Threshold shifts (`VthCheck.*`, the full `yaps vth-check`)

Every device kind and size of the seven cells, shifts −60..+60 mV at −40/25/125 °C, applied through the
calibrated delvto (docs/vth_check.md): worst |constant-current ΔVth − request| at |V_DS| = 50 mV 0.003 mV (bound
1 mV); BSIM4's vth moves by the applied delvto (0.000 mV). With delvto = request (`--vth-definition model`) the same
check misses by 8.45 mV on pfet_01v8_hvt (asserted > 5 mV at +60 mV, 125 °C).

## Ring oscillators (`RingStudy.RecoversTheFourInjectedSets`, reduced)

The four injected sets recovered within 0.0035 mV / 0.0025 °C (kapwr_low + vpwr_low, shifts as measured
constant-current shifts).

## Time (clean clone, `taskset -c 0,1 bash .ci/run`, 2026-12-16)

24 min 19 s wall including the build; ctest 1263 s: RingStudy 652 s, StaProof.PredictedChain (builds the
clkbufkapwr_2 base set, 33 runs at a 2 ps cap with the per-edge rule, and its delvto calibrations) 246 s,
LatchEnable (the latch characterised, SLEEP_B's energy and min_pulse_width against the test's own decks) 76 s,
TransientStep (a 0.25 ps reference row) 56 s, SampleChar 38 s, StaProof.ReportPower 34 s, SurrogateSpice 32 s,
the pull-down fault 24 s, VthCheck 20 s; 151 passed, 0 failed. A second clean run of the final commit: 15 min 33 s
(ctest 804 s), 151 passed, 0 failed.
