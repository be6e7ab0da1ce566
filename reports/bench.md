# Yaps benchmark

2026-12-16, 8 cores (Intel(R) Xeon(R) Processor), load average at the end 6.29 4.86 3.50. `bash bench/bench.sh` (or `cmake --build build --target bench`).

Transients per core-second (user+sys CPU of every process). Limit: the same decks run by ngspice alone, one after
another, less the model load of every deck but one. Naive: one ngspice process per table point loading the models
with `.lib FILE tt` (3 sampled arc points, scaled). Model load alone: `.lib FILE tt` 2.980 s CPU; the
expanded section that Yaps decks use 0.130 s.

| cells | decks | transients | yaps char | limit | naive | yaps / limit | yaps / naive |
|---|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | 2 | 51 | 13.859 | 15.596 | 0.325 | 0.89 | 42.6x |
| all seven | 36 | 713 | 3.384 | 3.459 | 0.313 | 0.98 | 10.8x |

| jobs | wall s (all 7 cells, no cache) | parallel efficiency |
|---|---|---|
| 1 | 216.18 | 100% |
| 2 | 102.53 | 105% |
| 4 | 49.26 | 110% |
| 8 | 31.73 | 85% |

Peak memory (largest process: yaps or one ngspice) of yaps char, all cells, 8 jobs: 71068 kB.

yaps predict, all 7 cells at (+17 mV, -23 mV, 61 C), anchors stored: 0.72 s wall; yaps char there: 29.65 s wall
(41x; /usr/bin/time resolves 0.01 s).

Targets (issue 7): yaps char >= 0.8 of the limit and >= 10x the naive way, on all seven; parallel efficiency
>= 80% at all cores; yaps predict >= 1000x faster than yaps char at a new point. Verdicts:
limit 0.98 (met), naive 10.8x (met); efficiency 85% (met); predict 41x (NOT met).
