# yaps verify

- `xlib/lpflow_clkbufkapwr_2__n+0mV_p+0mV_25C.lib`
- `xlib/lpflow_clkinvkapwr_8__n+0mV_p+0mV_25C.lib`
- `xlib/lpflow_inputiso0p_1__n+0mV_p+0mV_25C.lib`
- `xlib/lpflow_inputiso1n_1__n+0mV_p+0mV_25C.lib`
- `xlib/lpflow_inputisolatch_1__n+0mV_p+0mV_25C.lib`
- `xlib/lpflow_isobufsrc_4__n+0mV_p+0mV_25C.lib`
- `xlib/lpflow_isobufsrckapwr_16__n+0mV_p+0mV_25C.lib`

1087 entries, 237 reference decks (237 cached), --entries 2 --seed 1: FAIL

### dVthn +0 mV, dVthp +0 mV, 25 C

| entry type | bound | clkbufkapwr_2 | clkinvkapwr_8 | inputiso0p_1 | inputiso1n_1 | inputisolatch_1 | isobufsrc_4 | isobufsrckapwr_16 |
|---|---|---|---|---|---|---|---|---|
| capacitance | 10% | 0.016% (1) | 0.023% (1) | 0.015% (2) | 0.015% (2) | 0.022% (2) | 0.02% (2) | 0.016% (2) |
| cell_fall | 5% | 0.045% (8) | 0.063% (8) | 0.072% (16) | 0.024% (16) | 0.64% (16) | 0.17% (16) | 0.038% (16) |
| cell_leakage_power | 15% | 0.014% (1) | 0.007% (1) | 0.0049% (1) | 0.00069% (1) | 0.0034% (1) | 0.00086% (1) | 0.0094% (1) |
| cell_rise | 5% | 0.046% (8) | 0.089% (8) | 0.055% (16) | 0.097% (16) | 0.28% (16) | 0.16% (16) | 0.11% (16) |
| fall_capacitance | 10% | 0.014% (1) | 0.022% (1) | 0.013% (2) | 0.012% (2) | 0.018% (2) | 0.011% (2) | 0.0099% (2) |
| fall_constraint | 10% or 0.00183 ns | | | | | 2% (14) | | |
| fall_power | 10% or 7e-05 pJ | 0.12% (8) | 1.1% (8) | 0.24% (16) | 0.27% (16) | 0.47% (16) | 12% (16) **FAIL** | 4.1% (32) |
| fall_transition | 5% | 0.47% (8) | 0.27% (8) | 0.53% (16) | 0.39% (16) | 0.16% (16) | 0.48% (16) | 0.56% (16) |
| function | within ±0.1 VDD | 4.4e-09 VDD (2) | 7.6e-09 VDD (2) | 4.4e-09 VDD (4) | 4.5e-09 VDD (4) | 4.5e-09 VDD (2) | 1.8e-08 VDD (4) | 6.2e-09 VDD (4) |
| hidden fall_power | 10% or 7e-05 pJ | | | 0.12% (10) | 0.09% (10) | 0.32% (20) | 0.17% (10) | 0.44% (40) |
| hidden fall_power (switching) | 10% or 7e-05 pJ | | | 0.12% (10) | 0.09% (10) | 0.24% (10) | 0.17% (10) | 0.44% (20) |
| hidden rise_power | 10% or 7e-05 pJ | | | 0.51% (10) | 1.1% (10) | 1.4% (20) | 1% (10) | 1% (40) |
| hidden rise_power (switching) | 10% or 7e-05 pJ | | | 0.51% (10) | 1.1% (10) | 0.93% (10) | 1% (10) | 1% (20) |
| latch | within ±0.1 VDD | | | | | 6.9e-08 VDD (7) | | |
| leakage_power | 15% | 0.025% (2) | 0.17% (2) | 0.007% (4) | 0.0057% (4) | 0.054% (6) | 0.013% (4) | 0.019% (4) |
| max_capacitance | 5% | 0.035% (1) | 0% (1) | 0.04% (1) | 0.03% (1) | 0.026% (1) | 0% (1) | 0% (1) |
| max_transition | 5% | 0.035% (2) | 0.043% (2) | 0.04% (3) | 0.03% (3) | 0.026% (3) | 1.3% (3) | 0.034% (3) |
| min_pulse_width | 10% or 0.00104 ns | | | | | 0.42% (3) | | |
| rise_capacitance | 10% | 0.018% (1) | 0.023% (1) | 0.018% (2) | 0.028% (2) | 0.03% (2) | 0.029% (2) | 0.029% (2) |
| rise_constraint | 10% or 0.00183 ns | | | | | 6.5% (14) | | |
| rise_power | 10% or 7e-05 pJ | 0.059% (8) | 0.11% (8) | 0.14% (16) | 0.16% (16) | 0.34% (16) | 0.073% (16) | 0.51% (32) |
| rise_transition | 5% | 0.21% (8) | 0.27% (8) | 0.14% (16) | 0.36% (16) | 0.48% (16) | 0.23% (16) | 0.49% (16) |
| timing_sense | within ±0.5 code | 0 code (1) | 0 code (1) | 0 code (2) | 0 code (2) | 0 code (2) | 0 code (2) | 0 code (2) |
| timing_type | within ±0.5 code | 0 code (1) | 0 code (1) | 0 code (2) | 0 code (2) | 0 code (2) | 0 code (2) | 0 code (2) |

Bounds (the gate registry, src/util/Gates.cc, `yaps gates`): an entry passes when |model - reference| <= max(limit x |reference|, floor); its error is |model - reference| / max(|reference|, floor / limit). Senses and levels bound |model - reference|.

- verify.timing (5%): the specification's 5% against direct transistor-level runs, no floor: over the 2174 entries of reports/verify.md no timing entry is nearer zero than its difference allows (the reference's own noise: at most 0.2 ps on delays, 0.93 ps on ns-long transitions, against reltol 1e-7, trtol 0.1)
- verify.power (10% or 7e-05 pJ): 10% (measured worst 2.3% on arcs, 8.1% on a 1 fJ hidden entry: the reference integrates its own windows) with the reference's measured noise as floor: 0.070 fJ, its largest change at reltol 1e-7, trtol 0.1 over the entries below 0.7 fJ (reports/verify.md). It acts on near-zero energies (a KAPWR hidden entry of isobufsrckapwr_16 at -3.8 aJ): 114 entries pass through it, the largest difference 5.4 aJ
- verify.capacitance (10%): 10% (measured worst 0.04%)
- verify.leakage (15%): 15% (measured worst 1.0%). The reference reads a 1 ms transient into the state (a different analysis from the characteriser's operating point); no floor
- verify.constraint (10% or 0.00183 ns): 10% (measured worst 8.3%, the latch at 70 C) or the bisection resolution, the two searches' quanta: the characteriser halves 6 ns twelve times (1.465 ps), the reference 24 ns (its widest bracket, both slews 1.5 ns) sixteen times (0.366 ps). 3 entries pass through it, the largest difference 1.51 ps
- verify.min_pulse_width (10% or 0.00104 ns): 10% or the two searches' quanta: the characteriser halves a 4 ns flat top twelve times (0.977 ps), the reference 4 ns sixteen times (0.061 ps); no entry passes through it
- verify.max_capacitance (5%): the worst output transition at max_capacitance against the slew it is the limit for: the timing bound (5%), since the transition is what the limit is defined by
- verify.sense (within ±0.5 code): exact: the measured direction code (+1 positive_unate, -1 negative_unate, 0 non_unate; +1 rising_edge, -1 falling_edge, 0 combinational) must equal the written one
- verify.level (within ±0.1 VDD): the output within 10% of VDD of the level the function (or the latch) gives

Failures:

- lpflow_isobufsrc_4 fall_power SLEEP->X [5,0] slew 0.650743 load 0.0005 VPWR = SLEEP when A + X/SLEEP: model -0.000162156 reference -8.1369e-05

![error against bound per entry kind](verify_extracted.png)
