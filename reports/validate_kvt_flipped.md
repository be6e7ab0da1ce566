# Surrogate validation (`yaps validate`)

Held-out points: 8 (seed 1), uniform in dVthn, dVthp in +-50 mV and T in -40..125 C, none on an anchor or on the anchor lattice. Every entry predicted by `Surrogate` is compared with a direct `yaps char` run at the same point.

|rel error| = |predicted - direct| / max(|direct|, floor / 5.000%), so an entry passes when it is within 5.000% of the direct value or within the floor, the measured integration noise of one direct run (as SPICE's reltol with abstol); floors (docs/sensitivity.md): timing 0.00015 ns (setup/hold constraints 0.00016 ns), power 0.000476 pJ, leakage 1e-06 nW, capacitance 1.96e-06 pF.

Anchor steps: dVthn 50 mV, dVthp 50 mV, T 25 C; anchor lattice 100 mV / 55 C from -15 C; max distance 1.25 in units of (100 mV, 100 mV, 42.5 C); kvt sign -1.

**FAIL: 16052 timing/power entries exceed 5.000% and the measured noise of their kind; worst lpflow_inputisolatch_1/D/SLEEP_B///setup_falling.rise_constraint[1,2] (timing, index_1 0.5, index_2 1.5) at n-11p2mV_p+17mV_114p4C: predicted 1.06026, direct 0.00702667, |rel error| 14989.115% by basis-alpha from anchor n+0mV_p+0mV_95C**

Median |relative error| of timing and power entries: 4.815% over 32544 comparisons.

## Points and anchors

| point | anchor that served | distance (10 mV, 10 C units) | worst timing | worst power | worst leakage |
|---|---|---|---|---|---|
| n+49p7mV_p+43p3mV_-18p9C | n+0mV_p+0mV_-15C | 6.60317 | 525.620% | 328.581% | 703.939% |
| n+49p9mV_p-26p4mV_25p4C | n+0mV_p+0mV_40C | 5.83106 | 184.226% | 10.551% | 31.986% |
| n-11p2mV_p+17mV_114p4C | n+0mV_p+0mV_95C | 2.81212 | 14989.115% | 2886.031% | 102.645% |
| n+34p6mV_p-18p7mV_46p6C | n+0mV_p+0mV_40C | 3.98799 | 204.120% | 394.142% | 207.361% |
| n-5p7mV_p-27mV_48p2C | n+0mV_p+0mV_40C | 2.87877 | 434.723% | 412.561% | 156.872% |
| n+41p4mV_p-4p3mV_31p1C | n+0mV_p+0mV_40C | 4.25636 | 52.224% | 123.097% | 71.252% |
| n+43p9mV_p+27p8mV_78p1C | n+0mV_p+0mV_95C | 5.46412 | 2418.539% | 2159.596% | 161.257% |
| n+30p3mV_p-40p7mV_45p5C | n+0mV_p+0mV_40C | 5.10375 | 180.279% | 355.248% | 127.953% |

Anchors built or loaded: n+0mV_p+0mV_-15C n+0mV_p+0mV_40C n+0mV_p+0mV_95C 

Transients of the direct runs at the held-out points: 5704; prediction time for all points and cells: 0.0163785 s.

## Per cell and entry kind

| cell | kind | entries | worst | median | histogram | worst entry |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | capacitance | 24 | 0.016% | 0.004% | 24 0 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p9mV_p-26p4mV_25p4C: predicted 0.00171268, direct 0.0017124, |rel error| 0.016% by linear from anchor n+0mV_p+0mV_40C |
| lpflow_clkbufkapwr_2 | leakage | 24 | 95.112% | 8.606% | 0 4 4 1 0 1 4 6 4 | lpflow_clkbufkapwr_2////!A/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.00308928, direct 0.0631996, |rel error| 95.112% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_clkbufkapwr_2 | power | 784 | 266.773% | 2.036% | 86 89 115 102 54 69 108 96 65 | lpflow_clkbufkapwr_2/X/A/KAPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0118742) at n-11p2mV_p+17mV_114p4C: predicted -0.0237107, direct 0.00168614, |rel error| 266.773% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_clkbufkapwr_2 | timing | 1568 | 345.615% | 8.831% | 11 18 126 208 129 95 232 363 386 | lpflow_clkbufkapwr_2/X/A///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 1.42029, direct 0.318725, |rel error| 345.615% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_clkinvkapwr_8 | capacitance | 24 | 0.044% | 0.004% | 24 0 0 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0172889, direct 0.0172965, |rel error| 0.044% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_clkinvkapwr_8 | leakage | 24 | 558.623% | 11.338% | 0 4 2 0 2 1 3 2 10 | lpflow_clkinvkapwr_8////A/leakage_power (leakage, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.000111748, direct 2.34532e-08, |rel error| 558.623% by basis-subthreshold from anchor n+0mV_p+0mV_-15C |
| lpflow_clkinvkapwr_8 | power | 784 | 2886.031% | 2.387% | 114 77 105 74 60 62 70 111 111 | lpflow_clkinvkapwr_8/Y/A/KAPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0266887) at n-11p2mV_p+17mV_114p4C: predicted -0.271933, direct 0.00281766, |rel error| 2886.031% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_clkinvkapwr_8 | timing | 1568 | 2942.388% | 4.260% | 19 42 268 308 92 99 95 282 363 | lpflow_clkinvkapwr_8/Y/A///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 1.36314, direct 0.044805, |rel error| 2942.388% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | capacitance | 48 | 0.067% | 0.005% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00107568, direct 0.00107496, |rel error| 0.067% by linear from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | leakage | 40 | 594.571% | 10.551% | 2 1 7 0 0 2 8 10 10 | lpflow_inputiso0p_1////!SLEEP&!A/leakage_power (leakage, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted -0.054386, direct 0.0109966, |rel error| 594.571% by basis-subthreshold from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso0p_1 | power | 2016 | 159.629% | 1.191% | 295 227 416 274 218 208 173 141 64 | lpflow_inputiso0p_1/X/A/VPWR//fall_power[6,1] (power, index_1 1.5, index_2 0.00132014) at n-11p2mV_p+17mV_114p4C: predicted -0.00584755, direct 0.00934913, |rel error| 159.629% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | timing | 3136 | 46.789% | 6.274% | 66 73 179 317 322 415 607 855 302 | lpflow_inputiso0p_1/X/SLEEP///combinational.cell_rise[6,0] (timing, index_1 1.5, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.325453, direct 0.611629, |rel error| 46.789% by basis-alpha from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso1n_1 | capacitance | 48 | 0.019% | 0.003% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/SLEEP_B////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0010603, direct 0.0010605, |rel error| 0.019% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso1n_1 | leakage | 40 | 90.715% | 10.406% | 0 5 5 0 0 0 10 15 5 | lpflow_inputiso1n_1////A&SLEEP_B/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.00524507, direct 0.0564882, |rel error| 90.715% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso1n_1 | power | 2016 | 137.241% | 1.308% | 258 259 399 240 182 186 255 180 57 | lpflow_inputiso1n_1/X/A/VPWR//fall_power[6,1] (power, index_1 1.5, index_2 0.00132014) at n-11p2mV_p+17mV_114p4C: predicted -0.00367889, direct 0.00987858, |rel error| 137.241% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso1n_1 | timing | 3136 | 170.619% | 16.101% | 28 110 158 229 209 160 430 964 848 | lpflow_inputiso1n_1/X/SLEEP_B///combinational.cell_rise[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 1.14504, direct 0.42312, |rel error| 170.619% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | capacitance | 48 | 0.056% | 0.005% | 48 0 0 0 0 0 0 0 0 | lpflow_inputisolatch_1/D////rise_capacitance (capacitance, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00130767, direct 0.00130694, |rel error| 0.056% by linear from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | leakage | 56 | 703.939% | 8.546% | 0 1 9 5 2 4 9 7 19 | lpflow_inputisolatch_1////!D&!SLEEP_B&!Q/leakage_power (leakage, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 4.74403, direct 0.590098, |rel error| 703.939% by basis-subthreshold from anchor n+0mV_p+0mV_-15C |
| lpflow_inputisolatch_1 | power | 1792 | 220.093% | 3.188% | 136 51 279 267 150 191 206 344 168 | lpflow_inputisolatch_1/Q/D/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.00900162) at n-11p2mV_p+17mV_114p4C: predicted -0.0140387, direct 0.00691421, |rel error| 220.093% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | timing | 3424 | 14989.115% | 20.241% | 5 11 46 207 188 107 511 1236 1113 | lpflow_inputisolatch_1/D/SLEEP_B///setup_falling.rise_constraint[1,2] (timing, index_1 0.5, index_2 1.5) at n-11p2mV_p+17mV_114p4C: predicted 1.06026, direct 0.00702667, |rel error| 14989.115% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrc_4 | capacitance | 48 | 0.033% | 0.005% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrc_4/SLEEP////rise_capacitance (capacitance, index_1 0, index_2 0) at n+30p3mV_p-40p7mV_45p5C: predicted 0.00822294, direct 0.00822566, |rel error| 0.033% by linear from anchor n+0mV_p+0mV_40C |
| lpflow_isobufsrc_4 | leakage | 40 | 165.799% | 18.707% | 2 2 4 3 1 0 4 10 14 | lpflow_isobufsrc_4////A&SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 3.31646e-05, direct 4.72986e-09, |rel error| 165.799% by basis-subthreshold from anchor n+0mV_p+0mV_-15C |
| lpflow_isobufsrc_4 | power | 2016 | 410.374% | 3.383% | 128 151 317 201 161 177 317 382 182 | lpflow_isobufsrc_4/X/SLEEP/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0112811) at n+43p9mV_p+27p8mV_78p1C: predicted -0.0319705, direct 0.00709709, |rel error| 410.374% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrc_4 | timing | 3136 | 1097.372% | 3.312% | 40 82 514 648 250 297 414 299 592 | lpflow_isobufsrc_4/X/SLEEP///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 0.248916, direct 0.0207885, |rel error| 1097.372% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrckapwr_16 | capacitance | 48 | 0.014% | 0.005% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/A////fall_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00198969, direct 0.00198998, |rel error| 0.014% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_isobufsrckapwr_16 | leakage | 40 | 98.844% | 14.506% | 0 4 4 5 2 1 2 13 9 | lpflow_isobufsrckapwr_16////A&SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.00573914, direct 0.496404, |rel error| 98.844% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrckapwr_16 | power | 4032 | 322.315% | 1.513% | 759 342 597 498 239 423 421 384 369 | lpflow_isobufsrckapwr_16/X/SLEEP/VPWR//fall_power[6,1] (power, index_1 1.5, index_2 0.00194254) at n-11p2mV_p+17mV_114p4C: predicted -0.124983, direct 0.056219, |rel error| 322.315% by basis-alpha from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrckapwr_16 | timing | 3136 | 186.805% | 8.009% | 20 63 280 263 181 373 539 849 568 | lpflow_isobufsrckapwr_16/X/SLEEP///combinational.cell_rise[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 1.33117, direct 0.464137, |rel error| 186.805% by basis-alpha from anchor n+0mV_p+0mV_95C |

Histogram bins of |relative error|: [0, 0.1%), [0.1, 0.3%), [0.3, 1%), [1, 2%), [2, 3%), [3, 5%), [5, 10%), [10, 30%), >= 30%.

## Per arc (timing and power tables)

| cell | arc (pin/related/pg/when) | tables | entries | worst | median | histogram |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | X/A// | timing | 1568 | 345.615% | 8.831% | 11 18 126 208 129 95 232 363 386 |
| lpflow_clkbufkapwr_2 | X/A/KAPWR/ | power | 784 | 266.773% | 2.036% | 86 89 115 102 54 69 108 96 65 |
| lpflow_clkinvkapwr_8 | Y/A// | timing | 1568 | 2942.388% | 4.260% | 19 42 268 308 92 99 95 282 363 |
| lpflow_clkinvkapwr_8 | Y/A/KAPWR/ | power | 784 | 2886.031% | 2.387% | 114 77 105 74 60 62 70 111 111 |
| lpflow_inputiso0p_1 | A//VPWR/!SLEEP | power | 112 | 4.283% | 0.685% | 14 14 41 25 14 4 0 0 0 |
| lpflow_inputiso0p_1 | A//VPWR/SLEEP | power | 112 | 4.283% | 0.685% | 14 14 41 25 14 4 0 0 0 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/!A | power | 112 | 138.237% | 1.362% | 18 14 19 15 3 11 7 15 10 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/A | power | 112 | 138.237% | 1.362% | 18 14 19 15 3 11 7 15 10 |
| lpflow_inputiso0p_1 | X/A// | timing | 1568 | 42.588% | 6.123% | 28 39 93 163 165 209 303 432 136 |
| lpflow_inputiso0p_1 | X/A/VPWR/ | power | 784 | 159.629% | 1.877% | 90 75 136 100 61 102 93 83 44 |
| lpflow_inputiso0p_1 | X/SLEEP// | timing | 1568 | 46.789% | 6.400% | 38 34 86 154 157 206 304 423 166 |
| lpflow_inputiso0p_1 | X/SLEEP/VPWR/ | power | 784 | 19.583% | 0.914% | 141 96 160 94 123 76 66 28 0 |
| lpflow_inputiso1n_1 | A//VPWR/!SLEEP_B | power | 112 | 2.612% | 0.760% | 14 16 43 14 25 0 0 0 0 |
| lpflow_inputiso1n_1 | A//VPWR/SLEEP_B | power | 112 | 2.612% | 0.760% | 14 16 43 14 25 0 0 0 0 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/!A | power | 112 | 132.019% | 2.058% | 17 12 17 9 10 13 8 16 10 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/A | power | 112 | 132.019% | 2.058% | 17 12 17 9 10 13 8 16 10 |
| lpflow_inputiso1n_1 | X/A// | timing | 1568 | 164.953% | 14.209% | 15 58 84 122 108 82 229 472 398 |
| lpflow_inputiso1n_1 | X/A/VPWR/ | power | 784 | 137.241% | 1.998% | 82 81 140 91 59 70 131 94 36 |
| lpflow_inputiso1n_1 | X/SLEEP_B// | timing | 1568 | 170.619% | 17.127% | 13 52 74 107 101 78 201 492 450 |
| lpflow_inputiso1n_1 | X/SLEEP_B/VPWR/ | power | 784 | 30.589% | 1.110% | 114 122 139 103 53 90 108 54 1 |
| lpflow_inputisolatch_1 | D//VPWR/!SLEEP_B | power | 112 | 5.694% | 1.667% | 14 0 14 53 16 14 1 0 0 |
| lpflow_inputisolatch_1 | D//VPWR/SLEEP_B | power | 112 | 5.694% | 1.667% | 14 0 14 53 16 14 1 0 0 |
| lpflow_inputisolatch_1 | D/SLEEP_B// | timing | 288 | 14989.115% | 30.567% | 0 1 6 16 9 10 33 64 149 |
| lpflow_inputisolatch_1 | Q/D// | timing | 1568 | 570.467% | 19.017% | 4 5 25 87 97 59 256 555 480 |
| lpflow_inputisolatch_1 | Q/D/VPWR/ | power | 784 | 220.093% | 4.545% | 54 27 130 80 50 77 108 174 84 |
| lpflow_inputisolatch_1 | Q/SLEEP_B// | timing | 1568 | 595.460% | 19.787% | 1 5 15 104 82 38 222 617 484 |
| lpflow_inputisolatch_1 | Q/SLEEP_B/VPWR/ | power | 784 | 191.236% | 3.901% | 54 24 121 81 68 86 96 170 84 |
| lpflow_isobufsrc_4 | A//VPWR/!SLEEP | power | 112 | 111.276% | 3.899% | 8 2 11 17 12 16 17 18 11 |
| lpflow_isobufsrc_4 | A//VPWR/SLEEP | power | 112 | 111.276% | 3.899% | 8 2 11 17 12 16 17 18 11 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/!A | power | 112 | 17.577% | 6.903% | 0 0 16 5 12 1 41 37 0 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/A | power | 112 | 17.577% | 6.903% | 0 0 16 5 12 1 41 37 0 |
| lpflow_isobufsrc_4 | X/A// | timing | 1568 | 169.579% | 3.639% | 19 20 215 311 152 184 221 108 338 |
| lpflow_isobufsrc_4 | X/A/VPWR/ | power | 784 | 121.646% | 2.120% | 77 90 147 73 76 64 77 128 52 |
| lpflow_isobufsrc_4 | X/SLEEP// | timing | 1568 | 1097.372% | 2.574% | 21 62 299 337 98 113 193 191 254 |
| lpflow_isobufsrc_4 | X/SLEEP/VPWR/ | power | 784 | 410.374% | 4.582% | 35 57 116 84 37 79 124 144 108 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/!SLEEP | power | 112 | 0.031% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/SLEEP | power | 112 | 0.031% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//VPWR/!SLEEP | power | 112 | 302.834% | 2.702% | 1 7 22 14 14 13 9 20 12 |
| lpflow_isobufsrckapwr_16 | A//VPWR/SLEEP | power | 112 | 302.834% | 2.702% | 1 7 22 14 14 13 9 20 12 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/!A | power | 112 | 0.256% | 0.001% | 107 5 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/A | power | 112 | 0.256% | 0.001% | 107 5 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/!A | power | 112 | 20.775% | 2.414% | 0 2 31 3 30 20 3 23 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/A | power | 112 | 20.775% | 2.414% | 0 2 31 3 30 20 3 23 0 |
| lpflow_isobufsrckapwr_16 | X/A// | timing | 1568 | 168.199% | 8.481% | 12 36 129 110 72 203 271 449 286 |
| lpflow_isobufsrckapwr_16 | X/A/KAPWR/ | power | 784 | 73.068% | 1.144% | 112 91 164 106 59 91 42 62 57 |
| lpflow_isobufsrckapwr_16 | X/A/VPWR/ | power | 784 | 125.766% | 3.774% | 99 62 73 114 16 88 164 51 117 |
| lpflow_isobufsrckapwr_16 | X/SLEEP// | timing | 1568 | 186.805% | 7.584% | 8 27 151 153 109 170 268 400 282 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/KAPWR/ | power | 784 | 94.629% | 1.209% | 108 91 160 107 55 101 41 55 66 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/VPWR/ | power | 784 | 322.315% | 4.556% | 0 70 94 137 21 77 150 130 105 |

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
