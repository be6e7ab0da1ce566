# The surrogate's cost (`bash bench/surrogate.sh`)

2026-12-17, 6 cores (AMD EPYC), 6 jobs, cells: lpflow_clkbufkapwr_2,lpflow_isobufsrckapwr_16,lpflow_inputiso1n_1;
load average at the end 5.40 7.04 7.48. CPU is user+sys of every process (ngspice included).

| | wall s | CPU s | in yaps char runs (wall / CPU) |
|---|---|---|---|
| base set, built from nothing (yaps predict, first call) | 2720.84 | 15112.100 | 27.38 / 29.14 |
| yaps char at (+17 mV, -23 mV, 61 C), default controls, no cache | 99.38 | 518.560 | 1 / 1 |
| yaps predict there, base set stored (mean of 20) | 0.0345 | 0.0325 | |

Break-even: from point 28 on (wall; CPU: point 30), the base set and N predictions cost no more
than N characterisations. yaps predict is 2881x faster than yaps char at one point.

Verdicts (gates bench.*): base set 27.38 characterisations (NOT met),
break-even at point 28 (NOT met), predict 2881x (met).
