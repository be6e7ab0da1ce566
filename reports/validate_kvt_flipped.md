# Surrogate validation (`yaps validate`)

Held-out points: 8 (seed 1), uniform in dVthn, dVthp in +-50 mV and T in -40..125 C, none on an anchor or on the anchor lattice. Every entry predicted by `Surrogate` is compared with a direct `yaps char` run at the same point.

|rel error| = |predicted - direct| / max(|direct|, floor / 5.000%), so an entry passes when it is within 5.000% of the direct value or within the floor, the measured integration noise of one direct run (as SPICE's reltol with abstol); floors (docs/sensitivity.md): timing 0.00015 ns (setup/hold constraints 0.00016 ns), power 0.000476 pJ, leakage 1e-06 nW, capacitance 1.96e-06 pF.

Anchor steps: dVthn 50 mV, dVthp 50 mV, T 25 C; anchor lattice 100 mV / 55 C from -15 C; max distance 1.25 in units of (100 mV, 100 mV, 42.5 C); kvt sign -1.

**FAIL: 16282 timing/power entries exceed 5.000% and the measured noise of their kind; worst lpflow_inputisolatch_1/D/SLEEP_B///setup_falling.rise_constraint[1,2] (timing, index_1 0.5, index_2 1.5) at n-11p2mV_p+17mV_114p4C: predicted 0.96219, direct 0.00636292, |rel error| 15021.837% by basis-alpha from anchor n+0mV_p+0mV_95C**

Median |relative error| of timing and power entries: 5.013% over 32544 comparisons; 1060 of them are more than 5.000% off the direct value and pass through the noise floor.

## Points and anchors

| point | anchor that served | distance (10 mV, 10 C units) | worst timing | worst power | worst leakage |
|---|---|---|---|---|---|
| n+49p7mV_p+43p3mV_-18p9C | n+0mV_p+0mV_-15C | 6.60317 | 575.608% | 314.314% | 635.369% |
| n+49p9mV_p-26p4mV_25p4C | n+0mV_p+0mV_40C | 5.83106 | 197.656% | 17.548% | 45.896% |
| n-11p2mV_p+17mV_114p4C | n+0mV_p+0mV_95C | 2.81212 | 15021.837% | 2210.916% | 107.836% |
| n+34p6mV_p-18p7mV_46p6C | n+0mV_p+0mV_40C | 3.98799 | 291.690% | 568.369% | 190.170% |
| n-5p7mV_p-27mV_48p2C | n+0mV_p+0mV_40C | 2.87877 | 626.211% | 610.140% | 144.295% |
| n+41p4mV_p-4p3mV_31p1C | n+0mV_p+0mV_40C | 4.25636 | 85.018% | 185.276% | 80.236% |
| n+43p9mV_p+27p8mV_78p1C | n+0mV_p+0mV_95C | 5.46412 | 2542.722% | 1567.172% | 286.936% |
| n+30p3mV_p-40p7mV_45p5C | n+0mV_p+0mV_40C | 5.10375 | 236.374% | 519.966% | 136.843% |

Anchors built or loaded: n+0mV_p+0mV_-15C n+0mV_p+0mV_40C n+0mV_p+0mV_95C 

Transients of the direct runs at the held-out points: 5704; prediction time for all points and cells: 0.0233369 s.

## Per cell and entry kind

| cell | kind | entries | worst | median | histogram | worst entry |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | capacitance | 24 | 0.018% | 0.008% | 24 0 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p9mV_p-26p4mV_25p4C: predicted 0.00171398, direct 0.00171368, |rel error| 0.018% by linear from anchor n+0mV_p+0mV_40C |
| lpflow_clkbufkapwr_2 | leakage | 24 | 97.900% | 9.295% | 1 3 4 1 0 1 4 5 5 | lpflow_clkbufkapwr_2////!A/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.00128491, direct 0.0611816, |rel error| 97.900% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_clkbufkapwr_2 | power | 784 | 230.175% | 1.700% | 86 88 129 103 38 74 98 102 66 | lpflow_clkbufkapwr_2/X/A/KAPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0118742) at n-11p2mV_p+17mV_114p4C: predicted -0.020315, direct 0.00159766, |rel error| 230.175% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_clkbufkapwr_2 | timing | 1568 | 211.699% | 12.830% | 10 20 117 215 96 94 196 367 453 | lpflow_clkbufkapwr_2/X/A///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 0.99812, direct 0.320219, |rel error| 211.699% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_clkinvkapwr_8 | capacitance | 24 | 0.056% | 0.008% | 24 0 0 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.017274, direct 0.0172837, |rel error| 0.056% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_clkinvkapwr_8 | leakage | 24 | 431.003% | 12.283% | 1 1 4 1 2 0 3 2 10 | lpflow_clkinvkapwr_8////A/leakage_power (leakage, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 8.62942e-05, direct 9.36477e-08, |rel error| 431.003% by basis-subthreshold from anchor n+0mV_p+0mV_-15C |
| lpflow_clkinvkapwr_8 | power | 784 | 2210.916% | 1.498% | 146 78 115 86 35 49 61 93 121 | lpflow_clkinvkapwr_8/Y/A/KAPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0266887) at n-11p2mV_p+17mV_114p4C: predicted -0.208389, direct 0.00209033, |rel error| 2210.916% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_clkinvkapwr_8 | timing | 1568 | 2604.679% | 4.522% | 22 39 241 324 88 103 83 274 394 | lpflow_clkinvkapwr_8/Y/A///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 1.18965, direct 0.0439848, |rel error| 2604.679% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | capacitance | 48 | 0.061% | 0.007% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00107522, direct 0.00107457, |rel error| 0.061% by linear from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | leakage | 40 | 587.352% | 10.627% | 2 1 7 0 0 2 7 9 12 | lpflow_inputiso0p_1////!SLEEP&!A/leakage_power (leakage, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted -0.0536089, direct 0.011, |rel error| 587.352% by basis-subthreshold from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso0p_1 | power | 2016 | 147.790% | 1.273% | 301 187 449 241 247 178 220 133 60 | lpflow_inputiso0p_1/X/A/VPWR//fall_power[6,1] (power, index_1 1.5, index_2 0.00132014) at n-11p2mV_p+17mV_114p4C: predicted -0.00476821, direct 0.00930143, |rel error| 147.790% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | timing | 3136 | 156.988% | 12.582% | 65 65 159 340 193 213 414 995 692 | lpflow_inputiso0p_1/X/A///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 1.252, direct 0.487183, |rel error| 156.988% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso1n_1 | capacitance | 48 | 0.026% | 0.005% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/SLEEP_B////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00105973, direct 0.00106, |rel error| 0.026% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso1n_1 | leakage | 40 | 91.604% | 6.324% | 2 3 5 0 0 4 10 10 6 | lpflow_inputiso1n_1////!A&SLEEP_B/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.00584921, direct 0.0696662, |rel error| 91.604% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso1n_1 | power | 2016 | 153.957% | 1.402% | 264 224 397 229 169 217 228 219 69 | lpflow_inputiso1n_1/X/A/VPWR//fall_power[6,1] (power, index_1 1.5, index_2 0.00132014) at n-11p2mV_p+17mV_114p4C: predicted -0.00530488, direct 0.00983165, |rel error| 153.957% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso1n_1 | timing | 3136 | 133.709% | 8.355% | 55 98 188 265 205 369 541 904 511 | lpflow_inputiso1n_1/X/SLEEP_B///combinational.cell_rise[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 0.992111, direct 0.424507, |rel error| 133.709% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | capacitance | 48 | 0.048% | 0.009% | 48 0 0 0 0 0 0 0 0 | lpflow_inputisolatch_1/D////rise_capacitance (capacitance, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00130675, direct 0.00130612, |rel error| 0.048% by linear from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | leakage | 56 | 635.369% | 8.623% | 0 1 9 5 2 4 9 5 21 | lpflow_inputisolatch_1////!D&!SLEEP_B&!Q/leakage_power (leakage, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 4.3387, direct 0.590003, |rel error| 635.369% by basis-subthreshold from anchor n+0mV_p+0mV_-15C |
| lpflow_inputisolatch_1 | power | 1792 | 238.075% | 3.111% | 152 73 254 264 136 218 208 319 168 | lpflow_inputisolatch_1/Q/D/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.00900162) at n-11p2mV_p+17mV_114p4C: predicted -0.0158243, direct 0.00684044, |rel error| 238.075% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | timing | 3424 | 15021.837% | 23.298% | 4 11 58 191 168 69 421 1261 1241 | lpflow_inputisolatch_1/D/SLEEP_B///setup_falling.rise_constraint[1,2] (timing, index_1 0.5, index_2 1.5) at n-11p2mV_p+17mV_114p4C: predicted 0.96219, direct 0.00636292, |rel error| 15021.837% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrc_4 | capacitance | 48 | 0.042% | 0.009% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrc_4/SLEEP////rise_capacitance (capacitance, index_1 0, index_2 0) at n+30p3mV_p-40p7mV_45p5C: predicted 0.00823075, direct 0.00823418, |rel error| 0.042% by linear from anchor n+0mV_p+0mV_40C |
| lpflow_isobufsrc_4 | leakage | 40 | 286.936% | 18.936% | 4 0 1 5 2 0 4 9 15 | lpflow_isobufsrc_4////A&SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted -0.00612148, direct 0.00327464, |rel error| 286.936% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrc_4 | power | 2016 | 502.844% | 3.720% | 130 157 282 195 169 172 334 392 185 | lpflow_isobufsrc_4/X/SLEEP/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0112811) at n+43p9mV_p+27p8mV_78p1C: predicted -0.0409519, direct 0.00691878, |rel error| 502.844% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrc_4 | timing | 3136 | 1696.412% | 3.505% | 40 86 495 577 318 269 446 239 666 | lpflow_isobufsrc_4/X/SLEEP///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 0.364745, direct 0.0203041, |rel error| 1696.412% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrckapwr_16 | capacitance | 48 | 0.024% | 0.006% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/SLEEP////fall_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00780632, direct 0.00780817, |rel error| 0.024% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_isobufsrckapwr_16 | leakage | 40 | 139.519% | 15.582% | 1 3 4 5 2 0 2 14 9 | lpflow_isobufsrckapwr_16////A&SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted -0.0131432, direct 0.0332582, |rel error| 139.519% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrckapwr_16 | power | 4032 | 126.427% | 1.431% | 662 385 651 521 238 376 545 537 117 | lpflow_isobufsrckapwr_16/X/SLEEP/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0293204) at n-11p2mV_p+17mV_114p4C: predicted -0.0147839, direct 0.0559421, |rel error| 126.427% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrckapwr_16 | timing | 3136 | 177.513% | 7.720% | 34 91 207 310 182 403 513 883 513 | lpflow_isobufsrckapwr_16/X/SLEEP///combinational.cell_rise[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 1.29264, direct 0.465794, |rel error| 177.513% by basis-alpha from anchor n+0mV_p+0mV_95C |

Histogram bins of |relative error|: [0, 0.1%), [0.1, 0.3%), [0.3, 1%), [1, 2%), [2, 3%), [3, 5%), [5, 10%), [10, 30%), >= 30%.

## Per arc (timing and power tables)

| cell | arc (pin/related/pg/when) | tables | entries | worst | median | histogram |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | X/A// | timing | 1568 | 211.699% | 12.830% | 10 20 117 215 96 94 196 367 453 |
| lpflow_clkbufkapwr_2 | X/A/KAPWR/ | power | 784 | 230.175% | 1.700% | 86 88 129 103 38 74 98 102 66 |
| lpflow_clkinvkapwr_8 | Y/A// | timing | 1568 | 2604.679% | 4.522% | 22 39 241 324 88 103 83 274 394 |
| lpflow_clkinvkapwr_8 | Y/A/KAPWR/ | power | 784 | 2210.916% | 1.498% | 146 78 115 86 35 49 61 93 121 |
| lpflow_inputiso0p_1 | A//VPWR/!SLEEP | power | 112 | 3.938% | 0.926% | 14 13 38 18 27 2 0 0 0 |
| lpflow_inputiso0p_1 | A//VPWR/SLEEP | power | 112 | 3.938% | 0.926% | 14 13 38 18 27 2 0 0 0 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/!A | power | 112 | 127.871% | 1.364% | 13 5 28 19 4 9 8 15 11 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/A | power | 112 | 127.871% | 1.364% | 13 5 28 19 4 9 8 15 11 |
| lpflow_inputiso0p_1 | X/A// | timing | 1568 | 156.988% | 12.289% | 35 28 89 168 105 98 206 498 341 |
| lpflow_inputiso0p_1 | X/A/VPWR/ | power | 784 | 147.790% | 2.016% | 103 65 150 73 71 96 108 80 38 |
| lpflow_inputiso0p_1 | X/SLEEP// | timing | 1568 | 156.307% | 12.969% | 30 37 70 172 88 115 208 497 351 |
| lpflow_inputiso0p_1 | X/SLEEP/VPWR/ | power | 784 | 18.001% | 0.939% | 144 86 167 94 114 60 96 23 0 |
| lpflow_inputiso1n_1 | A//VPWR/!SLEEP_B | power | 112 | 3.599% | 0.875% | 14 14 45 13 13 13 0 0 0 |
| lpflow_inputiso1n_1 | A//VPWR/SLEEP_B | power | 112 | 3.599% | 0.875% | 14 14 45 13 13 13 0 0 0 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/!A | power | 112 | 147.319% | 2.158% | 19 10 17 9 6 15 9 15 12 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/A | power | 112 | 147.319% | 2.158% | 19 10 17 9 6 15 9 15 12 |
| lpflow_inputiso1n_1 | X/A// | timing | 1568 | 129.298% | 7.430% | 27 56 98 139 116 187 273 434 238 |
| lpflow_inputiso1n_1 | X/A/VPWR/ | power | 784 | 153.957% | 2.152% | 87 74 127 97 55 74 100 127 43 |
| lpflow_inputiso1n_1 | X/SLEEP_B// | timing | 1568 | 133.709% | 8.794% | 28 42 90 126 89 182 268 470 273 |
| lpflow_inputiso1n_1 | X/SLEEP_B/VPWR/ | power | 784 | 34.119% | 1.166% | 111 102 146 88 76 87 110 62 2 |
| lpflow_inputisolatch_1 | D//VPWR/!SLEEP_B | power | 112 | 6.362% | 1.447% | 14 0 14 48 12 19 5 0 0 |
| lpflow_inputisolatch_1 | D//VPWR/SLEEP_B | power | 112 | 6.362% | 1.447% | 14 0 14 48 12 19 5 0 0 |
| lpflow_inputisolatch_1 | D/SLEEP_B// | timing | 288 | 15021.837% | 35.602% | 1 3 8 10 6 11 30 48 171 |
| lpflow_inputisolatch_1 | Q/D// | timing | 1568 | 563.180% | 22.161% | 3 6 28 84 83 41 213 581 529 |
| lpflow_inputisolatch_1 | Q/D/VPWR/ | power | 784 | 238.075% | 4.107% | 63 29 117 86 49 96 92 166 86 |
| lpflow_inputisolatch_1 | Q/SLEEP_B// | timing | 1568 | 585.256% | 22.814% | 0 2 22 97 79 17 178 632 541 |
| lpflow_inputisolatch_1 | Q/SLEEP_B/VPWR/ | power | 784 | 208.482% | 3.409% | 61 44 109 82 63 84 106 153 82 |
| lpflow_isobufsrc_4 | A//VPWR/!SLEEP | power | 112 | 136.922% | 4.048% | 8 3 10 16 13 18 15 17 12 |
| lpflow_isobufsrc_4 | A//VPWR/SLEEP | power | 112 | 136.922% | 4.048% | 8 3 10 16 13 18 15 17 12 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/!A | power | 112 | 19.694% | 7.857% | 0 1 15 1 16 1 41 37 0 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/A | power | 112 | 19.694% | 7.857% | 0 1 15 1 16 1 41 37 0 |
| lpflow_isobufsrc_4 | X/A// | timing | 1568 | 232.263% | 3.829% | 18 24 205 274 185 175 235 85 367 |
| lpflow_isobufsrc_4 | X/A/VPWR/ | power | 784 | 149.774% | 2.203% | 80 93 127 78 62 75 80 135 54 |
| lpflow_isobufsrc_4 | X/SLEEP// | timing | 1568 | 1696.412% | 2.596% | 22 62 290 303 133 94 211 154 299 |
| lpflow_isobufsrc_4 | X/SLEEP/VPWR/ | power | 784 | 502.844% | 5.192% | 34 56 105 83 49 59 142 149 107 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/!SLEEP | power | 112 | 0.031% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/SLEEP | power | 112 | 0.031% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//VPWR/!SLEEP | power | 112 | 114.469% | 2.837% | 0 8 19 23 12 8 20 13 9 |
| lpflow_isobufsrckapwr_16 | A//VPWR/SLEEP | power | 112 | 114.469% | 2.837% | 0 8 19 23 12 8 20 13 9 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/!A | power | 112 | 0.211% | 0.000% | 111 1 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/A | power | 112 | 0.211% | 0.000% | 111 1 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/!A | power | 112 | 14.528% | 4.210% | 0 1 16 16 0 41 26 12 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/A | power | 112 | 14.528% | 4.210% | 0 1 16 16 0 41 26 12 0 |
| lpflow_isobufsrckapwr_16 | X/A// | timing | 1568 | 159.605% | 8.444% | 18 51 92 135 73 221 252 464 262 |
| lpflow_isobufsrckapwr_16 | X/A/KAPWR/ | power | 784 | 23.510% | 1.168% | 77 130 148 126 56 100 69 78 0 |
| lpflow_isobufsrckapwr_16 | X/A/VPWR/ | power | 784 | 52.683% | 2.202% | 58 63 204 51 62 17 142 166 21 |
| lpflow_isobufsrckapwr_16 | X/SLEEP// | timing | 1568 | 177.513% | 7.130% | 16 40 115 175 109 182 261 419 251 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/KAPWR/ | power | 784 | 31.698% | 1.196% | 77 131 145 120 60 100 62 88 1 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/VPWR/ | power | 784 | 126.427% | 5.214% | 4 41 84 146 36 61 180 155 77 |

## Models that served

| kind model | entries x points |
|---|---|
| capacitance linear | 288 |
| leakage basis-subthreshold | 264 |
| power basis-alpha | 13440 |
| timing basis-alpha | 19104 |

## Plots

![lpflow_clkbufkapwr_2](validate_kvt_flipped_lpflow_clkbufkapwr_2.png)
![lpflow_clkinvkapwr_8](validate_kvt_flipped_lpflow_clkinvkapwr_8.png)
![lpflow_inputiso0p_1](validate_kvt_flipped_lpflow_inputiso0p_1.png)
![lpflow_inputiso1n_1](validate_kvt_flipped_lpflow_inputiso1n_1.png)
![lpflow_inputisolatch_1](validate_kvt_flipped_lpflow_inputisolatch_1.png)
![lpflow_isobufsrc_4](validate_kvt_flipped_lpflow_isobufsrc_4.png)
![lpflow_isobufsrckapwr_16](validate_kvt_flipped_lpflow_isobufsrckapwr_16.png)
