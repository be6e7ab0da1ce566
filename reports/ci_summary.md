# CI proof summary

Figures of the proof harness on the development machine (8-core host); the time at the end is a clean clone's
whole `bash .ci/run` on 2 cores with a fresh cache.

## Independent reference (`yaps verify`, issue 15; docs/verify.md, reports/verify.md)

| check | figure | bound |
|---|---|---|
| samples of lpflow_isobufsrckapwr_16, lpflow_isobufsrc_4, lpflow_inputisolatch_1 (nominal), every entry type | pass; worst: timing 0.65%, power 8.1% (the latch's hidden rise_power, a 1 fJ entry, since the floor is the reference's 0.07 fJ noise), constraints 5.1%, leakage 0.06% | docs/verify.md |
| the same three cells characterised in the test at +25 mV, −15 mV, 70 °C | pass (all seven in reports/verify.md: worst fall_constraint 8.3%, hidden rise_power 8.1%) | same |
| a table ×2 (isobufsrc_4 A->X cell_fall) | fails only there, every sampled entry at 100% | 5% |
| cell_rise ↔ cell_fall (A->X) | fails only there, up to 213% | 5% |
| rise_power ↔ fall_power (X/A) | fails only there, up to 390% | 10% |
| timing_sense flipped (SLEEP->X) | code +1 against the measured −1 | exact |
| VPWR ↔ KAPWR groups (isobufsrckapwr_16) | fails only on power entries, up to 118% | 10% |
| capacitance ×1000 (pin A) | 99 900% | 10% |
| max_capacitance at the smallest load | fails only max_capacitance and max_transition | 5% |
| setup ↔ hold (latch D) | fails only rise/fall_constraint | 10% or 1.83 ps |
| a leakage value moved to another state | fails only leakage_power | 15% |
| fixtures: rise/fall swapped, pF as fF, wrong sense, KAPWR energy on VPWR | each fails only on the entry it edits | as above |
| a model written from isobufsrc_4 with its pull-down twice as long, against the kit's netlist | A->X cell_fall fails | 5% |
| the surrogate's Liberty predicted for clkbufkapwr_2 at (+37.5 mV, −41.5 mV, 108 °C) | pass (StaProof.PredictedChain) | docs/verify.md |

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
| report_power internal, mapped iso_domain | 34.69 µW | 33.26 µW (supplies − switching − leakage) | +4.3% (2026-12-17; +3.5% before the nwell's charge) | 10% |
| report_power total | | | +3.2% | 10% |
| chain delay, rising input | 0.2712 ns | 0.2768 ns | −2.0% | 10% |
| chain delay, falling input | 0.4113 ns | 0.4097 ns | +0.4% | 10% |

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

## Ring oscillators (`RingStudy.RecoversTheInjectedSetsAndTheBox`, reduced)

The specification's four injected sets and two across the box (one at ΔT = −35 °C) recovered within 0.11 mV /
0.07 °C by the noise-aware solver (kapwr_low + vpwr_low, shifts as measured constant-current shifts), each with
its uncertainty from the rows' jitter (at most 0.08 mV); one model chip with the kit's mismatch solved to
convergence; the verdict (judgeRecovery) planted just past and just inside 0.5 mV / 0.5 °C on each value.

## Check-level cases and the flow

Every gate but three (UNMET.md) has a case planted on a real run's items at the check that judges them
(`CheckCases.*`). `Flow.LpflowBlockSignsOff` runs the place-and-route flow on samples/extracted with the ngspice
step: DRC 0, LVS match, SPEF and SDF read with no warning, worst path 2.9%, report_power −2.8% (reports/flow.md).

## Time (clean clone, empty HOME, `taskset -c 0,1 bash .ci/run`, 2026-12-17)

23 min 0 s wall including the build; ctest 1199 s: RingStudy 502 s, Verify.ShiftedConditionPasses (three cells
characterised at +25 mV, −15 mV, 70 °C and verified) 188 s, StaProof.PredictedChain (the clkbufkapwr_2 base set,
its chain and the predicted Liberty verified) 174 s; 183 passed, 0 failed.
