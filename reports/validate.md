# Surrogate validation (`yaps validate`)

Held-out points: 8 (seed 1), uniform in dVthn, dVthp in +-50 mV and T in -40..125 C, none on an anchor or on the anchor lattice. Every entry predicted by `Surrogate` is compared with a direct `yaps char` run at the same point.

|rel error| = |predicted - direct| / max(|direct|, floor / 5.000%), so an entry passes when it is within 5.000% of the direct value or within the floor, the measured integration noise of one direct run (as SPICE's reltol with abstol); floors (docs/sensitivity.md): timing 0.00015 ns (setup/hold constraints 0.00016 ns), power 0.000476 pJ, leakage 1e-06 nW, capacitance 1.96e-06 pF.

Anchor steps: dVthn 50 mV, dVthp 50 mV, T 25 C; anchor lattice 100 mV / 55 C from -15 C; max distance 1.25 in units of (100 mV, 100 mV, 42.5 C); kvt sign 1.

**PASS: worst |relative error| of timing and power entries 4.290% <= 5.000%**

Median |relative error| of timing and power entries: 0.006% over 32544 comparisons; 107 of them are more than 5.000% off the direct value and pass through the noise floor.

## Points and anchors

| point | anchor that served | distance (10 mV, 10 C units) | worst timing | worst power | worst leakage |
|---|---|---|---|---|---|
| n+49p7mV_p+43p3mV_-18p9C | n+0mV_p+0mV_-15C | 6.60317 | 0.829% | 0.628% | 9.457% |
| n+49p9mV_p-26p4mV_25p4C | n+0mV_p+0mV_40C | 5.83106 | 4.290% | 0.588% | 32.927% |
| n-11p2mV_p+17mV_114p4C | n+0mV_p+0mV_95C | 2.81212 | 1.721% | 0.256% | 19.840% |
| n+34p6mV_p-18p7mV_46p6C | n+0mV_p+0mV_40C | 3.98799 | 2.338% | 0.378% | 15.047% |
| n-5p7mV_p-27mV_48p2C | n+0mV_p+0mV_40C | 2.87877 | 0.715% | 0.469% | 14.688% |
| n+41p4mV_p-4p3mV_31p1C | n+0mV_p+0mV_40C | 4.25636 | 0.668% | 0.483% | 20.981% |
| n+43p9mV_p+27p8mV_78p1C | n+0mV_p+0mV_95C | 5.46412 | 0.600% | 0.525% | 27.632% |
| n+30p3mV_p-40p7mV_45p5C | n+0mV_p+0mV_40C | 5.10375 | 0.951% | 0.314% | 4.764% |

Anchors built or loaded: n+0mV_p+0mV_-15C n+0mV_p+0mV_40C n+0mV_p+0mV_95C 

Transients of the direct runs at the held-out points: 5704; prediction time for all points and cells: 0.0887767 s.

## Per cell and entry kind

| cell | kind | entries | worst | median | histogram | worst entry |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | capacitance | 24 | 0.018% | 0.008% | 24 0 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p9mV_p-26p4mV_25p4C: predicted 0.00171398, direct 0.00171368, |rel error| 0.018% by linear from anchor n+0mV_p+0mV_40C |
| lpflow_clkbufkapwr_2 | leakage | 24 | 17.121% | 0.144% | 8 7 3 0 1 0 4 1 0 | lpflow_clkbufkapwr_2////!A/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00482936, direct 0.00582702, |rel error| 17.121% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_clkbufkapwr_2 | power | 784 | 0.077% | 0.001% | 784 0 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/X/A/KAPWR//rise_power[6,0] (power, index_1 1.5, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00851064, direct 0.00850329, |rel error| 0.077% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_clkbufkapwr_2 | timing | 1568 | 0.348% | 0.008% | 1497 69 2 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/X/A///combinational.rise_transition[2,0] (timing, index_1 0.0531329, index_2 0.0005) at n+30p3mV_p-40p7mV_45p5C: predicted 0.0163931, direct 0.0163363, |rel error| 0.348% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_clkinvkapwr_8 | capacitance | 24 | 0.056% | 0.008% | 24 0 0 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.017274, direct 0.0172837, |rel error| 0.056% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_clkinvkapwr_8 | leakage | 24 | 19.037% | 0.750% | 7 3 3 0 1 1 3 6 0 | lpflow_clkinvkapwr_8////A/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0119195, direct 0.0100133, |rel error| 19.037% by joint from anchor n+0mV_p+0mV_95C |
| lpflow_clkinvkapwr_8 | power | 784 | 0.628% | 0.001% | 750 28 6 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/Y/A/KAPWR//fall_power[6,0] (power, index_1 1.5, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted -0.0146558, direct -0.0147485, |rel error| 0.628% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_clkinvkapwr_8 | timing | 1568 | 0.669% | 0.010% | 1432 109 27 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/Y/A///combinational.rise_transition[0,0] (timing, index_1 0.01, index_2 0.0005) at n+49p9mV_p-26p4mV_25p4C: predicted 0.00874223, direct 0.00868416, |rel error| 0.669% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_inputiso0p_1 | capacitance | 48 | 0.061% | 0.007% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00107522, direct 0.00107457, |rel error| 0.061% by linear from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | leakage | 40 | 12.954% | 0.276% | 10 12 9 3 0 3 1 2 0 | lpflow_inputiso0p_1////!SLEEP&A/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0116313, direct 0.0102974, |rel error| 12.954% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | power | 2016 | 0.053% | 0.001% | 2016 0 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/X/SLEEP/VPWR//fall_power[2,1] (power, index_1 0.0531329, index_2 0.00132014) at n+30p3mV_p-40p7mV_45p5C: predicted 0.00511212, direct 0.00510712, |rel error| 0.053% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_inputiso0p_1 | timing | 3136 | 0.249% | 0.007% | 3078 58 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/X/SLEEP///combinational.rise_transition[1,0] (timing, index_1 0.0230506, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 0.0239769, direct 0.0239175, |rel error| 0.249% by joint from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso1n_1 | capacitance | 48 | 0.026% | 0.005% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/SLEEP_B////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00105973, direct 0.00106, |rel error| 0.026% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso1n_1 | leakage | 40 | 8.440% | 0.274% | 8 15 7 2 2 2 4 0 0 | lpflow_inputiso1n_1////!A&!SLEEP_B/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0108743, direct 0.010028, |rel error| 8.440% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso1n_1 | power | 2016 | 0.109% | 0.001% | 2015 1 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/X/A/VPWR//fall_power[6,0] (power, index_1 1.5, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00744793, direct 0.00743758, |rel error| 0.109% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso1n_1 | timing | 3136 | 0.207% | 0.008% | 3102 34 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/X/A///combinational.fall_transition[6,1] (timing, index_1 1.5, index_2 0.00132014) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0516944, direct 0.0518018, |rel error| 0.207% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_inputisolatch_1 | capacitance | 48 | 0.048% | 0.009% | 48 0 0 0 0 0 0 0 0 | lpflow_inputisolatch_1/D////rise_capacitance (capacitance, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00130675, direct 0.00130612, |rel error| 0.048% by linear from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | leakage | 56 | 32.927% | 0.800% | 10 8 15 6 0 4 7 5 1 | lpflow_inputisolatch_1////D&!SLEEP_B&!Q/leakage_power (leakage, index_1 0, index_2 0) at n+49p9mV_p-26p4mV_25p4C: predicted 0.111931, direct 0.166878, |rel error| 32.927% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_inputisolatch_1 | power | 1792 | 0.134% | 0.002% | 1788 4 0 0 0 0 0 0 0 | lpflow_inputisolatch_1/Q/D/VPWR//fall_power[6,2] (power, index_1 1.5, index_2 0.00343455) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00962482, direct 0.00961189, |rel error| 0.134% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_inputisolatch_1 | timing | 3424 | 4.290% | 0.008% | 3359 45 17 1 1 1 0 0 0 | lpflow_inputisolatch_1/D/SLEEP_B///hold_falling.fall_constraint[2,0] (timing, index_1 1.5, index_2 0.01) at n+49p9mV_p-26p4mV_25p4C: predicted -0.00286106, direct -0.00299835, |rel error| 4.290% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_isobufsrc_4 | capacitance | 48 | 0.042% | 0.009% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrc_4/SLEEP////rise_capacitance (capacitance, index_1 0, index_2 0) at n+30p3mV_p-40p7mV_45p5C: predicted 0.00823075, direct 0.00823418, |rel error| 0.042% by linear from anchor n+0mV_p+0mV_40C |
| lpflow_isobufsrc_4 | leakage | 40 | 27.632% | 0.441% | 7 10 8 0 3 1 8 3 0 | lpflow_isobufsrc_4////!A&!SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00646844, direct 0.00893826, |rel error| 27.632% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrc_4 | power | 2016 | 0.448% | 0.006% | 1940 72 4 0 0 0 0 0 0 | lpflow_isobufsrc_4/X/SLEEP/VPWR//rise_power[6,0] (power, index_1 1.5, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0223566, direct 0.0222568, |rel error| 0.448% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_isobufsrc_4 | timing | 3136 | 0.334% | 0.009% | 3050 80 6 0 0 0 0 0 0 | lpflow_isobufsrc_4/X/SLEEP///combinational.rise_transition[6,0] (timing, index_1 1.5, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.170548, direct 0.171119, |rel error| 0.334% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_isobufsrckapwr_16 | capacitance | 48 | 0.024% | 0.006% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/SLEEP////fall_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00780632, direct 0.00780817, |rel error| 0.024% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_isobufsrckapwr_16 | leakage | 40 | 12.995% | 0.218% | 12 10 6 2 0 1 5 4 0 | lpflow_isobufsrckapwr_16////A&SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0375801, direct 0.0332582, |rel error| 12.995% by joint from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrckapwr_16 | power | 4032 | 0.588% | 0.009% | 3597 397 38 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/X/A/VPWR//fall_power[3,0] (power, index_1 0.122474, index_2 0.0005) at n+49p9mV_p-26p4mV_25p4C: predicted 0.0237567, direct 0.0238973, |rel error| 0.588% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_isobufsrckapwr_16 | timing | 3136 | 0.287% | 0.008% | 2994 142 0 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/X/SLEEP///combinational.rise_transition[3,1] (timing, index_1 0.122474, index_2 0.00194254) at n+30p3mV_p-40p7mV_45p5C: predicted 0.0218449, direct 0.0217825, |rel error| 0.287% by joint from anchor n+0mV_p+0mV_40C |

Histogram bins of |relative error|: [0, 0.1%), [0.1, 0.3%), [0.3, 1%), [1, 2%), [2, 3%), [3, 5%), [5, 10%), [10, 30%), >= 30%.

## Per arc (timing and power tables)

| cell | arc (pin/related/pg/when) | tables | entries | worst | median | histogram |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | X/A// | timing | 1568 | 0.348% | 0.008% | 1497 69 2 0 0 0 0 0 0 |
| lpflow_clkbufkapwr_2 | X/A/KAPWR/ | power | 784 | 0.077% | 0.001% | 784 0 0 0 0 0 0 0 0 |
| lpflow_clkinvkapwr_8 | Y/A// | timing | 1568 | 0.669% | 0.010% | 1432 109 27 0 0 0 0 0 0 |
| lpflow_clkinvkapwr_8 | Y/A/KAPWR/ | power | 784 | 0.628% | 0.001% | 750 28 6 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | A//VPWR/!SLEEP | power | 112 | 0.004% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | A//VPWR/SLEEP | power | 112 | 0.004% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/!A | power | 112 | 0.027% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/A | power | 112 | 0.027% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/A// | timing | 1568 | 0.236% | 0.007% | 1532 36 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/A/VPWR/ | power | 784 | 0.049% | 0.001% | 784 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/SLEEP// | timing | 1568 | 0.249% | 0.007% | 1546 22 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/SLEEP/VPWR/ | power | 784 | 0.053% | 0.001% | 784 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | A//VPWR/!SLEEP_B | power | 112 | 0.008% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | A//VPWR/SLEEP_B | power | 112 | 0.008% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/!A | power | 112 | 0.028% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/A | power | 112 | 0.028% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/A// | timing | 1568 | 0.207% | 0.007% | 1553 15 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/A/VPWR/ | power | 784 | 0.109% | 0.001% | 783 1 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/SLEEP_B// | timing | 1568 | 0.186% | 0.008% | 1549 19 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/SLEEP_B/VPWR/ | power | 784 | 0.027% | 0.002% | 784 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D//VPWR/!SLEEP_B | power | 112 | 0.008% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D//VPWR/SLEEP_B | power | 112 | 0.008% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D/SLEEP_B// | timing | 288 | 4.290% | 0.026% | 239 29 17 1 1 1 0 0 0 |
| lpflow_inputisolatch_1 | Q/D// | timing | 1568 | 0.147% | 0.007% | 1560 8 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | Q/D/VPWR/ | power | 784 | 0.134% | 0.002% | 780 4 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | Q/SLEEP_B// | timing | 1568 | 0.133% | 0.007% | 1560 8 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | Q/SLEEP_B/VPWR/ | power | 784 | 0.042% | 0.002% | 784 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | A//VPWR/!SLEEP | power | 112 | 0.194% | 0.013% | 90 22 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | A//VPWR/SLEEP | power | 112 | 0.194% | 0.013% | 90 22 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/!A | power | 112 | 0.059% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/A | power | 112 | 0.059% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/A// | timing | 1568 | 0.154% | 0.008% | 1556 12 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/A/VPWR/ | power | 784 | 0.172% | 0.011% | 767 17 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/SLEEP// | timing | 1568 | 0.334% | 0.010% | 1494 68 6 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/SLEEP/VPWR/ | power | 784 | 0.448% | 0.004% | 769 11 4 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/!SLEEP | power | 112 | 0.003% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/SLEEP | power | 112 | 0.003% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//VPWR/!SLEEP | power | 112 | 0.194% | 0.012% | 90 22 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//VPWR/SLEEP | power | 112 | 0.194% | 0.012% | 90 22 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/!A | power | 112 | 0.000% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/A | power | 112 | 0.000% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/!A | power | 112 | 0.059% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/A | power | 112 | 0.059% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/A// | timing | 1568 | 0.239% | 0.007% | 1502 66 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/A/KAPWR/ | power | 784 | 0.182% | 0.004% | 757 27 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/A/VPWR/ | power | 784 | 0.588% | 0.039% | 611 143 30 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP// | timing | 1568 | 0.287% | 0.008% | 1492 76 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/KAPWR/ | power | 784 | 0.204% | 0.003% | 763 21 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/VPWR/ | power | 784 | 0.449% | 0.027% | 614 162 8 0 0 0 0 0 0 |

## Models that served

| kind model | entries x points |
|---|---|
| capacitance linear | 288 |
| leakage basis-subthreshold | 169 |
| leakage joint | 50 |
| leakage linear | 45 |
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
