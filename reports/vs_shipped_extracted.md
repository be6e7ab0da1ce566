# Yaps against the shipped sky130_fd_sc_hd__tt_025C_1v80 tables

Our ngspice characterisation at the nominal condition (tt, 25 C, 1.8 V, no threshold shift) of the kit's transistor netlists extracted from its layout (Magic), compared entry by entry with the shipped tables. Error = |ours - shipped| / max(|shipped|, floor); the floor is 0 for timing and 0.494 fJ for energies, our measured integration noise (the largest energy difference between default and tightened transient controls, `yaps validate --noise-study`, docs/sensitivity.md), where near-zero entries (fall_power crossing zero with the load) would otherwise give meaningless ratios. Power kinds sum our per-supply groups, since the shipped file has one group per arc. Hidden power: the kit's input-pin groups carry no `when`; ours has one per held state and one for the states in which the pin switches the output (the energy our output arcs are net of, the mean of the held states), and the kit's is compared with that complement group (with the mean of the held states where a pin never switches the output). Bounds (the gate registry, `yaps gates`): median timing <= 10% (extracted.timing_median), median power <= 35% (shipped.power_median) per cell. Leakage is each `when` state's DC operating point, every supply's current counted (the nwell's booked to the supply that biases it), gmin 1e-18 (docs/leakage.md); its median per cell has no bound yet, and where it is above 35% it stands in UNMET.md. Constraints (setup, hold, min_pulse_width) are kinds of their own, outside the timing median.

| cell | timing median | power median | verdict | leakage median |
|---|---|---|---|---|
| lpflow_inputiso0p_1 | 5.0% | 3.0% | pass | 29.2% |
| lpflow_inputiso1n_1 | 8.3% | 1.9% | pass | 114.6% |
| lpflow_isobufsrc_4 | 4.8% | 5.1% | pass | 120.5% |
| lpflow_isobufsrckapwr_16 | 14.1% | 2.3% | FAIL | 193.2% |
| lpflow_clkbufkapwr_2 | 2.9% | 1.5% | pass | 20.3% |
| lpflow_clkinvkapwr_8 | 6.0% | 7.0% | pass | 166.7% |
| lpflow_inputisolatch_1 | 3.2% | 3.6% | pass | 49.3% |

| cell | kind | entries | median | p90 | worst (where) |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | capacitance | 2 | 14.0% | 15.3% | 15.6% (A) |
| lpflow_inputiso0p_1 | cell_fall | 98 | 3.4% | 12.0% | 25.0% (X SLEEP cell_fall[6,0] ours 0.20494 ref 0.27335) |
| lpflow_inputiso0p_1 | cell_rise | 98 | 6.5% | 16.8% | 18.9% (X A cell_rise[0,6] ours 1.3369 ref 1.1244) |
| lpflow_inputiso0p_1 | fall_transition | 98 | 3.0% | 4.5% | 5.2% (X SLEEP fall_transition[1,6] ours 0.73192 ref 0.77181) |
| lpflow_inputiso0p_1 | hidden_power | 28 | 25.4% | 48.3% | 55.3% (SLEEP  rise_power[0,4] ours 0.00095305 ref 0.0021334) |
| lpflow_inputiso0p_1 | leakage | 4 | 29.2% | 446.2% | 613.3% (!SLEEP&A) |
| lpflow_inputiso0p_1 | output_power | 196 | 2.2% | 22.2% | 50.3% (X A fall_power[5,2] ours 0.0045855 ref 0.0030516) |
| lpflow_inputiso0p_1 | rise_transition | 98 | 19.5% | 20.6% | 20.9% (X SLEEP rise_transition[5,4] ours 0.27328 ref 0.22595) |
| lpflow_inputiso1n_1 | capacitance | 2 | 17.2% | 23.9% | 25.6% (A) |
| lpflow_inputiso1n_1 | cell_fall | 98 | 4.1% | 7.1% | 9.1% (X SLEEP_B cell_fall[0,0] ours 0.20239 ref 0.18557) |
| lpflow_inputiso1n_1 | cell_rise | 98 | 13.2% | 19.3% | 20.3% (X SLEEP_B cell_rise[6,6] ours 1.7996 ref 1.496) |
| lpflow_inputiso1n_1 | fall_transition | 98 | 3.7% | 10.9% | 12.8% (X SLEEP_B fall_transition[4,0] ours 0.036426 ref 0.032288) |
| lpflow_inputiso1n_1 | hidden_power | 28 | 15.5% | 35.8% | 62.3% (SLEEP_B  rise_power[0,4] ours 0.00021116 ref 0.0005605) |
| lpflow_inputiso1n_1 | leakage | 4 | 114.6% | 386.4% | 476.4% (A&!SLEEP_B) |
| lpflow_inputiso1n_1 | output_power | 196 | 1.4% | 31.9% | 66.9% (X A fall_power[5,2] ours 0.0047924 ref 0.0028717) |
| lpflow_inputiso1n_1 | rise_transition | 98 | 21.1% | 26.1% | 27.9% (X SLEEP_B rise_transition[3,0] ours 0.02451 ref 0.019157) |
| lpflow_isobufsrc_4 | capacitance | 2 | 10.4% | 11.3% | 11.5% (SLEEP) |
| lpflow_isobufsrc_4 | cell_fall | 98 | 11.2% | 22.2% | 307.1% (X SLEEP cell_fall[6,0] ours 0.035647 ref 0.008757) |
| lpflow_isobufsrc_4 | cell_rise | 98 | 4.3% | 7.1% | 13.7% (X A cell_rise[6,0] ours 0.26939 ref 0.3122) |
| lpflow_isobufsrc_4 | fall_transition | 98 | 3.0% | 15.9% | 21.5% (X A fall_transition[2,0] ours 0.026433 ref 0.02175) |
| lpflow_isobufsrc_4 | hidden_power | 28 | 15.7% | 20.4% | 23.6% (SLEEP  fall_power[0,0] ours 0.012482 ref 0.016341) |
| lpflow_isobufsrc_4 | leakage | 4 | 120.5% | 1581.5% | 2186.9% (!A&SLEEP) |
| lpflow_isobufsrc_4 | output_power | 196 | 4.9% | 28.3% | 330.9% (X A fall_power[4,2] ours 0.00185 ref 0.0002152) |
| lpflow_isobufsrc_4 | rise_transition | 98 | 5.2% | 12.0% | 14.2% (X SLEEP rise_transition[5,0] ours 0.10761 ref 0.094263) |
| lpflow_isobufsrckapwr_16 | capacitance | 2 | 8.5% | 9.4% | 9.7% (A) |
| lpflow_isobufsrckapwr_16 | cell_fall | 98 | 7.3% | 17.1% | 21.6% (X SLEEP cell_fall[1,6] ours 0.73969 ref 0.94313) |
| lpflow_isobufsrckapwr_16 | cell_rise | 98 | 14.2% | 18.3% | 19.5% (X SLEEP cell_rise[0,6] ours 1.0371 ref 1.2885) |
| lpflow_isobufsrckapwr_16 | fall_transition | 98 | 15.4% | 25.8% | 26.1% (X SLEEP fall_transition[1,6] ours 0.81758 ref 1.1056) |
| lpflow_isobufsrckapwr_16 | hidden_power | 28 | 16.3% | 22.9% | 25.2% (A  rise_power[0,2] ours 0.0082315 ref 0.0065748) |
| lpflow_isobufsrckapwr_16 | leakage | 4 | 193.2% | 360.7% | 397.8% (!A&SLEEP) |
| lpflow_isobufsrckapwr_16 | output_power | 196 | 2.0% | 5.9% | 9.4% (X SLEEP fall_power[6,4] ours -0.065046 ref -0.059458) |
| lpflow_isobufsrckapwr_16 | rise_transition | 98 | 17.7% | 19.6% | 19.7% (X A rise_transition[5,6] ours 1.2082 ref 1.5051) |
| lpflow_clkbufkapwr_2 | capacitance | 1 | 3.2% | 3.2% | 3.2% (A) |
| lpflow_clkbufkapwr_2 | cell_fall | 49 | 2.6% | 8.0% | 12.7% (X A cell_fall[6,0] ours 0.45042 ref 0.39977) |
| lpflow_clkbufkapwr_2 | cell_rise | 49 | 4.8% | 9.3% | 15.0% (X A cell_rise[6,0] ours 0.20442 ref 0.24062) |
| lpflow_clkbufkapwr_2 | fall_transition | 49 | 3.8% | 6.0% | 9.4% (X A fall_transition[2,0] ours 0.016953 ref 0.015495) |
| lpflow_clkbufkapwr_2 | leakage | 2 | 20.3% | 22.5% | 23.0% (A) |
| lpflow_clkbufkapwr_2 | output_power | 98 | 1.5% | 5.9% | 93.7% (X A fall_power[6,3] ours -0.002563 ref -0.0013232) |
| lpflow_clkbufkapwr_2 | rise_transition | 49 | 1.3% | 6.9% | 9.3% (X A rise_transition[2,0] ours 0.01912 ref 0.017499) |
| lpflow_clkinvkapwr_8 | capacitance | 1 | 18.7% | 18.7% | 18.7% (A) |
| lpflow_clkinvkapwr_8 | cell_fall | 49 | 6.6% | 15.0% | 94.3% (Y A cell_fall[6,0] ours 0.036886 ref 0.018986) |
| lpflow_clkinvkapwr_8 | cell_rise | 49 | 5.1% | 9.1% | 11.8% (Y A cell_rise[5,0] ours 0.13259 ref 0.1186) |
| lpflow_clkinvkapwr_8 | fall_transition | 49 | 10.2% | 14.5% | 22.1% (Y A fall_transition[0,0] ours 0.011468 ref 0.0093945) |
| lpflow_clkinvkapwr_8 | leakage | 2 | 166.7% | 228.2% | 243.6% (A) |
| lpflow_clkinvkapwr_8 | output_power | 98 | 7.0% | 15.2% | 24.5% (Y A fall_power[0,0] ours -0.016679 ref -0.022082) |
| lpflow_clkinvkapwr_8 | rise_transition | 49 | 5.5% | 14.1% | 28.3% (Y A rise_transition[0,0] ours 0.012109 ref 0.0094415) |
| lpflow_inputisolatch_1 | capacitance | 2 | 10.2% | 10.3% | 10.3% (SLEEP_B) |
| lpflow_inputisolatch_1 | cell_fall | 98 | 2.3% | 6.4% | 9.2% (Q D cell_fall[6,0] ours 0.69128 ref 0.6331) |
| lpflow_inputisolatch_1 | cell_rise | 98 | 3.8% | 11.3% | 12.7% (Q D cell_rise[1,6] ours 1.3387 ref 1.1878) |
| lpflow_inputisolatch_1 | fall_transition | 98 | 2.2% | 3.4% | 5.9% (Q D fall_transition[6,2] ours 0.08765 ref 0.093133) |
| lpflow_inputisolatch_1 | hidden_power | 28 | 19.7% | 28.4% | 32.7% (D  rise_power[0,6] ours -0.0020135 ref -0.0029935) |
| lpflow_inputisolatch_1 | hold_falling fall_constraint | 9 | 16.8% | 188.7% | 729.3% (D SLEEP_B fall_constraint (hold_falling)[2,0] ours 0.073242 ref -0.011639) |
| lpflow_inputisolatch_1 | hold_falling rise_constraint | 9 | 32.7% | 138.5% | 325.4% (D SLEEP_B rise_constraint (hold_falling)[1,2] ours 0.054199 ref -0.024042) |
| lpflow_inputisolatch_1 | leakage | 6 | 49.3% | 115.3% | 123.1% (D&!SLEEP_B&Q) |
| lpflow_inputisolatch_1 | min_pulse_width rise_constraint | 3 | 0.0% | 23.3% | 29.1% (SLEEP_B SLEEP_B rise_constraint (min_pulse_width)[0,0] ours 0.22077 ref 0.31149) |
| lpflow_inputisolatch_1 | output_power | 196 | 3.3% | 17.0% | 28.0% (Q SLEEP_B fall_power[4,3] ours 0.0030281 ref 0.0023649) |
| lpflow_inputisolatch_1 | rise_transition | 98 | 11.2% | 15.5% | 15.7% (Q SLEEP_B rise_transition (rising_edge)[6,6] ours 1.7285 ref 1.4937) |
| lpflow_inputisolatch_1 | setup_falling fall_constraint | 9 | 30.8% | 58.9% | 73.8% (D SLEEP_B fall_constraint (setup_falling)[2,0] ours 0.039551 ref 0.15114) |
| lpflow_inputisolatch_1 | setup_falling rise_constraint | 9 | 32.6% | 334.2% | 1039.8% (D SLEEP_B rise_constraint (setup_falling)[0,0] ours -0.0073242 ref 0.0007793) |

## Per arc table

| cell | table | median | worst (entry) |
|---|---|---|---|
| lpflow_inputiso0p_1 | A  rise_power | 25.1% | 25.4% [0,1] ours -0.0020318 reference -0.0027227 |
| lpflow_inputiso0p_1 | A  fall_power | 25.5% | 25.7% [0,1] ours 0.0020256 reference 0.0027277 |
| lpflow_inputiso0p_1 | SLEEP  rise_power | 47.6% | 55.3% [0,4] ours 0.00095305 reference 0.0021334 |
| lpflow_inputiso0p_1 | SLEEP  fall_power | 1.0% | 1.7% [0,5] ours 0.0063454 reference 0.0064572 |
| lpflow_inputiso0p_1 | X A cell_fall | 0.9% | 2.7% [0,6] ours 0.69082 reference 0.70997 |
| lpflow_inputiso0p_1 | X A cell_rise | 4.5% | 18.9% [0,6] ours 1.3369 reference 1.1244 |
| lpflow_inputiso0p_1 | X A fall_transition | 3.1% | 4.8% [5,6] ours 0.73242 reference 0.76923 |
| lpflow_inputiso0p_1 | X A rise_transition | 19.5% | 20.7% [3,3] ours 0.11592 reference 0.09602 |
| lpflow_inputiso0p_1 | X SLEEP cell_fall | 7.2% | 25.0% [6,0] ours 0.20494 reference 0.27335 |
| lpflow_inputiso0p_1 | X SLEEP cell_rise | 7.6% | 18.0% [2,6] ours 1.4233 reference 1.2062 |
| lpflow_inputiso0p_1 | X SLEEP fall_transition | 2.8% | 5.2% [1,6] ours 0.73192 reference 0.77181 |
| lpflow_inputiso0p_1 | X SLEEP rise_transition | 19.5% | 20.9% [5,4] ours 0.27328 reference 0.22595 |
| lpflow_inputiso0p_1 | X A rise_power | 2.1% | 9.3% [5,0] ours 0.0099325 reference 0.010948 |
| lpflow_inputiso0p_1 | X A fall_power | 18.6% | 50.3% [5,2] ours 0.0045855 reference 0.0030516 |
| lpflow_inputiso0p_1 | X SLEEP rise_power | 1.1% | 3.7% [0,0] ours 0.010324 reference 0.010723 |
| lpflow_inputiso0p_1 | X SLEEP fall_power | 5.6% | 42.0% [4,2] ours 0.0039236 reference 0.0027625 |
| lpflow_inputiso1n_1 | A  rise_power | 15.4% | 15.7% [0,6] ours -0.002536 reference -0.0030087 |
| lpflow_inputiso1n_1 | A  fall_power | 16.9% | 19.5% [0,0] ours 0.0024957 reference 0.0030986 |
| lpflow_inputiso1n_1 | SLEEP_B  rise_power | 35.2% | 62.3% [0,4] ours 0.00021116 reference 0.0005605 |
| lpflow_inputiso1n_1 | SLEEP_B  fall_power | 6.0% | 11.8% [0,6] ours 0.0074785 reference 0.0084791 |
| lpflow_inputiso1n_1 | X A cell_fall | 3.7% | 7.0% [1,0] ours 0.19937 reference 0.18636 |
| lpflow_inputiso1n_1 | X A cell_rise | 8.6% | 19.9% [0,6] ours 1.314 reference 1.0957 |
| lpflow_inputiso1n_1 | X A fall_transition | 3.5% | 12.5% [2,0] ours 0.036347 reference 0.032319 |
| lpflow_inputiso1n_1 | X A rise_transition | 20.8% | 27.6% [1,0] ours 0.024109 reference 0.018902 |
| lpflow_inputiso1n_1 | X SLEEP_B cell_fall | 4.7% | 9.1% [0,0] ours 0.20239 reference 0.18557 |
| lpflow_inputiso1n_1 | X SLEEP_B cell_rise | 14.8% | 20.3% [6,6] ours 1.7996 reference 1.496 |
| lpflow_inputiso1n_1 | X SLEEP_B fall_transition | 3.8% | 12.8% [4,0] ours 0.036426 reference 0.032288 |
| lpflow_inputiso1n_1 | X SLEEP_B rise_transition | 22.0% | 27.9% [3,0] ours 0.02451 reference 0.019157 |
| lpflow_inputiso1n_1 | X A rise_power | 1.2% | 6.4% [6,0] ours 0.0096278 reference 0.01029 |
| lpflow_inputiso1n_1 | X A fall_power | 12.6% | 66.9% [5,2] ours 0.0047924 reference 0.0028717 |
| lpflow_inputiso1n_1 | X SLEEP_B rise_power | 0.9% | 3.2% [0,0] ours 0.0090556 reference 0.0093548 |
| lpflow_inputiso1n_1 | X SLEEP_B fall_power | 3.5% | 59.0% [4,2] ours 0.0045651 reference 0.0028711 |
| lpflow_isobufsrc_4 | A  rise_power | 14.8% | 20.1% [0,2] ours 0.0082514 reference 0.0068704 |
| lpflow_isobufsrc_4 | A  fall_power | 3.3% | 7.7% [0,6] ours 0.023073 reference 0.024992 |
| lpflow_isobufsrc_4 | SLEEP  rise_power | 15.8% | 17.4% [0,0] ours -0.012451 reference -0.015077 |
| lpflow_isobufsrc_4 | SLEEP  fall_power | 20.1% | 23.6% [0,0] ours 0.012482 reference 0.016341 |
| lpflow_isobufsrc_4 | X A cell_fall | 15.0% | 25.4% [6,0] ours 0.59163 reference 0.47166 |
| lpflow_isobufsrc_4 | X A cell_rise | 4.7% | 13.7% [6,0] ours 0.26939 reference 0.3122 |
| lpflow_isobufsrc_4 | X A fall_transition | 5.0% | 21.5% [2,0] ours 0.026433 reference 0.02175 |
| lpflow_isobufsrc_4 | X A rise_transition | 5.0% | 12.3% [0,0] ours 0.045261 reference 0.040294 |
| lpflow_isobufsrc_4 | X SLEEP cell_fall | 5.0% | 307.1% [6,0] ours 0.035647 reference 0.008757 |
| lpflow_isobufsrc_4 | X SLEEP cell_rise | 3.9% | 6.3% [0,5] ours 0.41691 reference 0.4451 |
| lpflow_isobufsrc_4 | X SLEEP fall_transition | 1.9% | 6.6% [0,0] ours 0.013168 reference 0.012349 |
| lpflow_isobufsrc_4 | X SLEEP rise_transition | 5.2% | 14.2% [5,0] ours 0.10761 reference 0.094263 |
| lpflow_isobufsrc_4 | X A rise_power | 2.2% | 5.2% [4,0] ours 0.02209 reference 0.021001 |
| lpflow_isobufsrc_4 | X A fall_power | 3.9% | 330.9% [4,2] ours 0.00185 reference 0.0002152 |
| lpflow_isobufsrc_4 | X SLEEP rise_power | 16.2% | 30.1% [6,0] ours 0.032288 reference 0.024821 |
| lpflow_isobufsrc_4 | X SLEEP fall_power | 12.4% | 136.3% [5,3] ours -0.0045443 reference -0.0019234 |
| lpflow_isobufsrckapwr_16 | A  rise_power | 19.7% | 25.2% [0,2] ours 0.0082315 reference 0.0065748 |
| lpflow_isobufsrckapwr_16 | A  fall_power | 4.0% | 7.0% [0,6] ours 0.023205 reference 0.024957 |
| lpflow_isobufsrckapwr_16 | SLEEP  rise_power | 15.8% | 17.8% [0,0] ours -0.012374 reference -0.015046 |
| lpflow_isobufsrckapwr_16 | SLEEP  fall_power | 20.7% | 24.6% [0,0] ours 0.0124 reference 0.016454 |
| lpflow_isobufsrckapwr_16 | X A cell_fall | 5.4% | 17.2% [1,6] ours 0.85268 reference 1.0296 |
| lpflow_isobufsrckapwr_16 | X A cell_rise | 13.3% | 18.8% [1,6] ours 1.0696 reference 1.3177 |
| lpflow_isobufsrckapwr_16 | X A fall_transition | 14.8% | 26.0% [2,6] ours 0.8176 reference 1.1044 |
| lpflow_isobufsrckapwr_16 | X A rise_transition | 17.9% | 19.7% [5,6] ours 1.2082 reference 1.5051 |
| lpflow_isobufsrckapwr_16 | X SLEEP cell_fall | 8.2% | 21.6% [1,6] ours 0.73969 reference 0.94313 |
| lpflow_isobufsrckapwr_16 | X SLEEP cell_rise | 14.9% | 19.5% [0,6] ours 1.0371 reference 1.2885 |
| lpflow_isobufsrckapwr_16 | X SLEEP fall_transition | 15.7% | 26.1% [1,6] ours 0.81758 reference 1.1056 |
| lpflow_isobufsrckapwr_16 | X SLEEP rise_transition | 17.6% | 19.7% [1,6] ours 1.2082 reference 1.5043 |
| lpflow_isobufsrckapwr_16 | X A rise_power | 1.5% | 2.4% [5,0] ours 0.12659 reference 0.12362 |
| lpflow_isobufsrckapwr_16 | X A fall_power | 2.0% | 5.6% [1,4] ours -0.072513 reference -0.068693 |
| lpflow_isobufsrckapwr_16 | X SLEEP rise_power | 4.8% | 7.2% [5,0] ours 0.1334 reference 0.1244 |
| lpflow_isobufsrckapwr_16 | X SLEEP fall_power | 2.6% | 9.4% [6,4] ours -0.065046 reference -0.059458 |
| lpflow_clkbufkapwr_2 | X A cell_fall | 2.6% | 12.7% [6,0] ours 0.45042 reference 0.39977 |
| lpflow_clkbufkapwr_2 | X A cell_rise | 4.8% | 15.0% [6,0] ours 0.20442 reference 0.24062 |
| lpflow_clkbufkapwr_2 | X A fall_transition | 3.8% | 9.4% [2,0] ours 0.016953 reference 0.015495 |
| lpflow_clkbufkapwr_2 | X A rise_transition | 1.3% | 9.3% [2,0] ours 0.01912 reference 0.017499 |
| lpflow_clkbufkapwr_2 | X A rise_power | 1.6% | 4.0% [3,0] ours 0.010527 reference 0.010123 |
| lpflow_clkbufkapwr_2 | X A fall_power | 1.5% | 93.7% [6,3] ours -0.002563 reference -0.0013232 |
| lpflow_clkinvkapwr_8 | Y A cell_fall | 6.6% | 94.3% [6,0] ours 0.036886 reference 0.018986 |
| lpflow_clkinvkapwr_8 | Y A cell_rise | 5.1% | 11.8% [5,0] ours 0.13259 reference 0.1186 |
| lpflow_clkinvkapwr_8 | Y A fall_transition | 10.2% | 22.1% [0,0] ours 0.011468 reference 0.0093945 |
| lpflow_clkinvkapwr_8 | Y A rise_transition | 5.5% | 28.3% [0,0] ours 0.012109 reference 0.0094415 |
| lpflow_clkinvkapwr_8 | Y A rise_power | 7.9% | 15.9% [5,0] ours 0.075628 reference 0.065256 |
| lpflow_clkinvkapwr_8 | Y A fall_power | 6.5% | 24.5% [0,0] ours -0.016679 reference -0.022082 |
| lpflow_inputisolatch_1 | D SLEEP_B fall_constraint (setup_falling) | 30.8% | 73.8% [2,0] ours 0.039551 reference 0.15114 |
| lpflow_inputisolatch_1 | D SLEEP_B rise_constraint (setup_falling) | 32.6% | 1039.8% [0,0] ours -0.0073242 reference 0.0007793 |
| lpflow_inputisolatch_1 | D SLEEP_B fall_constraint (hold_falling) | 16.8% | 729.3% [2,0] ours 0.073242 reference -0.011639 |
| lpflow_inputisolatch_1 | D SLEEP_B rise_constraint (hold_falling) | 32.7% | 325.4% [1,2] ours 0.054199 reference -0.024042 |
| lpflow_inputisolatch_1 | D  rise_power | 28.2% | 32.7% [0,6] ours -0.0020135 reference -0.0029935 |
| lpflow_inputisolatch_1 | D  fall_power | 22.4% | 23.1% [0,6] ours 0.0022977 reference 0.0029898 |
| lpflow_inputisolatch_1 | Q D cell_fall | 3.1% | 9.2% [6,0] ours 0.69128 reference 0.6331 |
| lpflow_inputisolatch_1 | Q D cell_rise | 4.0% | 12.7% [1,6] ours 1.3387 reference 1.1878 |
| lpflow_inputisolatch_1 | Q D fall_transition | 2.4% | 5.9% [6,2] ours 0.08765 reference 0.093133 |
| lpflow_inputisolatch_1 | Q D rise_transition | 11.2% | 15.7% [5,5] ours 0.67113 reference 0.58025 |
| lpflow_inputisolatch_1 | Q SLEEP_B cell_fall (rising_edge) | 1.4% | 9.2% [6,2] ours 0.45292 reference 0.49871 |
| lpflow_inputisolatch_1 | Q SLEEP_B cell_rise (rising_edge) | 3.5% | 11.9% [6,0] ours 0.35126 reference 0.39848 |
| lpflow_inputisolatch_1 | Q SLEEP_B fall_transition (rising_edge) | 2.0% | 3.6% [5,6] ours 0.71456 reference 0.74151 |
| lpflow_inputisolatch_1 | Q SLEEP_B rise_transition (rising_edge) | 11.2% | 15.7% [6,6] ours 1.7285 reference 1.4937 |
| lpflow_inputisolatch_1 | Q SLEEP_B rise_power | 3.3% | 9.0% [6,0] ours 0.018926 reference 0.020803 |
| lpflow_inputisolatch_1 | Q SLEEP_B fall_power | 6.8% | 28.0% [4,3] ours 0.0030281 reference 0.0023649 |
| lpflow_inputisolatch_1 | Q D rise_power | 2.4% | 8.3% [6,0] ours 0.020072 reference 0.021883 |
| lpflow_inputisolatch_1 | Q D fall_power | 15.0% | 18.4% [4,1] ours 0.017033 reference 0.014387 |
| lpflow_inputisolatch_1 | SLEEP_B SLEEP_B rise_constraint (min_pulse_width) | 0.0% | 29.1% [0,0] ours 0.22077 reference 0.31149 |
| lpflow_inputisolatch_1 | SLEEP_B  rise_power | 1.4% | 4.7% [0,4] ours 0.0086595 reference 0.0090838 |
| lpflow_inputisolatch_1 | SLEEP_B  fall_power | 15.9% | 17.9% [0,5] ours 0.013617 reference 0.016591 |

41 decks, 733 table points.
