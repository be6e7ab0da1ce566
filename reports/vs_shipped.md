# Yaps against the shipped sky130_fd_sc_hd__tt_025C_1v80 tables

Our ngspice characterisation at the nominal condition (tt, 25 C, 1.8 V, no threshold shift) of the kit's plain transistor netlists, compared entry by entry with the shipped tables. Error = |ours - shipped| / max(|shipped|, floor); the floor is 0 for timing and 0.494 fJ for energies, our measured integration noise (the largest energy difference between default and tightened transient controls, `yaps validate --noise-study`, docs/sensitivity.md), where near-zero entries (fall_power crossing zero with the load) would otherwise give meaningless ratios. Power kinds sum our per-supply groups, since the shipped file has one group per arc. Hidden power: the kit's input-pin groups carry no `when`; ours has one per held state and one for the states in which the pin switches the output (the energy our output arcs are net of, the mean of the held states), and the kit's is compared with that complement group (with the mean of the held states where a pin never switches the output). Bounds: median timing <= 25%, median power <= 35% per cell. Leakage is each `when` state's DC operating point, every supply's current counted (the nwell's booked to the supply that biases it), gmin 1e-18 (docs/leakage.md); its median per cell has no bound yet, and where it is above 35% it stands in UNMET.md. Constraints (setup, hold, min_pulse_width) are kinds of their own, outside the timing median.

| cell | timing median | power median | verdict | leakage median |
|---|---|---|---|---|
| lpflow_inputiso0p_1 | 10.9% | 8.7% | pass | 29.2% |
| lpflow_inputiso1n_1 | 5.6% | 5.7% | pass | 114.7% |
| lpflow_isobufsrc_4 | 6.4% | 4.7% | pass | 120.5% |
| lpflow_isobufsrckapwr_16 | 22.6% | 5.0% | pass | 193.3% |
| lpflow_clkbufkapwr_2 | 5.9% | 6.5% | pass | 20.3% |
| lpflow_clkinvkapwr_8 | 9.3% | 9.5% | pass | 166.7% |
| lpflow_inputisolatch_1 | 11.1% | 12.4% | pass | 49.3% |

| cell | kind | entries | median | p90 | worst (where) |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | capacitance | 2 | 32.8% | 34.9% | 35.5% (A) |
| lpflow_inputiso0p_1 | cell_fall | 98 | 12.1% | 27.9% | 48.3% (X SLEEP cell_fall[6,0] ours 0.14119 ref 0.27335) |
| lpflow_inputiso0p_1 | cell_rise | 98 | 10.6% | 16.6% | 20.3% (X SLEEP cell_rise[0,0] ours 0.11885 ref 0.1492) |
| lpflow_inputiso0p_1 | fall_transition | 98 | 10.2% | 17.2% | 19.6% (X SLEEP fall_transition[6,0] ours 0.019152 ref 0.023807) |
| lpflow_inputiso0p_1 | hidden_power | 28 | 47.0% | 49.1% | 49.3% (A  fall_power[0,1] ours 0.001384 ref 0.0027277) |
| lpflow_inputiso0p_1 | leakage | 4 | 29.2% | 446.3% | 613.5% (!SLEEP&A) |
| lpflow_inputiso0p_1 | output_power | 196 | 6.8% | 32.6% | 64.8% (X SLEEP fall_power[6,2] ours 0.0011816 ref 0.0033607) |
| lpflow_inputiso0p_1 | rise_transition | 98 | 14.8% | 19.2% | 19.9% (X A rise_transition[6,6] ours 1.7902 ref 1.4932) |
| lpflow_inputiso1n_1 | capacitance | 2 | 30.4% | 36.3% | 37.8% (A) |
| lpflow_inputiso1n_1 | cell_fall | 98 | 3.7% | 11.7% | 27.5% (X SLEEP_B cell_fall[6,0] ours 0.19919 ref 0.27492) |
| lpflow_inputiso1n_1 | cell_rise | 98 | 7.9% | 16.2% | 18.5% (X A cell_rise[0,6] ours 1.2989 ref 1.0957) |
| lpflow_inputiso1n_1 | fall_transition | 98 | 5.3% | 6.3% | 6.9% (X SLEEP_B fall_transition[6,0] ours 0.030732 ref 0.032999) |
| lpflow_inputiso1n_1 | hidden_power | 28 | 53.9% | 56.0% | 72.2% (SLEEP_B  rise_power[0,2] ours 0.00069122 ref 0.0003346) |
| lpflow_inputiso1n_1 | leakage | 4 | 114.7% | 386.5% | 476.5% (A&!SLEEP_B) |
| lpflow_inputiso1n_1 | output_power | 196 | 4.4% | 14.7% | 37.6% (X SLEEP_B fall_power[6,2] ours 0.0027023 ref 0.004333) |
| lpflow_inputiso1n_1 | rise_transition | 98 | 16.5% | 19.2% | 19.6% (X A rise_transition[4,6] ours 1.7888 ref 1.4962) |
| lpflow_isobufsrc_4 | capacitance | 2 | 10.0% | 12.7% | 13.4% (A) |
| lpflow_isobufsrc_4 | cell_fall | 98 | 5.3% | 14.2% | 187.5% (X SLEEP cell_fall[6,0] ours 0.025178 ref 0.008757) |
| lpflow_isobufsrc_4 | cell_rise | 98 | 9.6% | 13.3% | 22.6% (X A cell_rise[6,0] ours 0.24178 ref 0.3122) |
| lpflow_isobufsrc_4 | fall_transition | 98 | 4.9% | 9.1% | 11.0% (X A fall_transition[3,0] ours 0.024185 ref 0.021792) |
| lpflow_isobufsrc_4 | hidden_power | 28 | 19.7% | 25.1% | 28.5% (A  rise_power[0,2] ours 0.0088295 ref 0.0068704) |
| lpflow_isobufsrc_4 | leakage | 4 | 120.5% | 1582.4% | 2188.3% (!A&SLEEP) |
| lpflow_isobufsrc_4 | output_power | 196 | 2.9% | 53.0% | 858.4% (X A fall_power[4,2] ours 0.0044558 ref 0.0002152) |
| lpflow_isobufsrc_4 | rise_transition | 98 | 5.1% | 8.2% | 12.0% (X SLEEP rise_transition[5,0] ours 0.10554 ref 0.094263) |
| lpflow_isobufsrckapwr_16 | capacitance | 2 | 10.2% | 12.7% | 13.3% (A) |
| lpflow_isobufsrckapwr_16 | cell_fall | 98 | 14.2% | 22.6% | 26.1% (X SLEEP cell_fall[1,6] ours 0.69669 ref 0.94313) |
| lpflow_isobufsrckapwr_16 | cell_rise | 98 | 21.4% | 24.0% | 25.0% (X SLEEP cell_rise[0,4] ours 0.2501 ref 0.33328) |
| lpflow_isobufsrckapwr_16 | fall_transition | 98 | 26.5% | 33.2% | 33.4% (X SLEEP fall_transition[1,6] ours 0.73667 ref 1.1056) |
| lpflow_isobufsrckapwr_16 | hidden_power | 28 | 20.7% | 29.4% | 34.3% (A  rise_power[0,2] ours 0.0088287 ref 0.0065748) |
| lpflow_isobufsrckapwr_16 | leakage | 4 | 193.3% | 360.9% | 398.0% (!A&SLEEP) |
| lpflow_isobufsrckapwr_16 | output_power | 196 | 3.0% | 9.3% | 14.4% (X SLEEP fall_power[6,4] ours -0.068027 ref -0.059458) |
| lpflow_isobufsrckapwr_16 | rise_transition | 98 | 25.9% | 28.0% | 28.5% (X SLEEP rise_transition[0,3] ours 0.037512 ref 0.052451) |
| lpflow_clkbufkapwr_2 | capacitance | 1 | 21.3% | 21.3% | 21.3% (A) |
| lpflow_clkbufkapwr_2 | cell_fall | 49 | 4.7% | 8.4% | 9.2% (X A cell_fall[0,2] ours 0.079472 ref 0.087503) |
| lpflow_clkbufkapwr_2 | cell_rise | 49 | 12.6% | 18.9% | 27.2% (X A cell_rise[6,0] ours 0.17506 ref 0.24062) |
| lpflow_clkbufkapwr_2 | fall_transition | 49 | 6.6% | 8.1% | 8.5% (X A fall_transition[0,2] ours 0.026383 ref 0.028834) |
| lpflow_clkbufkapwr_2 | leakage | 2 | 20.3% | 22.4% | 23.0% (A) |
| lpflow_clkbufkapwr_2 | output_power | 98 | 6.5% | 22.5% | 219.1% (X A fall_power[6,3] ours -0.0042227 ref -0.0013232) |
| lpflow_clkbufkapwr_2 | rise_transition | 49 | 2.0% | 6.8% | 7.8% (X A rise_transition[5,2] ours 0.04679 ref 0.050746) |
| lpflow_clkinvkapwr_8 | capacitance | 1 | 11.6% | 11.6% | 11.6% (A) |
| lpflow_clkinvkapwr_8 | cell_fall | 49 | 11.9% | 17.3% | 24.2% (Y A cell_fall[6,0] ours 0.014388 ref 0.018986) |
| lpflow_clkinvkapwr_8 | cell_rise | 49 | 7.3% | 12.3% | 16.5% (Y A cell_rise[0,2] ours 0.018993 ref 0.022758) |
| lpflow_clkinvkapwr_8 | fall_transition | 49 | 9.7% | 16.9% | 17.1% (Y A fall_transition[4,6] ours 1.2124 ref 1.4633) |
| lpflow_clkinvkapwr_8 | leakage | 2 | 166.7% | 228.3% | 243.7% (A) |
| lpflow_clkinvkapwr_8 | output_power | 98 | 9.5% | 42.8% | 169.6% (Y A fall_power[6,0] ours 0.003395 ref -0.0048772) |
| lpflow_clkinvkapwr_8 | rise_transition | 49 | 6.3% | 11.9% | 12.3% (Y A rise_transition[0,6] ours 1.2537 ref 1.4299) |
| lpflow_inputisolatch_1 | capacitance | 2 | 23.1% | 24.8% | 25.2% (SLEEP_B) |
| lpflow_inputisolatch_1 | cell_fall | 98 | 7.1% | 17.2% | 28.6% (Q SLEEP_B cell_fall (rising_edge)[6,0] ours 0.32841 ref 0.46012) |
| lpflow_inputisolatch_1 | cell_rise | 98 | 12.0% | 26.3% | 38.6% (Q SLEEP_B cell_rise (rising_edge)[6,0] ours 0.24476 ref 0.39848) |
| lpflow_inputisolatch_1 | fall_transition | 98 | 10.6% | 12.0% | 12.5% (Q D fall_transition[0,0] ours 0.04218 ref 0.048201) |
| lpflow_inputisolatch_1 | hidden_power | 28 | 33.9% | 44.3% | 45.6% (SLEEP_B  fall_power[0,4] ours 0.0088212 ref 0.01621) |
| lpflow_inputisolatch_1 | hold_falling fall_constraint | 9 | 14.4% | 131.0% | 477.6% (D SLEEP_B fall_constraint (hold_falling)[2,0] ours 0.043945 ref -0.011639) |
| lpflow_inputisolatch_1 | hold_falling rise_constraint | 9 | 8.8% | 83.4% | 197.5% (D SLEEP_B rise_constraint (hold_falling)[1,2] ours 0.023438 ref -0.024042) |
| lpflow_inputisolatch_1 | leakage | 6 | 49.3% | 115.4% | 123.2% (D&!SLEEP_B&Q) |
| lpflow_inputisolatch_1 | min_pulse_width rise_constraint | 3 | 0.0% | 30.6% | 38.2% (SLEEP_B SLEEP_B rise_constraint (min_pulse_width)[0,0] ours 0.19245 ref 0.31149) |
| lpflow_inputisolatch_1 | output_power | 196 | 10.0% | 22.3% | 104.1% (Q SLEEP_B fall_power[6,3] ours -0.00016262 ref 0.0039812) |
| lpflow_inputisolatch_1 | rise_transition | 98 | 12.1% | 14.5% | 15.6% (Q D rise_transition[0,0] ours 0.027308 ref 0.03234) |
| lpflow_inputisolatch_1 | setup_falling fall_constraint | 9 | 30.4% | 58.4% | 69.0% (D SLEEP_B fall_constraint (setup_falling)[2,0] ours 0.046875 ref 0.15114) |
| lpflow_inputisolatch_1 | setup_falling rise_constraint | 9 | 7.3% | 264.2% | 1027.8% (D SLEEP_B rise_constraint (setup_falling)[0,0] ours 0.0087891 ref 0.0007793) |

## Per arc table

| cell | table | median | worst (entry) |
|---|---|---|---|
| lpflow_inputiso0p_1 | A  rise_power | 48.8% | 49.0% [0,1] ours -0.0013883 reference -0.0027227 |
| lpflow_inputiso0p_1 | A  fall_power | 49.1% | 49.3% [0,1] ours 0.001384 reference 0.0027277 |
| lpflow_inputiso0p_1 | SLEEP  rise_power | 33.5% | 39.1% [0,4] ours 0.0012982 reference 0.0021334 |
| lpflow_inputiso0p_1 | SLEEP  fall_power | 44.2% | 45.2% [0,3] ours 0.0033819 reference 0.0061711 |
| lpflow_inputiso0p_1 | X A cell_fall | 7.1% | 13.8% [0,0] ours 0.10346 reference 0.11999 |
| lpflow_inputiso0p_1 | X A cell_rise | 10.8% | 17.7% [0,6] ours 1.3235 reference 1.1244 |
| lpflow_inputiso0p_1 | X A fall_transition | 9.9% | 16.4% [3,0] ours 0.019882 reference 0.023779 |
| lpflow_inputiso0p_1 | X A rise_transition | 14.9% | 19.9% [6,6] ours 1.7902 reference 1.4932 |
| lpflow_inputiso0p_1 | X SLEEP cell_fall | 21.8% | 48.3% [6,0] ours 0.14119 reference 0.27335 |
| lpflow_inputiso0p_1 | X SLEEP cell_rise | 10.0% | 20.3% [0,0] ours 0.11885 reference 0.1492 |
| lpflow_inputiso0p_1 | X SLEEP fall_transition | 11.0% | 19.6% [6,0] ours 0.019152 reference 0.023807 |
| lpflow_inputiso0p_1 | X SLEEP rise_transition | 14.8% | 19.9% [6,6] ours 1.7896 reference 1.4927 |
| lpflow_inputiso0p_1 | X A rise_power | 4.8% | 15.7% [5,0] ours 0.0092258 reference 0.010948 |
| lpflow_inputiso0p_1 | X A fall_power | 12.0% | 38.3% [4,2] ours 0.0020062 reference 0.0032511 |
| lpflow_inputiso0p_1 | X SLEEP rise_power | 3.3% | 10.8% [6,0] ours 0.0093233 reference 0.010446 |
| lpflow_inputiso0p_1 | X SLEEP fall_power | 14.7% | 64.8% [6,2] ours 0.0011816 reference 0.0033607 |
| lpflow_inputiso1n_1 | A  rise_power | 54.0% | 54.2% [0,6] ours -0.0013791 reference -0.0030087 |
| lpflow_inputiso1n_1 | A  fall_power | 54.9% | 56.6% [0,0] ours 0.0013457 reference 0.0030986 |
| lpflow_inputiso1n_1 | SLEEP_B  rise_power | 41.6% | 72.2% [0,2] ours 0.00069122 reference 0.0003346 |
| lpflow_inputiso1n_1 | SLEEP_B  fall_power | 35.0% | 36.3% [0,5] ours 0.0048313 reference 0.0075849 |
| lpflow_inputiso1n_1 | X A cell_fall | 2.9% | 4.6% [0,0] ours 0.17428 reference 0.18272 |
| lpflow_inputiso1n_1 | X A cell_rise | 8.7% | 18.5% [0,6] ours 1.2989 reference 1.0957 |
| lpflow_inputiso1n_1 | X A fall_transition | 5.2% | 6.8% [3,0] ours 0.030539 reference 0.032779 |
| lpflow_inputiso1n_1 | X A rise_transition | 16.4% | 19.6% [4,6] ours 1.7888 reference 1.4962 |
| lpflow_inputiso1n_1 | X SLEEP_B cell_fall | 5.8% | 27.5% [6,0] ours 0.19919 reference 0.27492 |
| lpflow_inputiso1n_1 | X SLEEP_B cell_rise | 6.7% | 17.0% [1,6] ours 1.3554 reference 1.1584 |
| lpflow_inputiso1n_1 | X SLEEP_B fall_transition | 5.3% | 6.9% [6,0] ours 0.030732 reference 0.032999 |
| lpflow_inputiso1n_1 | X SLEEP_B rise_transition | 16.7% | 19.3% [1,6] ours 1.7887 reference 1.4995 |
| lpflow_inputiso1n_1 | X A rise_power | 4.0% | 16.3% [5,0] ours 0.0080564 reference 0.0096198 |
| lpflow_inputiso1n_1 | X A fall_power | 3.4% | 25.1% [6,2] ours 0.0033983 reference 0.0045382 |
| lpflow_inputiso1n_1 | X SLEEP_B rise_power | 5.1% | 15.1% [0,0] ours 0.0079417 reference 0.0093548 |
| lpflow_inputiso1n_1 | X SLEEP_B fall_power | 4.5% | 37.6% [6,2] ours 0.0027023 reference 0.004333 |
| lpflow_isobufsrc_4 | A  rise_power | 23.2% | 28.5% [0,2] ours 0.0088295 reference 0.0068704 |
| lpflow_isobufsrc_4 | A  fall_power | 19.0% | 24.7% [0,6] ours 0.018811 reference 0.024992 |
| lpflow_isobufsrc_4 | SLEEP  rise_power | 17.2% | 18.4% [0,6] ours -0.012926 reference -0.015845 |
| lpflow_isobufsrc_4 | SLEEP  fall_power | 21.3% | 22.8% [0,0] ours 0.012608 reference 0.016341 |
| lpflow_isobufsrc_4 | X A cell_fall | 7.1% | 19.5% [6,0] ours 0.5636 reference 0.47166 |
| lpflow_isobufsrc_4 | X A cell_rise | 10.4% | 22.6% [6,0] ours 0.24178 reference 0.3122 |
| lpflow_isobufsrc_4 | X A fall_transition | 5.7% | 11.0% [3,0] ours 0.024185 reference 0.021792 |
| lpflow_isobufsrc_4 | X A rise_transition | 3.8% | 8.7% [1,6] ours 1.3618 reference 1.4915 |
| lpflow_isobufsrc_4 | X SLEEP cell_fall | 4.1% | 187.5% [6,0] ours 0.025178 reference 0.008757 |
| lpflow_isobufsrc_4 | X SLEEP cell_rise | 8.6% | 12.6% [0,0] ours 0.057871 reference 0.066219 |
| lpflow_isobufsrc_4 | X SLEEP fall_transition | 4.4% | 8.0% [0,6] ours 0.27962 reference 0.3039 |
| lpflow_isobufsrc_4 | X SLEEP rise_transition | 5.9% | 12.0% [5,0] ours 0.10554 reference 0.094263 |
| lpflow_isobufsrc_4 | X A rise_power | 6.1% | 12.0% [6,0] ours 0.019037 reference 0.021633 |
| lpflow_isobufsrc_4 | X A fall_power | 29.7% | 858.4% [4,2] ours 0.0044558 reference 0.0002152 |
| lpflow_isobufsrc_4 | X SLEEP rise_power | 1.5% | 8.3% [6,0] ours 0.026869 reference 0.024821 |
| lpflow_isobufsrc_4 | X SLEEP fall_power | 3.4% | 64.5% [0,3] ours -0.00061176 reference -0.0017234 |
| lpflow_isobufsrckapwr_16 | A  rise_power | 28.7% | 34.3% [0,2] ours 0.0088287 reference 0.0065748 |
| lpflow_isobufsrckapwr_16 | A  fall_power | 18.9% | 24.6% [0,6] ours 0.018811 reference 0.024957 |
| lpflow_isobufsrckapwr_16 | SLEEP  rise_power | 17.0% | 18.4% [0,6] ours -0.012926 reference -0.015849 |
| lpflow_isobufsrckapwr_16 | SLEEP  fall_power | 21.8% | 23.4% [0,0] ours 0.012609 reference 0.016454 |
| lpflow_isobufsrckapwr_16 | X A cell_fall | 7.0% | 22.5% [1,6] ours 0.79816 reference 1.0296 |
| lpflow_isobufsrckapwr_16 | X A cell_rise | 21.2% | 24.5% [6,4] ours 0.44217 reference 0.58572 |
| lpflow_isobufsrckapwr_16 | X A fall_transition | 26.3% | 33.3% [2,6] ours 0.73668 reference 1.1044 |
| lpflow_isobufsrckapwr_16 | X A rise_transition | 26.0% | 28.3% [0,3] ours 0.037514 reference 0.052334 |
| lpflow_isobufsrckapwr_16 | X SLEEP cell_fall | 17.7% | 26.1% [1,6] ours 0.69669 reference 0.94313 |
| lpflow_isobufsrckapwr_16 | X SLEEP cell_rise | 21.5% | 25.0% [0,4] ours 0.2501 reference 0.33328 |
| lpflow_isobufsrckapwr_16 | X SLEEP fall_transition | 26.9% | 33.4% [1,6] ours 0.73667 reference 1.1056 |
| lpflow_isobufsrckapwr_16 | X SLEEP rise_transition | 25.9% | 28.5% [0,3] ours 0.037512 reference 0.052451 |
| lpflow_isobufsrckapwr_16 | X A rise_power | 7.0% | 12.2% [6,0] ours 0.11166 reference 0.12719 |
| lpflow_isobufsrckapwr_16 | X A fall_power | 1.3% | 9.5% [2,4] ours -0.075174 reference -0.068669 |
| lpflow_isobufsrckapwr_16 | X SLEEP rise_power | 5.2% | 7.9% [6,0] ours 0.1181 reference 0.12817 |
| lpflow_isobufsrckapwr_16 | X SLEEP fall_power | 1.1% | 14.4% [6,4] ours -0.068027 reference -0.059458 |
| lpflow_clkbufkapwr_2 | X A cell_fall | 4.7% | 9.2% [0,2] ours 0.079472 reference 0.087503 |
| lpflow_clkbufkapwr_2 | X A cell_rise | 12.6% | 27.2% [6,0] ours 0.17506 reference 0.24062 |
| lpflow_clkbufkapwr_2 | X A fall_transition | 6.6% | 8.5% [0,2] ours 0.026383 reference 0.028834 |
| lpflow_clkbufkapwr_2 | X A rise_transition | 2.0% | 7.8% [5,2] ours 0.04679 reference 0.050746 |
| lpflow_clkbufkapwr_2 | X A rise_power | 3.0% | 14.3% [6,0] ours 0.010418 reference 0.012164 |
| lpflow_clkbufkapwr_2 | X A fall_power | 11.7% | 219.1% [6,3] ours -0.0042227 reference -0.0013232 |
| lpflow_clkinvkapwr_8 | Y A cell_fall | 11.9% | 24.2% [6,0] ours 0.014388 reference 0.018986 |
| lpflow_clkinvkapwr_8 | Y A cell_rise | 7.3% | 16.5% [0,2] ours 0.018993 reference 0.022758 |
| lpflow_clkinvkapwr_8 | Y A fall_transition | 9.7% | 17.1% [4,6] ours 1.2124 reference 1.4633 |
| lpflow_clkinvkapwr_8 | Y A rise_transition | 6.3% | 12.3% [0,6] ours 1.2537 reference 1.4299 |
| lpflow_clkinvkapwr_8 | Y A rise_power | 8.3% | 16.4% [2,0] ours 0.051312 reference 0.06141 |
| lpflow_clkinvkapwr_8 | Y A fall_power | 16.8% | 169.6% [6,0] ours 0.003395 reference -0.0048772 |
| lpflow_inputisolatch_1 | D SLEEP_B fall_constraint (setup_falling) | 30.4% | 69.0% [2,0] ours 0.046875 reference 0.15114 |
| lpflow_inputisolatch_1 | D SLEEP_B rise_constraint (setup_falling) | 7.3% | 1027.8% [0,0] ours 0.0087891 reference 0.0007793 |
| lpflow_inputisolatch_1 | D SLEEP_B fall_constraint (hold_falling) | 14.4% | 477.6% [2,0] ours 0.043945 reference -0.011639 |
| lpflow_inputisolatch_1 | D SLEEP_B rise_constraint (hold_falling) | 8.8% | 197.5% [1,2] ours 0.023438 reference -0.024042 |
| lpflow_inputisolatch_1 | D  rise_power | 30.9% | 35.5% [0,6] ours -0.0019297 reference -0.0029935 |
| lpflow_inputisolatch_1 | D  fall_power | 29.0% | 29.9% [0,6] ours 0.0020973 reference 0.0029898 |
| lpflow_inputisolatch_1 | Q D cell_fall | 5.3% | 7.1% [0,3] ours 0.31819 reference 0.34235 |
| lpflow_inputisolatch_1 | Q D cell_rise | 10.5% | 18.2% [6,0] ours 0.2856 reference 0.34932 |
| lpflow_inputisolatch_1 | Q D fall_transition | 10.8% | 12.5% [0,0] ours 0.04218 reference 0.048201 |
| lpflow_inputisolatch_1 | Q D rise_transition | 12.0% | 15.6% [0,0] ours 0.027308 reference 0.03234 |
| lpflow_inputisolatch_1 | Q SLEEP_B cell_fall (rising_edge) | 11.9% | 28.6% [6,0] ours 0.32841 reference 0.46012 |
| lpflow_inputisolatch_1 | Q SLEEP_B cell_rise (rising_edge) | 21.5% | 38.6% [6,0] ours 0.24476 reference 0.39848 |
| lpflow_inputisolatch_1 | Q SLEEP_B fall_transition (rising_edge) | 10.5% | 12.0% [0,2] ours 0.064411 reference 0.073219 |
| lpflow_inputisolatch_1 | Q SLEEP_B rise_transition (rising_edge) | 12.1% | 15.1% [0,0] ours 0.027333 reference 0.032179 |
| lpflow_inputisolatch_1 | Q SLEEP_B rise_power | 12.4% | 22.9% [6,0] ours 0.016045 reference 0.020803 |
| lpflow_inputisolatch_1 | Q SLEEP_B fall_power | 6.9% | 104.1% [6,3] ours -0.00016262 reference 0.0039812 |
| lpflow_inputisolatch_1 | Q D rise_power | 10.6% | 20.7% [6,0] ours 0.01736 reference 0.021883 |
| lpflow_inputisolatch_1 | Q D fall_power | 4.5% | 65.7% [6,3] ours 0.0020526 reference 0.0059922 |
| lpflow_inputisolatch_1 | SLEEP_B SLEEP_B rise_constraint (min_pulse_width) | 0.0% | 38.2% [0,0] ours 0.19245 reference 0.31149 |
| lpflow_inputisolatch_1 | SLEEP_B  rise_power | 37.9% | 40.9% [0,4] ours 0.0053686 reference 0.0090838 |
| lpflow_inputisolatch_1 | SLEEP_B  fall_power | 44.0% | 45.6% [0,4] ours 0.0088212 reference 0.01621 |

41 decks, 733 table points.
