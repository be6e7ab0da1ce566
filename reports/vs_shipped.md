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
| lpflow_inputisolatch_1 | cell_fall | 98 | 16.0% | 26.3% | 38.6% (Q SLEEP_B cell_fall (rising_edge)[6,0] ours 0.28267 ref 0.46012) |
| lpflow_inputisolatch_1 | cell_rise | 98 | 20.0% | 37.4% | 49.5% (Q SLEEP_B cell_rise (rising_edge)[6,0] ours 0.2011 ref 0.39848) |
| lpflow_inputisolatch_1 | fall_constraint | 18 | 33.5% | 67.1% | 540.5% (D SLEEP_B fall_constraint (hold_falling)[2,0] ours 0.05127 ref -0.011639) |
| lpflow_inputisolatch_1 | fall_transition | 98 | 18.3% | 25.5% | 26.8% (Q D fall_transition[3,0] ours 0.035265 ref 0.048156) |
| lpflow_inputisolatch_1 | hidden_power | 14 | 43.8% | 45.5% | 49.2% (D  rise_power[0,0] ours -0.0014046 ref -0.0027652) |
| lpflow_inputisolatch_1 | leakage | 6 | 1614.9% | 3658.2% | 4092.3% (!D&!SLEEP_B&!Q) |
| lpflow_inputisolatch_1 | output_power | 196 | 9.5% | 39.0% | 72.4% (Q D fall_power[6,3] ours 0.0016519 ref 0.0059922) |
| lpflow_inputisolatch_1 | rise_constraint | 18 | 12.3% | 143.3% | 651.9% (D SLEEP_B rise_constraint (setup_falling)[0,0] ours 0.0058594 ref 0.0007793) |
| lpflow_inputisolatch_1 | rise_transition | 98 | 13.8% | 32.4% | 33.5% (Q SLEEP_B rise_transition (rising_edge)[4,0] ours 0.021459 ref 0.032279) |

## Per arc table

| cell | table | median | worst (entry) |
|---|---|---|---|
| lpflow_inputiso0p_1 | A  rise_power | 56.1% | 56.3% [0,6] ours -0.0011856 reference -0.0027138 |
| lpflow_inputiso0p_1 | A  fall_power | 56.5% | 57.1% [0,1] ours 0.0011714 reference 0.0027277 |
| lpflow_inputiso0p_1 | SLEEP  rise_power | 71.3% | 74.9% [0,3] ours 0.00051666 reference 0.0020622 |
| lpflow_inputiso0p_1 | SLEEP  fall_power | 49.6% | 50.7% [0,1] ours 0.0031485 reference 0.0063858 |
| lpflow_inputiso0p_1 | X A cell_fall | 13.5% | 28.0% [0,0] ours 0.08641 reference 0.11999 |
| lpflow_inputiso0p_1 | X A cell_rise | 16.3% | 35.2% [6,0] ours 0.13762 reference 0.21233 |
| lpflow_inputiso0p_1 | X A fall_transition | 16.6% | 31.6% [3,0] ours 0.016262 reference 0.023779 |
| lpflow_inputiso0p_1 | X A rise_transition | 16.2% | 27.4% [2,0] ours 0.01728 reference 0.023789 |
| lpflow_inputiso0p_1 | X SLEEP cell_fall | 32.0% | 61.6% [6,0] ours 0.1051 reference 0.27335 |
| lpflow_inputiso0p_1 | X SLEEP cell_rise | 15.2% | 34.4% [0,0] ours 0.097803 reference 0.1492 |
| lpflow_inputiso0p_1 | X SLEEP fall_transition | 17.6% | 34.9% [1,0] ours 0.014924 reference 0.022922 |
| lpflow_inputiso0p_1 | X SLEEP rise_transition | 17.7% | 29.3% [6,0] ours 0.019914 reference 0.028176 |
| lpflow_inputiso0p_1 | X A rise_power | 17.9% | 45.8% [5,0] ours 0.005931 reference 0.010948 |
| lpflow_inputiso0p_1 | X A fall_power | 14.9% | 42.5% [4,2] ours 0.0018697 reference 0.0032511 |
| lpflow_inputiso0p_1 | X SLEEP rise_power | 1.2% | 7.7% [6,0] ours 0.011254 reference 0.010446 |
| lpflow_inputiso0p_1 | X SLEEP fall_power | 21.5% | 64.8% [5,2] ours 0.0011564 reference 0.0032824 |
| lpflow_inputiso1n_1 | A  rise_power | 64.6% | 68.7% [0,0] ours -0.00090625 reference -0.0028926 |
| lpflow_inputiso1n_1 | A  fall_power | 65.2% | 67.9% [0,0] ours 0.00099395 reference 0.0030986 |
| lpflow_inputiso1n_1 | SLEEP_B  rise_power | 68.8% | 82.9% [0,6] ours 0.000103 reference 0.0017612 |
| lpflow_inputiso1n_1 | SLEEP_B  fall_power | 34.3% | 35.1% [0,1] ours 0.0046384 reference 0.0071462 |
| lpflow_inputiso1n_1 | X A cell_fall | 11.5% | 20.3% [0,0] ours 0.1457 reference 0.18272 |
| lpflow_inputiso1n_1 | X A cell_rise | 14.3% | 31.3% [6,0] ours 0.11861 reference 0.17265 |
| lpflow_inputiso1n_1 | X A fall_transition | 13.2% | 24.5% [3,0] ours 0.02476 reference 0.032779 |
| lpflow_inputiso1n_1 | X A rise_transition | 15.8% | 24.8% [2,0] ours 0.014233 reference 0.018915 |
| lpflow_inputiso1n_1 | X SLEEP_B cell_fall | 17.6% | 44.7% [6,0] ours 0.15198 reference 0.27492 |
| lpflow_inputiso1n_1 | X SLEEP_B cell_rise | 9.5% | 25.5% [0,0] ours 0.085182 reference 0.11439 |
| lpflow_inputiso1n_1 | X SLEEP_B fall_transition | 13.6% | 24.3% [2,0] ours 0.024613 reference 0.032498 |
| lpflow_inputiso1n_1 | X SLEEP_B rise_transition | 16.1% | 23.4% [3,0] ours 0.014666 reference 0.019157 |
| lpflow_inputiso1n_1 | X A rise_power | 18.5% | 51.8% [4,0] ours 0.00451 reference 0.00936 |
| lpflow_inputiso1n_1 | X A fall_power | 3.7% | 23.7% [6,2] ours 0.0034642 reference 0.0045382 |
| lpflow_inputiso1n_1 | X SLEEP_B rise_power | 7.6% | 29.2% [6,0] ours 0.011367 reference 0.0087999 |
| lpflow_inputiso1n_1 | X SLEEP_B fall_power | 21.3% | 71.7% [5,2] ours 0.0011238 reference 0.0039743 |
| lpflow_isobufsrc_4 | A  rise_power | 123.4% | 128.4% [0,4] ours -0.0020811 reference 0.0073282 |
| lpflow_isobufsrc_4 | A  fall_power | 3.2% | 6.4% [0,6] ours 0.023384 reference 0.024992 |
| lpflow_isobufsrc_4 | SLEEP  rise_power | 37.1% | 45.1% [0,0] ours -0.0082738 reference -0.015077 |
| lpflow_isobufsrc_4 | SLEEP  fall_power | 40.2% | 44.6% [0,0] ours 0.0090554 reference 0.016341 |
| lpflow_isobufsrc_4 | X A cell_fall | 2.6% | 14.2% [6,1] ours 0.54318 reference 0.47571 |
| lpflow_isobufsrc_4 | X A cell_rise | 19.5% | 32.8% [6,0] ours 0.20973 reference 0.3122 |
| lpflow_isobufsrc_4 | X A fall_transition | 10.0% | 12.0% [4,0] ours 0.022709 reference 0.025809 |
| lpflow_isobufsrc_4 | X A rise_transition | 18.3% | 33.9% [1,0] ours 0.026704 reference 0.040402 |
| lpflow_isobufsrc_4 | X SLEEP cell_fall | 12.0% | 183.7% [6,0] ours -0.0073272 reference 0.008757 |
| lpflow_isobufsrc_4 | X SLEEP cell_rise | 16.4% | 36.7% [0,0] ours 0.041938 reference 0.066219 |
| lpflow_isobufsrc_4 | X SLEEP fall_transition | 12.0% | 39.1% [0,0] ours 0.0075211 reference 0.012349 |
| lpflow_isobufsrc_4 | X SLEEP rise_transition | 11.0% | 35.2% [1,0] ours 0.025853 reference 0.03992 |
| lpflow_isobufsrc_4 | X A rise_power | 1.2% | 3.6% [6,0] ours 0.022415 reference 0.021633 |
| lpflow_isobufsrc_4 | X A fall_power | 169.1% | 817.1% [4,2] ours 0.016557 reference 0.0002152 |
| lpflow_isobufsrc_4 | X SLEEP rise_power | 31.8% | 65.2% [6,0] ours 0.041013 reference 0.024821 |
| lpflow_isobufsrc_4 | X SLEEP fall_power | 150.3% | 1203.1% [5,3] ours -0.025986 reference -0.0019234 |
| lpflow_isobufsrckapwr_16 | A  rise_power | 124.3% | 129.6% [0,4] ours -0.0020815 reference 0.0070216 |
| lpflow_isobufsrckapwr_16 | A  fall_power | 3.2% | 6.3% [0,6] ours 0.023384 reference 0.024957 |
| lpflow_isobufsrckapwr_16 | SLEEP  rise_power | 37.0% | 44.5% [0,0] ours -0.0083445 reference -0.015046 |
| lpflow_isobufsrckapwr_16 | SLEEP  fall_power | 40.6% | 44.8% [0,0] ours 0.0090746 reference 0.016454 |
| lpflow_isobufsrckapwr_16 | X A cell_fall | 14.5% | 24.5% [0,6] ours 0.7725 reference 1.0226 |
| lpflow_isobufsrckapwr_16 | X A cell_rise | 28.4% | 33.0% [0,0] ours 0.1804 reference 0.26927 |
| lpflow_isobufsrckapwr_16 | X A fall_transition | 34.1% | 38.0% [5,0] ours 0.014623 reference 0.023593 |
| lpflow_isobufsrckapwr_16 | X A rise_transition | 36.5% | 42.7% [2,1] ours 0.016475 reference 0.02874 |
| lpflow_isobufsrckapwr_16 | X SLEEP cell_fall | 26.4% | 30.0% [6,0] ours 0.16789 reference 0.2398 |
| lpflow_isobufsrckapwr_16 | X SLEEP cell_rise | 27.3% | 36.8% [0,0] ours 0.15577 reference 0.24637 |
| lpflow_isobufsrckapwr_16 | X SLEEP fall_transition | 34.4% | 38.7% [0,0] ours 0.014563 reference 0.023767 |
| lpflow_isobufsrckapwr_16 | X SLEEP rise_transition | 36.1% | 42.6% [3,0] ours 0.015623 reference 0.027238 |
| lpflow_isobufsrckapwr_16 | X A rise_power | 12.2% | 18.7% [6,0] ours 0.10343 reference 0.12719 |
| lpflow_isobufsrckapwr_16 | X A fall_power | 8.0% | 17.6% [2,4] ours -0.080747 reference -0.068669 |
| lpflow_isobufsrckapwr_16 | X SLEEP rise_power | 4.3% | 6.9% [0,0] ours 0.11935 reference 0.12822 |
| lpflow_isobufsrckapwr_16 | X SLEEP fall_power | 43.6% | 84.8% [6,4] ours -0.10988 reference -0.059458 |
| lpflow_clkbufkapwr_2 | X A cell_fall | 8.1% | 22.4% [0,0] ours 0.05557 reference 0.071601 |
| lpflow_clkbufkapwr_2 | X A cell_rise | 19.0% | 38.9% [6,0] ours 0.14692 reference 0.24062 |
| lpflow_clkbufkapwr_2 | X A fall_transition | 12.8% | 27.0% [1,0] ours 0.011337 reference 0.015539 |
| lpflow_clkbufkapwr_2 | X A rise_transition | 7.7% | 27.7% [1,0] ours 0.01264 reference 0.017479 |
| lpflow_clkbufkapwr_2 | X A rise_power | 9.5% | 31.2% [5,0] ours 0.0073733 reference 0.010719 |
| lpflow_clkbufkapwr_2 | X A fall_power | 30.2% | 265.0% [6,3] ours -0.0066233 reference -0.0013232 |
| lpflow_clkinvkapwr_8 | Y A cell_fall | 18.6% | 222.4% [6,0] ours -0.023232 reference 0.018986 |
| lpflow_clkinvkapwr_8 | Y A cell_rise | 14.3% | 37.2% [0,0] ours 0.010794 reference 0.017197 |
| lpflow_clkinvkapwr_8 | Y A fall_transition | 17.8% | 46.5% [0,1] ours 0.0057808 reference 0.010798 |
| lpflow_clkinvkapwr_8 | Y A rise_transition | 14.2% | 40.5% [0,1] ours 0.0064031 reference 0.010767 |
| lpflow_clkinvkapwr_8 | Y A rise_power | 9.5% | 27.1% [0,0] ours 0.046165 reference 0.063333 |
| lpflow_clkinvkapwr_8 | Y A fall_power | 2.2% | 22.8% [6,0] ours -0.0059882 reference -0.0048772 |
| lpflow_inputisolatch_1 | D SLEEP_B fall_constraint (setup_falling) | 36.5% | 74.8% [2,0] ours 0.038086 reference 0.15114 |
| lpflow_inputisolatch_1 | D SLEEP_B rise_constraint (setup_falling) | 10.8% | 651.9% [0,0] ours 0.0058594 reference 0.0007793 |
| lpflow_inputisolatch_1 | D SLEEP_B fall_constraint (hold_falling) | 22.7% | 540.5% [2,0] ours 0.05127 reference -0.011639 |
| lpflow_inputisolatch_1 | D SLEEP_B rise_constraint (hold_falling) | 13.0% | 234.0% [1,2] ours 0.032227 reference -0.024042 |
| lpflow_inputisolatch_1 | D  rise_power | 42.9% | 49.2% [0,0] ours -0.0014046 reference -0.0027652 |
| lpflow_inputisolatch_1 | D  fall_power | 44.7% | 45.6% [0,1] ours 0.0015618 reference 0.0028727 |
| lpflow_inputisolatch_1 | Q D cell_fall | 12.2% | 19.2% [0,0] ours 0.20814 reference 0.25771 |
| lpflow_inputisolatch_1 | Q D cell_rise | 15.9% | 28.9% [6,0] ours 0.24849 reference 0.34932 |
| lpflow_inputisolatch_1 | Q D fall_transition | 17.5% | 26.8% [3,0] ours 0.035265 reference 0.048156 |
| lpflow_inputisolatch_1 | Q D rise_transition | 13.9% | 33.4% [2,0] ours 0.021389 reference 0.032136 |
| lpflow_inputisolatch_1 | Q SLEEP_B cell_fall (rising_edge) | 21.2% | 38.6% [6,0] ours 0.28267 reference 0.46012 |
| lpflow_inputisolatch_1 | Q SLEEP_B cell_rise (rising_edge) | 29.6% | 49.5% [6,0] ours 0.2011 reference 0.39848 |
| lpflow_inputisolatch_1 | Q SLEEP_B fall_transition (rising_edge) | 18.4% | 25.8% [6,0] ours 0.035588 reference 0.047984 |
| lpflow_inputisolatch_1 | Q SLEEP_B rise_transition (rising_edge) | 13.8% | 33.5% [4,0] ours 0.021459 reference 0.032279 |
| lpflow_inputisolatch_1 | Q SLEEP_B rise_power | 9.9% | 17.3% [2,0] ours 0.016646 reference 0.020136 |
| lpflow_inputisolatch_1 | Q SLEEP_B fall_power | 7.6% | 26.7% [2,3] ours 0.0022323 reference 0.003047 |
| lpflow_inputisolatch_1 | Q D rise_power | 25.0% | 43.3% [6,0] ours 0.012402 reference 0.021883 |
| lpflow_inputisolatch_1 | Q D fall_power | 8.0% | 72.4% [6,3] ours 0.0016519 reference 0.0059922 |

32 decks, 713 table points.
