# CI proof summary

Figures of the proof harness on the development machine (8-core host); the time at the end is a clean clone's
whole `bash .ci/run` on 2 cores with a fresh cache.

## Model checker (`yaps check`, 5% worst error per arc table, 2 fJ energy floor)

| model | verdict | caught by |
|---|---|---|
| samples/ clkbufkapwr_2, clkinvkapwr_8, inputiso0p_1, inputiso1n_1, isobufsrc_4 | pass, worst 0.00% | — |
| inputiso1n_1 rise/fall swapped | fail | A->X cell_rise [6,0] 354% (model 0.5387, direct 0.1186 ns) |
| isobufsrc_4 capacitance in fF | fail | pin A capacitance 99900% (2.0566 vs 0.0020566 pF) |
| isobufsrc_4 wrong sense | fail | SLEEP->X timing_sense: positive_unate vs measured negative_unate |
| clkbufkapwr_2 energy on VPWR | fail | KAPWR group missing, rise_power [0,0] 100%; VPWR group [6,6] 0.4673 pJ vs 0 |
| inputiso1n_1 pull-up length 2x (netlist) | fail | A->X cell_rise [0,6] 49% (1.290 vs 2.537 ns) |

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

All seven cells, 8 held-out points (reports/validate.md, not in CI for time): worst 4.29% over 32 544 entries.

Against the shipped tables (reports/vs_shipped.md): timing medians 5.3–22.1%, power medians 3.7–9.5%, all asserted
(lpflow_isobufsrc_4 was 41.9% before the nwell's charge was measured, docs/energy.md).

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

25 min 5 s wall including the build; ctest 1297 s: RingStudy 812 s, StaProof.PredictedChain (builds the
clkbufkapwr_2 base set, 33 runs at 2 ps, and its delvto calibrations) 280 s, StaProof.ReportPower 43 s,
SurrogateSpice 33 s, SampleChar 31 s, VthCheck 27 s, the pull-down fault 17 s; 138 passed, 0 failed.
