# Yaps benchmark

2026-12-16, 8 cores (Intel(R) Xeon(R) Processor), load average at the end 6.82 3.68 2.84. `bash bench/bench.sh` (or `cmake --build build --target bench`).

Transients per core-second (user+sys CPU of every process). Limit: the same decks run by ngspice alone, one after
another, less the model load of every deck but one. Naive: one ngspice process per table point loading the models
with `.lib FILE tt` (3 sampled arc points, scaled). Model load alone: `.lib FILE tt` 3.910 s CPU; the
expanded section that Yaps decks use 0.200 s.

| cells | decks | transients | yaps char | limit | naive | yaps / limit | yaps / naive |
|---|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | 2 | 51 | 6.137 | 6.809 | 0.254 | 0.90 | 24.2x |
| all seven | 41 | 733 | 1.706 | 2.045 | 0.248 | 0.83 | 6.9x |

| jobs | wall s (all 7 cells, no cache) | parallel efficiency |
|---|---|---|
| 1 | 361.26 | 100% |
| 2 | 195.72 | 92% |
| 4 | 97.46 | 93% |
| 8 | 42.31 | 107% |

Peak memory (largest process: yaps or one ngspice) of yaps char, all cells, 8 jobs: 112024 kB.

yaps predict, all 7 cells at (+17 mV, -23 mV, 61 C), anchors stored: 0.03 s wall; yaps char there: 49.10 s wall
(1637x; /usr/bin/time resolves 0.01 s).

Targets (issue 7): yaps char >= 0.8 of the limit and >= 10x the naive way, on all seven; parallel efficiency
>= 80% at all cores; yaps predict >= 1000x faster than yaps char at a new point. Verdicts:
limit 0.83 (met), naive 6.9x (met); efficiency 107% (met); predict 1637x (met).
