# Yaps against the shipped sky130_fd_sc_hd__tt_025C_1v80 tables

Our ngspice characterisation at the nominal condition (tt, 25 C, 1.8 V, no threshold shift) of the kit's plain transistor netlists, compared entry by entry with the shipped tables. Error = |ours - shipped| / max(|shipped|, floor); the floor is 0 for timing and 2 fJ for energies, where near-zero entries (fall_power crossing zero with the load) would otherwise give meaningless ratios. Power kinds sum our per-supply groups, since the shipped file has one group per arc. Bounds: median timing <= 25%, median power <= 35% per cell.

| cell | timing median | power median | verdict |
|---|---|---|---|
| lpflow_inputiso0p_1 | 17.2% | 11.2% | pass |
| lpflow_inputiso1n_1 | 14.0% | 11.7% | pass |
| lpflow_isobufsrc_4 | 11.1% | 35.2% | FAIL |
| lpflow_isobufsrckapwr_16 | 30.2% | 8.2% | FAIL |
| lpflow_clkbufkapwr_2 | 11.3% | 15.9% | pass |
| lpflow_clkinvkapwr_8 | 17.1% | 4.4% | pass |
| lpflow_inputisolatch_1 | 15.6% | 10.4% | pass |

| cell | kind | entries | median | p90 | worst (where) |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | capacitance | 2 | 32.7% | 34.9% | 35.4% (A) |
| lpflow_inputiso0p_1 | cell_fall | 98 | 20.9% | 38.0% | 61.6% (X SLEEP cell_fall[6,0] ours 0.1051 ref 0.27335) |
| lpflow_inputiso0p_1 | cell_rise | 98 | 15.5% | 27.8% | 35.2% (X A cell_rise[6,0] ours 0.13762 ref 0.21233) |
| lpflow_inputiso0p_1 | fall_transition | 98 | 16.9% | 30.3% | 34.9% (X SLEEP fall_transition[1,0] ours 0.014924 ref 0.022922) |
| lpflow_inputiso0p_1 | hidden_power | 28 | 56.3% | 71.8% | 74.9% (SLEEP  rise_power[0,3] ours 0.00051666 ref 0.0020622) |
| lpflow_inputiso0p_1 | leakage | 4 | 68.2% | 567.6% | 754.8% (!SLEEP&A) |
| lpflow_inputiso0p_1 | output_power | 196 | 7.2% | 40.1% | 64.8% (X SLEEP fall_power[5,2] ours 0.0011564 ref 0.0032824) |
| lpflow_inputiso0p_1 | rise_transition | 98 | 17.5% | 24.6% | 29.3% (X SLEEP rise_transition[6,0] ours 0.019914 ref 0.028176) |
| lpflow_inputiso1n_1 | capacitance | 2 | 30.4% | 36.3% | 37.8% (A) |
| lpflow_inputiso1n_1 | cell_fall | 98 | 14.4% | 24.8% | 44.7% (X SLEEP_B cell_fall[6,0] ours 0.15198 ref 0.27492) |
| lpflow_inputiso1n_1 | cell_rise | 98 | 12.6% | 22.2% | 31.3% (X A cell_rise[6,0] ours 0.11861 ref 0.17265) |
| lpflow_inputiso1n_1 | fall_transition | 98 | 13.3% | 23.1% | 24.5% (X A fall_transition[3,0] ours 0.02476 ref 0.032779) |
| lpflow_inputiso1n_1 | hidden_power | 28 | 64.5% | 70.7% | 82.9% (SLEEP_B  rise_power[0,6] ours 0.000103 ref 0.0017612) |
| lpflow_inputiso1n_1 | leakage | 4 | 337.5% | 1030.3% | 1239.5% (A&!SLEEP_B) |
| lpflow_inputiso1n_1 | output_power | 196 | 8.5% | 47.5% | 71.7% (X SLEEP_B fall_power[5,2] ours 0.0011238 ref 0.0039743) |
| lpflow_inputiso1n_1 | rise_transition | 98 | 16.0% | 21.6% | 24.8% (X A rise_transition[2,0] ours 0.014233 ref 0.018915) |
| lpflow_isobufsrc_4 | capacitance | 2 | 10.0% | 12.7% | 13.4% (A) |
| lpflow_isobufsrc_4 | cell_fall | 98 | 5.7% | 20.0% | 183.7% (X SLEEP cell_fall[6,0] ours -0.0073272 ref 0.008757) |
| lpflow_isobufsrc_4 | cell_rise | 98 | 18.1% | 28.4% | 36.7% (X SLEEP cell_rise[0,0] ours 0.041938 ref 0.066219) |
| lpflow_isobufsrc_4 | fall_transition | 98 | 10.1% | 16.9% | 39.1% (X SLEEP fall_transition[0,0] ours 0.0075211 ref 0.012349) |
| lpflow_isobufsrc_4 | hidden_power | 28 | 38.9% | 123.9% | 128.4% (A  rise_power[0,4] ours -0.0020811 ref 0.0073282) |
| lpflow_isobufsrc_4 | leakage | 4 | 105.9% | 947.0% | 1292.8% (!A&SLEEP) |
| lpflow_isobufsrc_4 | output_power | 196 | 24.0% | 293.6% | 1203.1% (X SLEEP fall_power[5,3] ours -0.025986 ref -0.0019234) |
| lpflow_isobufsrc_4 | rise_transition | 98 | 13.5% | 31.1% | 35.2% (X SLEEP rise_transition[1,0] ours 0.025853 ref 0.03992) |
| lpflow_isobufsrckapwr_16 | capacitance | 2 | 10.2% | 12.7% | 13.3% (A) |
| lpflow_isobufsrckapwr_16 | cell_fall | 98 | 24.4% | 27.9% | 30.0% (X SLEEP cell_fall[6,0] ours 0.16789 ref 0.2398) |
| lpflow_isobufsrckapwr_16 | cell_rise | 98 | 28.3% | 33.9% | 36.8% (X SLEEP cell_rise[0,0] ours 0.15577 ref 0.24637) |
| lpflow_isobufsrckapwr_16 | fall_transition | 98 | 34.2% | 36.5% | 38.7% (X SLEEP fall_transition[0,0] ours 0.014563 ref 0.023767) |
| lpflow_isobufsrckapwr_16 | hidden_power | 28 | 39.0% | 125.0% | 129.6% (A  rise_power[0,4] ours -0.0020815 ref 0.0070216) |
| lpflow_isobufsrckapwr_16 | leakage | 4 | 60.6% | 172.4% | 210.5% (A&!SLEEP) |
| lpflow_isobufsrckapwr_16 | output_power | 196 | 7.9% | 45.8% | 84.8% (X SLEEP fall_power[6,4] ours -0.10988 ref -0.059458) |
| lpflow_isobufsrckapwr_16 | rise_transition | 98 | 36.5% | 41.9% | 42.7% (X A rise_transition[2,1] ours 0.016475 ref 0.02874) |
| lpflow_clkbufkapwr_2 | capacitance | 1 | 21.3% | 21.3% | 21.3% (A) |
| lpflow_clkbufkapwr_2 | cell_fall | 49 | 8.1% | 17.6% | 22.4% (X A cell_fall[0,0] ours 0.05557 ref 0.071601) |
| lpflow_clkbufkapwr_2 | cell_rise | 49 | 19.0% | 29.6% | 38.9% (X A cell_rise[6,0] ours 0.14692 ref 0.24062) |
| lpflow_clkbufkapwr_2 | fall_transition | 49 | 12.8% | 22.0% | 27.0% (X A fall_transition[1,0] ours 0.011337 ref 0.015539) |
| lpflow_clkbufkapwr_2 | leakage | 2 | 105.6% | 157.0% | 169.8% (A) |
| lpflow_clkbufkapwr_2 | output_power | 98 | 15.9% | 48.6% | 265.0% (X A fall_power[6,3] ours -0.0066233 ref -0.0013232) |
| lpflow_clkbufkapwr_2 | rise_transition | 49 | 7.7% | 22.4% | 27.7% (X A rise_transition[1,0] ours 0.01264 ref 0.017479) |
| lpflow_clkinvkapwr_8 | capacitance | 1 | 11.6% | 11.6% | 11.6% (A) |
| lpflow_clkinvkapwr_8 | cell_fall | 49 | 18.6% | 46.5% | 222.4% (Y A cell_fall[6,0] ours -0.023232 ref 0.018986) |
| lpflow_clkinvkapwr_8 | cell_rise | 49 | 14.3% | 27.6% | 37.2% (Y A cell_rise[0,0] ours 0.010794 ref 0.017197) |
| lpflow_clkinvkapwr_8 | fall_transition | 49 | 17.8% | 27.8% | 46.5% (Y A fall_transition[0,1] ours 0.0057808 ref 0.010798) |
| lpflow_clkinvkapwr_8 | leakage | 2 | 325.7% | 534.6% | 586.8% (!A) |
| lpflow_clkinvkapwr_8 | output_power | 98 | 4.4% | 21.7% | 27.1% (Y A rise_power[0,0] ours 0.046165 ref 0.063333) |
| lpflow_clkinvkapwr_8 | rise_transition | 49 | 14.2% | 22.6% | 40.5% (Y A rise_transition[0,1] ours 0.0064031 ref 0.010767) |
| lpflow_inputisolatch_1 | capacitance | 2 | 23.0% | 24.8% | 25.2% (SLEEP_B) |
| lpflow_inputisolatch_1 | cell_fall | 98 | 16.0% | 26.3% | 38.6% (Q SLEEP_B cell_fall[6,0] ours 0.28267 ref 0.46012) |
| lpflow_inputisolatch_1 | cell_rise | 98 | 20.0% | 37.4% | 49.5% (Q SLEEP_B cell_rise[6,0] ours 0.2011 ref 0.39848) |
| lpflow_inputisolatch_1 | fall_transition | 98 | 18.3% | 25.5% | 26.8% (Q D fall_transition[3,0] ours 0.035265 ref 0.048156) |
| lpflow_inputisolatch_1 | hidden_power | 14 | 43.8% | 45.5% | 49.2% (D  rise_power[0,0] ours -0.0014046 ref -0.0027652) |
| lpflow_inputisolatch_1 | leakage | 6 | 1614.9% | 3658.2% | 4092.3% (!D&!SLEEP_B&!Q) |
| lpflow_inputisolatch_1 | output_power | 196 | 9.5% | 39.0% | 72.4% (Q D fall_power[6,3] ours 0.0016519 ref 0.0059922) |
| lpflow_inputisolatch_1 | rise_transition | 98 | 13.8% | 32.4% | 33.5% (Q SLEEP_B rise_transition[4,0] ours 0.021459 ref 0.032279) |

28 decks, 677 table points.
