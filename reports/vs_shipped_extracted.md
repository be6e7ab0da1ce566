# Yaps against the shipped sky130_fd_sc_hd__tt_025C_1v80 tables

Our ngspice characterisation at the nominal condition (tt, 25 C, 1.8 V, no threshold shift) of the kit's plain transistor netlists, compared entry by entry with the shipped tables. Error = |ours - shipped| / max(|shipped|, floor); the floor is 0 for timing and 2 fJ for energies, where near-zero entries (fall_power crossing zero with the load) would otherwise give meaningless ratios. Power kinds sum our per-supply groups, since the shipped file has one group per arc. Bounds: median timing <= 25%, median power <= 35% per cell.

| cell | timing median | power median | verdict |
|---|---|---|---|
| lpflow_inputiso0p_1 | 5.5% | 2.8% | pass |
| lpflow_inputiso1n_1 | 12.2% | 2.3% | pass |
| lpflow_isobufsrc_4 | 6.9% | 4.5% | pass |
| lpflow_isobufsrckapwr_16 | 15.0% | 2.9% | pass |
| lpflow_clkbufkapwr_2 | 3.2% | 1.5% | pass |
| lpflow_clkinvkapwr_8 | 7.6% | 2.2% | pass |
| lpflow_inputisolatch_1 | 5.0% | 11.8% | pass |

| cell | kind | entries | median | p90 | worst (where) |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | capacitance | 2 | 13.7% | 15.4% | 15.8% (SLEEP) |
| lpflow_inputiso0p_1 | cell_fall | 98 | 2.2% | 8.5% | 19.0% (X SLEEP cell_fall[6,0] ours 0.22149 ref 0.27335) |
| lpflow_inputiso0p_1 | cell_rise | 98 | 11.1% | 17.5% | 19.1% (X A cell_rise[0,6] ours 1.3388 ref 1.1244) |
| lpflow_inputiso0p_1 | fall_transition | 98 | 3.5% | 5.5% | 7.1% (X A fall_transition[2,0] ours 0.025088 ref 0.023417) |
| lpflow_inputiso0p_1 | hidden_power | 28 | 3.7% | 7.6% | 8.2% (SLEEP  fall_power[0,5] ours 0.0059308 ref 0.0064572) |
| lpflow_inputiso0p_1 | leakage | 4 | 67.8% | 565.2% | 751.9% (!SLEEP&A) |
| lpflow_inputiso0p_1 | output_power | 196 | 2.0% | 16.2% | 33.6% (X SLEEP fall_power[4,2] ours 0.0036899 ref 0.0027625) |
| lpflow_inputiso0p_1 | rise_transition | 98 | 19.1% | 19.9% | 20.3% (X SLEEP rise_transition[5,4] ours 0.27179 ref 0.22595) |
| lpflow_inputiso1n_1 | capacitance | 2 | 10.3% | 11.2% | 11.5% (A) |
| lpflow_inputiso1n_1 | cell_fall | 98 | 6.6% | 12.3% | 14.9% (X SLEEP_B cell_fall[0,0] ours 0.21317 ref 0.18557) |
| lpflow_inputiso1n_1 | cell_rise | 98 | 16.3% | 19.5% | 23.7% (X SLEEP_B cell_rise[6,0] ours 0.56326 ref 0.45533) |
| lpflow_inputiso1n_1 | fall_transition | 98 | 5.4% | 16.5% | 18.5% (X SLEEP_B fall_transition[4,0] ours 0.038271 ref 0.032288) |
| lpflow_inputiso1n_1 | hidden_power | 28 | 3.3% | 9.7% | 26.9% (SLEEP_B  rise_power[0,6] ours 0.0012225 ref 0.0017612) |
| lpflow_inputiso1n_1 | leakage | 4 | 336.1% | 1026.5% | 1235.0% (A&!SLEEP_B) |
| lpflow_inputiso1n_1 | output_power | 196 | 2.2% | 34.3% | 71.1% (X SLEEP_B fall_power[4,2] ours 0.0049134 ref 0.0028711) |
| lpflow_inputiso1n_1 | rise_transition | 98 | 19.9% | 22.5% | 25.7% (X SLEEP_B rise_transition[0,0] ours 0.024019 ref 0.019102) |
| lpflow_isobufsrc_4 | capacitance | 2 | 6.5% | 7.3% | 7.5% (SLEEP) |
| lpflow_isobufsrc_4 | cell_fall | 98 | 10.1% | 20.7% | 181.5% (X SLEEP cell_fall[6,0] ours 0.024654 ref 0.008757) |
| lpflow_isobufsrc_4 | cell_rise | 98 | 7.4% | 11.5% | 13.6% (X A cell_rise[6,0] ours 0.26967 ref 0.3122) |
| lpflow_isobufsrc_4 | fall_transition | 98 | 6.0% | 18.5% | 24.5% (X A fall_transition[2,0] ours 0.027075 ref 0.02175) |
| lpflow_isobufsrc_4 | hidden_power | 28 | 11.3% | 45.6% | 51.5% (A  rise_power[0,2] ours 0.010408 ref 0.0068704) |
| lpflow_isobufsrc_4 | leakage | 4 | 105.4% | 944.2% | 1289.3% (!A&SLEEP) |
| lpflow_isobufsrc_4 | output_power | 196 | 3.8% | 28.5% | 150.6% (X A fall_power[4,2] ours 0.0032278 ref 0.0002152) |
| lpflow_isobufsrc_4 | rise_transition | 98 | 5.6% | 8.3% | 8.9% (X A rise_transition[1,6] ours 1.3592 ref 1.4915) |
| lpflow_isobufsrckapwr_16 | capacitance | 2 | 7.1% | 8.1% | 8.4% (SLEEP) |
| lpflow_isobufsrckapwr_16 | cell_fall | 98 | 8.3% | 19.0% | 24.2% (X SLEEP cell_fall[1,6] ours 0.71469 ref 0.94313) |
| lpflow_isobufsrckapwr_16 | cell_rise | 98 | 14.2% | 19.7% | 21.4% (X SLEEP cell_rise[0,6] ours 1.0129 ref 1.2885) |
| lpflow_isobufsrckapwr_16 | fall_transition | 98 | 17.0% | 33.0% | 33.2% (X SLEEP fall_transition[1,6] ours 0.73862 ref 1.1056) |
| lpflow_isobufsrckapwr_16 | hidden_power | 28 | 11.4% | 57.4% | 64.1% (A  rise_power[0,2] ours 0.010786 ref 0.0065748) |
| lpflow_isobufsrckapwr_16 | leakage | 4 | 59.9% | 171.0% | 209.0% (A&!SLEEP) |
| lpflow_isobufsrckapwr_16 | output_power | 196 | 2.5% | 9.9% | 13.6% (X A fall_power[5,3] ours 0.065461 ref 0.057632) |
| lpflow_isobufsrckapwr_16 | rise_transition | 98 | 22.5% | 24.4% | 24.7% (X A rise_transition[5,4] ours 0.09148 ref 0.12143) |
| lpflow_clkbufkapwr_2 | capacitance | 1 | 7.1% | 7.1% | 7.1% (A) |
| lpflow_clkbufkapwr_2 | cell_fall | 49 | 4.8% | 10.0% | 14.8% (X A cell_fall[6,0] ours 0.45895 ref 0.39977) |
| lpflow_clkbufkapwr_2 | cell_rise | 49 | 3.1% | 6.7% | 12.1% (X A cell_rise[6,0] ours 0.21156 ref 0.24062) |
| lpflow_clkbufkapwr_2 | fall_transition | 49 | 4.7% | 7.3% | 11.7% (X A fall_transition[2,0] ours 0.01731 ref 0.015495) |
| lpflow_clkbufkapwr_2 | leakage | 2 | 104.9% | 156.1% | 168.9% (A) |
| lpflow_clkbufkapwr_2 | output_power | 98 | 1.5% | 6.7% | 27.5% (X A fall_power[0,3] ours -0.0013608 ref -0.0019105) |
| lpflow_clkbufkapwr_2 | rise_transition | 49 | 0.8% | 4.0% | 7.6% (X A rise_transition[2,0] ours 0.018832 ref 0.017499) |
| lpflow_clkinvkapwr_8 | capacitance | 1 | 8.6% | 8.6% | 8.6% (A) |
| lpflow_clkinvkapwr_8 | cell_fall | 49 | 9.5% | 13.9% | 15.4% (Y A cell_fall[0,2] ours 0.021526 ref 0.025449) |
| lpflow_clkinvkapwr_8 | cell_rise | 49 | 6.6% | 10.3% | 13.7% (Y A cell_rise[0,1] ours 0.015916 ref 0.018451) |
| lpflow_clkinvkapwr_8 | fall_transition | 49 | 7.6% | 16.9% | 17.1% (Y A fall_transition[4,6] ours 1.2127 ref 1.4633) |
| lpflow_clkinvkapwr_8 | leakage | 2 | 324.1% | 531.7% | 583.5% (!A) |
| lpflow_clkinvkapwr_8 | output_power | 98 | 2.2% | 12.4% | 18.1% (Y A fall_power[2,0] ours -0.02216 ref -0.02706) |
| lpflow_clkinvkapwr_8 | rise_transition | 49 | 5.9% | 11.9% | 12.3% (Y A rise_transition[0,6] ours 1.2539 ref 1.4299) |
| lpflow_inputisolatch_1 | capacitance | 2 | 9.7% | 13.9% | 15.0% (SLEEP_B) |
| lpflow_inputisolatch_1 | cell_fall | 98 | 2.9% | 6.3% | 10.3% (Q D cell_fall[6,0] ours 0.69805 ref 0.6331) |
| lpflow_inputisolatch_1 | cell_rise | 98 | 4.2% | 10.6% | 12.3% (Q D cell_rise[1,6] ours 1.3333 ref 1.1878) |
| lpflow_inputisolatch_1 | fall_constraint | 18 | 24.1% | 66.7% | 930.6% (D SLEEP_B fall_constraint (hold_falling)[2,0] ours 0.09668 ref -0.011639) |
| lpflow_inputisolatch_1 | fall_transition | 98 | 5.5% | 8.1% | 9.4% (Q SLEEP_B fall_transition (rising_edge)[3,0] ours 0.051978 ref 0.047513) |
| lpflow_inputisolatch_1 | hidden_power | 14 | 14.1% | 21.2% | 25.4% (D  rise_power[0,6] ours -0.0022346 ref -0.0029935) |
| lpflow_inputisolatch_1 | leakage | 6 | 3491.8% | 5309.5% | 6544.1% (!D&!SLEEP_B&!Q) |
| lpflow_inputisolatch_1 | output_power | 196 | 11.8% | 90.9% | 454.2% (Q SLEEP_B fall_power[4,3] ours 0.013107 ref 0.0023649) |
| lpflow_inputisolatch_1 | rise_constraint | 18 | 41.5% | 266.4% | 2919.5% (D SLEEP_B rise_constraint (setup_falling)[0,0] ours -0.021973 ref 0.0007793) |
| lpflow_inputisolatch_1 | rise_transition | 98 | 10.5% | 14.5% | 14.9% (Q SLEEP_B rise_transition (rising_edge)[6,6] ours 1.7158 ref 1.4937) |

## Per arc table

| cell | table | median | worst (entry) |
|---|---|---|---|
| lpflow_inputiso0p_1 | A  rise_power | 3.3% | 3.7% [0,1] ours -0.0026224 reference -0.0027227 |
| lpflow_inputiso0p_1 | A  fall_power | 3.7% | 4.4% [0,1] ours 0.0026079 reference 0.0027277 |
| lpflow_inputiso0p_1 | SLEEP  rise_power | 4.8% | 7.8% [0,4] ours 0.001966 reference 0.0021334 |
| lpflow_inputiso0p_1 | SLEEP  fall_power | 6.0% | 8.2% [0,5] ours 0.0059308 reference 0.0064572 |
| lpflow_inputiso0p_1 | X A cell_fall | 1.2% | 3.2% [0,0] ours 0.12377 reference 0.11999 |
| lpflow_inputiso0p_1 | X A cell_rise | 6.3% | 19.1% [0,6] ours 1.3388 reference 1.1244 |
| lpflow_inputiso0p_1 | X A fall_transition | 3.7% | 7.1% [2,0] ours 0.025088 reference 0.023417 |
| lpflow_inputiso0p_1 | X A rise_transition | 18.9% | 20.1% [6,6] ours 1.794 reference 1.4932 |
| lpflow_inputiso0p_1 | X SLEEP cell_fall | 3.2% | 19.0% [6,0] ours 0.22149 reference 0.27335 |
| lpflow_inputiso0p_1 | X SLEEP cell_rise | 12.4% | 19.0% [0,6] ours 1.418 reference 1.1914 |
| lpflow_inputiso0p_1 | X SLEEP fall_transition | 3.3% | 6.0% [1,6] ours 0.72528 reference 0.77181 |
| lpflow_inputiso0p_1 | X SLEEP rise_transition | 19.2% | 20.3% [5,4] ours 0.27179 reference 0.22595 |
| lpflow_inputiso0p_1 | X A rise_power | 1.4% | 2.4% [6,0] ours 0.011047 reference 0.011315 |
| lpflow_inputiso0p_1 | X A fall_power | 7.7% | 28.6% [5,2] ours 0.0039235 reference 0.0030516 |
| lpflow_inputiso0p_1 | X SLEEP rise_power | 4.5% | 10.2% [4,0] ours 0.011363 reference 0.010315 |
| lpflow_inputiso0p_1 | X SLEEP fall_power | 1.6% | 33.6% [4,2] ours 0.0036899 reference 0.0027625 |
| lpflow_inputiso1n_1 | A  rise_power | 2.6% | 3.0% [0,6] ours -0.0029181 reference -0.0030087 |
| lpflow_inputiso1n_1 | A  fall_power | 4.3% | 7.6% [0,0] ours 0.0028644 reference 0.0030986 |
| lpflow_inputiso1n_1 | SLEEP_B  rise_power | 9.5% | 26.9% [0,6] ours 0.0012225 reference 0.0017612 |
| lpflow_inputiso1n_1 | SLEEP_B  fall_power | 1.6% | 8.0% [0,6] ours 0.0078 reference 0.0084791 |
| lpflow_inputiso1n_1 | X A cell_fall | 6.0% | 12.3% [0,0] ours 0.20524 reference 0.18272 |
| lpflow_inputiso1n_1 | X A cell_rise | 9.0% | 19.3% [0,6] ours 1.3077 reference 1.0957 |
| lpflow_inputiso1n_1 | X A fall_transition | 5.4% | 18.0% [2,0] ours 0.038136 reference 0.032319 |
| lpflow_inputiso1n_1 | X A rise_transition | 19.7% | 22.5% [0,0] ours 0.02323 reference 0.018957 |
| lpflow_inputiso1n_1 | X SLEEP_B cell_fall | 7.6% | 14.9% [0,0] ours 0.21317 reference 0.18557 |
| lpflow_inputiso1n_1 | X SLEEP_B cell_rise | 18.1% | 23.7% [6,0] ours 0.56326 reference 0.45533 |
| lpflow_inputiso1n_1 | X SLEEP_B fall_transition | 5.5% | 18.5% [4,0] ours 0.038271 reference 0.032288 |
| lpflow_inputiso1n_1 | X SLEEP_B rise_transition | 20.3% | 25.7% [0,0] ours 0.024019 reference 0.019102 |
| lpflow_inputiso1n_1 | X A rise_power | 2.0% | 3.5% [6,0] ours 0.0099263 reference 0.01029 |
| lpflow_inputiso1n_1 | X A fall_power | 11.6% | 65.1% [5,2] ours 0.0047399 reference 0.0028717 |
| lpflow_inputiso1n_1 | X SLEEP_B rise_power | 1.4% | 4.8% [5,0] ours 0.0091097 reference 0.0086897 |
| lpflow_inputiso1n_1 | X SLEEP_B fall_power | 10.0% | 71.1% [4,2] ours 0.0049134 reference 0.0028711 |
| lpflow_isobufsrc_4 | A  rise_power | 45.3% | 51.5% [0,2] ours 0.010408 reference 0.0068704 |
| lpflow_isobufsrc_4 | A  fall_power | 0.9% | 10.2% [0,6] ours 0.022433 reference 0.024992 |
| lpflow_isobufsrc_4 | SLEEP  rise_power | 9.1% | 10.1% [0,6] ours -0.014243 reference -0.015845 |
| lpflow_isobufsrc_4 | SLEEP  fall_power | 13.7% | 16.9% [0,0] ours 0.013582 reference 0.016341 |
| lpflow_isobufsrc_4 | X A cell_fall | 15.8% | 26.5% [6,0] ours 0.59686 reference 0.47166 |
| lpflow_isobufsrc_4 | X A cell_rise | 7.2% | 13.6% [6,0] ours 0.26967 reference 0.3122 |
| lpflow_isobufsrc_4 | X A fall_transition | 7.9% | 24.5% [2,0] ours 0.027075 reference 0.02175 |
| lpflow_isobufsrc_4 | X A rise_transition | 6.3% | 8.9% [1,6] ours 1.3592 reference 1.4915 |
| lpflow_isobufsrc_4 | X SLEEP cell_fall | 4.2% | 181.5% [6,0] ours 0.024654 reference 0.008757 |
| lpflow_isobufsrc_4 | X SLEEP cell_rise | 8.0% | 13.3% [0,0] ours 0.057425 reference 0.066219 |
| lpflow_isobufsrc_4 | X SLEEP fall_transition | 4.6% | 9.3% [0,0] ours 0.011198 reference 0.012349 |
| lpflow_isobufsrc_4 | X SLEEP rise_transition | 5.2% | 8.8% [3,6] ours 1.3592 reference 1.4906 |
| lpflow_isobufsrc_4 | X A rise_power | 6.7% | 13.0% [1,0] ours 0.018962 reference 0.021799 |
| lpflow_isobufsrc_4 | X A fall_power | 14.3% | 150.6% [4,2] ours 0.0032278 reference 0.0002152 |
| lpflow_isobufsrc_4 | X SLEEP rise_power | 3.5% | 9.8% [6,0] ours 0.027244 reference 0.024821 |
| lpflow_isobufsrc_4 | X SLEEP fall_power | 2.3% | 55.3% [6,3] ours 0.0014142 reference 0.0031652 |
| lpflow_isobufsrckapwr_16 | A  rise_power | 57.4% | 64.1% [0,2] ours 0.010786 reference 0.0065748 |
| lpflow_isobufsrckapwr_16 | A  fall_power | 0.9% | 10.1% [0,6] ours 0.02243 reference 0.024957 |
| lpflow_isobufsrckapwr_16 | SLEEP  rise_power | 8.7% | 9.9% [0,6] ours -0.014278 reference -0.015849 |
| lpflow_isobufsrckapwr_16 | SLEEP  fall_power | 14.0% | 16.9% [0,0] ours 0.013673 reference 0.016454 |
| lpflow_isobufsrckapwr_16 | X A cell_fall | 6.4% | 19.1% [0,6] ours 0.82739 reference 1.0226 |
| lpflow_isobufsrckapwr_16 | X A cell_rise | 13.3% | 20.5% [1,6] ours 1.0473 reference 1.3177 |
| lpflow_isobufsrckapwr_16 | X A fall_transition | 16.8% | 33.1% [2,6] ours 0.73861 reference 1.1044 |
| lpflow_isobufsrckapwr_16 | X A rise_transition | 22.5% | 24.7% [5,4] ours 0.09148 reference 0.12143 |
| lpflow_isobufsrckapwr_16 | X SLEEP cell_fall | 9.5% | 24.2% [1,6] ours 0.71469 reference 0.94313 |
| lpflow_isobufsrckapwr_16 | X SLEEP cell_rise | 15.7% | 21.4% [0,6] ours 1.0129 reference 1.2885 |
| lpflow_isobufsrckapwr_16 | X SLEEP fall_transition | 17.6% | 33.2% [1,6] ours 0.73862 reference 1.1056 |
| lpflow_isobufsrckapwr_16 | X SLEEP rise_transition | 22.4% | 24.6% [2,4] ours 0.091486 reference 0.12138 |
| lpflow_isobufsrckapwr_16 | X A rise_power | 0.6% | 2.5% [6,1] ours 0.1265 reference 0.1297 |
| lpflow_isobufsrckapwr_16 | X A fall_power | 8.6% | 13.6% [5,3] ours 0.065461 reference 0.057632 |
| lpflow_isobufsrckapwr_16 | X SLEEP rise_power | 2.7% | 4.2% [5,0] ours 0.12961 reference 0.1244 |
| lpflow_isobufsrckapwr_16 | X SLEEP fall_power | 7.9% | 13.5% [1,3] ours 0.073288 reference 0.064594 |
| lpflow_clkbufkapwr_2 | X A cell_fall | 4.8% | 14.8% [6,0] ours 0.45895 reference 0.39977 |
| lpflow_clkbufkapwr_2 | X A cell_rise | 3.1% | 12.1% [6,0] ours 0.21156 reference 0.24062 |
| lpflow_clkbufkapwr_2 | X A fall_transition | 4.7% | 11.7% [2,0] ours 0.01731 reference 0.015495 |
| lpflow_clkbufkapwr_2 | X A rise_transition | 0.8% | 7.6% [2,0] ours 0.018832 reference 0.017499 |
| lpflow_clkbufkapwr_2 | X A rise_power | 1.3% | 6.3% [6,0] ours 0.011403 reference 0.012164 |
| lpflow_clkbufkapwr_2 | X A fall_power | 3.4% | 27.5% [0,3] ours -0.0013608 reference -0.0019105 |
| lpflow_clkinvkapwr_8 | Y A cell_fall | 9.5% | 15.4% [0,2] ours 0.021526 reference 0.025449 |
| lpflow_clkinvkapwr_8 | Y A cell_rise | 6.6% | 13.7% [0,1] ours 0.015916 reference 0.018451 |
| lpflow_clkinvkapwr_8 | Y A fall_transition | 7.6% | 17.1% [4,6] ours 1.2127 reference 1.4633 |
| lpflow_clkinvkapwr_8 | Y A rise_transition | 5.9% | 12.3% [0,6] ours 1.2539 reference 1.4299 |
| lpflow_clkinvkapwr_8 | Y A rise_power | 1.5% | 4.8% [0,1] ours 0.063048 reference 0.066209 |
| lpflow_clkinvkapwr_8 | Y A fall_power | 6.2% | 18.1% [2,0] ours -0.02216 reference -0.02706 |
| lpflow_inputisolatch_1 | D SLEEP_B fall_constraint (setup_falling) | 29.2% | 81.6% [2,0] ours 0.027832 reference 0.15114 |
| lpflow_inputisolatch_1 | D SLEEP_B rise_constraint (setup_falling) | 40.9% | 2919.5% [0,0] ours -0.021973 reference 0.0007793 |
| lpflow_inputisolatch_1 | D SLEEP_B fall_constraint (hold_falling) | 19.2% | 930.6% [2,0] ours 0.09668 reference -0.011639 |
| lpflow_inputisolatch_1 | D SLEEP_B rise_constraint (hold_falling) | 42.0% | 410.7% [1,2] ours 0.074707 reference -0.024042 |
| lpflow_inputisolatch_1 | D  rise_power | 19.8% | 25.4% [0,6] ours -0.0022346 reference -0.0029935 |
| lpflow_inputisolatch_1 | D  fall_power | 7.6% | 8.8% [0,6] ours 0.0027257 reference 0.0029898 |
| lpflow_inputisolatch_1 | Q D cell_fall | 5.6% | 10.3% [6,0] ours 0.69805 reference 0.6331 |
| lpflow_inputisolatch_1 | Q D cell_rise | 3.2% | 12.3% [1,6] ours 1.3333 reference 1.1878 |
| lpflow_inputisolatch_1 | Q D fall_transition | 5.0% | 8.7% [4,0] ours 0.05199 reference 0.047815 |
| lpflow_inputisolatch_1 | Q D rise_transition | 10.5% | 14.7% [6,6] ours 1.7164 reference 1.4963 |
| lpflow_inputisolatch_1 | Q SLEEP_B cell_fall (rising_edge) | 1.9% | 5.7% [6,0] ours 0.43369 reference 0.46012 |
| lpflow_inputisolatch_1 | Q SLEEP_B cell_rise (rising_edge) | 4.4% | 12.2% [1,6] ours 1.4453 reference 1.2876 |
| lpflow_inputisolatch_1 | Q SLEEP_B fall_transition (rising_edge) | 5.6% | 9.4% [3,0] ours 0.051978 reference 0.047513 |
| lpflow_inputisolatch_1 | Q SLEEP_B rise_transition (rising_edge) | 10.5% | 14.9% [6,6] ours 1.7158 reference 1.4937 |
| lpflow_inputisolatch_1 | Q SLEEP_B rise_power | 28.0% | 50.5% [4,0] ours 0.029508 reference 0.019603 |
| lpflow_inputisolatch_1 | Q SLEEP_B fall_power | 87.5% | 454.2% [4,3] ours 0.013107 reference 0.0023649 |
| lpflow_inputisolatch_1 | Q D rise_power | 0.8% | 5.9% [6,0] ours 0.020595 reference 0.021883 |
| lpflow_inputisolatch_1 | Q D fall_power | 6.0% | 31.3% [4,3] ours 0.0052978 reference 0.0040353 |

36 decks, 713 table points.
