# Surrogate validation (`yaps validate`)

Held-out points: 8 (seed 1), uniform in dVthn, dVthp in +-50 mV and T in -40..125 C, none on an anchor or on the anchor lattice. Every entry predicted by `Surrogate` is compared with a direct `yaps char` run at the same point.

|rel error| = |predicted - direct| / max(|direct|, floor / 5.000%), so an entry passes when it is within 5.000% of the direct value or within the floor, the measured integration noise of one direct run (as SPICE's reltol with abstol); floors (docs/sensitivity.md): timing 0.00015 ns (setup/hold constraints 0.00016 ns), power 0.000476 pJ, leakage 1e-06 nW, capacitance 1.96e-06 pF.

Anchor steps: dVthn 50 mV, dVthp 50 mV, T 25 C; anchor lattice 100 mV / 55 C from -15 C; max distance 1.25 in units of (100 mV, 100 mV, 42.5 C); kvt sign 1.

**PASS: worst |relative error| of timing and power entries 4.297% <= 5.000%**

Median |relative error| of timing and power entries: 0.006% over 32544 comparisons; 93 of them are more than 5.000% off the direct value and pass through the noise floor.

## Points and anchors

| point | anchor that served | distance (10 mV, 10 C units) | worst timing | worst power | worst leakage |
|---|---|---|---|---|---|
| n+49p7mV_p+43p3mV_-18p9C | n+0mV_p+0mV_-15C | 6.60317 | 1.687% | 0.652% | 9.093% |
| n+49p9mV_p-26p4mV_25p4C | n+0mV_p+0mV_40C | 5.83106 | 4.297% | 0.596% | 27.649% |
| n-11p2mV_p+17mV_114p4C | n+0mV_p+0mV_95C | 2.81212 | 2.013% | 0.212% | 19.180% |
| n+34p6mV_p-18p7mV_46p6C | n+0mV_p+0mV_40C | 3.98799 | 2.608% | 0.460% | 14.421% |
| n-5p7mV_p-27mV_48p2C | n+0mV_p+0mV_40C | 2.87877 | 0.667% | 0.385% | 15.003% |
| n+41p4mV_p-4p3mV_31p1C | n+0mV_p+0mV_40C | 4.25636 | 0.689% | 0.429% | 20.602% |
| n+43p9mV_p+27p8mV_78p1C | n+0mV_p+0mV_95C | 5.46412 | 0.460% | 0.578% | 31.227% |
| n+30p3mV_p-40p7mV_45p5C | n+0mV_p+0mV_40C | 5.10375 | 0.578% | 0.305% | 5.498% |

Anchors built or loaded: n+0mV_p+0mV_-15C n+0mV_p+0mV_40C n+0mV_p+0mV_95C 

Transients of the direct runs at the held-out points: 5704; prediction time for all points and cells: 0.101025 s.

## Per cell and entry kind

| cell | kind | entries | worst | median | histogram | worst entry |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | capacitance | 24 | 0.016% | 0.004% | 24 0 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p9mV_p-26p4mV_25p4C: predicted 0.00171268, direct 0.0017124, |rel error| 0.016% by linear from anchor n+0mV_p+0mV_40C |
| lpflow_clkbufkapwr_2 | leakage | 24 | 6.891% | 0.122% | 7 9 3 0 0 4 1 0 0 | lpflow_clkbufkapwr_2////A/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00981887, direct 0.00918588, |rel error| 6.891% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_clkbufkapwr_2 | power | 784 | 0.083% | 0.001% | 784 0 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/X/A/KAPWR//rise_power[6,0] (power, index_1 1.5, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00851873, direct 0.00851081, |rel error| 0.083% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_clkbufkapwr_2 | timing | 1568 | 0.280% | 0.007% | 1503 65 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/X/A///combinational.fall_transition[2,0] (timing, index_1 0.0531329, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 0.0155929, direct 0.0156368, |rel error| 0.280% by joint from anchor n+0mV_p+0mV_95C |
| lpflow_clkinvkapwr_8 | capacitance | 24 | 0.044% | 0.004% | 24 0 0 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0172889, direct 0.0172965, |rel error| 0.044% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_clkinvkapwr_8 | leakage | 24 | 26.943% | 0.321% | 6 6 2 2 1 4 1 2 0 | lpflow_clkinvkapwr_8////A/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00790802, direct 0.0108245, |rel error| 26.943% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_clkinvkapwr_8 | power | 784 | 0.652% | 0.001% | 746 31 7 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/Y/A/KAPWR//fall_power[6,0] (power, index_1 1.5, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted -0.0146482, direct -0.0147444, |rel error| 0.652% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_clkinvkapwr_8 | timing | 1568 | 0.733% | 0.010% | 1443 100 25 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/Y/A///combinational.rise_transition[0,0] (timing, index_1 0.01, index_2 0.0005) at n+49p9mV_p-26p4mV_25p4C: predicted 0.00876555, direct 0.00870176, |rel error| 0.733% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_inputiso0p_1 | capacitance | 48 | 0.067% | 0.005% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00107568, direct 0.00107496, |rel error| 0.067% by linear from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | leakage | 40 | 14.161% | 0.208% | 12 12 7 1 1 3 2 2 0 | lpflow_inputiso0p_1////!SLEEP&A/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0117593, direct 0.0103006, |rel error| 14.161% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | power | 2016 | 0.051% | 0.001% | 2016 0 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/X/A/VPWR//fall_power[6,0] (power, index_1 1.5, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00629538, direct 0.00629049, |rel error| 0.051% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso0p_1 | timing | 3136 | 0.217% | 0.007% | 3072 64 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/X/A///combinational.fall_transition[4,0] (timing, index_1 0.282311, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0200295, direct 0.0199862, |rel error| 0.217% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso1n_1 | capacitance | 48 | 0.019% | 0.003% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/SLEEP_B////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0010603, direct 0.0010605, |rel error| 0.019% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso1n_1 | leakage | 40 | 8.927% | 0.252% | 8 18 5 3 1 1 4 0 0 | lpflow_inputiso1n_1////!A&!SLEEP_B/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0109017, direct 0.0100083, |rel error| 8.927% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso1n_1 | power | 2016 | 0.115% | 0.001% | 2014 2 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/X/A/VPWR//fall_power[6,0] (power, index_1 1.5, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00745195, direct 0.00744102, |rel error| 0.115% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso1n_1 | timing | 3136 | 0.208% | 0.007% | 3102 34 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/X/A///combinational.rise_transition[3,0] (timing, index_1 0.122474, index_2 0.0005) at n+30p3mV_p-40p7mV_45p5C: predicted 0.0196618, direct 0.019621, |rel error| 0.208% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_inputisolatch_1 | capacitance | 48 | 0.056% | 0.005% | 48 0 0 0 0 0 0 0 0 | lpflow_inputisolatch_1/D////rise_capacitance (capacitance, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00130767, direct 0.00130694, |rel error| 0.056% by linear from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | leakage | 56 | 27.649% | 0.810% | 10 7 15 6 2 3 7 6 0 | lpflow_inputisolatch_1////D&!SLEEP_B&!Q/leakage_power (leakage, index_1 0, index_2 0) at n+49p9mV_p-26p4mV_25p4C: predicted 0.138689, direct 0.19169, |rel error| 27.649% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_inputisolatch_1 | power | 1792 | 0.141% | 0.002% | 1788 4 0 0 0 0 0 0 0 | lpflow_inputisolatch_1/Q/D/VPWR//fall_power[6,2] (power, index_1 1.5, index_2 0.00343455) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00963049, direct 0.00961688, |rel error| 0.141% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_inputisolatch_1 | timing | 3424 | 4.297% | 0.007% | 3361 44 14 2 2 1 0 0 0 | lpflow_inputisolatch_1/D/SLEEP_B///hold_falling.fall_constraint[2,0] (timing, index_1 1.5, index_2 0.01) at n+49p9mV_p-26p4mV_25p4C: predicted -0.00212842, direct -0.00226593, |rel error| 4.297% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_isobufsrc_4 | capacitance | 48 | 0.033% | 0.005% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrc_4/SLEEP////rise_capacitance (capacitance, index_1 0, index_2 0) at n+30p3mV_p-40p7mV_45p5C: predicted 0.00822294, direct 0.00822566, |rel error| 0.033% by linear from anchor n+0mV_p+0mV_40C |
| lpflow_isobufsrc_4 | leakage | 40 | 31.227% | 0.352% | 13 7 5 2 4 5 2 1 1 | lpflow_isobufsrc_4////A&SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00243831, direct 0.00354544, |rel error| 31.227% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrc_4 | power | 2016 | 0.456% | 0.006% | 1948 64 4 0 0 0 0 0 0 | lpflow_isobufsrc_4/X/SLEEP/VPWR//rise_power[6,0] (power, index_1 1.5, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0223835, direct 0.0222818, |rel error| 0.456% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_isobufsrc_4 | timing | 3136 | 0.345% | 0.009% | 3051 79 6 0 0 0 0 0 0 | lpflow_isobufsrc_4/X/SLEEP///combinational.fall_transition[1,0] (timing, index_1 0.0230506, index_2 0.0005) at n+49p9mV_p-26p4mV_25p4C: predicted 0.0130269, direct 0.0129821, |rel error| 0.345% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_isobufsrckapwr_16 | capacitance | 48 | 0.014% | 0.005% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/A////fall_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00198969, direct 0.00198998, |rel error| 0.014% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_isobufsrckapwr_16 | leakage | 40 | 11.150% | 0.223% | 11 13 6 1 2 4 2 1 0 | lpflow_isobufsrckapwr_16////A&SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0306941, direct 0.0345459, |rel error| 11.150% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrckapwr_16 | power | 4032 | 0.596% | 0.008% | 3631 366 35 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/X/A/VPWR//fall_power[3,3] (power, index_1 0.122474, index_2 0.0293204) at n+49p9mV_p-26p4mV_25p4C: predicted 0.0237217, direct 0.0238638, |rel error| 0.596% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_isobufsrckapwr_16 | timing | 3136 | 0.300% | 0.007% | 2962 174 0 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/X/A///combinational.rise_transition[6,1] (timing, index_1 1.5, index_2 0.00194254) at n+41p4mV_p-4p3mV_31p1C: predicted 0.0220571, direct 0.0219911, |rel error| 0.300% by joint from anchor n+0mV_p+0mV_40C |

Histogram bins of |relative error|: [0, 0.1%), [0.1, 0.3%), [0.3, 1%), [1, 2%), [2, 3%), [3, 5%), [5, 10%), [10, 30%), >= 30%.

## Per arc (timing and power tables)

| cell | arc (pin/related/pg/when) | tables | entries | worst | median | histogram |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | X/A// | timing | 1568 | 0.280% | 0.007% | 1503 65 0 0 0 0 0 0 0 |
| lpflow_clkbufkapwr_2 | X/A/KAPWR/ | power | 784 | 0.083% | 0.001% | 784 0 0 0 0 0 0 0 0 |
| lpflow_clkinvkapwr_8 | Y/A// | timing | 1568 | 0.733% | 0.010% | 1443 100 25 0 0 0 0 0 0 |
| lpflow_clkinvkapwr_8 | Y/A/KAPWR/ | power | 784 | 0.652% | 0.001% | 746 31 7 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | A//VPWR/!SLEEP | power | 112 | 0.004% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | A//VPWR/SLEEP | power | 112 | 0.004% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/!A | power | 112 | 0.030% | 0.002% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/A | power | 112 | 0.030% | 0.002% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/A// | timing | 1568 | 0.217% | 0.006% | 1524 44 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/A/VPWR/ | power | 784 | 0.051% | 0.001% | 784 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/SLEEP// | timing | 1568 | 0.207% | 0.007% | 1548 20 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/SLEEP/VPWR/ | power | 784 | 0.040% | 0.001% | 784 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | A//VPWR/!SLEEP_B | power | 112 | 0.008% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | A//VPWR/SLEEP_B | power | 112 | 0.008% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/!A | power | 112 | 0.031% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/A | power | 112 | 0.031% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/A// | timing | 1568 | 0.208% | 0.007% | 1553 15 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/A/VPWR/ | power | 784 | 0.115% | 0.001% | 782 2 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/SLEEP_B// | timing | 1568 | 0.203% | 0.007% | 1549 19 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/SLEEP_B/VPWR/ | power | 784 | 0.032% | 0.002% | 784 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D//VPWR/!SLEEP_B | power | 112 | 0.008% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D//VPWR/SLEEP_B | power | 112 | 0.008% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D/SLEEP_B// | timing | 288 | 4.297% | 0.031% | 243 26 14 2 2 1 0 0 0 |
| lpflow_inputisolatch_1 | Q/D// | timing | 1568 | 0.154% | 0.007% | 1559 9 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | Q/D/VPWR/ | power | 784 | 0.141% | 0.002% | 780 4 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | Q/SLEEP_B// | timing | 1568 | 0.134% | 0.006% | 1559 9 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | Q/SLEEP_B/VPWR/ | power | 784 | 0.045% | 0.002% | 784 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | A//VPWR/!SLEEP | power | 112 | 0.194% | 0.010% | 91 21 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | A//VPWR/SLEEP | power | 112 | 0.194% | 0.010% | 91 21 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/!A | power | 112 | 0.055% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/A | power | 112 | 0.055% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/A// | timing | 1568 | 0.172% | 0.008% | 1557 11 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/A/VPWR/ | power | 784 | 0.147% | 0.010% | 772 12 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/SLEEP// | timing | 1568 | 0.345% | 0.010% | 1494 68 6 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/SLEEP/VPWR/ | power | 784 | 0.456% | 0.004% | 770 10 4 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/!SLEEP | power | 112 | 0.003% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/SLEEP | power | 112 | 0.003% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//VPWR/!SLEEP | power | 112 | 0.192% | 0.010% | 91 21 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//VPWR/SLEEP | power | 112 | 0.192% | 0.010% | 91 21 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/!A | power | 112 | 0.000% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/A | power | 112 | 0.000% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/!A | power | 112 | 0.054% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/A | power | 112 | 0.054% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/A// | timing | 1568 | 0.300% | 0.007% | 1487 81 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/A/KAPWR/ | power | 784 | 0.278% | 0.004% | 762 22 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/A/VPWR/ | power | 784 | 0.596% | 0.036% | 621 139 24 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP// | timing | 1568 | 0.283% | 0.008% | 1475 93 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/KAPWR/ | power | 784 | 0.225% | 0.003% | 763 21 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/VPWR/ | power | 784 | 0.429% | 0.025% | 631 142 11 0 0 0 0 0 0 |

## Models that served

| kind model | entries x points |
|---|---|
| capacitance linear | 288 |
| leakage basis-subthreshold | 188 |
| leakage joint | 30 |
| leakage linear | 46 |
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
