# Yaps against the shipped sky130_fd_sc_hd__tt_025C_1v80 tables

Our ngspice characterisation at the nominal condition (tt, 25 C, 1.8 V, no threshold shift) of the kit's plain transistor netlists, compared entry by entry with the shipped tables. Error = |ours - shipped| / max(|shipped|, floor); the floor is 0 for timing and 2 fJ for energies, where near-zero entries (fall_power crossing zero with the load) would otherwise give meaningless ratios. Power kinds sum our per-supply groups, since the shipped file has one group per arc. Bounds: median timing <= 25%, median power <= 35% per cell.

| cell | timing median | power median | verdict |
|---|---|---|---|
| lpflow_inputiso0p_1 | 5.5% | 17.8% | pass |
| lpflow_inputiso1n_1 | 12.2% | 18.5% | pass |
| lpflow_isobufsrc_4 | 6.9% | 38.4% | FAIL |
| lpflow_isobufsrckapwr_16 | 15.0% | 17.5% | pass |
| lpflow_clkbufkapwr_2 | 3.2% | 1.4% | pass |
| lpflow_clkinvkapwr_8 | 7.6% | 1.3% | pass |
| lpflow_inputisolatch_1 | 5.0% | 17.2% | pass |

| cell | kind | entries | median | p90 | worst (where) |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | capacitance | 2 | 13.7% | 15.4% | 15.8% (SLEEP) |
| lpflow_inputiso0p_1 | cell_fall | 98 | 2.2% | 8.5% | 19.0% (X SLEEP cell_fall[6,0] ours 0.22149 ref 0.27335) |
| lpflow_inputiso0p_1 | cell_rise | 98 | 11.1% | 17.5% | 19.1% (X A cell_rise[0,6] ours 1.3388 ref 1.1244) |
| lpflow_inputiso0p_1 | fall_transition | 98 | 3.5% | 5.5% | 7.1% (X A fall_transition[2,0] ours 0.025088 ref 0.023417) |
| lpflow_inputiso0p_1 | hidden_power | 28 | 24.2% | 30.5% | 40.5% (SLEEP  rise_power[0,4] ours 0.0012702 ref 0.0021334) |
| lpflow_inputiso0p_1 | leakage | 4 | 67.8% | 565.2% | 751.9% (!SLEEP&A) |
| lpflow_inputiso0p_1 | output_power | 196 | 16.6% | 63.5% | 97.4% (X A fall_power[5,2] ours 0.0060246 ref 0.0030516) |
| lpflow_inputiso0p_1 | rise_transition | 98 | 19.1% | 19.9% | 20.3% (X SLEEP rise_transition[5,4] ours 0.27179 ref 0.22595) |
| lpflow_inputiso1n_1 | capacitance | 2 | 10.3% | 11.2% | 11.5% (A) |
| lpflow_inputiso1n_1 | cell_fall | 98 | 6.6% | 12.3% | 14.9% (X SLEEP_B cell_fall[0,0] ours 0.21317 ref 0.18557) |
| lpflow_inputiso1n_1 | cell_rise | 98 | 16.3% | 19.5% | 23.7% (X SLEEP_B cell_rise[6,0] ours 0.56326 ref 0.45533) |
| lpflow_inputiso1n_1 | fall_transition | 98 | 5.4% | 16.5% | 18.5% (X SLEEP_B fall_transition[4,0] ours 0.038271 ref 0.032288) |
| lpflow_inputiso1n_1 | hidden_power | 28 | 32.6% | 72.8% | 98.5% (SLEEP_B  rise_power[0,6] ours -0.00020879 ref 0.0017612) |
| lpflow_inputiso1n_1 | leakage | 4 | 336.1% | 1026.5% | 1235.0% (A&!SLEEP_B) |
| lpflow_inputiso1n_1 | output_power | 196 | 17.2% | 77.8% | 161.6% (X A fall_power[5,2] ours 0.0075124 ref 0.0028717) |
| lpflow_inputiso1n_1 | rise_transition | 98 | 19.9% | 22.5% | 25.7% (X SLEEP_B rise_transition[0,0] ours 0.024019 ref 0.019102) |
| lpflow_isobufsrc_4 | capacitance | 2 | 6.5% | 7.3% | 7.5% (SLEEP) |
| lpflow_isobufsrc_4 | cell_fall | 98 | 10.1% | 20.7% | 181.5% (X SLEEP cell_fall[6,0] ours 0.024654 ref 0.008757) |
| lpflow_isobufsrc_4 | cell_rise | 98 | 7.4% | 11.5% | 13.6% (X A cell_rise[6,0] ours 0.26967 ref 0.3122) |
| lpflow_isobufsrc_4 | fall_transition | 98 | 6.0% | 18.5% | 24.5% (X A fall_transition[2,0] ours 0.027075 ref 0.02175) |
| lpflow_isobufsrc_4 | hidden_power | 28 | 36.8% | 105.2% | 109.6% (A  rise_power[0,4] ours -0.00070476 ref 0.0073282) |
| lpflow_isobufsrc_4 | leakage | 4 | 105.4% | 944.2% | 1289.3% (!A&SLEEP) |
| lpflow_isobufsrc_4 | output_power | 196 | 46.9% | 434.1% | 1184.0% (X SLEEP fall_power[5,3] ours -0.025604 ref -0.0019234) |
| lpflow_isobufsrc_4 | rise_transition | 98 | 5.6% | 8.3% | 8.9% (X A rise_transition[1,6] ours 1.3592 ref 1.4915) |
| lpflow_isobufsrckapwr_16 | capacitance | 2 | 7.1% | 8.1% | 8.4% (SLEEP) |
| lpflow_isobufsrckapwr_16 | cell_fall | 98 | 8.3% | 19.0% | 24.2% (X SLEEP cell_fall[1,6] ours 0.71469 ref 0.94313) |
| lpflow_isobufsrckapwr_16 | cell_rise | 98 | 14.2% | 19.7% | 21.4% (X SLEEP cell_rise[0,6] ours 1.0129 ref 1.2885) |
| lpflow_isobufsrckapwr_16 | fall_transition | 98 | 17.0% | 33.0% | 33.2% (X SLEEP fall_transition[1,6] ours 0.73862 ref 1.1056) |
| lpflow_isobufsrckapwr_16 | hidden_power | 28 | 36.5% | 99.6% | 104.4% (A  rise_power[0,4] ours -0.00030986 ref 0.0070216) |
| lpflow_isobufsrckapwr_16 | leakage | 4 | 59.9% | 171.0% | 209.0% (A&!SLEEP) |
| lpflow_isobufsrckapwr_16 | output_power | 196 | 13.4% | 31.4% | 43.5% (X A fall_power[5,3] ours 0.082704 ref 0.057632) |
| lpflow_isobufsrckapwr_16 | rise_transition | 98 | 22.5% | 24.4% | 24.7% (X A rise_transition[5,4] ours 0.09148 ref 0.12143) |
| lpflow_clkbufkapwr_2 | capacitance | 1 | 7.1% | 7.1% | 7.1% (A) |
| lpflow_clkbufkapwr_2 | cell_fall | 49 | 4.8% | 10.0% | 14.8% (X A cell_fall[6,0] ours 0.45895 ref 0.39977) |
| lpflow_clkbufkapwr_2 | cell_rise | 49 | 3.1% | 6.7% | 12.1% (X A cell_rise[6,0] ours 0.21156 ref 0.24062) |
| lpflow_clkbufkapwr_2 | fall_transition | 49 | 4.7% | 7.3% | 11.7% (X A fall_transition[2,0] ours 0.01731 ref 0.015495) |
| lpflow_clkbufkapwr_2 | leakage | 2 | 104.9% | 156.1% | 168.9% (A) |
| lpflow_clkbufkapwr_2 | output_power | 98 | 1.4% | 8.8% | 38.8% (X A fall_power[0,3] ours -0.0011342 ref -0.0019105) |
| lpflow_clkbufkapwr_2 | rise_transition | 49 | 0.8% | 4.0% | 7.6% (X A rise_transition[2,0] ours 0.018832 ref 0.017499) |
| lpflow_clkinvkapwr_8 | capacitance | 1 | 8.6% | 8.6% | 8.6% (A) |
| lpflow_clkinvkapwr_8 | cell_fall | 49 | 9.5% | 13.9% | 15.4% (Y A cell_fall[0,2] ours 0.021526 ref 0.025449) |
| lpflow_clkinvkapwr_8 | cell_rise | 49 | 6.6% | 10.3% | 13.7% (Y A cell_rise[0,1] ours 0.015916 ref 0.018451) |
| lpflow_clkinvkapwr_8 | fall_transition | 49 | 7.6% | 16.9% | 17.1% (Y A fall_transition[4,6] ours 1.2127 ref 1.4633) |
| lpflow_clkinvkapwr_8 | leakage | 2 | 324.1% | 531.7% | 583.5% (!A) |
| lpflow_clkinvkapwr_8 | output_power | 98 | 1.3% | 5.1% | 57.5% (Y A fall_power[6,0] ours -0.0076806 ref -0.0048772) |
| lpflow_clkinvkapwr_8 | rise_transition | 49 | 5.9% | 11.9% | 12.3% (Y A rise_transition[0,6] ours 1.2539 ref 1.4299) |
| lpflow_inputisolatch_1 | capacitance | 2 | 9.7% | 13.9% | 15.0% (SLEEP_B) |
| lpflow_inputisolatch_1 | cell_fall | 98 | 2.9% | 6.3% | 10.3% (Q D cell_fall[6,0] ours 0.69805 ref 0.6331) |
| lpflow_inputisolatch_1 | cell_rise | 98 | 4.2% | 10.6% | 12.3% (Q D cell_rise[1,6] ours 1.3333 ref 1.1878) |
| lpflow_inputisolatch_1 | fall_transition | 98 | 5.5% | 8.1% | 9.4% (Q SLEEP_B fall_transition[3,0] ours 0.051978 ref 0.047513) |
| lpflow_inputisolatch_1 | hidden_power | 14 | 30.1% | 38.0% | 39.9% (D  fall_power[0,0] ours 0.0017111 ref 0.0028493) |
| lpflow_inputisolatch_1 | leakage | 6 | 3491.8% | 5309.5% | 6544.1% (!D&!SLEEP_B&!Q) |
| lpflow_inputisolatch_1 | output_power | 196 | 11.1% | 85.9% | 424.7% (Q SLEEP_B fall_power[4,3] ours 0.01241 ref 0.0023649) |
| lpflow_inputisolatch_1 | rise_transition | 98 | 10.5% | 14.5% | 14.9% (Q SLEEP_B rise_transition[6,6] ours 1.7158 ref 1.4937) |

28 decks, 677 table points.
