# Surrogate validation (`yaps validate`)

Held-out points: 8 (seed 1), uniform in dVthn, dVthp in +-50 mV and T in -40..125 C, none on an anchor or on the anchor lattice. Every entry predicted by `Surrogate` is compared with a direct `yaps char` run at the same point.

|rel error| = |predicted - direct| / max(|direct|, floor / 5.000%), so an entry passes when it is within 5.000% of the direct value or within the floor, the measured integration noise of one direct run (as SPICE's reltol with abstol); floors (docs/sensitivity.md): timing 0.000142 ns (setup/hold constraints 0.000206 ns), power 0.000184 pJ, leakage 1.06e-07 nW, capacitance 8.94e-07 pF.

Anchor steps: dVthn 50 mV, dVthp 50 mV, T 25 C; anchor lattice 100 mV / 55 C from -15 C; max distance 1.25 in units of (100 mV, 100 mV, 42.5 C); kvt sign -1.

**FAIL: 16559 timing/power entries exceed 5.000% and the measured noise of their kind; worst lpflow_inputisolatch_1/D/SLEEP_B///setup_falling.rise_constraint[1,2] (timing, index_1 0.5, index_2 1.5) at n-11p2mV_p+17mV_114p4C: predicted 0.944532, direct 0.00636292, |rel error| 14744.332% by basis-alpha from anchor n+0mV_p+0mV_95C**

Median |relative error| of timing and power entries: 5.087% over 32904 comparisons; 727 of them are more than 5.000% off the direct value and pass through the noise floor.

## Points and anchors

| point | anchor that served | distance (10 mV, 10 C units) | worst timing | worst power | worst leakage |
|---|---|---|---|---|---|
| n+49p7mV_p+43p3mV_-18p9C | n+0mV_p+0mV_-15C | 6.60317 | 447.839% | 332.586% | 1853.992% |
| n+49p9mV_p-26p4mV_25p4C | n+0mV_p+0mV_40C | 5.83106 | 153.580% | 45.316% | 8.043% |
| n-11p2mV_p+17mV_114p4C | n+0mV_p+0mV_95C | 2.81212 | 14744.332% | 5720.964% | 95.530% |
| n+34p6mV_p-18p7mV_46p6C | n+0mV_p+0mV_40C | 3.98799 | 291.596% | 1393.654% | 73.919% |
| n-5p7mV_p-27mV_48p2C | n+0mV_p+0mV_40C | 2.87877 | 625.989% | 729.361% | 74.915% |
| n+41p4mV_p-4p3mV_31p1C | n+0mV_p+0mV_40C | 4.25636 | 85.039% | 478.891% | 34.533% |
| n+43p9mV_p+27p8mV_78p1C | n+0mV_p+0mV_95C | 5.46412 | 2489.571% | 4055.884% | 35.299% |
| n+30p3mV_p-40p7mV_45p5C | n+0mV_p+0mV_40C | 5.10375 | 236.291% | 1344.079% | 71.929% |

Anchors built or loaded: n+0mV_p+0mV_-15C n+0mV_p+0mV_40C n+0mV_p+0mV_95C 

Transients of the direct runs at the held-out points: 5864; prediction time for all points and cells: 0.00982374 s.

## Per cell and entry kind

| cell | kind | entries | worst | median | histogram | worst entry |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | capacitance | 24 | 0.023% | 0.006% | 24 0 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00164671, direct 0.00164708, |rel error| 0.023% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_clkbufkapwr_2 | leakage | 24 | 93.452% | 10.976% | 2 1 5 1 0 0 2 10 3 | lpflow_clkbufkapwr_2////A/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.00466123, direct 0.0711864, |rel error| 93.452% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_clkbufkapwr_2 | power | 784 | 595.411% | 1.846% | 87 87 137 89 39 74 86 109 76 | lpflow_clkbufkapwr_2/X/A/KAPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0118742) at n-11p2mV_p+17mV_114p4C: predicted -0.0203134, direct 0.00159767, |rel error| 595.411% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_clkbufkapwr_2 | timing | 1568 | 214.234% | 13.166% | 10 20 118 216 93 94 199 369 449 | lpflow_clkbufkapwr_2/X/A///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 1.00624, direct 0.320219, |rel error| 214.234% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_clkinvkapwr_8 | capacitance | 24 | 0.048% | 0.010% | 24 0 0 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0172773, direct 0.0172857, |rel error| 0.048% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_clkinvkapwr_8 | leakage | 24 | 1853.992% | 10.553% | 3 1 2 0 0 1 5 4 8 | lpflow_clkinvkapwr_8////!A/leakage_power (leakage, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 4.3228e-05, direct 2.21229e-06, |rel error| 1853.992% by basis-subthreshold from anchor n+0mV_p+0mV_-15C |
| lpflow_clkinvkapwr_8 | power | 784 | 5720.964% | 1.470% | 146 78 110 93 32 52 60 89 124 | lpflow_clkinvkapwr_8/Y/A/KAPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0266887) at n-11p2mV_p+17mV_114p4C: predicted -0.208441, direct 0.00209033, |rel error| 5720.964% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_clkinvkapwr_8 | timing | 1568 | 2603.966% | 4.454% | 20 40 238 328 91 105 80 274 392 | lpflow_clkinvkapwr_8/Y/A///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 1.18934, direct 0.043985, |rel error| 2603.966% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | capacitance | 48 | 0.059% | 0.008% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00107486, direct 0.00107422, |rel error| 0.059% by linear from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | leakage | 40 | 129.422% | 6.480% | 2 3 4 2 0 3 10 7 9 | lpflow_inputiso0p_1////!SLEEP&!A/leakage_power (leakage, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00619167, direct 0.00269881, |rel error| 129.422% by basis-subthreshold from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso0p_1 | power | 2016 | 315.843% | 2.102% | 278 174 336 201 234 224 269 200 100 | lpflow_inputiso0p_1/X/A/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.00920279) at n-11p2mV_p+17mV_114p4C: predicted -0.0159718, direct -0.00384081, |rel error| 315.843% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | timing | 3136 | 50.425% | 5.997% | 70 65 185 349 307 431 595 939 195 | lpflow_inputiso0p_1/X/SLEEP///combinational.cell_rise[6,0] (timing, index_1 1.5, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.305392, direct 0.616023, |rel error| 50.425% by basis-alpha from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso1n_1 | capacitance | 48 | 0.026% | 0.008% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00104437, direct 0.00104464, |rel error| 0.026% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso1n_1 | leakage | 40 | 90.579% | 8.176% | 3 2 4 6 1 0 9 10 5 | lpflow_inputiso1n_1////A&SLEEP_B/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.00735414, direct 0.0780607, |rel error| 90.579% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso1n_1 | power | 2016 | 344.427% | 2.170% | 230 219 322 187 237 146 290 235 150 | lpflow_inputiso1n_1/X/A/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.00920279) at n-11p2mV_p+17mV_114p4C: predicted -0.016039, direct -0.00336412, |rel error| 344.427% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso1n_1 | timing | 3136 | 121.612% | 8.206% | 55 100 188 263 217 356 556 927 474 | lpflow_inputiso1n_1/X/SLEEP_B///combinational.cell_rise[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 0.94075, direct 0.424503, |rel error| 121.612% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | capacitance | 48 | 0.048% | 0.009% | 48 0 0 0 0 0 0 0 0 | lpflow_inputisolatch_1/D////rise_capacitance (capacitance, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00130675, direct 0.00130612, |rel error| 0.048% by linear from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | leakage | 56 | 92.280% | 11.427% | 1 6 6 8 0 0 3 25 7 | lpflow_inputisolatch_1////D&SLEEP_B&Q/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.0135104, direct 0.175002, |rel error| 92.280% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | power | 2128 | 394.972% | 4.009% | 140 99 288 251 131 383 275 312 249 | lpflow_inputisolatch_1/Q/D/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.00900162) at n+43p9mV_p+27p8mV_78p1C: predicted -0.0115703, direct 0.00296467, |rel error| 394.972% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | timing | 3448 | 14744.332% | 23.147% | 20 12 57 192 167 70 422 1265 1243 | lpflow_inputisolatch_1/D/SLEEP_B///setup_falling.rise_constraint[1,2] (timing, index_1 0.5, index_2 1.5) at n-11p2mV_p+17mV_114p4C: predicted 0.944532, direct 0.00636292, |rel error| 14744.332% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrc_4 | capacitance | 48 | 0.031% | 0.007% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrc_4/SLEEP////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00780861, direct 0.00781104, |rel error| 0.031% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_isobufsrc_4 | leakage | 40 | 94.134% | 8.228% | 1 3 3 3 3 3 6 7 11 | lpflow_isobufsrc_4////A&!SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.0223906, direct 0.381722, |rel error| 94.134% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrc_4 | power | 2016 | 518.134% | 3.751% | 133 148 289 195 171 173 317 385 205 | lpflow_isobufsrc_4/X/SLEEP/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0112811) at n+43p9mV_p+27p8mV_78p1C: predicted -0.0289298, direct 0.00691878, |rel error| 518.134% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrc_4 | timing | 3136 | 1676.291% | 3.474% | 40 84 496 584 312 275 440 240 665 | lpflow_isobufsrc_4/X/SLEEP///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 0.360658, direct 0.020304, |rel error| 1676.291% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrckapwr_16 | capacitance | 48 | 0.037% | 0.008% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/SLEEP////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00780801, direct 0.00781087, |rel error| 0.037% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_isobufsrckapwr_16 | leakage | 40 | 95.056% | 10.009% | 6 1 6 1 0 1 5 14 6 | lpflow_isobufsrckapwr_16////A&!SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.0406749, direct 0.822713, |rel error| 95.056% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrckapwr_16 | power | 4032 | 181.349% | 2.264% | 711 277 486 482 145 532 489 598 312 | lpflow_isobufsrckapwr_16/X/SLEEP/VPWR//fall_power[6,0] (power, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted -0.045502, direct 0.0559346, |rel error| 181.349% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrckapwr_16 | timing | 3136 | 211.451% | 7.693% | 18 111 202 309 184 407 516 807 582 | lpflow_isobufsrckapwr_16/X/SLEEP///combinational.cell_rise[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 1.45072, direct 0.465793, |rel error| 211.451% by basis-alpha from anchor n+0mV_p+0mV_95C |

Histogram bins of |relative error|: [0, 0.1%), [0.1, 0.3%), [0.3, 1%), [1, 2%), [2, 3%), [3, 5%), [5, 10%), [10, 30%), >= 30%.

## Per arc (timing and power tables)

| cell | arc (pin/related/pg/when) | tables | entries | worst | median | histogram |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | X/A// | timing | 1568 | 214.234% | 13.166% | 10 20 118 216 93 94 199 369 449 |
| lpflow_clkbufkapwr_2 | X/A/KAPWR/ | power | 784 | 595.411% | 1.846% | 87 87 137 89 39 74 86 109 76 |
| lpflow_clkinvkapwr_8 | Y/A// | timing | 1568 | 2603.966% | 4.454% | 20 40 238 328 91 105 80 274 392 |
| lpflow_clkinvkapwr_8 | Y/A/KAPWR/ | power | 784 | 5720.964% | 1.470% | 146 78 110 93 32 52 60 89 124 |
| lpflow_inputiso0p_1 | A//VPWR/!SLEEP | power | 112 | 9.929% | 2.388% | 14 0 14 0 42 13 29 0 0 |
| lpflow_inputiso0p_1 | A//VPWR/SLEEP | power | 112 | 9.929% | 2.388% | 14 0 14 0 42 13 29 0 0 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/!A | power | 112 | 240.081% | 3.520% | 5 9 10 17 9 15 9 15 23 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/A | power | 112 | 240.081% | 3.520% | 5 9 10 17 9 15 9 15 23 |
| lpflow_inputiso0p_1 | X/A// | timing | 1568 | 45.459% | 5.831% | 35 30 96 180 158 215 300 464 90 |
| lpflow_inputiso0p_1 | X/A/VPWR/ | power | 784 | 315.843% | 2.094% | 99 67 141 79 65 68 104 107 54 |
| lpflow_inputiso0p_1 | X/SLEEP// | timing | 1568 | 50.425% | 6.034% | 35 35 89 169 149 216 295 475 105 |
| lpflow_inputiso0p_1 | X/SLEEP/VPWR/ | power | 784 | 27.466% | 1.163% | 141 89 147 88 67 100 89 63 0 |
| lpflow_inputiso1n_1 | A//VPWR/!SLEEP_B | power | 112 | 9.226% | 2.258% | 13 1 17 7 35 13 26 0 0 |
| lpflow_inputiso1n_1 | A//VPWR/SLEEP_B | power | 112 | 9.226% | 2.258% | 13 1 17 7 35 13 26 0 0 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/!A | power | 112 | 320.970% | 4.431% | 15 8 11 8 13 5 16 14 22 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/A | power | 112 | 320.970% | 4.431% | 15 8 11 8 13 5 16 14 22 |
| lpflow_inputiso1n_1 | X/A// | timing | 1568 | 117.622% | 7.360% | 27 57 99 137 122 180 281 443 222 |
| lpflow_inputiso1n_1 | X/A/VPWR/ | power | 784 | 344.427% | 2.316% | 79 81 127 82 58 60 99 120 78 |
| lpflow_inputiso1n_1 | X/SLEEP_B// | timing | 1568 | 121.612% | 8.783% | 28 43 89 126 95 176 275 484 252 |
| lpflow_inputiso1n_1 | X/SLEEP_B/VPWR/ | power | 784 | 60.879% | 1.323% | 95 120 139 75 83 50 107 87 28 |
| lpflow_inputisolatch_1 | D//VPWR/!SLEEP_B | power | 112 | 12.625% | 4.398% | 0 8 6 14 0 58 25 1 0 |
| lpflow_inputisolatch_1 | D//VPWR/SLEEP_B | power | 112 | 12.625% | 4.398% | 0 8 6 14 0 58 25 1 0 |
| lpflow_inputisolatch_1 | D/SLEEP_B// | timing | 288 | 14744.332% | 35.562% | 1 3 8 10 6 11 30 49 170 |
| lpflow_inputisolatch_1 | Q/D// | timing | 1568 | 556.978% | 22.158% | 3 6 28 84 83 41 213 581 529 |
| lpflow_inputisolatch_1 | Q/D/VPWR/ | power | 784 | 394.972% | 4.442% | 51 30 125 90 46 80 110 142 110 |
| lpflow_inputisolatch_1 | Q/SLEEP_B// | timing | 1568 | 578.439% | 22.814% | 0 3 21 98 77 18 178 632 541 |
| lpflow_inputisolatch_1 | Q/SLEEP_B/VPWR/ | power | 784 | 181.651% | 2.772% | 70 42 133 118 42 113 69 113 84 |
| lpflow_inputisolatch_1 | SLEEP_B//VPWR/!D&!Q | power | 112 | 161.852% | 4.408% | 5 5 5 6 13 27 15 18 18 |
| lpflow_inputisolatch_1 | SLEEP_B//VPWR/!D&Q|D&!Q | power | 112 | 162.032% | 4.568% | 7 3 5 6 14 26 14 19 18 |
| lpflow_inputisolatch_1 | SLEEP_B//VPWR/D&Q | power | 112 | 162.213% | 4.694% | 7 3 8 3 16 21 17 18 19 |
| lpflow_inputisolatch_1 | SLEEP_B/SLEEP_B// | timing | 24 | 195.637% | 0.000% | 16 0 0 0 1 0 1 3 3 |
| lpflow_isobufsrc_4 | A//VPWR/!SLEEP | power | 112 | 100.605% | 3.619% | 8 3 10 15 17 17 14 17 11 |
| lpflow_isobufsrc_4 | A//VPWR/SLEEP | power | 112 | 100.605% | 3.619% | 8 3 10 15 17 17 14 17 11 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/!A | power | 112 | 17.603% | 7.893% | 0 0 15 2 16 1 41 37 0 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/A | power | 112 | 17.603% | 7.893% | 0 0 15 2 16 1 41 37 0 |
| lpflow_isobufsrc_4 | X/A// | timing | 1568 | 230.414% | 3.795% | 18 23 208 276 183 175 233 85 367 |
| lpflow_isobufsrc_4 | X/A/VPWR/ | power | 784 | 179.201% | 2.208% | 80 91 129 81 56 76 70 140 61 |
| lpflow_isobufsrc_4 | X/SLEEP// | timing | 1568 | 1676.291% | 2.638% | 22 61 288 308 129 100 207 155 298 |
| lpflow_isobufsrc_4 | X/SLEEP/VPWR/ | power | 784 | 518.134% | 5.094% | 37 51 110 80 49 61 137 137 122 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/!SLEEP | power | 112 | 0.030% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/SLEEP | power | 112 | 0.030% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//VPWR/!SLEEP | power | 112 | 164.138% | 4.538% | 9 3 12 15 9 13 17 21 13 |
| lpflow_isobufsrckapwr_16 | A//VPWR/SLEEP | power | 112 | 164.138% | 4.538% | 9 3 12 15 9 13 17 21 13 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/!A | power | 112 | 0.025% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/A | power | 112 | 0.025% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/!A | power | 112 | 20.498% | 4.390% | 0 0 16 17 0 39 2 38 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/A | power | 112 | 20.498% | 4.390% | 0 0 16 17 0 39 2 38 0 |
| lpflow_isobufsrckapwr_16 | X/A// | timing | 1568 | 190.065% | 8.429% | 10 60 90 136 75 224 253 425 295 |
| lpflow_isobufsrckapwr_16 | X/A/KAPWR/ | power | 784 | 34.031% | 1.977% | 91 73 125 108 30 168 63 119 7 |
| lpflow_isobufsrckapwr_16 | X/A/VPWR/ | power | 784 | 75.345% | 4.420% | 54 91 105 72 42 42 161 111 106 |
| lpflow_isobufsrckapwr_16 | X/SLEEP// | timing | 1568 | 211.451% | 7.059% | 8 51 112 173 109 183 263 382 287 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/KAPWR/ | power | 784 | 45.722% | 1.981% | 100 63 125 107 32 156 72 117 12 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/VPWR/ | power | 784 | 181.349% | 6.396% | 0 44 75 131 23 62 155 133 161 |

## Models that served

| kind model | entries x points |
|---|---|
| capacitance linear | 288 |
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
