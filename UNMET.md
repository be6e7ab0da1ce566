# Figures not yet met

One row per figure that misses its bound or has no bound yet where the field expects one; the bounds are the
gate registry's (`yaps gates`, src/util/Gates.cc). `.ci/run` prints
this file at the end of every run; no release is cut while it holds a row. A row leaves only with a
measurement that meets its bound, written where the row says.

| what | bound | measured | where measured |
|---|---|---|---|
| leakage median against the shipped tables, lpflow_inputiso1n_1 | 35% (no bound yet; the power bound) | 114.7% | reports/vs_shipped.md, 2026-12-16 |
| leakage median against the shipped tables, lpflow_isobufsrc_4 | 35% (no bound yet; the power bound) | 120.5% | reports/vs_shipped.md, 2026-12-16 |
| leakage median against the shipped tables, lpflow_isobufsrckapwr_16 | 35% (no bound yet; the power bound) | 193.3% | reports/vs_shipped.md, 2026-12-16 |
| leakage median against the shipped tables, lpflow_clkinvkapwr_8 | 35% (no bound yet; the power bound) | 166.7% | reports/vs_shipped.md, 2026-12-16 |
| leakage median against the shipped tables, lpflow_inputisolatch_1 | 35% (no bound yet; the power bound) | 49.3% | reports/vs_shipped.md, 2026-12-16 |
| timing median against the shipped tables with extracted netlists (the wiring's R and C), lpflow_isobufsrckapwr_16 | 10% (gate extracted.timing_median) | 14.1% (C only 16.4%, plain 22.6%) | reports/vs_shipped_extracted.md, docs/layout.md, 2026-12-17 |
| `yaps verify` of the seven extracted Liberty files against their extracted netlists | every entry within its bound | 1086 of 1087 within; out: lpflow_isobufsrc_4 SLEEP->X fall_power[5,0] (slew 0.65 ns, smallest load), -1.62e-4 against -0.81e-4 pJ, 0.81e-4 apart with a floor of 0.70e-4 pJ | reports/verify_extracted.md, 2026-12-17 |
| yaps char against the naive way (one ngspice per point, `.lib FILE tt`), all seven cells | 10x (gate bench.naive_ratio) | 7.8x (11.0x before the edge-following step made each point dearer) | reports/bench.md, 2026-12-16 |
| the SPEF and SDF files the specification's CI reads: Yaps writes neither itself (the flow's OpenRCX writes the SPEF and OpenSTA the SDF, read with no warning, reports/flow.md), and the flow's extraction corner is not checked against its Liberty corner by the spec test | a test comparing the RC corner of the SPEF with the Liberty's | not built: the flow extracts at the platform's one RC rule set beside the tt Liberty, with no test of the pairing | docs/flow.md, 2026-12-17 |
| phase 2, full study: every set (the specification's four and four across the box) recovered within 0.5 mV / 0.5 C | 0.5 mV (gate ring.vth) | six of eight within 0.20 mV; (40, -30, 40) off by 2.07 mV and (45, -45, -35) by 2.60 mV, both along (+dVthn, -dVthp), where the best triple's energies change 0.001% over 2.9 mV while jittering 0.005% (the reduced CI study: all within 0.11 mV) | reports/ro.md, docs/ringosc.md, 2026-12-17 |
| phase 2 chip study over 30 chips, top-m averaging narrowing as in Area Efficient Device-Parameter Estimation using Sensitivity-Configurable Ring Oscillator (section 4.3, Table 1: -49% normalised error norm) | 30 chips; that paper's -49% | 12 chips run (a 30-chip run did not finish: some triples' solves take 20-40 min on one core); averaging narrows by 1.2% (triples' errors correlate, rho 0.41-0.75; one copy per chip); the remedy (copies averaged before solving, --copies) is built but not run at scale | reports/ro.md, 2026-12-17 |
| check-level cases not yet built: a test planting one item just past each of these gates (and one just inside), each side and term, at the check that gives its verdict over many items | every gate (CheckCases.EveryGateHasACheckLevelCaseOrStandsInUnmet) | 3 gates without one: `run.settled_current` (char and verify), `run.held_output` (hidden power and the latch's closed state; the leakage states have theirs), `run.settled_level`; each is judged by gatePasses, whose sides and terms the suite Gates plants | tests/unit/test_check_cases.cc, 2026-12-17 |
| the surrogate's base set, in characterisations of the same cells at default controls | 4 (gate bench.base_set_cost) | 27.4 wall / 29.1 CPU (lpflow_clkbufkapwr_2, lpflow_isobufsrckapwr_16, lpflow_inputiso1n_1 from nothing, 6 jobs); all seven cells: 36.8 runs' worth in table points | reports/bench_surrogate.md, reports/validate.md, 2026-12-17 |
| break-even: the point from which `yaps predict` is the cheaper way | 4 (gate bench.break_even) | 28 (wall), 30 (CPU), the same three cells | reports/bench_surrogate.md, 2026-12-17 |

Why (docs/leakage.md, docs/sensitivity.md): the leakage now counts the nwell (VPB) current, which is mostly the reverse current of
the pFET drain junctions; the plain netlists give no junction areas, so Yaps estimates them from W. The layout's
junction areas were measured since: the extracted path's leakage medians equal the plain path's within 0.1%
(docs/layout.md), so they are not the cause. With the wiring's resistance six of seven cells are within the 10%
timing median; lpflow_isobufsrckapwr_16's output is some 20% stronger than its tables at the drive-limited
entries, where the output transition does not depend on the input slew at all, ours or the kit's, so the
input waveform cannot close it (docs/layout.md). The naive ratio falls as a point's own simulation
grows against the fixed model load it saves; cheaper points (shorter settling windows at small loads) would
raise it. The base set's cost: sub-grids of the tables, coarse steps for the differences and designs of 23 and
31 whole runs were each measured and each missed 5% on the entries near zero (lpflow_clkinvkapwr_8's slow-input
fall_power, the latch's hold constraints); the latch's constraint searches are 42% of a run. A search that
converges in fewer trials than bisection is the next measurement (docs/sensitivity.md).
