# yaps verify: the independent reference against our models

All seven cells at nominal (the committed samples) and at dVthn +25 mV, dVthp −15 mV, 70 °C (written by `yaps char`
on 2026-12-17, committed under `samples/n+25mV_p-15mV_70C/`), every entry type, plain netlists. Made with

```sh
build/yaps verify --lib samples/*.lib samples/n+25mV_p-15mV_70C/*.lib --noise --report reports/verify.md
```

(940 reference decks; 2 min 40 s on 4 workers of this 8-core host with the noise pass, which runs every deck
twice). Each cell of a table: the worst error over the sampled entries (their count in brackets), as a share of
the reference or, for kinds bounded by a floor alone, in the entry's unit. How each entry is measured:
docs/verify.md.

- `samples/lpflow_clkbufkapwr_2__n+0mV_p+0mV_25C.lib`
- `samples/lpflow_clkinvkapwr_8__n+0mV_p+0mV_25C.lib`
- `samples/lpflow_inputiso0p_1__n+0mV_p+0mV_25C.lib`
- `samples/lpflow_inputiso1n_1__n+0mV_p+0mV_25C.lib`
- `samples/lpflow_inputisolatch_1__n+0mV_p+0mV_25C.lib`
- `samples/lpflow_isobufsrc_4__n+0mV_p+0mV_25C.lib`
- `samples/lpflow_isobufsrckapwr_16__n+0mV_p+0mV_25C.lib`
- `samples/n+25mV_p-15mV_70C/lpflow_clkbufkapwr_2__n+25mV_p-15mV_70C.lib`
- `samples/n+25mV_p-15mV_70C/lpflow_clkinvkapwr_8__n+25mV_p-15mV_70C.lib`
- `samples/n+25mV_p-15mV_70C/lpflow_inputiso0p_1__n+25mV_p-15mV_70C.lib`
- `samples/n+25mV_p-15mV_70C/lpflow_inputiso1n_1__n+25mV_p-15mV_70C.lib`
- `samples/n+25mV_p-15mV_70C/lpflow_inputisolatch_1__n+25mV_p-15mV_70C.lib`
- `samples/n+25mV_p-15mV_70C/lpflow_isobufsrc_4__n+25mV_p-15mV_70C.lib`
- `samples/n+25mV_p-15mV_70C/lpflow_isobufsrckapwr_16__n+25mV_p-15mV_70C.lib`

2174 entries, 940 reference decks, --entries 2 --seed 1: PASS

### dVthn +0 mV, dVthp +0 mV, 25 C

| entry type | bound | clkbufkapwr_2 | clkinvkapwr_8 | inputiso0p_1 | inputiso1n_1 | inputisolatch_1 | isobufsrc_4 | isobufsrckapwr_16 |
|---|---|---|---|---|---|---|---|---|
| capacitance | 10% | 0.017% (1) | 0.024% (1) | 0.02% (2) | 0.027% (2) | 0.027% (2) | 0.028% (2) | 0.02% (2) |
| cell_fall | 5% | 0.032% (8) | 0.15% (8) | 0.11% (16) | 0.032% (16) | 0.65% (16) | 0.18% (16) | 0.037% (16) |
| cell_leakage_power | 15% | 0.0042% (1) | 0.0012% (1) | 0.003% (1) | 0.003% (1) | 0.011% (1) | 0.0017% (1) | 0.00029% (1) |
| cell_rise | 5% | 0.055% (8) | 0.083% (8) | 0.058% (16) | 0.097% (16) | 0.4% (16) | 0.11% (16) | 0.091% (16) |
| fall_capacitance | 10% | 0.03% (1) | 0.031% (1) | 0.027% (2) | 0.011% (2) | 0.033% (2) | 0.027% (2) | 0.0066% (2) |
| fall_constraint | 10% or 0.00183 ns | | | | | 2.4% (14) | | |
| fall_power | 10% or 7e-05 pJ | 0.21% (8) | 1.9% (8) | 0.26% (16) | 0.25% (16) | 1% (16) | 2.3% (16) | 1.9% (32) |
| fall_transition | 5% | 0.41% (8) | 0.29% (8) | 0.57% (16) | 0.31% (16) | 0.19% (16) | 0.45% (16) | 0.47% (16) |
| function | within ±0.1 VDD | 4.2e-09 VDD (2) | 6.3e-09 VDD (2) | 4.4e-09 VDD (4) | 4.4e-09 VDD (4) | 4.4e-09 VDD (2) | 1.8e-08 VDD (4) | 4.2e-09 VDD (4) |
| hidden fall_power | 10% or 7e-05 pJ | | | 0.15% (10) | 0.11% (10) | 0.67% (20) | 0.093% (10) | 0.28% (40) |
| hidden fall_power (switching) | 10% or 7e-05 pJ | | | 0.15% (10) | 0.11% (10) | 0.29% (10) | 0.093% (10) | 0.28% (20) |
| hidden rise_power | 10% or 7e-05 pJ | | | 0.63% (10) | 1% (10) | 8.1% (20) | 0.92% (10) | 0.92% (40) |
| hidden rise_power (switching) | 10% or 7e-05 pJ | | | 0.63% (10) | 1% (10) | 8.1% (10) | 0.92% (10) | 0.92% (20) |
| latch | within ±0.1 VDD | | | | | 3.3e-08 VDD (7) | | |
| leakage_power | 15% | 0.0089% (2) | 0.025% (2) | 0.0042% (4) | 0.0043% (4) | 0.058% (6) | 0.0086% (4) | 0.0023% (4) |
| max_capacitance | 5% | 0% (1) | 0% (1) | 0.03% (1) | 0.045% (1) | 0.045% (1) | 0% (1) | 0% (1) |
| max_transition | 5% | 0.025% (2) | 0.054% (2) | 0.03% (3) | 0.045% (3) | 0.045% (3) | 1.4% (3) | 0.04% (3) |
| min_pulse_width | 10% or 0.00104 ns | | | | | 0.54% (3) | | |
| rise_capacitance | 10% | 0.0054% (1) | 0.018% (1) | 0.024% (2) | 0.043% (2) | 0.025% (2) | 0.029% (2) | 0.034% (2) |
| rise_constraint | 10% or 0.00183 ns | | | | | 5.1% (14) | | |
| rise_power | 10% or 7e-05 pJ | 0.067% (8) | 0.099% (8) | 0.14% (16) | 0.18% (16) | 0.45% (16) | 0.075% (16) | 0.31% (32) |
| rise_transition | 5% | 0.23% (8) | 0.22% (8) | 0.13% (16) | 0.32% (16) | 0.42% (16) | 0.18% (16) | 0.46% (16) |
| timing_sense | within ±0.5 code | 0 code (1) | 0 code (1) | 0 code (2) | 0 code (2) | 0 code (2) | 0 code (2) | 0 code (2) |
| timing_type | within ±0.5 code | 0 code (1) | 0 code (1) | 0 code (2) | 0 code (2) | 0 code (2) | 0 code (2) | 0 code (2) |

### dVthn +25 mV, dVthp -15 mV, 70 C

| entry type | bound | clkbufkapwr_2 | clkinvkapwr_8 | inputiso0p_1 | inputiso1n_1 | inputisolatch_1 | isobufsrc_4 | isobufsrckapwr_16 |
|---|---|---|---|---|---|---|---|---|
| capacitance | 10% | 0.016% (1) | 0.022% (1) | 0.025% (2) | 0.019% (2) | 0.018% (2) | 0.018% (2) | 0.015% (2) |
| cell_fall | 5% | 0.027% (8) | 0.042% (8) | 0.13% (16) | 0.038% (16) | 0.6% (16) | 0.098% (16) | 0.039% (16) |
| cell_leakage_power | 15% | 0.00087% (1) | 0.0021% (1) | 0.00063% (1) | 0.0009% (1) | 0.17% (1) | 0.00051% (1) | 0.00037% (1) |
| cell_rise | 5% | 0.069% (8) | 0.073% (8) | 0.06% (16) | 0.1% (16) | 0.39% (16) | 0.073% (16) | 0.088% (16) |
| fall_capacitance | 10% | 0.023% (1) | 0.029% (1) | 0.023% (2) | 0.013% (2) | 0.02% (2) | 0.019% (2) | 0.011% (2) |
| fall_constraint | 10% or 0.00183 ns | | | | | 8.3% (14) | | |
| fall_power | 10% or 7e-05 pJ | 0.22% (8) | 0.65% (8) | 0.17% (16) | 0.22% (16) | 0.9% (16) | 1.3% (16) | 1.7% (32) |
| fall_transition | 5% | 0.4% (8) | 0.23% (8) | 0.49% (16) | 0.3% (16) | 0.21% (16) | 0.45% (16) | 0.54% (16) |
| function | within ±0.1 VDD | 6.1e-09 VDD (2) | 9.1e-09 VDD (2) | 6.8e-09 VDD (4) | 6.8e-09 VDD (4) | 6.8e-09 VDD (2) | 2.7e-08 VDD (4) | 6.1e-09 VDD (4) |
| hidden fall_power | 10% or 7e-05 pJ | | | 0.14% (10) | 0.1% (10) | 1.5% (20) | 0.093% (10) | 0.28% (40) |
| hidden fall_power (switching) | 10% or 7e-05 pJ | | | 0.14% (10) | 0.1% (10) | 0.69% (10) | 0.093% (10) | 0.28% (20) |
| hidden rise_power | 10% or 7e-05 pJ | | | 0.97% (10) | 1% (10) | 8.1% (20) | 0.8% (10) | 0.8% (40) |
| hidden rise_power (switching) | 10% or 7e-05 pJ | | | 0.97% (10) | 1% (10) | 8% (10) | 0.8% (10) | 0.8% (20) |
| latch | within ±0.1 VDD | | | | | 4.3e-08 VDD (7) | | |
| leakage_power | 15% | 0.0015% (2) | 0.0034% (2) | 0.0017% (4) | 0.0017% (4) | 1% (6) | 0.0018% (4) | 0.001% (4) |
| max_capacitance | 5% | 0% (1) | 0% (1) | 0.044% (1) | 0.024% (1) | 0.038% (1) | 0% (1) | 0% (1) |
| max_transition | 5% | 0.037% (2) | 0.065% (2) | 0.044% (3) | 0.024% (3) | 0.038% (3) | 2.8% (3) | 0.043% (3) |
| min_pulse_width | 10% or 0.00104 ns | | | | | 0.3% (3) | | |
| rise_capacitance | 10% | 0.0097% (1) | 0.016% (1) | 0.027% (2) | 0.035% (2) | 0.016% (2) | 0.025% (2) | 0.028% (2) |
| rise_constraint | 10% or 0.00183 ns | | | | | 3% (14) | | |
| rise_power | 10% or 7e-05 pJ | 0.064% (8) | 0.088% (8) | 0.16% (16) | 0.2% (16) | 0.31% (16) | 0.078% (16) | 0.29% (32) |
| rise_transition | 5% | 0.34% (8) | 0.26% (8) | 0.25% (16) | 0.33% (16) | 0.48% (16) | 0.18% (16) | 0.46% (16) |
| timing_sense | within ±0.5 code | 0 code (1) | 0 code (1) | 0 code (2) | 0 code (2) | 0 code (2) | 0 code (2) | 0 code (2) |
| timing_type | within ±0.5 code | 0 code (1) | 0 code (1) | 0 code (2) | 0 code (2) | 0 code (2) | 0 code (2) | 0 code (2) |

Reference noise: the largest |reference - reference at reltol 1e-7, trtol 0.1| per entry type, in the entry's unit.

| entry type | noise |
|---|---|
| capacitance | 3.99e-06 pF |
| cell_fall | 0.000127 ns |
| cell_leakage_power | 2.7e-07 nW |
| cell_rise | 0.000196 ns |
| fall_capacitance | 6.59e-06 pF |
| fall_constraint | 0.000366 ns |
| fall_power | 8.14e-05 pJ |
| fall_transition | 0.000891 ns |
| function | 5.56e-21 VDD |
| hidden fall_power | 3.12e-05 pJ |
| hidden fall_power (switching) | 1.84e-05 pJ |
| hidden rise_power | 7.01e-05 pJ |
| hidden rise_power (switching) | 1.83e-05 pJ |
| latch | 1.7e-09 VDD |
| leakage_power | 1.21e-06 nW |
| max_capacitance | 0.000693 ns |
| max_transition | 0.000891 ns |
| min_pulse_width | 0 ns |
| rise_capacitance | 1.68e-06 pF |
| rise_constraint | 0.000264 ns |
| rise_power | 0.00117 pJ |
| rise_transition | 0.00093 ns |
| timing_sense | 0 code |
| timing_type | 0 code |

Bounds (the gate registry, src/util/Gates.cc, `yaps gates`): an entry passes when |model - reference| <= max(limit x |reference|, floor); its error is |model - reference| / max(|reference|, floor / limit). Senses and levels bound |model - reference|.

- verify.timing (5%): issue 15: 5%, no floor: over the 2174 entries of reports/verify.md no timing entry is nearer zero than its difference allows (the reference's own noise: at most 0.2 ps on delays, 0.93 ps on ns-long transitions, against reltol 1e-7, trtol 0.1)
- verify.power (10% or 7e-05 pJ): issue 15: 10% with the reference's measured noise as floor: 0.070 fJ, its largest change at reltol 1e-7, trtol 0.1 over the entries below 0.7 fJ (reports/verify.md). It acts on near-zero energies (a KAPWR hidden entry of isobufsrckapwr_16 at -3.8 aJ): 114 entries pass through it, the largest difference 5.4 aJ
- verify.capacitance (10%): issue 15: 10%
- verify.leakage (15%): issue 15: 15%. The reference reads a 1 ms transient into the state (a different analysis from the characteriser's operating point); no floor
- verify.constraint (10% or 0.00183 ns): issue 15: 10% or the bisection resolution, the two searches' quanta: the characteriser halves 6 ns twelve times (1.465 ps), the reference 24 ns (its widest bracket, both slews 1.5 ns) sixteen times (0.366 ps). 3 entries pass through it, the largest difference 1.51 ps
- verify.min_pulse_width (10% or 0.00104 ns): 10% or the two searches' quanta: the characteriser halves a 4 ns flat top twelve times (0.977 ps), the reference 4 ns sixteen times (0.061 ps); no entry passes through it
- verify.max_capacitance (5%): the worst output transition at max_capacitance against the slew it is the limit for: the timing bound (5%), since the transition is what the limit is defined by
- verify.sense (within ±0.5 code): exact: the measured direction code (+1 positive_unate, -1 negative_unate, 0 non_unate; +1 rising_edge, -1 falling_edge, 0 combinational) must equal the written one
- verify.level (within ±0.1 VDD): the output within 10% of VDD of the level the function (or the latch) gives

![error against bound per entry kind](verify.png)
