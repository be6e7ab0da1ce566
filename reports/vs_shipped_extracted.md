# Yaps against the shipped sky130_fd_sc_hd__tt_025C_1v80 tables

Our ngspice characterisation at the nominal condition (tt, 25 C, 1.8 V, no threshold shift) of the kit's transistor netlists extracted from its layout (Magic), compared entry by entry with the shipped tables. Error = |ours - shipped| / max(|shipped|, floor); the floor is 0 for timing and 0.494 fJ for energies, our measured integration noise (the largest energy difference between default and tightened transient controls, `yaps validate --noise-study`, docs/sensitivity.md), where near-zero entries (fall_power crossing zero with the load) would otherwise give meaningless ratios. Power kinds sum our per-supply groups, since the shipped file has one group per arc. Hidden power: the kit's input-pin groups carry no `when`; ours has one per held state and one for the states in which the pin switches the output (the energy our output arcs are net of, the mean of the held states), and the kit's is compared with that complement group (with the mean of the held states where a pin never switches the output). Bounds (the gate registry, `yaps gates`): median timing <= 10% (extracted.timing_median), median power <= 35% (shipped.power_median) per cell. Leakage is each `when` state's DC operating point, every supply's current counted (the nwell's booked to the supply that biases it), gmin 1e-18 (docs/leakage.md); its median per cell has no bound yet, and where it is above 35% it stands in UNMET.md. Constraints (setup, hold, min_pulse_width) are kinds of their own, outside the timing median.

| cell | timing median | power median | verdict | leakage median |
|---|---|---|---|---|
| lpflow_inputiso0p_1 | 5.4% | 2.9% | pass | 29.2% |
| lpflow_inputiso1n_1 | 12.4% | 2.3% | FAIL | 114.6% |
| lpflow_isobufsrc_4 | 6.9% | 4.5% | pass | 120.5% |
| lpflow_isobufsrckapwr_16 | 16.4% | 2.9% | FAIL | 193.2% |
| lpflow_clkbufkapwr_2 | 2.8% | 1.5% | pass | 20.3% |
| lpflow_clkinvkapwr_8 | 7.8% | 1.9% | pass | 166.7% |
| lpflow_inputisolatch_1 | 4.9% | 1.5% | pass | 49.3% |

| cell | kind | entries | median | p90 | worst (where) |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | capacitance | 2 | 13.7% | 15.4% | 15.9% (SLEEP) |
| lpflow_inputiso0p_1 | cell_fall | 98 | 2.3% | 8.5% | 19.0% (X SLEEP cell_fall[6,0] ours 0.22145 ref 0.27335) |
| lpflow_inputiso0p_1 | cell_rise | 98 | 11.2% | 17.6% | 19.1% (X A cell_rise[0,6] ours 1.3395 ref 1.1244) |
| lpflow_inputiso0p_1 | fall_transition | 98 | 3.1% | 5.3% | 6.0% (X SLEEP fall_transition[1,6] ours 0.72527 ref 0.77181) |
| lpflow_inputiso0p_1 | hidden_power | 28 | 3.9% | 7.6% | 8.2% (SLEEP  fall_power[0,5] ours 0.0059308 ref 0.0064572) |
| lpflow_inputiso0p_1 | leakage | 4 | 29.2% | 446.3% | 613.4% (!SLEEP&A) |
| lpflow_inputiso0p_1 | output_power | 196 | 2.0% | 16.0% | 33.8% (X SLEEP fall_power[4,2] ours 0.0036952 ref 0.0027625) |
| lpflow_inputiso0p_1 | rise_transition | 98 | 19.1% | 19.9% | 20.3% (X SLEEP rise_transition[5,4] ours 0.27179 ref 0.22595) |
| lpflow_inputiso1n_1 | capacitance | 2 | 10.3% | 11.2% | 11.4% (A) |
| lpflow_inputiso1n_1 | cell_fall | 98 | 6.6% | 12.4% | 15.2% (X SLEEP_B cell_fall[0,0] ours 0.21373 ref 0.18557) |
| lpflow_inputiso1n_1 | cell_rise | 98 | 16.4% | 19.5% | 23.7% (X SLEEP_B cell_rise[6,0] ours 0.56318 ref 0.45533) |
| lpflow_inputiso1n_1 | fall_transition | 98 | 5.4% | 15.8% | 17.8% (X SLEEP_B fall_transition[4,0] ours 0.03804 ref 0.032288) |
| lpflow_inputiso1n_1 | hidden_power | 28 | 3.7% | 32.2% | 43.5% (SLEEP_B  rise_power[0,2] ours 0.00054958 ref 0.0003346) |
| lpflow_inputiso1n_1 | leakage | 4 | 114.6% | 386.4% | 476.4% (A&!SLEEP_B) |
| lpflow_inputiso1n_1 | output_power | 196 | 2.2% | 34.3% | 71.1% (X SLEEP_B fall_power[4,2] ours 0.0049138 ref 0.0028711) |
| lpflow_inputiso1n_1 | rise_transition | 98 | 19.8% | 21.1% | 21.7% (X SLEEP_B rise_transition[3,1] ours 0.031364 ref 0.025763) |
| lpflow_isobufsrc_4 | capacitance | 2 | 6.6% | 7.3% | 7.5% (SLEEP) |
| lpflow_isobufsrc_4 | cell_fall | 98 | 9.2% | 21.2% | 181.5% (X SLEEP cell_fall[6,0] ours 0.024654 ref 0.008757) |
| lpflow_isobufsrc_4 | cell_rise | 98 | 7.4% | 11.1% | 13.6% (X A cell_rise[6,0] ours 0.26968 ref 0.3122) |
| lpflow_isobufsrc_4 | fall_transition | 98 | 6.8% | 17.3% | 23.2% (X A fall_transition[2,0] ours 0.026786 ref 0.02175) |
| lpflow_isobufsrc_4 | hidden_power | 28 | 11.3% | 46.1% | 51.7% (A  rise_power[0,2] ours 0.010422 ref 0.0068704) |
| lpflow_isobufsrc_4 | leakage | 4 | 120.5% | 1581.5% | 2186.9% (!A&SLEEP) |
| lpflow_isobufsrc_4 | output_power | 196 | 3.5% | 28.4% | 606.8% (X A fall_power[4,2] ours 0.0032126 ref 0.0002152) |
| lpflow_isobufsrc_4 | rise_transition | 98 | 5.7% | 8.3% | 8.9% (X A rise_transition[1,6] ours 1.3592 ref 1.4915) |
| lpflow_isobufsrckapwr_16 | capacitance | 2 | 7.1% | 8.1% | 8.3% (SLEEP) |
| lpflow_isobufsrckapwr_16 | cell_fall | 98 | 8.3% | 19.0% | 24.2% (X SLEEP cell_fall[1,6] ours 0.71487 ref 0.94313) |
| lpflow_isobufsrckapwr_16 | cell_rise | 98 | 14.2% | 19.7% | 21.4% (X SLEEP cell_rise[0,6] ours 1.0134 ref 1.2885) |
| lpflow_isobufsrckapwr_16 | fall_transition | 98 | 17.8% | 33.0% | 33.2% (X SLEEP fall_transition[1,6] ours 0.7386 ref 1.1056) |
| lpflow_isobufsrckapwr_16 | hidden_power | 28 | 11.4% | 58.1% | 64.3% (A  rise_power[0,2] ours 0.010802 ref 0.0065748) |
| lpflow_isobufsrckapwr_16 | leakage | 4 | 193.2% | 360.7% | 397.8% (!A&SLEEP) |
| lpflow_isobufsrckapwr_16 | output_power | 196 | 2.5% | 10.2% | 13.6% (X SLEEP fall_power[1,3] ours 0.073371 ref 0.064594) |
| lpflow_isobufsrckapwr_16 | rise_transition | 98 | 23.2% | 24.5% | 24.7% (X A rise_transition[5,4] ours 0.09148 ref 0.12143) |
| lpflow_clkbufkapwr_2 | capacitance | 1 | 7.1% | 7.1% | 7.1% (A) |
| lpflow_clkbufkapwr_2 | cell_fall | 49 | 4.8% | 10.0% | 14.8% (X A cell_fall[6,0] ours 0.45896 ref 0.39977) |
| lpflow_clkbufkapwr_2 | cell_rise | 49 | 3.2% | 6.7% | 12.1% (X A cell_rise[6,0] ours 0.21157 ref 0.24062) |
| lpflow_clkbufkapwr_2 | fall_transition | 49 | 4.5% | 6.4% | 7.3% (X A fall_transition[2,0] ours 0.016631 ref 0.015495) |
| lpflow_clkbufkapwr_2 | leakage | 2 | 20.3% | 22.5% | 23.0% (A) |
| lpflow_clkbufkapwr_2 | output_power | 98 | 1.5% | 6.7% | 32.0% (X A fall_power[0,3] ours -0.0013 ref -0.0019105) |
| lpflow_clkbufkapwr_2 | rise_transition | 49 | 0.7% | 1.9% | 3.6% (X A rise_transition[6,3] ours 0.097352 ref 0.10094) |
| lpflow_clkinvkapwr_8 | capacitance | 1 | 8.6% | 8.6% | 8.6% (A) |
| lpflow_clkinvkapwr_8 | cell_fall | 49 | 9.4% | 13.4% | 14.4% (Y A cell_fall[6,0] ours 0.016259 ref 0.018986) |
| lpflow_clkinvkapwr_8 | cell_rise | 49 | 6.3% | 9.9% | 11.5% (Y A cell_rise[0,3] ours 0.032937 ref 0.037235) |
| lpflow_clkinvkapwr_8 | fall_transition | 49 | 9.7% | 16.9% | 17.1% (Y A fall_transition[4,6] ours 1.2127 ref 1.4633) |
| lpflow_clkinvkapwr_8 | leakage | 2 | 166.7% | 228.2% | 243.6% (A) |
| lpflow_clkinvkapwr_8 | output_power | 98 | 1.9% | 14.3% | 20.1% (Y A fall_power[0,0] ours -0.017636 ref -0.022082) |
| lpflow_clkinvkapwr_8 | rise_transition | 49 | 6.1% | 11.9% | 12.3% (Y A rise_transition[0,6] ours 1.2539 ref 1.4299) |
| lpflow_inputisolatch_1 | capacitance | 2 | 9.7% | 13.9% | 15.0% (SLEEP_B) |
| lpflow_inputisolatch_1 | cell_fall | 98 | 2.9% | 6.3% | 10.3% (Q D cell_fall[6,0] ours 0.69804 ref 0.6331) |
| lpflow_inputisolatch_1 | cell_rise | 98 | 4.2% | 10.6% | 12.3% (Q D cell_rise[1,6] ours 1.3335 ref 1.1878) |
| lpflow_inputisolatch_1 | fall_transition | 98 | 5.3% | 7.8% | 9.2% (Q SLEEP_B fall_transition (rising_edge)[3,0] ours 0.051882 ref 0.047513) |
| lpflow_inputisolatch_1 | hidden_power | 28 | 7.9% | 20.2% | 25.4% (D  rise_power[0,6] ours -0.0022346 ref -0.0029935) |
| lpflow_inputisolatch_1 | hold_falling fall_constraint | 9 | 19.2% | 234.4% | 930.6% (D SLEEP_B fall_constraint (hold_falling)[2,0] ours 0.09668 ref -0.011639) |
| lpflow_inputisolatch_1 | hold_falling rise_constraint | 9 | 42.0% | 245.8% | 410.7% (D SLEEP_B rise_constraint (hold_falling)[1,2] ours 0.074707 ref -0.024042) |
| lpflow_inputisolatch_1 | leakage | 6 | 49.3% | 115.3% | 123.2% (D&!SLEEP_B&Q) |
| lpflow_inputisolatch_1 | min_pulse_width rise_constraint | 3 | 0.0% | 22.8% | 28.5% (SLEEP_B SLEEP_B rise_constraint (min_pulse_width)[0,0] ours 0.22272 ref 0.31149) |
| lpflow_inputisolatch_1 | output_power | 196 | 1.2% | 21.1% | 45.1% (Q SLEEP_B fall_power[4,3] ours 0.0034319 ref 0.0023649) |
| lpflow_inputisolatch_1 | rise_transition | 98 | 10.5% | 14.5% | 14.9% (Q SLEEP_B rise_transition (rising_edge)[6,6] ours 1.7158 ref 1.4937) |
| lpflow_inputisolatch_1 | setup_falling fall_constraint | 9 | 29.2% | 62.0% | 81.6% (D SLEEP_B fall_constraint (setup_falling)[2,0] ours 0.027832 ref 0.15114) |
| lpflow_inputisolatch_1 | setup_falling rise_constraint | 9 | 40.9% | 745.8% | 2919.5% (D SLEEP_B rise_constraint (setup_falling)[0,0] ours -0.021973 ref 0.0007793) |

## Per arc table

| cell | table | median | worst (entry) |
|---|---|---|---|
| lpflow_inputiso0p_1 | A  rise_power | 3.4% | 3.8% [0,0] ours -0.0026254 reference -0.0027285 |
| lpflow_inputiso0p_1 | A  fall_power | 3.7% | 4.0% [0,1] ours 0.0026194 reference 0.0027277 |
| lpflow_inputiso0p_1 | SLEEP  rise_power | 6.0% | 7.8% [0,4] ours 0.001966 reference 0.0021334 |
| lpflow_inputiso0p_1 | SLEEP  fall_power | 6.0% | 8.2% [0,5] ours 0.0059308 reference 0.0064572 |
| lpflow_inputiso0p_1 | X A cell_fall | 1.2% | 3.8% [0,0] ours 0.12455 reference 0.11999 |
| lpflow_inputiso0p_1 | X A cell_rise | 6.7% | 19.1% [0,6] ours 1.3395 reference 1.1244 |
| lpflow_inputiso0p_1 | X A fall_transition | 3.3% | 5.7% [5,6] ours 0.72576 reference 0.76923 |
| lpflow_inputiso0p_1 | X A rise_transition | 18.9% | 20.1% [6,6] ours 1.794 reference 1.4932 |
| lpflow_inputiso0p_1 | X SLEEP cell_fall | 3.2% | 19.0% [6,0] ours 0.22145 reference 0.27335 |
| lpflow_inputiso0p_1 | X SLEEP cell_rise | 12.4% | 19.0% [0,6] ours 1.4184 reference 1.1914 |
| lpflow_inputiso0p_1 | X SLEEP fall_transition | 2.6% | 6.0% [1,6] ours 0.72527 reference 0.77181 |
| lpflow_inputiso0p_1 | X SLEEP rise_transition | 19.2% | 20.3% [5,4] ours 0.27179 reference 0.22595 |
| lpflow_inputiso0p_1 | X A rise_power | 1.4% | 2.4% [6,0] ours 0.011046 reference 0.011315 |
| lpflow_inputiso0p_1 | X A fall_power | 7.7% | 28.5% [5,2] ours 0.0039222 reference 0.0030516 |
| lpflow_inputiso0p_1 | X SLEEP rise_power | 4.5% | 10.1% [4,0] ours 0.011356 reference 0.010315 |
| lpflow_inputiso0p_1 | X SLEEP fall_power | 1.6% | 33.8% [4,2] ours 0.0036952 reference 0.0027625 |
| lpflow_inputiso1n_1 | A  rise_power | 2.6% | 3.0% [0,6] ours -0.0029181 reference -0.0030087 |
| lpflow_inputiso1n_1 | A  fall_power | 4.3% | 7.0% [0,0] ours 0.0028802 reference 0.0030986 |
| lpflow_inputiso1n_1 | SLEEP_B  rise_power | 31.6% | 43.5% [0,2] ours 0.00054958 reference 0.0003346 |
| lpflow_inputiso1n_1 | SLEEP_B  fall_power | 1.8% | 8.0% [0,6] ours 0.0078 reference 0.0084791 |
| lpflow_inputiso1n_1 | X A cell_fall | 6.1% | 12.6% [0,0] ours 0.2057 reference 0.18272 |
| lpflow_inputiso1n_1 | X A cell_rise | 9.0% | 19.4% [0,6] ours 1.3082 reference 1.0957 |
| lpflow_inputiso1n_1 | X A fall_transition | 5.4% | 17.4% [2,0] ours 0.037936 reference 0.032319 |
| lpflow_inputiso1n_1 | X A rise_transition | 19.6% | 20.5% [2,2] ours 0.052824 reference 0.043824 |
| lpflow_inputiso1n_1 | X SLEEP_B cell_fall | 7.6% | 15.2% [0,0] ours 0.21373 reference 0.18557 |
| lpflow_inputiso1n_1 | X SLEEP_B cell_rise | 18.1% | 23.7% [6,0] ours 0.56318 reference 0.45533 |
| lpflow_inputiso1n_1 | X SLEEP_B fall_transition | 5.3% | 17.8% [4,0] ours 0.03804 reference 0.032288 |
| lpflow_inputiso1n_1 | X SLEEP_B rise_transition | 20.1% | 21.7% [3,1] ours 0.031364 reference 0.025763 |
| lpflow_inputiso1n_1 | X A rise_power | 2.0% | 3.5% [6,0] ours 0.0099252 reference 0.01029 |
| lpflow_inputiso1n_1 | X A fall_power | 11.6% | 65.0% [5,2] ours 0.0047378 reference 0.0028717 |
| lpflow_inputiso1n_1 | X SLEEP_B rise_power | 1.4% | 4.8% [5,0] ours 0.0091089 reference 0.0086897 |
| lpflow_inputiso1n_1 | X SLEEP_B fall_power | 9.9% | 71.1% [4,2] ours 0.0049138 reference 0.0028711 |
| lpflow_isobufsrc_4 | A  rise_power | 45.3% | 51.7% [0,2] ours 0.010422 reference 0.0068704 |
| lpflow_isobufsrc_4 | A  fall_power | 1.1% | 10.2% [0,6] ours 0.022433 reference 0.024992 |
| lpflow_isobufsrc_4 | SLEEP  rise_power | 9.2% | 10.1% [0,6] ours -0.014243 reference -0.015845 |
| lpflow_isobufsrc_4 | SLEEP  fall_power | 13.7% | 16.1% [0,0] ours 0.013716 reference 0.016341 |
| lpflow_isobufsrc_4 | X A cell_fall | 15.8% | 26.5% [6,0] ours 0.59686 reference 0.47166 |
| lpflow_isobufsrc_4 | X A cell_rise | 7.1% | 13.6% [6,0] ours 0.26968 reference 0.3122 |
| lpflow_isobufsrc_4 | X A fall_transition | 7.8% | 23.2% [2,0] ours 0.026786 reference 0.02175 |
| lpflow_isobufsrc_4 | X A rise_transition | 6.3% | 8.9% [1,6] ours 1.3592 reference 1.4915 |
| lpflow_isobufsrc_4 | X SLEEP cell_fall | 4.1% | 181.5% [6,0] ours 0.024654 reference 0.008757 |
| lpflow_isobufsrc_4 | X SLEEP cell_rise | 8.0% | 12.6% [0,0] ours 0.057861 reference 0.066219 |
| lpflow_isobufsrc_4 | X SLEEP fall_transition | 6.1% | 10.6% [0,0] ours 0.011043 reference 0.012349 |
| lpflow_isobufsrc_4 | X SLEEP rise_transition | 5.2% | 8.8% [3,6] ours 1.3592 reference 1.4906 |
| lpflow_isobufsrc_4 | X A rise_power | 6.7% | 13.1% [1,0] ours 0.018952 reference 0.021799 |
| lpflow_isobufsrc_4 | X A fall_power | 14.1% | 606.8% [4,2] ours 0.0032126 reference 0.0002152 |
| lpflow_isobufsrc_4 | X SLEEP rise_power | 3.5% | 9.8% [6,0] ours 0.027244 reference 0.024821 |
| lpflow_isobufsrc_4 | X SLEEP fall_power | 1.8% | 55.3% [6,3] ours 0.0014142 reference 0.0031652 |
| lpflow_isobufsrckapwr_16 | A  rise_power | 57.6% | 64.3% [0,2] ours 0.010802 reference 0.0065748 |
| lpflow_isobufsrckapwr_16 | A  fall_power | 1.2% | 10.1% [0,6] ours 0.02243 reference 0.024957 |
| lpflow_isobufsrckapwr_16 | SLEEP  rise_power | 8.8% | 9.9% [0,6] ours -0.014278 reference -0.015849 |
| lpflow_isobufsrckapwr_16 | SLEEP  fall_power | 14.0% | 16.3% [0,0] ours 0.013773 reference 0.016454 |
| lpflow_isobufsrckapwr_16 | X A cell_fall | 6.4% | 19.1% [1,6] ours 0.83333 reference 1.0296 |
| lpflow_isobufsrckapwr_16 | X A cell_rise | 13.3% | 20.5% [1,6] ours 1.0475 reference 1.3177 |
| lpflow_isobufsrckapwr_16 | X A fall_transition | 17.4% | 33.1% [2,6] ours 0.73861 reference 1.1044 |
| lpflow_isobufsrckapwr_16 | X A rise_transition | 23.2% | 24.7% [5,4] ours 0.09148 reference 0.12143 |
| lpflow_isobufsrckapwr_16 | X SLEEP cell_fall | 9.3% | 24.2% [1,6] ours 0.71487 reference 0.94313 |
| lpflow_isobufsrckapwr_16 | X SLEEP cell_rise | 15.7% | 21.4% [0,6] ours 1.0134 reference 1.2885 |
| lpflow_isobufsrckapwr_16 | X SLEEP fall_transition | 18.1% | 33.2% [1,6] ours 0.7386 reference 1.1056 |
| lpflow_isobufsrckapwr_16 | X SLEEP rise_transition | 23.1% | 24.7% [2,4] ours 0.091445 reference 0.12138 |
| lpflow_isobufsrckapwr_16 | X A rise_power | 0.6% | 2.5% [6,0] ours 0.12399 reference 0.12719 |
| lpflow_isobufsrckapwr_16 | X A fall_power | 8.5% | 13.6% [5,3] ours 0.065456 reference 0.057632 |
| lpflow_isobufsrckapwr_16 | X SLEEP rise_power | 2.6% | 4.1% [5,0] ours 0.12955 reference 0.1244 |
| lpflow_isobufsrckapwr_16 | X SLEEP fall_power | 7.9% | 13.6% [1,3] ours 0.073371 reference 0.064594 |
| lpflow_clkbufkapwr_2 | X A cell_fall | 4.8% | 14.8% [6,0] ours 0.45896 reference 0.39977 |
| lpflow_clkbufkapwr_2 | X A cell_rise | 3.2% | 12.1% [6,0] ours 0.21157 reference 0.24062 |
| lpflow_clkbufkapwr_2 | X A fall_transition | 4.5% | 7.3% [2,0] ours 0.016631 reference 0.015495 |
| lpflow_clkbufkapwr_2 | X A rise_transition | 0.7% | 3.6% [6,3] ours 0.097352 reference 0.10094 |
| lpflow_clkbufkapwr_2 | X A rise_power | 1.3% | 6.3% [6,0] ours 0.0114 reference 0.012164 |
| lpflow_clkbufkapwr_2 | X A fall_power | 3.4% | 32.0% [0,3] ours -0.0013 reference -0.0019105 |
| lpflow_clkinvkapwr_8 | Y A cell_fall | 9.4% | 14.4% [6,0] ours 0.016259 reference 0.018986 |
| lpflow_clkinvkapwr_8 | Y A cell_rise | 6.3% | 11.5% [0,3] ours 0.032937 reference 0.037235 |
| lpflow_clkinvkapwr_8 | Y A fall_transition | 9.7% | 17.1% [4,6] ours 1.2127 reference 1.4633 |
| lpflow_clkinvkapwr_8 | Y A rise_transition | 6.1% | 12.3% [0,6] ours 1.2539 reference 1.4299 |
| lpflow_clkinvkapwr_8 | Y A rise_power | 1.5% | 3.4% [4,0] ours 0.06128 reference 0.063468 |
| lpflow_clkinvkapwr_8 | Y A fall_power | 6.2% | 20.1% [0,0] ours -0.017636 reference -0.022082 |
| lpflow_inputisolatch_1 | D SLEEP_B fall_constraint (setup_falling) | 29.2% | 81.6% [2,0] ours 0.027832 reference 0.15114 |
| lpflow_inputisolatch_1 | D SLEEP_B rise_constraint (setup_falling) | 40.9% | 2919.5% [0,0] ours -0.021973 reference 0.0007793 |
| lpflow_inputisolatch_1 | D SLEEP_B fall_constraint (hold_falling) | 19.2% | 930.6% [2,0] ours 0.09668 reference -0.011639 |
| lpflow_inputisolatch_1 | D SLEEP_B rise_constraint (hold_falling) | 42.0% | 410.7% [1,2] ours 0.074707 reference -0.024042 |
| lpflow_inputisolatch_1 | D  rise_power | 20.0% | 25.4% [0,6] ours -0.0022346 reference -0.0029935 |
| lpflow_inputisolatch_1 | D  fall_power | 7.6% | 8.8% [0,6] ours 0.0027257 reference 0.0029898 |
| lpflow_inputisolatch_1 | Q D cell_fall | 5.7% | 10.3% [6,0] ours 0.69804 reference 0.6331 |
| lpflow_inputisolatch_1 | Q D cell_rise | 3.2% | 12.3% [1,6] ours 1.3335 reference 1.1878 |
| lpflow_inputisolatch_1 | Q D fall_transition | 5.0% | 8.4% [4,0] ours 0.051853 reference 0.047815 |
| lpflow_inputisolatch_1 | Q D rise_transition | 10.4% | 14.7% [6,6] ours 1.7164 reference 1.4963 |
| lpflow_inputisolatch_1 | Q SLEEP_B cell_fall (rising_edge) | 2.0% | 5.7% [6,0] ours 0.43373 reference 0.46012 |
| lpflow_inputisolatch_1 | Q SLEEP_B cell_rise (rising_edge) | 4.4% | 12.3% [0,6] ours 1.4408 reference 1.2833 |
| lpflow_inputisolatch_1 | Q SLEEP_B fall_transition (rising_edge) | 5.6% | 9.2% [3,0] ours 0.051882 reference 0.047513 |
| lpflow_inputisolatch_1 | Q SLEEP_B rise_transition (rising_edge) | 10.5% | 14.9% [6,6] ours 1.7158 reference 1.4937 |
| lpflow_inputisolatch_1 | Q SLEEP_B rise_power | 0.8% | 5.0% [6,0] ours 0.019757 reference 0.020803 |
| lpflow_inputisolatch_1 | Q SLEEP_B fall_power | 15.2% | 45.1% [4,3] ours 0.0034319 reference 0.0023649 |
| lpflow_inputisolatch_1 | Q D rise_power | 0.7% | 5.9% [6,0] ours 0.020592 reference 0.021883 |
| lpflow_inputisolatch_1 | Q D fall_power | 6.0% | 31.3% [4,3] ours 0.0052978 reference 0.0040353 |
| lpflow_inputisolatch_1 | SLEEP_B SLEEP_B rise_constraint (min_pulse_width) | 0.0% | 28.5% [0,0] ours 0.22272 reference 0.31149 |
| lpflow_inputisolatch_1 | SLEEP_B  rise_power | 9.7% | 13.3% [0,2] ours 0.010189 reference 0.0089935 |
| lpflow_inputisolatch_1 | SLEEP_B  fall_power | 1.4% | 5.7% [0,6] ours 0.016481 reference 0.017472 |

41 decks, 733 table points.
