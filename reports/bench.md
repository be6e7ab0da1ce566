# Yaps benchmark

2026-12-16, 8 cores (Intel(R) Xeon(R) Processor), load average at the end 6.57 3.36 2.08. `bash bench/bench.sh` (or `cmake --build build --target bench`).

Transients per core-second (user+sys CPU of every process; yaps char with --jobs 1, one ngspice at a time). Limit: the same decks run by ngspice alone, one after
another, less the model load of every deck but one. Naive: one ngspice process per table point loading the models
with `.lib FILE tt` (3 sampled arc points, scaled). Model load alone: `.lib FILE tt` 3.060 s CPU; the
expanded section that Yaps decks use 0.120 s.

| cells | decks | transients | yaps char | limit | naive | yaps / limit | yaps / naive |
|---|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | 2 | 51 | 7.224 | 7.919 | 0.319 | 0.91 | 22.6x |
| all seven | 41 | 733 | 2.373 | 2.287 | 0.305 | 1.04 | 7.8x |

| jobs | wall s (all 7 cells, no cache) | parallel efficiency |
|---|---|---|
| 1 | 318.37 | 100% |
| 2 | 145.65 | 109% |
| 4 | 79.02 | 101% |
| 8 | 36.21 | 110% |

Peak memory (largest process: yaps or one ngspice) of yaps char, all cells, 8 jobs: 112216 kB.

yaps predict, all 7 cells at (+17 mV, -23 mV, 61 C), anchors stored: 0.0350 s wall (the mean of 20 runs);
yaps char there: 38.31 s wall (1095x).

Targets (issue 7): yaps char >= 0.8 of the limit and >= 10x the naive way, on all seven; parallel efficiency
>= 80% at all cores; yaps predict >= 1000x faster than yaps char at a new point. Verdicts:
limit 1.04 (met), naive 7.8x (NOT met); efficiency 110% (met); predict 1095x (met).

Note (2026-12-16, issue 14): every point now runs at a step that follows its fastest edge (docs/transient.md), so a
point costs more: all seven cells on one core 183 s CPU before, 344 s after (same host, both at once). The naive
way's cost per point is a model load (3 s) plus that point's simulation, so avoiding the load saves relatively less:
7.8x against 11.0x before, under the 10x target (UNMET.md). yaps char now runs at one job for the rate, as the limit
runs its decks one at a time: at 8 jobs the same host gave 0.83 of the limit, the CPU seconds of parallel processes
carrying what they take from each other. The host's speed drifts by about 30% over an hour (the same one-job run of
all seven took 361, 371 and 318 s in three runs of this script), and the ratio to the limit with it (0.85 and 1.04
in the last two); predict is the mean of 20 runs now, since /usr/bin/time's 0.01 s is a prediction's own scale.
