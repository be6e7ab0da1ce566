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
| timing median against the shipped tables with extracted netlists, lpflow_isobufsrckapwr_16 | 10% (gate extracted.timing_median) | 16.4% | reports/vs_shipped_extracted.md, 2026-12-17 |
| timing median against the shipped tables with extracted netlists, lpflow_inputiso1n_1 | 10% (gate extracted.timing_median) | 12.4% | reports/vs_shipped_extracted.md, 2026-12-17 |
| yaps char against the naive way (one ngspice per point, `.lib FILE tt`), all seven cells | 10x (issue 7) | 7.8x (11.0x before the edge-following step made each point dearer) | reports/bench.md, 2026-12-16 |
| surrogate, held-out leakage entries against direct runs (all seven cells, 8 points) | 5% (gate heldout.leakage; since issue 16 part of `yaps validate`'s verdict, which fails on it) | worst 53.6% (lpflow_clkinvkapwr_8 `!A` at +43.9 mV, +27.8 mV, 78.1 °C), medians 0.19–0.82% | reports/validate.md, 2026-12-16 |

Why (docs/leakage.md, docs/sensitivity.md): the leakage now counts the nwell (VPB) current, which is mostly the reverse current of
the pFET drain junctions; the plain netlists give no junction areas, so Yaps estimates them from W. Extracted
areas (issue 17) are the next measurement for the shipped-table rows; the surrogate's leakage model (issue 18)
for the held-out row. The naive ratio falls as a point's own simulation grows against the fixed model load it
saves; cheaper points (shorter settling windows at small loads) would raise it.
