# Surrogate validation (`yaps validate`)

Held-out points: 8 (seed 1), uniform in dVthn, dVthp in +-50 mV and T in -40..125 C, none on an anchor or on the anchor lattice. Every entry predicted by `Surrogate` is compared with a direct `yaps char` run at the same point.

|rel error| = |predicted - direct| / max(|direct|, floor); floors (measured integration noise, docs/sensitivity.md): timing 0.00105 ns, power 0.00097 pJ, leakage 1e-06 nW, capacitance 2e-06 pF.

Anchor steps: dVthn 20 mV, dVthp 20 mV, T 40 C; anchor lattice 100 mV / 85 C from 0 C; max distance 1.25 in units of (100 mV, 100 mV, 42.5 C); kvt sign 1.

**FAIL: 198 timing/power entries exceed 5.000% (68 of them with |predicted - direct| below the measured integration noise of their kind); worst lpflow_inputisolatch_1/D/SLEEP_B///hold_falling.rise_constraint[0,0] (timing, index_1 0.01, index_2 0.01) at n+49p9mV_p-26p4mV_25p4C: predicted 0.00573288, direct 0.00146484, |rel error| 291.365% by joint from anchor n+0mV_p+0mV_0C**

Median |relative error| of timing and power entries: 0.062% over 32544 comparisons.

## Points and anchors

| point | anchor that served | distance (10 mV, 10 C units) | worst timing | worst power | worst leakage |
|---|---|---|---|---|---|
| n+49p7mV_p+43p3mV_-18p9C | n+0mV_p+0mV_0C | 6.85725 | 32.808% | 34.286% | 11.092% |
| n+49p9mV_p-26p4mV_25p4C | n+0mV_p+0mV_0C | 6.19042 | 291.365% | 122.923% | 45.571% |
| n-11p2mV_p+17mV_114p4C | n+0mV_p+0mV_85C | 3.57603 | 38.938% | 3.240% | 20.613% |
| n+34p6mV_p-18p7mV_46p6C | n+0mV_p+0mV_85C | 5.49674 | 55.331% | 20.410% | 54.126% |
| n-5p7mV_p-27mV_48p2C | n+0mV_p+0mV_85C | 4.59971 | 58.239% | 4.721% | 12.788% |
| n+41p4mV_p-4p3mV_31p1C | n+0mV_p+0mV_0C | 5.19583 | 51.246% | 40.307% | 3.793% |
| n+43p9mV_p+27p8mV_78p1C | n+0mV_p+0mV_85C | 5.24181 | 194.971% | 57.248% | 59.211% |
| n+30p3mV_p-40p7mV_45p5C | n+0mV_p+0mV_85C | 6.43026 | 286.080% | 165.043% | 18.202% |

Anchors built or loaded: n+0mV_p+0mV_0C n+0mV_p+0mV_85C 

Transients of the direct runs at the held-out points: 5704; prediction time for all points and cells: 0.0103041 s.

## Per cell and entry kind

| cell | kind | entries | worst | median | histogram | worst entry |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | capacitance | 24 | 0.054% | 0.021% | 24 0 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+41p4mV_p-4p3mV_31p1C: predicted 0.00170972, direct 0.00171064, |rel error| 0.054% by linear from anchor n+0mV_p+0mV_0C |
| lpflow_clkbufkapwr_2 | leakage | 24 | 3.999% | 0.673% | 4 5 7 5 1 2 0 0 0 | lpflow_clkbufkapwr_2////A/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.0718762, direct 0.0691124, |rel error| 3.999% by basis-subthreshold from anchor n+0mV_p+0mV_85C |
| lpflow_clkbufkapwr_2 | power | 784 | 5.460% | 0.023% | 562 114 75 24 4 4 1 0 0 | lpflow_clkbufkapwr_2/X/A/KAPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0118742) at n+30p3mV_p-40p7mV_45p5C: predicted -0.00293595, direct -0.0031055, |rel error| 5.460% by joint from anchor n+0mV_p+0mV_85C |
| lpflow_clkbufkapwr_2 | timing | 1568 | 10.127% | 0.068% | 909 325 235 58 27 10 3 1 0 | lpflow_clkbufkapwr_2/X/A///combinational.fall_transition[0,0] (timing, index_1 0.01, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0171777, direct 0.0155981, |rel error| 10.127% by joint from anchor n+0mV_p+0mV_0C |
| lpflow_clkinvkapwr_8 | capacitance | 24 | 0.283% | 0.109% | 11 13 0 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p9mV_p-26p4mV_25p4C: predicted 0.0180127, direct 0.0180639, |rel error| 0.283% by linear from anchor n+0mV_p+0mV_0C |
| lpflow_clkinvkapwr_8 | leakage | 24 | 8.226% | 0.948% | 4 4 5 3 3 1 4 0 0 | lpflow_clkinvkapwr_8////A/leakage_power (leakage, index_1 0, index_2 0) at n+34p6mV_p-18p7mV_46p6C: predicted 0.00460308, direct 0.00501569, |rel error| 8.226% by basis-subthreshold from anchor n+0mV_p+0mV_85C |
| lpflow_clkinvkapwr_8 | power | 784 | 165.043% | 0.028% | 531 96 81 32 9 13 10 7 5 | lpflow_clkinvkapwr_8/Y/A/KAPWR//fall_power[6,2] (power, index_1 1.5, index_2 0.00708829) at n+30p3mV_p-40p7mV_45p5C: predicted 0.00153577, direct -6.5149e-05, |rel error| 165.043% by joint from anchor n+0mV_p+0mV_85C |
| lpflow_clkinvkapwr_8 | timing | 1568 | 15.209% | 0.114% | 722 316 336 107 36 29 17 5 0 | lpflow_clkinvkapwr_8/Y/A///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0553761, direct 0.0653092, |rel error| 15.209% by joint from anchor n+0mV_p+0mV_0C |
| lpflow_inputiso0p_1 | capacitance | 48 | 0.217% | 0.031% | 44 4 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/SLEEP////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0010589, direct 0.0010612, |rel error| 0.217% by linear from anchor n+0mV_p+0mV_0C |
| lpflow_inputiso0p_1 | leakage | 40 | 3.881% | 0.998% | 3 4 14 13 3 3 0 0 0 | lpflow_inputiso0p_1////SLEEP&!A/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.0408073, direct 0.0424548, |rel error| 3.881% by basis-subthreshold from anchor n+0mV_p+0mV_85C |
| lpflow_inputiso0p_1 | power | 2016 | 4.935% | 0.016% | 1557 243 155 46 11 4 0 0 0 | lpflow_inputiso0p_1/X/A/VPWR//fall_power[6,2] (power, index_1 1.5, index_2 0.00348554) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00166451, direct 0.00158623, |rel error| 4.935% by joint from anchor n+0mV_p+0mV_0C |
| lpflow_inputiso0p_1 | timing | 3136 | 13.575% | 0.059% | 1911 618 427 95 35 29 18 3 0 | lpflow_inputiso0p_1/X/SLEEP///combinational.fall_transition[1,0] (timing, index_1 0.0230506, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0166917, direct 0.0193135, |rel error| 13.575% by joint from anchor n+0mV_p+0mV_0C |
| lpflow_inputiso1n_1 | capacitance | 48 | 0.324% | 0.041% | 32 15 1 0 0 0 0 0 0 | lpflow_inputiso1n_1/SLEEP_B////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0010576, direct 0.00106104, |rel error| 0.324% by linear from anchor n+0mV_p+0mV_0C |
| lpflow_inputiso1n_1 | leakage | 40 | 5.654% | 0.871% | 5 6 12 13 1 1 2 0 0 | lpflow_inputiso1n_1////A&SLEEP_B/leakage_power (leakage, index_1 0, index_2 0) at n+34p6mV_p-18p7mV_46p6C: predicted 0.0073714, direct 0.00697693, |rel error| 5.654% by basis-subthreshold from anchor n+0mV_p+0mV_85C |
| lpflow_inputiso1n_1 | power | 2016 | 6.955% | 0.024% | 1456 280 197 55 17 10 1 0 0 | lpflow_inputiso1n_1/X/A/VPWR//fall_power[6,2] (power, index_1 1.5, index_2 0.00348554) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00293475, direct 0.00274392, |rel error| 6.955% by joint from anchor n+0mV_p+0mV_0C |
| lpflow_inputiso1n_1 | timing | 3136 | 9.589% | 0.064% | 1907 737 395 76 14 5 2 0 0 | lpflow_inputiso1n_1/X/SLEEP_B///combinational.rise_transition[0,0] (timing, index_1 0.01, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0194166, direct 0.021476, |rel error| 9.589% by joint from anchor n+0mV_p+0mV_0C |
| lpflow_inputisolatch_1 | capacitance | 48 | 0.257% | 0.035% | 42 6 0 0 0 0 0 0 0 | lpflow_inputisolatch_1/SLEEP_B////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p9mV_p-26p4mV_25p4C: predicted 0.00123112, direct 0.0012343, |rel error| 0.257% by linear from anchor n+0mV_p+0mV_0C |
| lpflow_inputisolatch_1 | leakage | 56 | 59.211% | 3.793% | 1 5 10 5 3 11 9 9 3 | lpflow_inputisolatch_1////D&SLEEP_B&Q/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00818508, direct 0.020067, |rel error| 59.211% by quadratic from anchor n+0mV_p+0mV_85C |
| lpflow_inputisolatch_1 | power | 1792 | 34.286% | 0.042% | 1241 329 174 32 6 6 1 2 1 | lpflow_inputisolatch_1/Q/D/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.00900162) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00108492, direct 0.000752345, |rel error| 34.286% by joint from anchor n+0mV_p+0mV_0C |
| lpflow_inputisolatch_1 | timing | 3424 | 291.365% | 0.076% | 1931 818 512 92 23 19 11 8 10 | lpflow_inputisolatch_1/D/SLEEP_B///hold_falling.rise_constraint[0,0] (timing, index_1 0.01, index_2 0.01) at n+49p9mV_p-26p4mV_25p4C: predicted 0.00573288, direct 0.00146484, |rel error| 291.365% by joint from anchor n+0mV_p+0mV_0C |
| lpflow_isobufsrc_4 | capacitance | 48 | 0.217% | 0.027% | 45 3 0 0 0 0 0 0 0 | lpflow_isobufsrc_4/SLEEP////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p9mV_p-26p4mV_25p4C: predicted 0.00812945, direct 0.00811182, |rel error| 0.217% by linear from anchor n+0mV_p+0mV_0C |
| lpflow_isobufsrc_4 | leakage | 40 | 5.220% | 0.980% | 14 3 4 5 6 6 2 0 0 | lpflow_isobufsrc_4////A&SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n-5p7mV_p-27mV_48p2C: predicted 0.00385574, direct 0.0040681, |rel error| 5.220% by basis-subthreshold from anchor n+0mV_p+0mV_85C |
| lpflow_isobufsrc_4 | power | 2016 | 40.623% | 0.095% | 1030 373 372 146 39 31 18 6 1 | lpflow_isobufsrc_4/X/SLEEP/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0112811) at n+49p9mV_p-26p4mV_25p4C: predicted 0.0020766, direct 0.00147672, |rel error| 40.623% by joint from anchor n+0mV_p+0mV_0C |
| lpflow_isobufsrc_4 | timing | 3136 | 9.446% | 0.093% | 1625 780 548 122 30 24 7 0 0 | lpflow_isobufsrc_4/X/SLEEP///combinational.fall_transition[1,0] (timing, index_1 0.0230506, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0129545, direct 0.0118364, |rel error| 9.446% by joint from anchor n+0mV_p+0mV_0C |
| lpflow_isobufsrckapwr_16 | capacitance | 48 | 0.231% | 0.019% | 43 5 0 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/SLEEP////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p9mV_p-26p4mV_25p4C: predicted 0.00809707, direct 0.00811583, |rel error| 0.231% by linear from anchor n+0mV_p+0mV_0C |
| lpflow_isobufsrckapwr_16 | leakage | 40 | 4.502% | 0.407% | 15 5 1 10 3 6 0 0 0 | lpflow_isobufsrckapwr_16////A&!SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.884124, direct 0.846033, |rel error| 4.502% by basis-subthreshold from anchor n+0mV_p+0mV_85C |
| lpflow_isobufsrckapwr_16 | power | 4032 | 9.946% | 0.088% | 2116 770 737 253 92 41 23 0 0 | lpflow_isobufsrckapwr_16/X/SLEEP/VPWR//fall_power[4,2] (power, index_1 0.282311, index_2 0.00754692) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0275606, direct 0.0250674, |rel error| 9.946% by joint from anchor n+0mV_p+0mV_0C |
| lpflow_isobufsrckapwr_16 | timing | 3136 | 16.133% | 0.079% | 1706 572 484 182 90 65 34 3 0 | lpflow_isobufsrckapwr_16/X/SLEEP///combinational.fall_transition[1,0] (timing, index_1 0.0230506, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0166221, direct 0.0198195, |rel error| 16.133% by joint from anchor n+0mV_p+0mV_0C |

Histogram bins of |relative error|: [0, 0.1%), [0.1, 0.3%), [0.3, 1%), [1, 2%), [2, 3%), [3, 5%), [5, 10%), [10, 30%), >= 30%.

## Per arc (timing and power tables)

| cell | arc (pin/related/pg/when) | tables | entries | worst | median | histogram |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | X/A// | timing | 1568 | 10.127% | 0.068% | 909 325 235 58 27 10 3 1 0 |
| lpflow_clkbufkapwr_2 | X/A/KAPWR/ | power | 784 | 5.460% | 0.023% | 562 114 75 24 4 4 1 0 0 |
| lpflow_clkinvkapwr_8 | Y/A// | timing | 1568 | 15.209% | 0.114% | 722 316 336 107 36 29 17 5 0 |
| lpflow_clkinvkapwr_8 | Y/A/KAPWR/ | power | 784 | 165.043% | 0.028% | 531 96 81 32 9 13 10 7 5 |
| lpflow_inputiso0p_1 | A//VPWR/!SLEEP | power | 112 | 0.806% | 0.012% | 103 6 3 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | A//VPWR/SLEEP | power | 112 | 0.806% | 0.012% | 103 6 3 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/!A | power | 112 | 3.417% | 0.086% | 61 20 19 8 3 1 0 0 0 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/A | power | 112 | 3.417% | 0.086% | 61 20 19 8 3 1 0 0 0 |
| lpflow_inputiso0p_1 | X/A// | timing | 1568 | 10.246% | 0.057% | 979 305 221 48 6 5 3 1 0 |
| lpflow_inputiso0p_1 | X/A/VPWR/ | power | 784 | 4.935% | 0.019% | 592 102 63 22 3 2 0 0 0 |
| lpflow_inputiso0p_1 | X/SLEEP// | timing | 1568 | 13.575% | 0.063% | 932 313 206 47 29 24 15 2 0 |
| lpflow_inputiso0p_1 | X/SLEEP/VPWR/ | power | 784 | 2.418% | 0.011% | 637 89 48 8 2 0 0 0 0 |
| lpflow_inputiso1n_1 | A//VPWR/!SLEEP_B | power | 112 | 0.631% | 0.017% | 86 18 8 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | A//VPWR/SLEEP_B | power | 112 | 0.631% | 0.017% | 86 18 8 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/!A | power | 112 | 4.044% | 0.282% | 41 17 24 21 6 3 0 0 0 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/A | power | 112 | 4.044% | 0.282% | 41 17 24 21 6 3 0 0 0 |
| lpflow_inputiso1n_1 | X/A// | timing | 1568 | 3.954% | 0.066% | 951 355 205 45 9 3 0 0 0 |
| lpflow_inputiso1n_1 | X/A/VPWR/ | power | 784 | 6.955% | 0.021% | 607 95 62 10 5 4 1 0 0 |
| lpflow_inputiso1n_1 | X/SLEEP_B// | timing | 1568 | 9.589% | 0.063% | 956 382 190 31 5 2 2 0 0 |
| lpflow_inputiso1n_1 | X/SLEEP_B/VPWR/ | power | 784 | 1.479% | 0.020% | 595 115 71 3 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D//VPWR/!SLEEP_B | power | 112 | 0.630% | 0.049% | 84 26 2 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D//VPWR/SLEEP_B | power | 112 | 0.630% | 0.049% | 84 26 2 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D/SLEEP_B// | timing | 288 | 291.365% | 0.749% | 22 46 105 48 20 18 11 8 10 |
| lpflow_inputisolatch_1 | Q/D// | timing | 1568 | 4.990% | 0.062% | 953 367 222 22 3 1 0 0 0 |
| lpflow_inputisolatch_1 | Q/D/VPWR/ | power | 784 | 34.286% | 0.043% | 525 137 84 23 5 6 1 2 1 |
| lpflow_inputisolatch_1 | Q/SLEEP_B// | timing | 1568 | 1.824% | 0.060% | 956 405 185 22 0 0 0 0 0 |
| lpflow_inputisolatch_1 | Q/SLEEP_B/VPWR/ | power | 784 | 2.537% | 0.037% | 548 140 86 9 1 0 0 0 0 |
| lpflow_isobufsrc_4 | A//VPWR/!SLEEP | power | 112 | 2.229% | 0.230% | 45 13 29 19 6 0 0 0 0 |
| lpflow_isobufsrc_4 | A//VPWR/SLEEP | power | 112 | 2.229% | 0.230% | 45 13 29 19 6 0 0 0 0 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/!A | power | 112 | 1.049% | 0.036% | 85 14 12 1 0 0 0 0 0 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/A | power | 112 | 1.049% | 0.036% | 85 14 12 1 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/A// | timing | 1568 | 4.361% | 0.076% | 859 381 279 39 7 3 0 0 0 |
| lpflow_isobufsrc_4 | X/A/VPWR/ | power | 784 | 5.839% | 0.135% | 331 171 196 64 10 9 3 0 0 |
| lpflow_isobufsrc_4 | X/SLEEP// | timing | 1568 | 9.446% | 0.105% | 766 399 269 83 23 21 7 0 0 |
| lpflow_isobufsrc_4 | X/SLEEP/VPWR/ | power | 784 | 40.623% | 0.067% | 439 148 94 42 17 22 15 6 1 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/!SLEEP | power | 112 | 0.198% | 0.019% | 98 14 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/SLEEP | power | 112 | 0.198% | 0.019% | 98 14 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//VPWR/!SLEEP | power | 112 | 2.233% | 0.230% | 45 13 29 19 6 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//VPWR/SLEEP | power | 112 | 2.233% | 0.230% | 45 13 29 19 6 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/!A | power | 112 | 0.074% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/A | power | 112 | 0.074% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/!A | power | 112 | 1.060% | 0.036% | 85 14 12 1 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/A | power | 112 | 1.060% | 0.036% | 85 14 12 1 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/A// | timing | 1568 | 9.424% | 0.068% | 890 291 235 80 38 22 12 0 0 |
| lpflow_isobufsrckapwr_16 | X/A/KAPWR/ | power | 784 | 1.622% | 0.028% | 545 146 84 9 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/A/VPWR/ | power | 784 | 8.708% | 0.379% | 119 213 299 94 35 15 9 0 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP// | timing | 1568 | 16.133% | 0.091% | 816 281 249 102 52 43 22 3 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/KAPWR/ | power | 784 | 2.560% | 0.029% | 553 135 75 19 2 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/VPWR/ | power | 784 | 9.946% | 0.272% | 219 194 197 91 43 26 14 0 0 |

## Models that served

| kind model | entries x points |
|---|---|
| capacitance linear | 288 |
| leakage basis-subthreshold | 198 |
| leakage linear | 35 |
| leakage quadratic | 31 |
| power joint | 13440 |
| timing joint | 19104 |

## Plots

![lpflow_clkbufkapwr_2](validate_lpflow_clkbufkapwr_2.png)
![lpflow_clkinvkapwr_8](validate_lpflow_clkinvkapwr_8.png)
![lpflow_inputiso0p_1](validate_lpflow_inputiso0p_1.png)
![lpflow_inputiso1n_1](validate_lpflow_inputiso1n_1.png)
![lpflow_inputisolatch_1](validate_lpflow_inputisolatch_1.png)
![lpflow_isobufsrc_4](validate_lpflow_isobufsrc_4.png)
![lpflow_isobufsrckapwr_16](validate_lpflow_isobufsrckapwr_16.png)
