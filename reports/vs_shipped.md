# Yaps against the shipped sky130_fd_sc_hd__tt_025C_1v80 tables

Our ngspice characterisation at the nominal condition (tt, 25 C, 1.8 V, no threshold shift) of the kit's plain transistor netlists, compared entry by entry with the shipped tables. Error = |ours - shipped| / max(|shipped|, floor); the floor is 0 for timing and 0.97 fJ for energies, our measured integration noise (the largest energy difference between default and tightened transient controls, `yaps validate --noise-study`, docs/sensitivity.md), where near-zero entries (fall_power crossing zero with the load) would otherwise give meaningless ratios. Power kinds sum our per-supply groups, since the shipped file has one group per arc. Hidden power: the kit's input-pin groups carry no `when`; ours has one per held state and one for the states in which the pin switches the output (the energy our output arcs are net of, the mean of the held states), and the kit's is compared with that complement group (with the mean of the held states where a pin never switches the output). Bounds: median timing <= 25%, median power <= 35% per cell.

| cell | timing median | power median | verdict |
|---|---|---|---|
| lpflow_inputiso0p_1 | 10.7% | 8.7% | pass |
| lpflow_inputiso1n_1 | 5.5% | 5.4% | pass |
| lpflow_isobufsrc_4 | 6.4% | 3.7% | pass |
| lpflow_isobufsrckapwr_16 | 22.1% | 4.8% | pass |
| lpflow_clkbufkapwr_2 | 5.3% | 6.4% | pass |
| lpflow_clkinvkapwr_8 | 9.3% | 9.5% | pass |
| lpflow_inputisolatch_1 | 10.7% | 8.3% | pass |

| cell | kind | entries | median | p90 | worst (where) |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | capacitance | 2 | 32.8% | 35.0% | 35.5% (A) |
| lpflow_inputiso0p_1 | cell_fall | 98 | 12.3% | 27.9% | 48.3% (X SLEEP cell_fall[6,0] ours 0.14122 ref 0.27335) |
| lpflow_inputiso0p_1 | cell_rise | 98 | 10.4% | 16.6% | 20.5% (X SLEEP cell_rise[0,0] ours 0.11855 ref 0.1492) |
| lpflow_inputiso0p_1 | fall_transition | 98 | 9.7% | 15.4% | 17.2% (X SLEEP fall_transition[0,0] ours 0.018995 ref 0.022936) |
| lpflow_inputiso0p_1 | hidden_power | 28 | 46.9% | 49.1% | 49.6% (A  fall_power[0,1] ours 0.001376 ref 0.0027277) |
| lpflow_inputiso0p_1 | leakage | 4 | 65.8% | 356.7% | 475.6% (!SLEEP&A) |
| lpflow_inputiso0p_1 | output_power | 196 | 6.7% | 32.5% | 64.9% (X SLEEP fall_power[6,2] ours 0.0011789 ref 0.0033607) |
| lpflow_inputiso0p_1 | rise_transition | 98 | 14.9% | 19.2% | 19.9% (X A rise_transition[6,6] ours 1.7902 ref 1.4932) |
| lpflow_inputiso1n_1 | capacitance | 2 | 30.4% | 36.3% | 37.7% (A) |
| lpflow_inputiso1n_1 | cell_fall | 98 | 3.7% | 11.7% | 27.5% (X SLEEP_B cell_fall[6,0] ours 0.19923 ref 0.27492) |
| lpflow_inputiso1n_1 | cell_rise | 98 | 7.8% | 16.1% | 18.5% (X A cell_rise[0,6] ours 1.2984 ref 1.0957) |
| lpflow_inputiso1n_1 | fall_transition | 98 | 5.1% | 5.9% | 6.2% (X SLEEP_B fall_transition[5,2] ours 0.047781 ref 0.050928) |
| lpflow_inputiso1n_1 | hidden_power | 28 | 47.0% | 55.0% | 56.9% (A  fall_power[0,0] ours 0.0013369 ref 0.0030986) |
| lpflow_inputiso1n_1 | leakage | 4 | 179.9% | 660.8% | 801.6% (A&!SLEEP_B) |
| lpflow_inputiso1n_1 | output_power | 196 | 4.4% | 14.7% | 37.7% (X SLEEP_B fall_power[6,2] ours 0.0027011 ref 0.004333) |
| lpflow_inputiso1n_1 | rise_transition | 98 | 16.5% | 19.2% | 19.6% (X A rise_transition[4,6] ours 1.7889 ref 1.4962) |
| lpflow_isobufsrc_4 | capacitance | 2 | 10.1% | 12.7% | 13.4% (A) |
| lpflow_isobufsrc_4 | cell_fall | 98 | 5.5% | 14.1% | 187.5% (X SLEEP cell_fall[6,0] ours 0.025178 ref 0.008757) |
| lpflow_isobufsrc_4 | cell_rise | 98 | 9.6% | 13.6% | 22.6% (X A cell_rise[6,0] ours 0.24177 ref 0.3122) |
| lpflow_isobufsrc_4 | fall_transition | 98 | 4.3% | 9.2% | 12.9% (X A fall_transition[0,0] ours 0.024561 ref 0.021763) |
| lpflow_isobufsrc_4 | hidden_power | 28 | 19.7% | 24.1% | 28.6% (A  rise_power[0,2] ours 0.0088367 ref 0.0068704) |
| lpflow_isobufsrc_4 | leakage | 4 | 106.9% | 465.4% | 616.0% (!A&SLEEP) |
| lpflow_isobufsrc_4 | output_power | 196 | 2.8% | 48.2% | 437.6% (X A fall_power[4,2] ours 0.0044601 ref 0.0002152) |
| lpflow_isobufsrc_4 | rise_transition | 98 | 5.1% | 8.2% | 12.0% (X SLEEP rise_transition[5,0] ours 0.1056 ref 0.094263) |
| lpflow_isobufsrckapwr_16 | capacitance | 2 | 10.2% | 12.7% | 13.3% (A) |
| lpflow_isobufsrckapwr_16 | cell_fall | 98 | 14.2% | 22.6% | 26.1% (X SLEEP cell_fall[1,6] ours 0.69656 ref 0.94313) |
| lpflow_isobufsrckapwr_16 | cell_rise | 98 | 21.4% | 24.1% | 25.1% (X SLEEP cell_rise[0,4] ours 0.24968 ref 0.33328) |
| lpflow_isobufsrckapwr_16 | fall_transition | 98 | 25.6% | 33.2% | 33.4% (X SLEEP fall_transition[1,6] ours 0.73669 ref 1.1056) |
| lpflow_isobufsrckapwr_16 | hidden_power | 28 | 20.7% | 28.7% | 34.3% (A  rise_power[0,2] ours 0.0088283 ref 0.0065748) |
| lpflow_isobufsrckapwr_16 | leakage | 4 | 46.2% | 153.8% | 197.0% (A&!SLEEP) |
| lpflow_isobufsrckapwr_16 | output_power | 196 | 3.1% | 9.2% | 14.4% (X SLEEP fall_power[6,4] ours -0.068027 ref -0.059458) |
| lpflow_isobufsrckapwr_16 | rise_transition | 98 | 24.4% | 27.2% | 27.5% (X SLEEP rise_transition[3,3] ours 0.037998 ref 0.052396) |
| lpflow_clkbufkapwr_2 | capacitance | 1 | 21.3% | 21.3% | 21.3% (A) |
| lpflow_clkbufkapwr_2 | cell_fall | 49 | 4.7% | 8.8% | 10.0% (X A cell_fall[0,1] ours 0.068778 ref 0.07639) |
| lpflow_clkbufkapwr_2 | cell_rise | 49 | 12.6% | 19.2% | 27.3% (X A cell_rise[6,0] ours 0.17503 ref 0.24062) |
| lpflow_clkbufkapwr_2 | fall_transition | 49 | 5.9% | 7.1% | 8.5% (X A fall_transition[6,3] ours 0.07859 ref 0.085882) |
| lpflow_clkbufkapwr_2 | leakage | 2 | 54.6% | 75.2% | 80.4% (A) |
| lpflow_clkbufkapwr_2 | output_power | 98 | 6.4% | 22.4% | 219.1% (X A fall_power[6,3] ours -0.0042227 ref -0.0013232) |
| lpflow_clkbufkapwr_2 | rise_transition | 49 | 1.2% | 4.9% | 7.6% (X A rise_transition[6,3] ours 0.093251 ref 0.10094) |
| lpflow_clkinvkapwr_8 | capacitance | 1 | 11.6% | 11.6% | 11.6% (A) |
| lpflow_clkinvkapwr_8 | cell_fall | 49 | 11.9% | 17.8% | 24.2% (Y A cell_fall[6,0] ours 0.014388 ref 0.018986) |
| lpflow_clkinvkapwr_8 | cell_rise | 49 | 7.3% | 13.1% | 19.2% (Y A cell_rise[0,1] ours 0.01491 ref 0.018451) |
| lpflow_clkinvkapwr_8 | fall_transition | 49 | 7.7% | 16.9% | 17.1% (Y A fall_transition[4,6] ours 1.2124 ref 1.4633) |
| lpflow_clkinvkapwr_8 | leakage | 2 | 303.9% | 467.8% | 508.8% (!A) |
| lpflow_clkinvkapwr_8 | output_power | 98 | 9.5% | 41.4% | 169.6% (Y A fall_power[6,0] ours 0.003395 ref -0.0048772) |
| lpflow_clkinvkapwr_8 | rise_transition | 49 | 5.5% | 11.9% | 12.3% (Y A rise_transition[0,6] ours 1.2537 ref 1.4299) |
| lpflow_inputisolatch_1 | capacitance | 2 | 23.1% | 24.8% | 25.2% (SLEEP_B) |
| lpflow_inputisolatch_1 | cell_fall | 98 | 7.1% | 17.2% | 28.6% (Q SLEEP_B cell_fall (rising_edge)[6,0] ours 0.32837 ref 0.46012) |
| lpflow_inputisolatch_1 | cell_rise | 98 | 11.9% | 26.3% | 38.5% (Q SLEEP_B cell_rise (rising_edge)[6,0] ours 0.2449 ref 0.39848) |
| lpflow_inputisolatch_1 | fall_constraint | 18 | 25.3% | 59.7% | 477.6% (D SLEEP_B fall_constraint (hold_falling)[2,0] ours 0.043945 ref -0.011639) |
| lpflow_inputisolatch_1 | fall_transition | 98 | 10.6% | 11.9% | 12.2% (Q D fall_transition[2,2] ours 0.064596 ref 0.073549) |
| lpflow_inputisolatch_1 | hidden_power | 14 | 30.1% | 31.9% | 35.5% (D  rise_power[0,6] ours -0.0019297 ref -0.0029935) |
| lpflow_inputisolatch_1 | leakage | 6 | 3147.5% | 4955.2% | 6446.7% (!D&!SLEEP_B&!Q) |
| lpflow_inputisolatch_1 | output_power | 196 | 7.2% | 38.4% | 132.4% (Q SLEEP_B fall_power[5,3] ours 0.0055367 ref 0.0023828) |
| lpflow_inputisolatch_1 | rise_constraint | 18 | 7.4% | 110.6% | 1027.8% (D SLEEP_B rise_constraint (setup_falling)[0,0] ours 0.0087891 ref 0.0007793) |
| lpflow_inputisolatch_1 | rise_transition | 98 | 12.1% | 14.2% | 14.7% (Q SLEEP_B rise_transition (rising_edge)[6,6] ours 1.7129 ref 1.4937) |

## Per arc table

| cell | table | median | worst (entry) |
|---|---|---|---|
| lpflow_inputiso0p_1 | A  rise_power | 48.8% | 49.1% [0,1] ours -0.0013865 reference -0.0027227 |
| lpflow_inputiso0p_1 | A  fall_power | 49.1% | 49.6% [0,1] ours 0.001376 reference 0.0027277 |
| lpflow_inputiso0p_1 | SLEEP  rise_power | 38.2% | 39.3% [0,0] ours 0.0013908 reference 0.0022895 |
| lpflow_inputiso0p_1 | SLEEP  fall_power | 44.4% | 45.4% [0,1] ours 0.0034845 reference 0.0063858 |
| lpflow_inputiso0p_1 | X A cell_fall | 7.1% | 14.5% [0,0] ours 0.10259 reference 0.11999 |
| lpflow_inputiso0p_1 | X A cell_rise | 10.8% | 17.7% [0,6] ours 1.3229 reference 1.1244 |
| lpflow_inputiso0p_1 | X A fall_transition | 9.3% | 14.4% [3,0] ours 0.020365 reference 0.023779 |
| lpflow_inputiso0p_1 | X A rise_transition | 14.9% | 19.9% [6,6] ours 1.7902 reference 1.4932 |
| lpflow_inputiso0p_1 | X SLEEP cell_fall | 22.0% | 48.3% [6,0] ours 0.14122 reference 0.27335 |
| lpflow_inputiso0p_1 | X SLEEP cell_rise | 10.2% | 20.5% [0,0] ours 0.11855 reference 0.1492 |
| lpflow_inputiso0p_1 | X SLEEP fall_transition | 10.7% | 17.2% [0,0] ours 0.018995 reference 0.022936 |
| lpflow_inputiso0p_1 | X SLEEP rise_transition | 14.9% | 19.9% [6,6] ours 1.7896 reference 1.4927 |
| lpflow_inputiso0p_1 | X A rise_power | 4.8% | 15.7% [5,0] ours 0.0092271 reference 0.010948 |
| lpflow_inputiso0p_1 | X A fall_power | 12.3% | 38.4% [4,2] ours 0.002003 reference 0.0032511 |
| lpflow_inputiso0p_1 | X SLEEP rise_power | 3.3% | 10.7% [6,0] ours 0.0093263 reference 0.010446 |
| lpflow_inputiso0p_1 | X SLEEP fall_power | 14.5% | 64.9% [6,2] ours 0.0011789 reference 0.0033607 |
| lpflow_inputiso1n_1 | A  rise_power | 54.0% | 54.2% [0,6] ours -0.0013791 reference -0.0030087 |
| lpflow_inputiso1n_1 | A  fall_power | 54.9% | 56.9% [0,0] ours 0.0013369 reference 0.0030986 |
| lpflow_inputiso1n_1 | SLEEP_B  rise_power | 17.3% | 41.3% [0,2] ours 0.00073556 reference 0.0003346 |
| lpflow_inputiso1n_1 | SLEEP_B  fall_power | 35.4% | 36.3% [0,5] ours 0.0048313 reference 0.0075849 |
| lpflow_inputiso1n_1 | X A cell_fall | 2.9% | 5.0% [0,0] ours 0.17365 reference 0.18272 |
| lpflow_inputiso1n_1 | X A cell_rise | 8.6% | 18.5% [0,6] ours 1.2984 reference 1.0957 |
| lpflow_inputiso1n_1 | X A fall_transition | 5.0% | 6.2% [6,4] ours 0.15147 reference 0.16142 |
| lpflow_inputiso1n_1 | X A rise_transition | 16.4% | 19.6% [4,6] ours 1.7889 reference 1.4962 |
| lpflow_inputiso1n_1 | X SLEEP_B cell_fall | 5.8% | 27.5% [6,0] ours 0.19923 reference 0.27492 |
| lpflow_inputiso1n_1 | X SLEEP_B cell_rise | 6.7% | 17.0% [1,6] ours 1.3552 reference 1.1584 |
| lpflow_inputiso1n_1 | X SLEEP_B fall_transition | 5.1% | 6.2% [5,2] ours 0.047781 reference 0.050928 |
| lpflow_inputiso1n_1 | X SLEEP_B rise_transition | 16.7% | 19.3% [1,6] ours 1.7887 reference 1.4995 |
| lpflow_inputiso1n_1 | X A rise_power | 4.0% | 16.2% [5,0] ours 0.0080602 reference 0.0096198 |
| lpflow_inputiso1n_1 | X A fall_power | 3.3% | 25.1% [6,2] ours 0.0033991 reference 0.0045382 |
| lpflow_inputiso1n_1 | X SLEEP_B rise_power | 5.1% | 15.1% [0,0] ours 0.0079415 reference 0.0093548 |
| lpflow_inputiso1n_1 | X SLEEP_B fall_power | 4.6% | 37.7% [6,2] ours 0.0027011 reference 0.004333 |
| lpflow_isobufsrc_4 | A  rise_power | 23.2% | 28.6% [0,2] ours 0.0088367 reference 0.0068704 |
| lpflow_isobufsrc_4 | A  fall_power | 19.0% | 24.7% [0,6] ours 0.018811 reference 0.024992 |
| lpflow_isobufsrc_4 | SLEEP  rise_power | 17.1% | 18.4% [0,6] ours -0.012926 reference -0.015845 |
| lpflow_isobufsrc_4 | SLEEP  fall_power | 21.3% | 23.6% [0,0] ours 0.012481 reference 0.016341 |
| lpflow_isobufsrc_4 | X A cell_fall | 6.9% | 19.5% [6,0] ours 0.5636 reference 0.47166 |
| lpflow_isobufsrc_4 | X A cell_rise | 10.6% | 22.6% [6,0] ours 0.24177 reference 0.3122 |
| lpflow_isobufsrc_4 | X A fall_transition | 6.9% | 12.9% [0,0] ours 0.024561 reference 0.021763 |
| lpflow_isobufsrc_4 | X A rise_transition | 3.9% | 8.7% [1,6] ours 1.3618 reference 1.4915 |
| lpflow_isobufsrc_4 | X SLEEP cell_fall | 4.4% | 187.5% [6,0] ours 0.025178 reference 0.008757 |
| lpflow_isobufsrc_4 | X SLEEP cell_rise | 8.6% | 13.3% [0,0] ours 0.057399 reference 0.066219 |
| lpflow_isobufsrc_4 | X SLEEP fall_transition | 2.7% | 8.0% [0,6] ours 0.27966 reference 0.3039 |
| lpflow_isobufsrc_4 | X SLEEP rise_transition | 6.1% | 12.0% [5,0] ours 0.1056 reference 0.094263 |
| lpflow_isobufsrc_4 | X A rise_power | 6.0% | 12.0% [6,0] ours 0.01904 reference 0.021633 |
| lpflow_isobufsrc_4 | X A fall_power | 30.1% | 437.6% [4,2] ours 0.0044601 reference 0.0002152 |
| lpflow_isobufsrc_4 | X SLEEP rise_power | 1.5% | 8.3% [6,0] ours 0.026869 reference 0.024821 |
| lpflow_isobufsrc_4 | X SLEEP fall_power | 3.1% | 56.2% [1,3] ours -0.0009354 reference -0.0021376 |
| lpflow_isobufsrckapwr_16 | A  rise_power | 28.7% | 34.3% [0,2] ours 0.0088283 reference 0.0065748 |
| lpflow_isobufsrckapwr_16 | A  fall_power | 18.9% | 24.6% [0,6] ours 0.018811 reference 0.024957 |
| lpflow_isobufsrckapwr_16 | SLEEP  rise_power | 16.9% | 18.4% [0,6] ours -0.012926 reference -0.015849 |
| lpflow_isobufsrckapwr_16 | SLEEP  fall_power | 21.8% | 24.1% [0,0] ours 0.012496 reference 0.016454 |
| lpflow_isobufsrckapwr_16 | X A cell_fall | 7.0% | 22.5% [0,6] ours 0.7922 reference 1.0226 |
| lpflow_isobufsrckapwr_16 | X A cell_rise | 21.4% | 24.5% [6,4] ours 0.44217 reference 0.58572 |
| lpflow_isobufsrckapwr_16 | X A fall_transition | 25.3% | 33.3% [2,6] ours 0.73669 reference 1.1044 |
| lpflow_isobufsrckapwr_16 | X A rise_transition | 24.4% | 27.5% [1,3] ours 0.038005 reference 0.052386 |
| lpflow_isobufsrckapwr_16 | X SLEEP cell_fall | 17.8% | 26.1% [1,6] ours 0.69656 reference 0.94313 |
| lpflow_isobufsrckapwr_16 | X SLEEP cell_rise | 21.5% | 25.1% [0,4] ours 0.24968 reference 0.33328 |
| lpflow_isobufsrckapwr_16 | X SLEEP fall_transition | 26.0% | 33.4% [1,6] ours 0.73669 reference 1.1056 |
| lpflow_isobufsrckapwr_16 | X SLEEP rise_transition | 24.3% | 27.5% [3,3] ours 0.037998 reference 0.052396 |
| lpflow_isobufsrckapwr_16 | X A rise_power | 6.9% | 12.1% [6,0] ours 0.11174 reference 0.12719 |
| lpflow_isobufsrckapwr_16 | X A fall_power | 1.2% | 9.4% [2,4] ours -0.075138 reference -0.068669 |
| lpflow_isobufsrckapwr_16 | X SLEEP rise_power | 5.1% | 7.8% [6,0] ours 0.11814 reference 0.12817 |
| lpflow_isobufsrckapwr_16 | X SLEEP fall_power | 1.1% | 14.4% [6,4] ours -0.068027 reference -0.059458 |
| lpflow_clkbufkapwr_2 | X A cell_fall | 4.7% | 10.0% [0,1] ours 0.068778 reference 0.07639 |
| lpflow_clkbufkapwr_2 | X A cell_rise | 12.6% | 27.3% [6,0] ours 0.17503 reference 0.24062 |
| lpflow_clkbufkapwr_2 | X A fall_transition | 5.9% | 8.5% [6,3] ours 0.07859 reference 0.085882 |
| lpflow_clkbufkapwr_2 | X A rise_transition | 1.2% | 7.6% [6,3] ours 0.093251 reference 0.10094 |
| lpflow_clkbufkapwr_2 | X A rise_power | 3.2% | 14.3% [6,0] ours 0.010422 reference 0.012164 |
| lpflow_clkbufkapwr_2 | X A fall_power | 11.8% | 219.1% [6,3] ours -0.0042227 reference -0.0013232 |
| lpflow_clkinvkapwr_8 | Y A cell_fall | 11.9% | 24.2% [6,0] ours 0.014388 reference 0.018986 |
| lpflow_clkinvkapwr_8 | Y A cell_rise | 7.3% | 19.2% [0,1] ours 0.01491 reference 0.018451 |
| lpflow_clkinvkapwr_8 | Y A fall_transition | 7.7% | 17.1% [4,6] ours 1.2124 reference 1.4633 |
| lpflow_clkinvkapwr_8 | Y A rise_transition | 5.5% | 12.3% [0,6] ours 1.2537 reference 1.4299 |
| lpflow_clkinvkapwr_8 | Y A rise_power | 8.3% | 17.6% [0,1] ours 0.054548 reference 0.066209 |
| lpflow_clkinvkapwr_8 | Y A fall_power | 16.7% | 169.6% [6,0] ours 0.003395 reference -0.0048772 |
| lpflow_inputisolatch_1 | D SLEEP_B fall_constraint (setup_falling) | 30.4% | 69.0% [2,0] ours 0.046875 reference 0.15114 |
| lpflow_inputisolatch_1 | D SLEEP_B rise_constraint (setup_falling) | 7.3% | 1027.8% [0,0] ours 0.0087891 reference 0.0007793 |
| lpflow_inputisolatch_1 | D SLEEP_B fall_constraint (hold_falling) | 14.4% | 477.6% [2,0] ours 0.043945 reference -0.011639 |
| lpflow_inputisolatch_1 | D SLEEP_B rise_constraint (hold_falling) | 7.4% | 197.5% [1,2] ours 0.023438 reference -0.024042 |
| lpflow_inputisolatch_1 | D  rise_power | 30.8% | 35.5% [0,6] ours -0.0019297 reference -0.0029935 |
| lpflow_inputisolatch_1 | D  fall_power | 29.0% | 29.9% [0,6] ours 0.0020973 reference 0.0029898 |
| lpflow_inputisolatch_1 | Q D cell_fall | 5.3% | 7.3% [0,3] ours 0.31738 reference 0.34235 |
| lpflow_inputisolatch_1 | Q D cell_rise | 10.5% | 18.2% [6,0] ours 0.28558 reference 0.34932 |
| lpflow_inputisolatch_1 | Q D fall_transition | 10.8% | 12.2% [2,2] ours 0.064596 reference 0.073549 |
| lpflow_inputisolatch_1 | Q D rise_transition | 11.6% | 14.5% [6,6] ours 1.7135 reference 1.4963 |
| lpflow_inputisolatch_1 | Q SLEEP_B cell_fall (rising_edge) | 12.0% | 28.6% [6,0] ours 0.32837 reference 0.46012 |
| lpflow_inputisolatch_1 | Q SLEEP_B cell_rise (rising_edge) | 21.5% | 38.5% [6,0] ours 0.2449 reference 0.39848 |
| lpflow_inputisolatch_1 | Q SLEEP_B fall_transition (rising_edge) | 10.5% | 11.9% [5,2] ours 0.064685 reference 0.073399 |
| lpflow_inputisolatch_1 | Q SLEEP_B rise_transition (rising_edge) | 12.2% | 14.7% [6,6] ours 1.7129 reference 1.4937 |
| lpflow_inputisolatch_1 | Q SLEEP_B rise_power | 4.1% | 9.4% [4,0] ours 0.02144 reference 0.019603 |
| lpflow_inputisolatch_1 | Q SLEEP_B fall_power | 32.3% | 132.4% [5,3] ours 0.0055367 reference 0.0023828 |
| lpflow_inputisolatch_1 | Q D rise_power | 10.6% | 20.7% [6,0] ours 0.017363 reference 0.021883 |
| lpflow_inputisolatch_1 | Q D fall_power | 4.5% | 65.7% [6,3] ours 0.0020526 reference 0.0059922 |

36 decks, 713 table points.
