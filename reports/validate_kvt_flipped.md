# Surrogate validation (`yaps validate`)

Held-out points: 8 (seed 1), uniform in dVthn, dVthp in +-50 mV and T in -40..125 C, none on an anchor or on the anchor lattice. Every entry predicted by `Surrogate` is compared with a direct `yaps char` run at the same point.

|rel error| = |predicted - direct| / max(|direct|, floor / 5.000%), so an entry passes when it is within 5.000% of the direct value or within the floor, the measured integration noise of one direct run (as SPICE's reltol with abstol); floors (docs/sensitivity.md): timing 0.000142 ns (setup/hold constraints 0.000206 ns), power 0.000184 pJ, leakage 8.4e-07 nW, capacitance 8.94e-07 pF.

**FAIL: 17419 of 33456 entries exceed 5.000% and the measured noise of their kind; worst lpflow_inputisolatch_1/D/SLEEP_B///setup_falling.rise_constraint[1,2] (timing, index_1 0.5, index_2 1.5) at n-11p2mV_p+17mV_114p4C: predicted 1.7706, direct 0.00636292, |rel error| 27726.908% by basis-alpha from anchor n+0mV_p+0mV_120C**

Base set: design v4, 33 characterisations and 108 leakage operating points per cell (docs/sensitivity.md); kvt sign -1. Its table points (transients and operating points) over these cells: 26997, against 733 for one direct run of the same cells (36.8308 runs' worth in points; reports/bench_surrogate.md has it in seconds). Loaded from the store (built before).

Median |relative error| of timing and power entries: 5.652% over 32904 comparisons; 779 of them are more than 5.000% off the direct value and pass through the noise floor.

## Points

| point | nearest run (base set) or anchor that served | distance (10 mV, 10 C units) | worst timing | worst power | worst capacitance | worst leakage |
|---|---|---|---|---|---|---|
| n+49p7mV_p+43p3mV_-18p9C | n+50mV_p+50mV_-15C | 0.775822 | 1155.653% | 429.578% | 0.026% | 18587.876% |
| n+49p9mV_p-26p4mV_25p4C | n+50mV_p-50mV_40C | 2.77512 | 27.178% | 9.848% | 0.022% | 2343.726% |
| n-11p2mV_p+17mV_114p4C | n+0mV_p+0mV_120C | 2.1114 | 27726.908% | 3144.795% | 0.025% | 98.021% |
| n+34p6mV_p-18p7mV_46p6C | n+50mV_p+0mV_40C | 2.5108 | 3714.589% | 800.052% | 0.010% | 221.527% |
| n-5p7mV_p-27mV_48p2C | n+0mV_p-50mV_40C | 2.50745 | 1780.541% | 426.961% | 0.023% | 45.655% |
| n+41p4mV_p-4p3mV_31p1C | n+50mV_p+0mV_40C | 1.31019 | 460.031% | 252.304% | 0.014% | 1142.970% |
| n+43p9mV_p+27p8mV_78p1C | n+50mV_p+50mV_95C | 2.85598 | 5133.604% | 1938.502% | 0.019% | 58.695% |
| n+30p3mV_p-40p7mV_45p5C | n+50mV_p-50mV_40C | 2.24684 | 1418.265% | 764.145% | 0.031% | 217.150% |

Transients of the direct runs at the held-out points: 5864; prediction time for all points and cells: 0.00918085 s.

## Per cell and entry kind

| cell | kind | entries | worst | median | histogram | worst entry |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | capacitance | 24 | 0.011% | 0.003% | 24 0 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00164727, direct 0.00164708, |rel error| 0.011% by design from anchor n+50mV_p+50mV_-15C |
| lpflow_clkbufkapwr_2 | leakage | 24 | 94.734% | 20.630% | 0 0 1 2 0 2 1 9 9 | lpflow_clkbufkapwr_2////A/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.00374869, direct 0.0711864, |rel error| 94.734% by basis-subthreshold from anchor n+0mV_p+0mV_120C |
| lpflow_clkbufkapwr_2 | power | 784 | 302.217% | 1.341% | 98 99 149 92 74 72 88 74 38 | lpflow_clkbufkapwr_2/X/A/KAPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0118742) at n-11p2mV_p+17mV_114p4C: predicted -0.00952391, direct 0.00159767, |rel error| 302.217% by basis-alpha from anchor n+0mV_p+0mV_120C |
| lpflow_clkbufkapwr_2 | timing | 1568 | 1276.181% | 14.400% | 5 18 57 79 62 127 291 466 463 | lpflow_clkbufkapwr_2/X/A///combinational.cell_rise[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 2.23638, direct 0.162506, |rel error| 1276.181% by basis-alpha from anchor n+0mV_p+0mV_120C |
| lpflow_clkinvkapwr_8 | capacitance | 24 | 0.016% | 0.002% | 24 0 0 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0172829, direct 0.0172857, |rel error| 0.016% by design from anchor n+50mV_p+50mV_-15C |
| lpflow_clkinvkapwr_8 | leakage | 24 | 18587.876% | 16.615% | 0 0 1 2 0 2 4 5 10 | lpflow_clkinvkapwr_8////!A/leakage_power (leakage, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00312498, direct 2.21229e-06, |rel error| 18587.876% by basis-subthreshold from anchor n+50mV_p+50mV_-15C |
| lpflow_clkinvkapwr_8 | power | 784 | 3144.795% | 2.753% | 85 82 94 83 56 80 96 116 92 | lpflow_clkinvkapwr_8/Y/A/KAPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0266887) at n-11p2mV_p+17mV_114p4C: predicted -0.113638, direct 0.00209033, |rel error| 3144.795% by basis-alpha from anchor n+0mV_p+0mV_120C |
| lpflow_clkinvkapwr_8 | timing | 1568 | 3877.152% | 15.305% | 27 72 118 53 30 71 270 403 524 | lpflow_clkinvkapwr_8/Y/A///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 1.74935, direct 0.043985, |rel error| 3877.152% by basis-alpha from anchor n+0mV_p+0mV_120C |
| lpflow_inputiso0p_1 | capacitance | 48 | 0.026% | 0.003% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/SLEEP////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00105989, direct 0.00106017, |rel error| 0.026% by design from anchor n+50mV_p+50mV_-15C |
| lpflow_inputiso0p_1 | leakage | 40 | 94.882% | 18.122% | 0 0 0 0 1 4 7 19 9 | lpflow_inputiso0p_1////!SLEEP&!A/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.00379936, direct 0.0742394, |rel error| 94.882% by basis-subthreshold from anchor n+0mV_p+0mV_120C |
| lpflow_inputiso0p_1 | power | 2016 | 164.896% | 1.705% | 168 250 391 301 299 217 211 126 53 | lpflow_inputiso0p_1/X/A/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.00920279) at n-11p2mV_p+17mV_114p4C: predicted -0.0101742, direct -0.00384081, |rel error| 164.896% by basis-alpha from anchor n+0mV_p+0mV_120C |
| lpflow_inputiso0p_1 | timing | 3136 | 1421.289% | 11.749% | 13 21 114 147 190 268 610 1061 712 | lpflow_inputiso0p_1/X/SLEEP///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 1.64652, direct 0.108232, |rel error| 1421.289% by basis-alpha from anchor n+0mV_p+0mV_120C |
| lpflow_inputiso1n_1 | capacitance | 48 | 0.025% | 0.004% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/SLEEP_B////fall_capacitance (capacitance, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.00111895, direct 0.00111922, |rel error| 0.025% by design from anchor n+0mV_p+0mV_120C |
| lpflow_inputiso1n_1 | leakage | 40 | 92.775% | 26.660% | 0 0 0 1 2 1 3 18 15 | lpflow_inputiso1n_1////!A&!SLEEP_B/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.00568271, direct 0.0786568, |rel error| 92.775% by basis-subthreshold from anchor n+0mV_p+0mV_120C |
| lpflow_inputiso1n_1 | power | 2016 | 150.959% | 1.785% | 132 258 373 320 189 252 260 179 53 | lpflow_inputiso1n_1/SLEEP_B//VPWR/A/rise_power[0,6] (power, index_1 1.5, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted -0.00217446, direct 0.00426709, |rel error| 150.959% by basis-alpha from anchor n+0mV_p+0mV_120C |
| lpflow_inputiso1n_1 | timing | 3136 | 1891.684% | 16.939% | 6 13 38 50 158 343 417 1198 913 | lpflow_inputiso1n_1/X/A///combinational.cell_rise[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 2.1303, direct 0.10696, |rel error| 1891.684% by basis-alpha from anchor n+0mV_p+0mV_120C |
| lpflow_inputisolatch_1 | capacitance | 48 | 0.020% | 0.005% | 48 0 0 0 0 0 0 0 0 | lpflow_inputisolatch_1/SLEEP_B////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00119729, direct 0.00119704, |rel error| 0.020% by design from anchor n+50mV_p+50mV_-15C |
| lpflow_inputisolatch_1 | leakage | 56 | 94.182% | 26.992% | 0 1 1 1 1 6 3 17 26 | lpflow_inputisolatch_1////D&SLEEP_B&Q/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.0101819, direct 0.175002, |rel error| 94.182% by basis-subthreshold from anchor n+0mV_p+0mV_120C |
| lpflow_inputisolatch_1 | power | 2128 | 142.751% | 2.525% | 73 154 456 233 290 252 323 251 96 | lpflow_inputisolatch_1/Q/D/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.00900162) at n-11p2mV_p+17mV_114p4C: predicted -0.00292436, direct 0.00684044, |rel error| 142.751% by basis-alpha from anchor n+0mV_p+0mV_120C |
| lpflow_inputisolatch_1 | timing | 3448 | 27726.908% | 9.774% | 42 50 414 196 178 300 557 899 812 | lpflow_inputisolatch_1/D/SLEEP_B///setup_falling.rise_constraint[1,2] (timing, index_1 0.5, index_2 1.5) at n-11p2mV_p+17mV_114p4C: predicted 1.7706, direct 0.00636292, |rel error| 27726.908% by basis-alpha from anchor n+0mV_p+0mV_120C |
| lpflow_isobufsrc_4 | capacitance | 48 | 0.031% | 0.004% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrc_4/A////fall_capacitance (capacitance, index_1 0, index_2 0) at n+30p3mV_p-40p7mV_45p5C: predicted 0.00208614, direct 0.0020855, |rel error| 0.031% by design from anchor n+50mV_p-50mV_40C |
| lpflow_isobufsrc_4 | leakage | 40 | 317.504% | 42.614% | 0 0 0 0 1 1 2 13 23 | lpflow_isobufsrc_4////A&!SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0113023, direct 0.00270712, |rel error| 317.504% by basis-subthreshold from anchor n+50mV_p+50mV_-15C |
| lpflow_isobufsrc_4 | power | 2016 | 429.578% | 2.643% | 124 191 295 287 154 262 273 282 148 | lpflow_isobufsrc_4/X/SLEEP/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0112811) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0133094, direct -0.00403831, |rel error| 429.578% by basis-alpha from anchor n+50mV_p+50mV_-15C |
| lpflow_isobufsrc_4 | timing | 3136 | 706.285% | 4.259% | 40 100 354 323 313 617 703 560 126 | lpflow_isobufsrc_4/X/SLEEP///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 0.163708, direct 0.020304, |rel error| 706.285% by basis-alpha from anchor n+0mV_p+0mV_120C |
| lpflow_isobufsrckapwr_16 | capacitance | 48 | 0.016% | 0.003% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/SLEEP////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00780962, direct 0.00781087, |rel error| 0.016% by design from anchor n+50mV_p+50mV_-15C |
| lpflow_isobufsrckapwr_16 | leakage | 40 | 107.238% | 14.310% | 0 2 2 2 2 2 3 14 13 | lpflow_isobufsrckapwr_16////A&!SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0280098, direct 0.0135158, |rel error| 107.238% by basis-subthreshold from anchor n+50mV_p+50mV_-15C |
| lpflow_isobufsrckapwr_16 | power | 4032 | 86.030% | 0.768% | 870 517 828 433 301 406 321 288 68 | lpflow_isobufsrckapwr_16/X/SLEEP/VPWR//fall_power[6,0] (power, index_1 1.5, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0457067, direct 0.0245696, |rel error| 86.030% by basis-alpha from anchor n+50mV_p+50mV_-15C |
| lpflow_isobufsrckapwr_16 | timing | 3136 | 1375.746% | 36.258% | 4 18 27 94 59 159 249 575 1951 | lpflow_isobufsrckapwr_16/X/SLEEP///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 2.91576, direct 0.197579, |rel error| 1375.746% by basis-alpha from anchor n+0mV_p+0mV_120C |

Histogram bins of |relative error|: [0, 0.1%), [0.1, 0.3%), [0.3, 1%), [1, 2%), [2, 3%), [3, 5%), [5, 10%), [10, 30%), >= 30%.

## Per arc (timing and power tables)

| cell | arc (pin/related/pg/when) | tables | entries | worst | median | histogram |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | X/A// | timing | 1568 | 1276.181% | 14.400% | 5 18 57 79 62 127 291 466 463 |
| lpflow_clkbufkapwr_2 | X/A/KAPWR/ | power | 784 | 302.217% | 1.341% | 98 99 149 92 74 72 88 74 38 |
| lpflow_clkinvkapwr_8 | Y/A// | timing | 1568 | 3877.152% | 15.305% | 27 72 118 53 30 71 270 403 524 |
| lpflow_clkinvkapwr_8 | Y/A/KAPWR/ | power | 784 | 3144.795% | 2.753% | 85 82 94 83 56 80 96 116 92 |
| lpflow_inputiso0p_1 | A//VPWR/!SLEEP | power | 112 | 7.646% | 2.110% | 0 0 14 26 42 16 14 0 0 |
| lpflow_inputiso0p_1 | A//VPWR/SLEEP | power | 112 | 7.646% | 2.110% | 0 0 14 26 42 16 14 0 0 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/!A | power | 112 | 130.138% | 3.368% | 2 3 14 22 14 13 14 16 14 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/A | power | 112 | 130.138% | 3.368% | 2 3 14 22 14 13 14 16 14 |
| lpflow_inputiso0p_1 | X/A// | timing | 1568 | 1244.421% | 11.081% | 7 15 57 80 88 159 313 522 327 |
| lpflow_inputiso0p_1 | X/A/VPWR/ | power | 784 | 164.896% | 1.360% | 72 108 159 99 82 76 87 76 25 |
| lpflow_inputiso0p_1 | X/SLEEP// | timing | 1568 | 1421.289% | 12.183% | 6 6 57 67 102 109 297 539 385 |
| lpflow_inputiso0p_1 | X/SLEEP/VPWR/ | power | 784 | 14.890% | 0.888% | 92 136 176 106 105 83 68 18 0 |
| lpflow_inputiso1n_1 | A//VPWR/!SLEEP_B | power | 112 | 5.930% | 2.064% | 0 0 24 28 35 13 12 0 0 |
| lpflow_inputiso1n_1 | A//VPWR/SLEEP_B | power | 112 | 5.930% | 2.064% | 0 0 24 28 35 13 12 0 0 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/!A | power | 112 | 150.959% | 2.939% | 6 9 23 14 5 13 12 18 12 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/A | power | 112 | 150.959% | 2.939% | 6 9 23 14 5 13 12 18 12 |
| lpflow_inputiso1n_1 | X/A// | timing | 1568 | 1891.684% | 17.840% | 3 7 14 23 76 170 231 601 443 |
| lpflow_inputiso1n_1 | X/A/VPWR/ | power | 784 | 150.564% | 1.917% | 35 99 148 114 57 88 119 95 29 |
| lpflow_inputiso1n_1 | X/SLEEP_B// | timing | 1568 | 1290.609% | 16.348% | 3 6 24 27 82 173 186 597 470 |
| lpflow_inputiso1n_1 | X/SLEEP_B/VPWR/ | power | 784 | 29.234% | 1.180% | 85 141 131 122 52 112 93 48 0 |
| lpflow_inputisolatch_1 | D//VPWR/!SLEEP_B | power | 112 | 10.255% | 2.653% | 0 0 23 5 40 28 15 1 0 |
| lpflow_inputisolatch_1 | D//VPWR/SLEEP_B | power | 112 | 10.255% | 2.653% | 0 0 23 5 40 28 15 1 0 |
| lpflow_inputisolatch_1 | D/SLEEP_B// | timing | 288 | 27726.908% | 53.418% | 1 2 15 16 4 14 26 47 163 |
| lpflow_inputisolatch_1 | Q/D// | timing | 1568 | 595.064% | 7.597% | 14 24 209 97 109 146 272 402 295 |
| lpflow_inputisolatch_1 | Q/D/VPWR/ | power | 784 | 142.751% | 2.783% | 31 44 189 87 67 77 128 117 44 |
| lpflow_inputisolatch_1 | Q/SLEEP_B// | timing | 1568 | 666.633% | 10.577% | 11 24 188 82 64 140 256 449 354 |
| lpflow_inputisolatch_1 | Q/SLEEP_B/VPWR/ | power | 784 | 86.096% | 1.931% | 41 99 174 85 102 67 104 84 28 |
| lpflow_inputisolatch_1 | SLEEP_B//VPWR/!D&!Q | power | 112 | 78.406% | 3.830% | 0 1 18 13 19 16 21 16 8 |
| lpflow_inputisolatch_1 | SLEEP_B//VPWR/!D&Q|D&!Q | power | 112 | 78.316% | 3.584% | 0 2 18 17 12 19 20 16 8 |
| lpflow_inputisolatch_1 | SLEEP_B//VPWR/D&Q | power | 112 | 78.226% | 3.400% | 1 8 11 21 10 17 20 16 8 |
| lpflow_inputisolatch_1 | SLEEP_B/SLEEP_B// | timing | 24 | 11.807% | 0.000% | 16 0 2 1 1 0 3 1 0 |
| lpflow_isobufsrc_4 | A//VPWR/!SLEEP | power | 112 | 79.521% | 3.713% | 4 3 11 19 12 18 21 17 7 |
| lpflow_isobufsrc_4 | A//VPWR/SLEEP | power | 112 | 79.521% | 3.713% | 4 3 11 19 12 18 21 17 7 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/!A | power | 112 | 13.189% | 4.629% | 0 0 1 30 1 41 27 12 0 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/A | power | 112 | 13.189% | 4.629% | 0 0 1 30 1 41 27 12 0 |
| lpflow_isobufsrc_4 | X/A// | timing | 1568 | 51.954% | 4.081% | 19 55 175 165 157 356 394 228 19 |
| lpflow_isobufsrc_4 | X/A/VPWR/ | power | 784 | 149.953% | 1.400% | 85 125 141 105 66 47 67 106 42 |
| lpflow_isobufsrc_4 | X/SLEEP// | timing | 1568 | 706.285% | 4.495% | 21 45 179 158 156 261 309 332 107 |
| lpflow_isobufsrc_4 | X/SLEEP/VPWR/ | power | 784 | 429.578% | 3.508% | 31 60 130 84 62 97 110 118 92 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/!SLEEP | power | 112 | 0.599% | 0.001% | 104 6 2 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/SLEEP | power | 112 | 0.599% | 0.001% | 104 6 2 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//VPWR/!SLEEP | power | 112 | 67.321% | 2.207% | 0 10 26 18 11 11 16 14 6 |
| lpflow_isobufsrckapwr_16 | A//VPWR/SLEEP | power | 112 | 67.321% | 2.207% | 0 10 26 18 11 11 16 14 6 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/!A | power | 112 | 0.050% | 0.007% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/A | power | 112 | 0.050% | 0.007% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/!A | power | 112 | 3.692% | 1.223% | 4 10 33 29 23 13 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/A | power | 112 | 3.692% | 1.223% | 4 10 33 29 23 13 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/A// | timing | 1568 | 838.224% | 36.248% | 3 11 12 48 30 79 120 285 980 |
| lpflow_isobufsrckapwr_16 | X/A/KAPWR/ | power | 784 | 18.674% | 0.541% | 151 142 189 71 67 76 47 41 0 |
| lpflow_isobufsrckapwr_16 | X/A/VPWR/ | power | 784 | 28.778% | 1.089% | 79 133 169 46 44 124 117 72 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP// | timing | 1568 | 1375.746% | 36.340% | 1 7 15 46 29 80 129 290 971 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/KAPWR/ | power | 784 | 23.570% | 0.561% | 147 137 182 74 53 91 58 42 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/VPWR/ | power | 784 | 86.030% | 1.764% | 53 53 166 148 69 67 67 105 56 |

## Models that served

| kind model | entries x points |
|---|---|
| capacitance design | 288 |
| leakage basis-subthreshold | 264 |
| power basis-alpha | 13776 |
| timing basis-alpha | 19128 |

## Plots

![lpflow_clkbufkapwr_2](validate_kvt_flipped_lpflow_clkbufkapwr_2.png)
![lpflow_clkinvkapwr_8](validate_kvt_flipped_lpflow_clkinvkapwr_8.png)
![lpflow_inputiso0p_1](validate_kvt_flipped_lpflow_inputiso0p_1.png)
![lpflow_inputiso1n_1](validate_kvt_flipped_lpflow_inputiso1n_1.png)
![lpflow_inputisolatch_1](validate_kvt_flipped_lpflow_inputisolatch_1.png)
![lpflow_isobufsrc_4](validate_kvt_flipped_lpflow_isobufsrc_4.png)
![lpflow_isobufsrckapwr_16](validate_kvt_flipped_lpflow_isobufsrckapwr_16.png)
