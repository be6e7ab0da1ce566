# Yaps against the shipped sky130_fd_sc_hd__tt_025C_1v80 tables

Our ngspice characterisation at the nominal condition (tt, 25 C, 1.8 V, no threshold shift) of the kit's transistor netlists extracted from its layout (Magic), compared entry by entry with the shipped tables. Error = |ours - shipped| / max(|shipped|, floor); the floor is 0 for timing and 0.494 fJ for energies, our measured integration noise (the largest energy difference between default and tightened transient controls, `yaps validate --noise-study`, docs/sensitivity.md), where near-zero entries (fall_power crossing zero with the load) would otherwise give meaningless ratios. Power kinds sum our per-supply groups, since the shipped file has one group per arc. Hidden power: the kit's input-pin groups carry no `when`; ours has one per held state and one for the states in which the pin switches the output (the energy our output arcs are net of, the mean of the held states), and the kit's is compared with that complement group (with the mean of the held states where a pin never switches the output). Bounds (the gate registry, `yaps gates`): median timing <= 10% (extracted.timing_median), median power <= 35% (shipped.power_median) per cell. Leakage is each `when` state's DC operating point, every supply's current counted (the nwell's booked to the supply that biases it), gmin 1e-18 (docs/leakage.md); its median per cell has no bound yet, and where it is above 35% it stands in UNMET.md. Constraints (setup, hold, min_pulse_width) are kinds of their own, outside the timing median.

| cell | timing median | power median | verdict | leakage median |
|---|---|---|---|---|
| lpflow_inputiso0p_1 | 9.1% | 3.4% | pass | 29.2% |
| lpflow_inputiso1n_1 | 14.3% | 1.8% | FAIL | 114.6% |
| lpflow_isobufsrc_4 | 10.8% | 5.1% | FAIL | 120.5% |
| lpflow_isobufsrckapwr_16 | 5.5% | 2.4% | pass | 193.2% |
| lpflow_clkbufkapwr_2 | 8.2% | 1.4% | pass | 20.3% |
| lpflow_clkinvkapwr_8 | 7.1% | 7.2% | pass | 166.7% |
| lpflow_inputisolatch_1 | 8.6% | 3.8% | pass | 49.3% |

| cell | kind | entries | median | p90 | worst (where) |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | capacitance | 2 | 14.0% | 15.3% | 15.6% (A) |
| lpflow_inputiso0p_1 | cell_fall | 98 | 3.1% | 6.6% | 21.1% (X SLEEP cell_fall[6,0] ours 0.21574 ref 0.27335) |
| lpflow_inputiso0p_1 | cell_rise | 98 | 11.2% | 26.9% | 29.8% (X A cell_rise[0,6] ours 1.4597 ref 1.1244) |
| lpflow_inputiso0p_1 | fall_transition | 98 | 7.5% | 11.8% | 15.0% (X A fall_transition[2,0] ours 0.026937 ref 0.023417) |
| lpflow_inputiso0p_1 | hidden_power | 28 | 25.4% | 48.2% | 55.3% (SLEEP  rise_power[0,4] ours 0.00095418 ref 0.0021334) |
| lpflow_inputiso0p_1 | leakage | 4 | 29.2% | 446.2% | 613.3% (!SLEEP&A) |
| lpflow_inputiso0p_1 | output_power | 196 | 2.8% | 21.8% | 48.8% (X A fall_power[5,2] ours 0.0045414 ref 0.0030516) |
| lpflow_inputiso0p_1 | rise_transition | 98 | 32.4% | 33.5% | 33.8% (X SLEEP rise_transition[3,3] ours 0.12847 ref 0.096022) |
| lpflow_inputiso1n_1 | capacitance | 2 | 17.2% | 23.9% | 25.6% (A) |
| lpflow_inputiso1n_1 | cell_fall | 98 | 8.1% | 10.3% | 11.6% (X SLEEP_B cell_fall[0,0] ours 0.20715 ref 0.18557) |
| lpflow_inputiso1n_1 | cell_rise | 98 | 19.1% | 27.7% | 29.3% (X A cell_rise[0,6] ours 1.4166 ref 1.0957) |
| lpflow_inputiso1n_1 | fall_transition | 98 | 10.7% | 19.1% | 21.2% (X SLEEP_B fall_transition[4,0] ours 0.039119 ref 0.032288) |
| lpflow_inputiso1n_1 | hidden_power | 28 | 15.5% | 34.8% | 62.0% (SLEEP_B  rise_power[0,4] ours 0.00021309 ref 0.0005605) |
| lpflow_inputiso1n_1 | leakage | 4 | 114.6% | 386.4% | 476.4% (A&!SLEEP_B) |
| lpflow_inputiso1n_1 | output_power | 196 | 1.4% | 31.4% | 65.4% (X A fall_power[5,2] ours 0.0047488 ref 0.0028717) |
| lpflow_inputiso1n_1 | rise_transition | 98 | 32.1% | 39.2% | 41.9% (X A rise_transition[1,0] ours 0.026814 ref 0.018902) |
| lpflow_isobufsrc_4 | capacitance | 2 | 10.4% | 11.3% | 11.5% (SLEEP) |
| lpflow_isobufsrc_4 | cell_fall | 98 | 16.6% | 27.5% | 400.8% (X SLEEP cell_fall[6,0] ours 0.043859 ref 0.008757) |
| lpflow_isobufsrc_4 | cell_rise | 98 | 4.3% | 6.5% | 9.9% (X A cell_rise[6,0] ours 0.28129 ref 0.3122) |
| lpflow_isobufsrc_4 | fall_transition | 98 | 12.9% | 31.0% | 38.4% (X A fall_transition[2,0] ours 0.030107 ref 0.02175) |
| lpflow_isobufsrc_4 | hidden_power | 28 | 15.7% | 20.4% | 23.6% (SLEEP  fall_power[0,0] ours 0.012479 ref 0.016341) |
| lpflow_isobufsrc_4 | leakage | 4 | 120.5% | 1581.5% | 2187.0% (!A&SLEEP) |
| lpflow_isobufsrc_4 | output_power | 196 | 4.7% | 28.4% | 351.3% (X A fall_power[4,2] ours 0.0019507 ref 0.0002152) |
| lpflow_isobufsrc_4 | rise_transition | 98 | 12.6% | 26.8% | 31.0% (X SLEEP rise_transition[2,0] ours 0.052303 ref 0.039927) |
| lpflow_isobufsrckapwr_16 | capacitance | 2 | 8.5% | 9.4% | 9.7% (A) |
| lpflow_isobufsrckapwr_16 | cell_fall | 98 | 6.2% | 13.3% | 20.0% (X A cell_fall[6,0] ours 0.76393 ref 0.63635) |
| lpflow_isobufsrckapwr_16 | cell_rise | 98 | 4.1% | 6.3% | 10.1% (X A cell_rise[6,2] ours 0.45625 ref 0.50749) |
| lpflow_isobufsrckapwr_16 | fall_transition | 98 | 14.2% | 16.9% | 18.5% (X A fall_transition[1,0] ours 0.027776 ref 0.023441) |
| lpflow_isobufsrckapwr_16 | hidden_power | 28 | 16.4% | 23.0% | 25.3% (A  rise_power[0,2] ours 0.0082397 ref 0.0065748) |
| lpflow_isobufsrckapwr_16 | leakage | 4 | 193.2% | 360.6% | 397.7% (!A&SLEEP) |
| lpflow_isobufsrckapwr_16 | output_power | 196 | 1.8% | 5.1% | 8.4% (X SLEEP fall_power[6,4] ours -0.064457 ref -0.059458) |
| lpflow_isobufsrckapwr_16 | rise_transition | 98 | 2.4% | 7.3% | 7.7% (X A rise_transition[3,0] ours 0.029336 ref 0.027228) |
| lpflow_clkbufkapwr_2 | capacitance | 1 | 3.2% | 3.2% | 3.2% (A) |
| lpflow_clkbufkapwr_2 | cell_fall | 49 | 7.0% | 10.5% | 14.6% (X A cell_fall[6,0] ours 0.45798 ref 0.39977) |
| lpflow_clkbufkapwr_2 | cell_rise | 49 | 5.5% | 15.8% | 18.1% (X A cell_rise[1,6] ours 1.2792 ref 1.0834) |
| lpflow_clkbufkapwr_2 | fall_transition | 49 | 5.2% | 17.0% | 21.3% (X A fall_transition[2,0] ours 0.018792 ref 0.015495) |
| lpflow_clkbufkapwr_2 | leakage | 2 | 20.3% | 22.5% | 23.0% (A) |
| lpflow_clkbufkapwr_2 | output_power | 98 | 1.4% | 7.0% | 100.1% (X A fall_power[6,3] ours -0.0026471 ref -0.0013232) |
| lpflow_clkbufkapwr_2 | rise_transition | 49 | 20.0% | 24.6% | 26.8% (X A rise_transition[1,0] ours 0.022169 ref 0.017479) |
| lpflow_clkinvkapwr_8 | capacitance | 1 | 18.7% | 18.7% | 18.7% (A) |
| lpflow_clkinvkapwr_8 | cell_fall | 49 | 2.1% | 23.3% | 146.3% (Y A cell_fall[6,0] ours 0.046768 ref 0.018986) |
| lpflow_clkinvkapwr_8 | cell_rise | 49 | 6.2% | 12.9% | 15.9% (Y A cell_rise[5,0] ours 0.13752 ref 0.1186) |
| lpflow_clkinvkapwr_8 | fall_transition | 49 | 6.6% | 24.5% | 31.6% (Y A fall_transition[0,0] ours 0.012365 ref 0.0093945) |
| lpflow_clkinvkapwr_8 | leakage | 2 | 166.7% | 228.2% | 243.5% (A) |
| lpflow_clkinvkapwr_8 | output_power | 98 | 7.2% | 15.6% | 24.0% (Y A fall_power[0,0] ours -0.016786 ref -0.022082) |
| lpflow_clkinvkapwr_8 | rise_transition | 49 | 9.7% | 27.0% | 37.0% (Y A rise_transition[0,0] ours 0.012935 ref 0.0094415) |
| lpflow_inputisolatch_1 | capacitance | 2 | 10.2% | 10.3% | 10.3% (SLEEP_B) |
| lpflow_inputisolatch_1 | cell_fall | 98 | 7.8% | 10.5% | 12.4% (Q D cell_fall[6,0] ours 0.71191 ref 0.6331) |
| lpflow_inputisolatch_1 | cell_rise | 98 | 6.2% | 18.8% | 22.1% (Q D cell_rise[1,6] ours 1.4498 ref 1.1878) |
| lpflow_inputisolatch_1 | fall_transition | 98 | 8.0% | 16.7% | 18.3% (Q SLEEP_B fall_transition (rising_edge)[3,0] ours 0.056223 ref 0.047513) |
| lpflow_inputisolatch_1 | hidden_power | 28 | 19.9% | 30.3% | 34.4% (D  rise_power[0,6] ours -0.0019636 ref -0.0029935) |
| lpflow_inputisolatch_1 | hold_falling fall_constraint | 9 | 13.8% | 172.2% | 666.3% (D SLEEP_B fall_constraint (hold_falling)[2,0] ours 0.065918 ref -0.011639) |
| lpflow_inputisolatch_1 | hold_falling rise_constraint | 9 | 34.4% | 147.5% | 325.4% (D SLEEP_B rise_constraint (hold_falling)[1,2] ours 0.054199 ref -0.024042) |
| lpflow_inputisolatch_1 | leakage | 6 | 49.3% | 115.4% | 123.2% (D&!SLEEP_B&Q) |
| lpflow_inputisolatch_1 | min_pulse_width rise_constraint | 3 | 0.0% | 20.0% | 25.1% (SLEEP_B SLEEP_B rise_constraint (min_pulse_width)[0,0] ours 0.23346 ref 0.31149) |
| lpflow_inputisolatch_1 | output_power | 196 | 3.6% | 17.4% | 29.7% (Q SLEEP_B fall_power[4,3] ours 0.0030682 ref 0.0023649) |
| lpflow_inputisolatch_1 | rise_transition | 98 | 23.0% | 26.2% | 26.5% (Q SLEEP_B rise_transition (rising_edge)[5,4] ours 0.29421 ref 0.23267) |
| lpflow_inputisolatch_1 | setup_falling fall_constraint | 9 | 27.6% | 54.1% | 69.0% (D SLEEP_B fall_constraint (setup_falling)[2,0] ours 0.046875 ref 0.15114) |
| lpflow_inputisolatch_1 | setup_falling rise_constraint | 9 | 34.4% | 293.1% | 851.9% (D SLEEP_B rise_constraint (setup_falling)[0,0] ours -0.0058594 ref 0.0007793) |

## Per arc table

| cell | table | median | worst (entry) |
|---|---|---|---|
| lpflow_inputiso0p_1 | A  rise_power | 25.1% | 25.4% [0,0] ours -0.0020361 reference -0.0027285 |
| lpflow_inputiso0p_1 | A  fall_power | 25.5% | 25.8% [0,1] ours 0.0020251 reference 0.0027277 |
| lpflow_inputiso0p_1 | SLEEP  rise_power | 47.2% | 55.3% [0,4] ours 0.00095418 reference 0.0021334 |
| lpflow_inputiso0p_1 | SLEEP  fall_power | 0.8% | 1.8% [0,5] ours 0.0063399 reference 0.0064572 |
| lpflow_inputiso0p_1 | X A cell_fall | 3.4% | 5.1% [1,6] ours 0.75131 reference 0.71454 |
| lpflow_inputiso0p_1 | X A cell_rise | 10.9% | 29.8% [0,6] ours 1.4597 reference 1.1244 |
| lpflow_inputiso0p_1 | X A fall_transition | 7.3% | 15.0% [2,0] ours 0.026937 reference 0.023417 |
| lpflow_inputiso0p_1 | X A rise_transition | 32.5% | 33.7% [3,3] ours 0.12841 reference 0.09602 |
| lpflow_inputiso0p_1 | X SLEEP cell_fall | 2.6% | 21.1% [6,0] ours 0.21574 reference 0.27335 |
| lpflow_inputiso0p_1 | X SLEEP cell_rise | 11.3% | 28.6% [0,6] ours 1.5323 reference 1.1914 |
| lpflow_inputiso0p_1 | X SLEEP fall_transition | 7.5% | 12.9% [4,0] ours 0.025738 reference 0.022806 |
| lpflow_inputiso0p_1 | X SLEEP rise_transition | 32.3% | 33.8% [3,3] ours 0.12847 reference 0.096022 |
| lpflow_inputiso0p_1 | X A rise_power | 3.0% | 9.6% [5,0] ours 0.009899 reference 0.010948 |
| lpflow_inputiso0p_1 | X A fall_power | 16.1% | 48.8% [5,2] ours 0.0045414 reference 0.0030516 |
| lpflow_inputiso0p_1 | X SLEEP rise_power | 1.4% | 5.2% [0,0] ours 0.010168 reference 0.010723 |
| lpflow_inputiso0p_1 | X SLEEP fall_power | 5.6% | 42.2% [4,2] ours 0.0039274 reference 0.0027625 |
| lpflow_inputiso1n_1 | A  rise_power | 15.4% | 15.7% [0,6] ours -0.002536 reference -0.0030087 |
| lpflow_inputiso1n_1 | A  fall_power | 16.9% | 19.4% [0,0] ours 0.0024964 reference 0.0030986 |
| lpflow_inputiso1n_1 | SLEEP_B  rise_power | 33.4% | 62.0% [0,4] ours 0.00021309 reference 0.0005605 |
| lpflow_inputiso1n_1 | SLEEP_B  fall_power | 6.0% | 12.0% [0,6] ours 0.0074638 reference 0.0084791 |
| lpflow_inputiso1n_1 | X A cell_fall | 7.9% | 10.1% [1,0] ours 0.2051 reference 0.18636 |
| lpflow_inputiso1n_1 | X A cell_rise | 14.7% | 29.3% [0,6] ours 1.4166 reference 1.0957 |
| lpflow_inputiso1n_1 | X A fall_transition | 9.8% | 20.8% [2,0] ours 0.039037 reference 0.032319 |
| lpflow_inputiso1n_1 | X A rise_transition | 31.7% | 41.9% [1,0] ours 0.026814 reference 0.018902 |
| lpflow_inputiso1n_1 | X SLEEP_B cell_fall | 8.2% | 11.6% [0,0] ours 0.20715 reference 0.18557 |
| lpflow_inputiso1n_1 | X SLEEP_B cell_rise | 21.5% | 29.1% [1,6] ours 1.4953 reference 1.1584 |
| lpflow_inputiso1n_1 | X SLEEP_B fall_transition | 11.2% | 21.2% [4,0] ours 0.039119 reference 0.032288 |
| lpflow_inputiso1n_1 | X SLEEP_B rise_transition | 33.3% | 41.1% [2,0] ours 0.027012 reference 0.019137 |
| lpflow_inputiso1n_1 | X A rise_power | 1.1% | 6.8% [6,0] ours 0.0095897 reference 0.01029 |
| lpflow_inputiso1n_1 | X A fall_power | 11.5% | 65.4% [5,2] ours 0.0047488 reference 0.0028717 |
| lpflow_inputiso1n_1 | X SLEEP_B rise_power | 0.9% | 3.6% [0,0] ours 0.009022 reference 0.0093548 |
| lpflow_inputiso1n_1 | X SLEEP_B fall_power | 2.4% | 56.6% [4,2] ours 0.0044949 reference 0.0028711 |
| lpflow_isobufsrc_4 | A  rise_power | 14.8% | 19.9% [0,2] ours 0.0082399 reference 0.0068704 |
| lpflow_isobufsrc_4 | A  fall_power | 3.2% | 7.6% [0,6] ours 0.023093 reference 0.024992 |
| lpflow_isobufsrc_4 | SLEEP  rise_power | 15.8% | 17.5% [0,0] ours -0.012444 reference -0.015077 |
| lpflow_isobufsrc_4 | SLEEP  fall_power | 20.1% | 23.6% [0,0] ours 0.012479 reference 0.016341 |
| lpflow_isobufsrc_4 | X A cell_fall | 19.9% | 28.1% [6,0] ours 0.60432 reference 0.47166 |
| lpflow_isobufsrc_4 | X A cell_rise | 4.1% | 9.9% [6,0] ours 0.28129 reference 0.3122 |
| lpflow_isobufsrc_4 | X A fall_transition | 14.6% | 38.4% [2,0] ours 0.030107 reference 0.02175 |
| lpflow_isobufsrc_4 | X A rise_transition | 13.1% | 27.3% [0,0] ours 0.051293 reference 0.040294 |
| lpflow_isobufsrc_4 | X SLEEP cell_fall | 9.9% | 400.8% [6,0] ours 0.043859 reference 0.008757 |
| lpflow_isobufsrc_4 | X SLEEP cell_rise | 4.9% | 6.8% [0,1] ours 0.075297 reference 0.070514 |
| lpflow_isobufsrc_4 | X SLEEP fall_transition | 12.2% | 28.8% [0,0] ours 0.015903 reference 0.012349 |
| lpflow_isobufsrc_4 | X SLEEP rise_transition | 12.1% | 31.0% [2,0] ours 0.052303 reference 0.039927 |
| lpflow_isobufsrc_4 | X A rise_power | 2.2% | 4.8% [4,0] ours 0.022011 reference 0.021001 |
| lpflow_isobufsrc_4 | X A fall_power | 3.6% | 351.3% [4,2] ours 0.0019507 reference 0.0002152 |
| lpflow_isobufsrc_4 | X SLEEP rise_power | 16.4% | 30.0% [6,0] ours 0.032256 reference 0.024821 |
| lpflow_isobufsrc_4 | X SLEEP fall_power | 12.5% | 135.3% [5,3] ours -0.0045266 reference -0.0019234 |
| lpflow_isobufsrckapwr_16 | A  rise_power | 19.9% | 25.3% [0,2] ours 0.0082397 reference 0.0065748 |
| lpflow_isobufsrckapwr_16 | A  fall_power | 4.1% | 7.1% [0,6] ours 0.023183 reference 0.024957 |
| lpflow_isobufsrckapwr_16 | SLEEP  rise_power | 15.8% | 17.9% [0,0] ours -0.012352 reference -0.015046 |
| lpflow_isobufsrckapwr_16 | SLEEP  fall_power | 20.8% | 24.7% [0,0] ours 0.012384 reference 0.016454 |
| lpflow_isobufsrckapwr_16 | X A cell_fall | 9.8% | 20.0% [6,0] ours 0.76393 reference 0.63635 |
| lpflow_isobufsrckapwr_16 | X A cell_rise | 4.0% | 10.1% [6,2] ours 0.45625 reference 0.50749 |
| lpflow_isobufsrckapwr_16 | X A fall_transition | 14.2% | 18.5% [1,0] ours 0.027776 reference 0.023441 |
| lpflow_isobufsrckapwr_16 | X A rise_transition | 2.3% | 7.7% [3,0] ours 0.029336 reference 0.027228 |
| lpflow_isobufsrckapwr_16 | X SLEEP cell_fall | 2.6% | 14.0% [1,6] ours 0.81138 reference 0.94313 |
| lpflow_isobufsrckapwr_16 | X SLEEP cell_rise | 4.8% | 6.7% [0,3] ours 0.25682 reference 0.27533 |
| lpflow_isobufsrckapwr_16 | X SLEEP fall_transition | 14.3% | 17.4% [2,0] ours 0.02781 reference 0.023695 |
| lpflow_isobufsrckapwr_16 | X SLEEP rise_transition | 2.5% | 7.7% [3,0] ours 0.029343 reference 0.027238 |
| lpflow_isobufsrckapwr_16 | X A rise_power | 1.1% | 1.6% [5,0] ours 0.12557 reference 0.12362 |
| lpflow_isobufsrckapwr_16 | X A fall_power | 2.0% | 4.6% [5,0] ours 0.1028 reference 0.098257 |
| lpflow_isobufsrckapwr_16 | X SLEEP rise_power | 4.1% | 6.6% [5,0] ours 0.13255 reference 0.1244 |
| lpflow_isobufsrckapwr_16 | X SLEEP fall_power | 2.9% | 8.4% [6,4] ours -0.064457 reference -0.059458 |
| lpflow_clkbufkapwr_2 | X A cell_fall | 7.0% | 14.6% [6,0] ours 0.45798 reference 0.39977 |
| lpflow_clkbufkapwr_2 | X A cell_rise | 5.5% | 18.1% [1,6] ours 1.2792 reference 1.0834 |
| lpflow_clkbufkapwr_2 | X A fall_transition | 5.2% | 21.3% [2,0] ours 0.018792 reference 0.015495 |
| lpflow_clkbufkapwr_2 | X A rise_transition | 20.0% | 26.8% [1,0] ours 0.022169 reference 0.017479 |
| lpflow_clkbufkapwr_2 | X A rise_power | 1.2% | 3.9% [6,0] ours 0.011689 reference 0.012164 |
| lpflow_clkbufkapwr_2 | X A fall_power | 2.1% | 100.1% [6,3] ours -0.0026471 reference -0.0013232 |
| lpflow_clkinvkapwr_8 | Y A cell_fall | 2.1% | 146.3% [6,0] ours 0.046768 reference 0.018986 |
| lpflow_clkinvkapwr_8 | Y A cell_rise | 6.2% | 15.9% [5,0] ours 0.13752 reference 0.1186 |
| lpflow_clkinvkapwr_8 | Y A fall_transition | 6.6% | 31.6% [0,0] ours 0.012365 reference 0.0093945 |
| lpflow_clkinvkapwr_8 | Y A rise_transition | 9.7% | 37.0% [0,0] ours 0.012935 reference 0.0094415 |
| lpflow_clkinvkapwr_8 | Y A rise_power | 7.9% | 16.4% [5,0] ours 0.07593 reference 0.065256 |
| lpflow_clkinvkapwr_8 | Y A fall_power | 6.9% | 24.0% [0,0] ours -0.016786 reference -0.022082 |
| lpflow_inputisolatch_1 | D SLEEP_B fall_constraint (setup_falling) | 27.6% | 69.0% [2,0] ours 0.046875 reference 0.15114 |
| lpflow_inputisolatch_1 | D SLEEP_B rise_constraint (setup_falling) | 34.4% | 851.9% [0,0] ours -0.0058594 reference 0.0007793 |
| lpflow_inputisolatch_1 | D SLEEP_B fall_constraint (hold_falling) | 13.8% | 666.3% [2,0] ours 0.065918 reference -0.011639 |
| lpflow_inputisolatch_1 | D SLEEP_B rise_constraint (hold_falling) | 34.4% | 325.4% [1,2] ours 0.054199 reference -0.024042 |
| lpflow_inputisolatch_1 | D  rise_power | 30.1% | 34.4% [0,6] ours -0.0019636 reference -0.0029935 |
| lpflow_inputisolatch_1 | D  fall_power | 22.4% | 23.2% [0,6] ours 0.0022976 reference 0.0029898 |
| lpflow_inputisolatch_1 | Q D cell_fall | 9.0% | 12.4% [6,0] ours 0.71191 reference 0.6331 |
| lpflow_inputisolatch_1 | Q D cell_rise | 6.6% | 22.1% [1,6] ours 1.4498 reference 1.1878 |
| lpflow_inputisolatch_1 | Q D fall_transition | 7.7% | 17.5% [4,0] ours 0.056161 reference 0.047815 |
| lpflow_inputisolatch_1 | Q D rise_transition | 23.0% | 26.3% [5,5] ours 0.7331 reference 0.58025 |
| lpflow_inputisolatch_1 | Q SLEEP_B cell_fall (rising_edge) | 6.3% | 9.5% [0,0] ours 0.29396 reference 0.26855 |
| lpflow_inputisolatch_1 | Q SLEEP_B cell_rise (rising_edge) | 5.7% | 20.4% [0,6] ours 1.5458 reference 1.2833 |
| lpflow_inputisolatch_1 | Q SLEEP_B fall_transition (rising_edge) | 8.1% | 18.3% [3,0] ours 0.056223 reference 0.047513 |
| lpflow_inputisolatch_1 | Q SLEEP_B rise_transition (rising_edge) | 23.0% | 26.5% [5,4] ours 0.29421 reference 0.23267 |
| lpflow_inputisolatch_1 | Q SLEEP_B rise_power | 3.4% | 9.2% [6,0] ours 0.018893 reference 0.020803 |
| lpflow_inputisolatch_1 | Q SLEEP_B fall_power | 6.8% | 29.7% [4,3] ours 0.0030682 reference 0.0023649 |
| lpflow_inputisolatch_1 | Q D rise_power | 2.8% | 8.6% [6,0] ours 0.020009 reference 0.021883 |
| lpflow_inputisolatch_1 | Q D fall_power | 14.6% | 19.4% [4,3] ours 0.0048171 reference 0.0040353 |
| lpflow_inputisolatch_1 | SLEEP_B SLEEP_B rise_constraint (min_pulse_width) | 0.0% | 25.1% [0,0] ours 0.23346 reference 0.31149 |
| lpflow_inputisolatch_1 | SLEEP_B  rise_power | 2.6% | 5.1% [0,4] ours 0.0086229 reference 0.0090838 |
| lpflow_inputisolatch_1 | SLEEP_B  fall_power | 16.6% | 18.3% [0,5] ours 0.013552 reference 0.016591 |

41 decks, 733 table points.
