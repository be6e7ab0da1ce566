# Yaps against the shipped sky130_fd_sc_hd__tt_025C_1v80 tables

Our ngspice characterisation at the nominal condition (tt, 25 C, 1.8 V, no threshold shift) of the kit's plain transistor netlists, compared entry by entry with the shipped tables. Error = |ours - shipped| / max(|shipped|, floor); the floor is 0 for timing and 0.162 fJ for energies, our measured integration noise (the largest energy difference between default and tightened transient controls, `yaps validate --noise-study`, docs/sensitivity.md), where near-zero entries (fall_power crossing zero with the load) would otherwise give meaningless ratios. Power kinds sum our per-supply groups, since the shipped file has one group per arc. Hidden power: the kit's input-pin groups carry no `when`; ours has one per held state and one for the states in which the pin switches the output (the energy our output arcs are net of, the mean of the held states), and the kit's is compared with that complement group (with the mean of the held states where a pin never switches the output). Bounds: median timing <= 25%, median power <= 35% per cell.

| cell | timing median | power median | verdict |
|---|---|---|---|
| lpflow_inputiso0p_1 | 10.9% | 8.7% | pass |
| lpflow_inputiso1n_1 | 5.7% | 5.6% | pass |
| lpflow_isobufsrc_4 | 6.4% | 4.7% | pass |
| lpflow_isobufsrckapwr_16 | 22.6% | 5.0% | pass |
| lpflow_clkbufkapwr_2 | 5.7% | 6.5% | pass |
| lpflow_clkinvkapwr_8 | 9.3% | 9.5% | pass |
| lpflow_inputisolatch_1 | 11.1% | 8.2% | pass |

| cell | kind | entries | median | p90 | worst (where) |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | capacitance | 2 | 32.8% | 34.9% | 35.5% (A) |
| lpflow_inputiso0p_1 | cell_fall | 98 | 12.1% | 27.9% | 48.3% (X SLEEP cell_fall[6,0] ours 0.1412 ref 0.27335) |
| lpflow_inputiso0p_1 | cell_rise | 98 | 10.6% | 16.6% | 20.4% (X SLEEP cell_rise[0,0] ours 0.11879 ref 0.1492) |
| lpflow_inputiso0p_1 | fall_transition | 98 | 10.3% | 17.0% | 19.4% (X SLEEP fall_transition[6,0] ours 0.019197 ref 0.023807) |
| lpflow_inputiso0p_1 | hidden_power | 28 | 47.0% | 49.1% | 49.4% (A  fall_power[0,0] ours 0.0013828 ref 0.0027312) |
| lpflow_inputiso0p_1 | leakage | 4 | 67.8% | 565.2% | 751.9% (!SLEEP&A) |
| lpflow_inputiso0p_1 | output_power | 196 | 6.8% | 32.6% | 64.9% (X SLEEP fall_power[6,2] ours 0.001179 ref 0.0033607) |
| lpflow_inputiso0p_1 | rise_transition | 98 | 14.8% | 19.2% | 19.9% (X A rise_transition[6,6] ours 1.7902 ref 1.4932) |
| lpflow_inputiso1n_1 | capacitance | 2 | 30.4% | 36.3% | 37.8% (A) |
| lpflow_inputiso1n_1 | cell_fall | 98 | 3.7% | 11.7% | 27.5% (X SLEEP_B cell_fall[6,0] ours 0.1992 ref 0.27492) |
| lpflow_inputiso1n_1 | cell_rise | 98 | 7.9% | 16.2% | 18.5% (X A cell_rise[0,6] ours 1.2988 ref 1.0957) |
| lpflow_inputiso1n_1 | fall_transition | 98 | 5.3% | 6.4% | 6.8% (X SLEEP_B fall_transition[6,0] ours 0.030742 ref 0.032999) |
| lpflow_inputiso1n_1 | hidden_power | 28 | 53.7% | 55.3% | 107.1% (SLEEP_B  rise_power[0,2] ours 0.00069296 ref 0.0003346) |
| lpflow_inputiso1n_1 | leakage | 4 | 336.1% | 1026.5% | 1235.0% (A&!SLEEP_B) |
| lpflow_inputiso1n_1 | output_power | 196 | 4.4% | 14.7% | 37.7% (X SLEEP_B fall_power[6,2] ours 0.0027004 ref 0.004333) |
| lpflow_inputiso1n_1 | rise_transition | 98 | 16.5% | 19.2% | 19.6% (X A rise_transition[4,6] ours 1.7888 ref 1.4962) |
| lpflow_isobufsrc_4 | capacitance | 2 | 10.1% | 12.7% | 13.4% (A) |
| lpflow_isobufsrc_4 | cell_fall | 98 | 5.3% | 14.3% | 188.3% (X SLEEP cell_fall[6,0] ours 0.025243 ref 0.008757) |
| lpflow_isobufsrc_4 | cell_rise | 98 | 9.6% | 13.3% | 22.6% (X A cell_rise[6,0] ours 0.24178 ref 0.3122) |
| lpflow_isobufsrc_4 | fall_transition | 98 | 5.1% | 9.1% | 11.0% (X A fall_transition[2,0] ours 0.024136 ref 0.02175) |
| lpflow_isobufsrc_4 | hidden_power | 28 | 19.7% | 25.0% | 28.5% (A  rise_power[0,2] ours 0.0088306 ref 0.0068704) |
| lpflow_isobufsrc_4 | leakage | 4 | 105.4% | 944.2% | 1289.3% (!A&SLEEP) |
| lpflow_isobufsrc_4 | output_power | 196 | 2.9% | 53.1% | 1970.6% (X A fall_power[4,2] ours 0.004456 ref 0.0002152) |
| lpflow_isobufsrc_4 | rise_transition | 98 | 5.1% | 8.2% | 11.9% (X SLEEP rise_transition[5,0] ours 0.10548 ref 0.094263) |
| lpflow_isobufsrckapwr_16 | capacitance | 2 | 10.2% | 12.7% | 13.3% (A) |
| lpflow_isobufsrckapwr_16 | cell_fall | 98 | 14.2% | 22.6% | 26.1% (X SLEEP cell_fall[1,6] ours 0.69668 ref 0.94313) |
| lpflow_isobufsrckapwr_16 | cell_rise | 98 | 21.4% | 24.0% | 25.0% (X SLEEP cell_rise[0,4] ours 0.25004 ref 0.33328) |
| lpflow_isobufsrckapwr_16 | fall_transition | 98 | 26.6% | 33.2% | 33.4% (X SLEEP fall_transition[1,6] ours 0.73667 ref 1.1056) |
| lpflow_isobufsrckapwr_16 | hidden_power | 28 | 20.7% | 29.2% | 34.3% (A  rise_power[0,2] ours 0.0088291 ref 0.0065748) |
| lpflow_isobufsrckapwr_16 | leakage | 4 | 59.9% | 171.1% | 209.0% (A&!SLEEP) |
| lpflow_isobufsrckapwr_16 | output_power | 196 | 3.1% | 9.3% | 14.3% (X SLEEP fall_power[6,4] ours -0.067982 ref -0.059458) |
| lpflow_isobufsrckapwr_16 | rise_transition | 98 | 25.8% | 28.2% | 28.3% (X SLEEP rise_transition[0,3] ours 0.037582 ref 0.052451) |
| lpflow_clkbufkapwr_2 | capacitance | 1 | 21.3% | 21.3% | 21.3% (A) |
| lpflow_clkbufkapwr_2 | cell_fall | 49 | 4.7% | 8.4% | 9.3% (X A cell_fall[0,2] ours 0.079362 ref 0.087503) |
| lpflow_clkbufkapwr_2 | cell_rise | 49 | 12.7% | 19.0% | 27.2% (X A cell_rise[6,0] ours 0.17506 ref 0.24062) |
| lpflow_clkbufkapwr_2 | fall_transition | 49 | 6.6% | 8.2% | 8.8% (X A fall_transition[6,3] ours 0.078365 ref 0.085882) |
| lpflow_clkbufkapwr_2 | leakage | 2 | 104.9% | 156.1% | 168.9% (A) |
| lpflow_clkbufkapwr_2 | output_power | 98 | 6.5% | 22.5% | 219.2% (X A fall_power[6,3] ours -0.0042237 ref -0.0013232) |
| lpflow_clkbufkapwr_2 | rise_transition | 49 | 2.1% | 6.3% | 7.9% (X A rise_transition[5,2] ours 0.046714 ref 0.050746) |
| lpflow_clkinvkapwr_8 | capacitance | 1 | 11.6% | 11.6% | 11.6% (A) |
| lpflow_clkinvkapwr_8 | cell_fall | 49 | 11.9% | 17.5% | 24.2% (Y A cell_fall[6,0] ours 0.01439 ref 0.018986) |
| lpflow_clkinvkapwr_8 | cell_rise | 49 | 7.3% | 12.4% | 17.0% (Y A cell_rise[0,1] ours 0.015311 ref 0.018451) |
| lpflow_clkinvkapwr_8 | fall_transition | 49 | 9.8% | 16.9% | 17.1% (Y A fall_transition[4,6] ours 1.2124 ref 1.4633) |
| lpflow_clkinvkapwr_8 | leakage | 2 | 324.2% | 531.8% | 583.7% (!A) |
| lpflow_clkinvkapwr_8 | output_power | 98 | 9.5% | 42.8% | 169.6% (Y A fall_power[6,0] ours 0.0033958 ref -0.0048772) |
| lpflow_clkinvkapwr_8 | rise_transition | 49 | 6.1% | 11.9% | 12.3% (Y A rise_transition[0,6] ours 1.2537 ref 1.4299) |
| lpflow_inputisolatch_1 | capacitance | 2 | 23.1% | 24.8% | 25.2% (SLEEP_B) |
| lpflow_inputisolatch_1 | cell_fall | 98 | 7.1% | 17.2% | 28.6% (Q SLEEP_B cell_fall (rising_edge)[6,0] ours 0.32841 ref 0.46012) |
| lpflow_inputisolatch_1 | cell_rise | 98 | 12.0% | 26.3% | 38.6% (Q SLEEP_B cell_rise (rising_edge)[6,0] ours 0.24475 ref 0.39848) |
| lpflow_inputisolatch_1 | fall_constraint | 18 | 25.3% | 59.7% | 477.6% (D SLEEP_B fall_constraint (hold_falling)[2,0] ours 0.043945 ref -0.011639) |
| lpflow_inputisolatch_1 | fall_transition | 98 | 10.7% | 12.1% | 12.4% (Q D fall_transition[0,0] ours 0.0422 ref 0.048201) |
| lpflow_inputisolatch_1 | hidden_power | 14 | 30.1% | 32.0% | 35.5% (D  rise_power[0,6] ours -0.0019296 ref -0.0029935) |
| lpflow_inputisolatch_1 | leakage | 6 | 3244.2% | 4986.5% | 6478.6% (!D&!SLEEP_B&!Q) |
| lpflow_inputisolatch_1 | output_power | 196 | 7.4% | 38.7% | 132.2% (Q SLEEP_B fall_power[5,3] ours 0.0055336 ref 0.0023828) |
| lpflow_inputisolatch_1 | rise_constraint | 18 | 8.9% | 110.6% | 1027.8% (D SLEEP_B rise_constraint (setup_falling)[0,0] ours 0.0087891 ref 0.0007793) |
| lpflow_inputisolatch_1 | rise_transition | 98 | 12.1% | 14.5% | 15.2% (Q D rise_transition[0,0] ours 0.027411 ref 0.03234) |

## Per arc table

| cell | table | median | worst (entry) |
|---|---|---|---|
| lpflow_inputiso0p_1 | A  rise_power | 48.8% | 49.0% [0,1] ours -0.0013886 reference -0.0027227 |
| lpflow_inputiso0p_1 | A  fall_power | 49.1% | 49.4% [0,0] ours 0.0013828 reference 0.0027312 |
| lpflow_inputiso0p_1 | SLEEP  rise_power | 33.7% | 39.2% [0,4] ours 0.0012969 reference 0.0021334 |
| lpflow_inputiso0p_1 | SLEEP  fall_power | 44.2% | 45.2% [0,4] ours 0.0034302 reference 0.0062576 |
| lpflow_inputiso0p_1 | X A cell_fall | 7.1% | 13.9% [0,0] ours 0.10333 reference 0.11999 |
| lpflow_inputiso0p_1 | X A cell_rise | 10.9% | 17.7% [0,6] ours 1.3234 reference 1.1244 |
| lpflow_inputiso0p_1 | X A fall_transition | 9.9% | 16.2% [3,0] ours 0.019922 reference 0.023779 |
| lpflow_inputiso0p_1 | X A rise_transition | 14.9% | 19.9% [6,6] ours 1.7902 reference 1.4932 |
| lpflow_inputiso0p_1 | X SLEEP cell_fall | 21.9% | 48.3% [6,0] ours 0.1412 reference 0.27335 |
| lpflow_inputiso0p_1 | X SLEEP cell_rise | 10.0% | 20.4% [0,0] ours 0.11879 reference 0.1492 |
| lpflow_inputiso0p_1 | X SLEEP fall_transition | 11.1% | 19.4% [6,0] ours 0.019197 reference 0.023807 |
| lpflow_inputiso0p_1 | X SLEEP rise_transition | 14.8% | 19.9% [6,6] ours 1.7896 reference 1.4927 |
| lpflow_inputiso0p_1 | X A rise_power | 4.7% | 15.7% [5,0] ours 0.0092258 reference 0.010948 |
| lpflow_inputiso0p_1 | X A fall_power | 12.0% | 38.3% [4,2] ours 0.0020048 reference 0.0032511 |
| lpflow_inputiso0p_1 | X SLEEP rise_power | 3.2% | 10.7% [6,0] ours 0.0093235 reference 0.010446 |
| lpflow_inputiso0p_1 | X SLEEP fall_power | 14.6% | 64.9% [6,2] ours 0.001179 reference 0.0033607 |
| lpflow_inputiso1n_1 | A  rise_power | 54.0% | 54.2% [0,6] ours -0.001379 reference -0.0030087 |
| lpflow_inputiso1n_1 | A  fall_power | 54.8% | 56.7% [0,0] ours 0.0013422 reference 0.0030986 |
| lpflow_inputiso1n_1 | SLEEP_B  rise_power | 45.2% | 107.1% [0,2] ours 0.00069296 reference 0.0003346 |
| lpflow_inputiso1n_1 | SLEEP_B  fall_power | 35.0% | 36.3% [0,5] ours 0.0048312 reference 0.0075849 |
| lpflow_inputiso1n_1 | X A cell_fall | 2.9% | 4.7% [0,0] ours 0.1742 reference 0.18272 |
| lpflow_inputiso1n_1 | X A cell_rise | 8.6% | 18.5% [0,6] ours 1.2988 reference 1.0957 |
| lpflow_inputiso1n_1 | X A fall_transition | 5.3% | 6.8% [3,0] ours 0.030553 reference 0.032779 |
| lpflow_inputiso1n_1 | X A rise_transition | 16.4% | 19.6% [4,6] ours 1.7888 reference 1.4962 |
| lpflow_inputiso1n_1 | X SLEEP_B cell_fall | 5.8% | 27.5% [6,0] ours 0.1992 reference 0.27492 |
| lpflow_inputiso1n_1 | X SLEEP_B cell_rise | 6.7% | 17.0% [1,6] ours 1.3554 reference 1.1584 |
| lpflow_inputiso1n_1 | X SLEEP_B fall_transition | 5.4% | 6.8% [6,0] ours 0.030742 reference 0.032999 |
| lpflow_inputiso1n_1 | X SLEEP_B rise_transition | 16.7% | 19.3% [1,6] ours 1.7887 reference 1.4995 |
| lpflow_inputiso1n_1 | X A rise_power | 4.0% | 16.3% [5,0] ours 0.008056 reference 0.0096198 |
| lpflow_inputiso1n_1 | X A fall_power | 3.3% | 25.1% [6,2] ours 0.0033976 reference 0.0045382 |
| lpflow_inputiso1n_1 | X SLEEP_B rise_power | 5.1% | 15.1% [0,0] ours 0.0079421 reference 0.0093548 |
| lpflow_inputiso1n_1 | X SLEEP_B fall_power | 4.6% | 37.7% [6,2] ours 0.0027004 reference 0.004333 |
| lpflow_isobufsrc_4 | A  rise_power | 23.2% | 28.5% [0,2] ours 0.0088306 reference 0.0068704 |
| lpflow_isobufsrc_4 | A  fall_power | 18.9% | 24.7% [0,6] ours 0.018811 reference 0.024992 |
| lpflow_isobufsrc_4 | SLEEP  rise_power | 17.2% | 18.4% [0,6] ours -0.012925 reference -0.015845 |
| lpflow_isobufsrc_4 | SLEEP  fall_power | 21.3% | 23.0% [0,0] ours 0.012584 reference 0.016341 |
| lpflow_isobufsrc_4 | X A cell_fall | 7.1% | 19.5% [6,0] ours 0.5636 reference 0.47166 |
| lpflow_isobufsrc_4 | X A cell_rise | 10.4% | 22.6% [6,0] ours 0.24178 reference 0.3122 |
| lpflow_isobufsrc_4 | X A fall_transition | 5.9% | 11.0% [2,0] ours 0.024136 reference 0.02175 |
| lpflow_isobufsrc_4 | X A rise_transition | 3.8% | 8.7% [1,6] ours 1.3618 reference 1.4915 |
| lpflow_isobufsrc_4 | X SLEEP cell_fall | 4.1% | 188.3% [6,0] ours 0.025243 reference 0.008757 |
| lpflow_isobufsrc_4 | X SLEEP cell_rise | 8.6% | 12.7% [0,0] ours 0.057785 reference 0.066219 |
| lpflow_isobufsrc_4 | X SLEEP fall_transition | 4.2% | 8.0% [0,6] ours 0.27963 reference 0.3039 |
| lpflow_isobufsrc_4 | X SLEEP rise_transition | 5.9% | 11.9% [5,0] ours 0.10548 reference 0.094263 |
| lpflow_isobufsrc_4 | X A rise_power | 6.1% | 12.0% [6,0] ours 0.019036 reference 0.021633 |
| lpflow_isobufsrc_4 | X A fall_power | 29.9% | 1970.6% [4,2] ours 0.004456 reference 0.0002152 |
| lpflow_isobufsrc_4 | X SLEEP rise_power | 1.5% | 8.2% [6,0] ours 0.026868 reference 0.024821 |
| lpflow_isobufsrc_4 | X SLEEP fall_power | 3.4% | 63.1% [1,3] ours -0.00078935 reference -0.0021376 |
| lpflow_isobufsrckapwr_16 | A  rise_power | 28.6% | 34.3% [0,2] ours 0.0088291 reference 0.0065748 |
| lpflow_isobufsrckapwr_16 | A  fall_power | 18.9% | 24.6% [0,6] ours 0.018811 reference 0.024957 |
| lpflow_isobufsrckapwr_16 | SLEEP  rise_power | 17.1% | 18.4% [0,6] ours -0.012925 reference -0.015849 |
| lpflow_isobufsrckapwr_16 | SLEEP  fall_power | 21.7% | 23.6% [0,0] ours 0.012577 reference 0.016454 |
| lpflow_isobufsrckapwr_16 | X A cell_fall | 7.0% | 22.5% [0,6] ours 0.79267 reference 1.0226 |
| lpflow_isobufsrckapwr_16 | X A cell_rise | 21.3% | 24.5% [6,4] ours 0.442 reference 0.58572 |
| lpflow_isobufsrckapwr_16 | X A fall_transition | 26.3% | 33.3% [2,6] ours 0.73667 reference 1.1044 |
| lpflow_isobufsrckapwr_16 | X A rise_transition | 25.8% | 28.3% [4,3] ours 0.0376 reference 0.05245 |
| lpflow_isobufsrckapwr_16 | X SLEEP cell_fall | 17.7% | 26.1% [1,6] ours 0.69668 reference 0.94313 |
| lpflow_isobufsrckapwr_16 | X SLEEP cell_rise | 21.5% | 25.0% [0,4] ours 0.25004 reference 0.33328 |
| lpflow_isobufsrckapwr_16 | X SLEEP fall_transition | 27.0% | 33.4% [1,6] ours 0.73667 reference 1.1056 |
| lpflow_isobufsrckapwr_16 | X SLEEP rise_transition | 25.8% | 28.3% [0,3] ours 0.037582 reference 0.052451 |
| lpflow_isobufsrckapwr_16 | X A rise_power | 6.9% | 12.2% [6,0] ours 0.11166 reference 0.12719 |
| lpflow_isobufsrckapwr_16 | X A fall_power | 1.3% | 9.4% [2,4] ours -0.075156 reference -0.068669 |
| lpflow_isobufsrckapwr_16 | X SLEEP rise_power | 5.2% | 7.9% [6,0] ours 0.1181 reference 0.12817 |
| lpflow_isobufsrckapwr_16 | X SLEEP fall_power | 1.1% | 14.3% [6,4] ours -0.067982 reference -0.059458 |
| lpflow_clkbufkapwr_2 | X A cell_fall | 4.7% | 9.3% [0,2] ours 0.079362 reference 0.087503 |
| lpflow_clkbufkapwr_2 | X A cell_rise | 12.7% | 27.2% [6,0] ours 0.17506 reference 0.24062 |
| lpflow_clkbufkapwr_2 | X A fall_transition | 6.6% | 8.8% [6,3] ours 0.078365 reference 0.085882 |
| lpflow_clkbufkapwr_2 | X A rise_transition | 2.1% | 7.9% [5,2] ours 0.046714 reference 0.050746 |
| lpflow_clkbufkapwr_2 | X A rise_power | 3.1% | 14.4% [6,0] ours 0.010418 reference 0.012164 |
| lpflow_clkbufkapwr_2 | X A fall_power | 11.7% | 219.2% [6,3] ours -0.0042237 reference -0.0013232 |
| lpflow_clkinvkapwr_8 | Y A cell_fall | 11.9% | 24.2% [6,0] ours 0.01439 reference 0.018986 |
| lpflow_clkinvkapwr_8 | Y A cell_rise | 7.3% | 17.0% [0,1] ours 0.015311 reference 0.018451 |
| lpflow_clkinvkapwr_8 | Y A fall_transition | 9.8% | 17.1% [4,6] ours 1.2124 reference 1.4633 |
| lpflow_clkinvkapwr_8 | Y A rise_transition | 6.1% | 12.3% [0,6] ours 1.2537 reference 1.4299 |
| lpflow_clkinvkapwr_8 | Y A rise_power | 8.3% | 16.8% [0,0] ours 0.0527 reference 0.063333 |
| lpflow_clkinvkapwr_8 | Y A fall_power | 16.8% | 169.6% [6,0] ours 0.0033958 reference -0.0048772 |
| lpflow_inputisolatch_1 | D SLEEP_B fall_constraint (setup_falling) | 30.4% | 69.0% [2,0] ours 0.046875 reference 0.15114 |
| lpflow_inputisolatch_1 | D SLEEP_B rise_constraint (setup_falling) | 7.3% | 1027.8% [0,0] ours 0.0087891 reference 0.0007793 |
| lpflow_inputisolatch_1 | D SLEEP_B fall_constraint (hold_falling) | 14.4% | 477.6% [2,0] ours 0.043945 reference -0.011639 |
| lpflow_inputisolatch_1 | D SLEEP_B rise_constraint (hold_falling) | 9.0% | 197.5% [1,2] ours 0.023438 reference -0.024042 |
| lpflow_inputisolatch_1 | D  rise_power | 30.9% | 35.5% [0,6] ours -0.0019296 reference -0.0029935 |
| lpflow_inputisolatch_1 | D  fall_power | 29.0% | 29.8% [0,6] ours 0.0020974 reference 0.0029898 |
| lpflow_inputisolatch_1 | Q D cell_fall | 5.3% | 7.1% [0,3] ours 0.31805 reference 0.34235 |
| lpflow_inputisolatch_1 | Q D cell_rise | 10.5% | 18.2% [6,0] ours 0.2856 reference 0.34932 |
| lpflow_inputisolatch_1 | Q D fall_transition | 10.9% | 12.4% [0,0] ours 0.0422 reference 0.048201 |
| lpflow_inputisolatch_1 | Q D rise_transition | 12.1% | 15.2% [0,0] ours 0.027411 reference 0.03234 |
| lpflow_inputisolatch_1 | Q SLEEP_B cell_fall (rising_edge) | 11.9% | 28.6% [6,0] ours 0.32841 reference 0.46012 |
| lpflow_inputisolatch_1 | Q SLEEP_B cell_rise (rising_edge) | 21.5% | 38.6% [6,0] ours 0.24475 reference 0.39848 |
| lpflow_inputisolatch_1 | Q SLEEP_B fall_transition (rising_edge) | 10.7% | 12.1% [5,2] ours 0.064542 reference 0.073399 |
| lpflow_inputisolatch_1 | Q SLEEP_B rise_transition (rising_edge) | 12.1% | 15.1% [5,0] ours 0.027417 reference 0.0323 |
| lpflow_inputisolatch_1 | Q SLEEP_B rise_power | 4.1% | 9.4% [4,0] ours 0.021438 reference 0.019603 |
| lpflow_inputisolatch_1 | Q SLEEP_B fall_power | 32.7% | 132.2% [5,3] ours 0.0055336 reference 0.0023828 |
| lpflow_inputisolatch_1 | Q D rise_power | 10.6% | 20.7% [6,0] ours 0.017359 reference 0.021883 |
| lpflow_inputisolatch_1 | Q D fall_power | 4.6% | 65.8% [6,3] ours 0.0020479 reference 0.0059922 |

36 decks, 713 table points.
