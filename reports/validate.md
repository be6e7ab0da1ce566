# Surrogate validation (`yaps validate`)

Held-out points: 8 (seed 1), uniform in dVthn, dVthp in +-50 mV and T in -40..125 C, none on an anchor or on the anchor lattice. Every entry predicted by `Surrogate` is compared with a direct `yaps char` run at the same point.

|rel error| = |predicted - direct| / max(|direct|, floor / 5.000%), so an entry passes when it is within 5.000% of the direct value or within the floor, the measured integration noise of one direct run (as SPICE's reltol with abstol); floors (docs/sensitivity.md): timing 0.000148 ns, power 0.000162 pJ, leakage 1e-06 nW, capacitance 5.4e-07 pF.

Anchor steps: dVthn 50 mV, dVthp 50 mV, T 25 C; anchor lattice 100 mV / 55 C from -15 C; max distance 1.25 in units of (100 mV, 100 mV, 42.5 C); kvt sign 1.

**FAIL: 1 timing/power entries exceed 5.000% and the measured noise of their kind; worst lpflow_inputisolatch_1/D/SLEEP_B///hold_falling.fall_constraint[2,0] (timing, index_1 1.5, index_2 0.01) at n+49p9mV_p-26p4mV_25p4C: predicted -0.00199339, direct -0.00219727, |rel error| 6.888% by joint from anchor n+0mV_p+0mV_40C**

Median |relative error| of timing and power entries: 0.006% over 32544 comparisons.

## Points and anchors

| point | anchor that served | distance (10 mV, 10 C units) | worst timing | worst power | worst leakage |
|---|---|---|---|---|---|
| n+49p7mV_p+43p3mV_-18p9C | n+0mV_p+0mV_-15C | 6.60317 | 1.289% | 0.711% | 1.421% |
| n+49p9mV_p-26p4mV_25p4C | n+0mV_p+0mV_40C | 5.83106 | 6.888% | 0.596% | 47.062% |
| n-11p2mV_p+17mV_114p4C | n+0mV_p+0mV_95C | 2.81212 | 2.297% | 0.434% | 21.419% |
| n+34p6mV_p-18p7mV_46p6C | n+0mV_p+0mV_40C | 3.98799 | 3.736% | 0.514% | 16.519% |
| n-5p7mV_p-27mV_48p2C | n+0mV_p+0mV_40C | 2.87877 | 0.830% | 0.470% | 14.128% |
| n+41p4mV_p-4p3mV_31p1C | n+0mV_p+0mV_40C | 4.25636 | 2.187% | 0.551% | 9.875% |
| n+43p9mV_p+27p8mV_78p1C | n+0mV_p+0mV_95C | 5.46412 | 0.657% | 1.699% | 110.456% |
| n+30p3mV_p-40p7mV_45p5C | n+0mV_p+0mV_40C | 5.10375 | 0.456% | 0.373% | 9.373% |

Anchors built or loaded: n+0mV_p+0mV_-15C n+0mV_p+0mV_40C n+0mV_p+0mV_95C 

Transients of the direct runs at the held-out points: 5704; prediction time for all points and cells: 0.0972359 s.

## Per cell and entry kind

| cell | kind | entries | worst | median | histogram | worst entry |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | capacitance | 24 | 0.016% | 0.004% | 24 0 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p9mV_p-26p4mV_25p4C: predicted 0.00171268, direct 0.0017124, |rel error| 0.016% by linear from anchor n+0mV_p+0mV_40C |
| lpflow_clkbufkapwr_2 | leakage | 24 | 5.095% | 0.074% | 14 3 2 0 1 3 1 0 0 | lpflow_clkbufkapwr_2////A/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0130589, direct 0.0124259, |rel error| 5.095% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_clkbufkapwr_2 | power | 784 | 0.145% | 0.001% | 781 3 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/X/A/KAPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0118742) at n-5p7mV_p-27mV_48p2C: predicted -0.00238725, direct -0.00239193, |rel error| 0.145% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_clkbufkapwr_2 | timing | 1568 | 0.280% | 0.007% | 1503 65 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/X/A///combinational.fall_transition[2,0] (timing, index_1 0.0531329, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 0.0155929, direct 0.0156368, |rel error| 0.280% by joint from anchor n+0mV_p+0mV_95C |
| lpflow_clkinvkapwr_8 | capacitance | 24 | 0.044% | 0.004% | 24 0 0 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0172889, direct 0.0172965, |rel error| 0.044% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_clkinvkapwr_8 | leakage | 24 | 20.736% | 0.135% | 11 5 1 2 1 2 1 1 0 | lpflow_clkinvkapwr_8////A/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0111481, direct 0.0140644, |rel error| 20.736% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_clkinvkapwr_8 | power | 784 | 1.699% | 0.001% | 743 27 13 1 0 0 0 0 0 | lpflow_clkinvkapwr_8/Y/A/KAPWR//fall_power[6,2] (power, index_1 1.5, index_2 0.00708829) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00175425, direct 0.0016992, |rel error| 1.699% by joint from anchor n+0mV_p+0mV_95C |
| lpflow_clkinvkapwr_8 | timing | 1568 | 0.733% | 0.010% | 1443 100 25 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/Y/A///combinational.rise_transition[0,0] (timing, index_1 0.01, index_2 0.0005) at n+49p9mV_p-26p4mV_25p4C: predicted 0.00876555, direct 0.00870176, |rel error| 0.733% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_inputiso0p_1 | capacitance | 48 | 0.067% | 0.005% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00107568, direct 0.00107496, |rel error| 0.067% by linear from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | leakage | 40 | 105.055% | 0.186% | 17 8 5 0 2 2 1 3 2 | lpflow_inputiso0p_1////SLEEP&A/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted -0.000433531, direct 0.00857633, |rel error| 105.055% by quadratic from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | power | 2016 | 0.113% | 0.001% | 2014 2 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/X/A/VPWR//fall_power[6,2] (power, index_1 1.5, index_2 0.00348554) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00158908, direct 0.00158541, |rel error| 0.113% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso0p_1 | timing | 3136 | 0.217% | 0.007% | 3072 64 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/X/A///combinational.fall_transition[4,0] (timing, index_1 0.282311, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0200295, direct 0.0199862, |rel error| 0.217% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso1n_1 | capacitance | 48 | 0.019% | 0.003% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/SLEEP_B////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0010603, direct 0.0010605, |rel error| 0.019% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso1n_1 | leakage | 40 | 88.632% | 0.163% | 15 16 0 4 0 1 3 0 1 | lpflow_inputiso1n_1////A&SLEEP_B/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00106144, direct 0.00933686, |rel error| 88.632% by quadratic from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso1n_1 | power | 2016 | 0.277% | 0.002% | 2010 6 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/X/A/VPWR//fall_power[6,2] (power, index_1 1.5, index_2 0.00348554) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00275335, direct 0.00274438, |rel error| 0.277% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso1n_1 | timing | 3136 | 0.208% | 0.007% | 3102 34 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/X/A///combinational.rise_transition[3,0] (timing, index_1 0.122474, index_2 0.0005) at n+30p3mV_p-40p7mV_45p5C: predicted 0.0196618, direct 0.019621, |rel error| 0.208% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_inputisolatch_1 | capacitance | 48 | 0.056% | 0.005% | 48 0 0 0 0 0 0 0 0 | lpflow_inputisolatch_1/D////rise_capacitance (capacitance, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00130767, direct 0.00130694, |rel error| 0.056% by linear from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | leakage | 56 | 110.456% | 0.658% | 10 11 10 3 3 1 9 6 3 | lpflow_inputisolatch_1////D&SLEEP_B&Q/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted -0.00209812, direct 0.020067, |rel error| 110.456% by quadratic from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | power | 1792 | 0.389% | 0.002% | 1783 8 1 0 0 0 0 0 0 | lpflow_inputisolatch_1/Q/D/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.00900162) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.000764891, direct 0.000752274, |rel error| 0.389% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_inputisolatch_1 | timing | 3424 | 6.888% | 0.007% | 3346 59 11 1 4 2 1 0 0 | lpflow_inputisolatch_1/D/SLEEP_B///hold_falling.fall_constraint[2,0] (timing, index_1 1.5, index_2 0.01) at n+49p9mV_p-26p4mV_25p4C: predicted -0.00199339, direct -0.00219727, |rel error| 6.888% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_isobufsrc_4 | capacitance | 48 | 0.033% | 0.005% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrc_4/SLEEP////rise_capacitance (capacitance, index_1 0, index_2 0) at n+30p3mV_p-40p7mV_45p5C: predicted 0.00822294, direct 0.00822566, |rel error| 0.033% by linear from anchor n+0mV_p+0mV_40C |
| lpflow_isobufsrc_4 | leakage | 40 | 16.382% | 0.127% | 17 10 3 0 3 4 2 1 0 | lpflow_isobufsrc_4////A&SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00567383, direct 0.00678544, |rel error| 16.382% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrc_4 | power | 2016 | 0.711% | 0.006% | 1901 109 6 0 0 0 0 0 0 | lpflow_isobufsrc_4/X/SLEEP/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0112811) at n+49p7mV_p+43p3mV_-18p9C: predicted -0.00397724, direct -0.00400571, |rel error| 0.711% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_isobufsrc_4 | timing | 3136 | 0.345% | 0.009% | 3051 79 6 0 0 0 0 0 0 | lpflow_isobufsrc_4/X/SLEEP///combinational.fall_transition[1,0] (timing, index_1 0.0230506, index_2 0.0005) at n+49p9mV_p-26p4mV_25p4C: predicted 0.0130269, direct 0.0129821, |rel error| 0.345% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_isobufsrckapwr_16 | capacitance | 48 | 0.014% | 0.005% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/A////fall_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00198969, direct 0.00198998, |rel error| 0.014% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_isobufsrckapwr_16 | leakage | 40 | 10.193% | 0.196% | 12 13 5 1 3 3 2 1 0 | lpflow_isobufsrckapwr_16////A&SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0339344, direct 0.0377859, |rel error| 10.193% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrckapwr_16 | power | 4032 | 0.596% | 0.008% | 3621 376 35 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/X/A/VPWR//fall_power[3,3] (power, index_1 0.122474, index_2 0.0293204) at n+49p9mV_p-26p4mV_25p4C: predicted 0.0237217, direct 0.0238638, |rel error| 0.596% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_isobufsrckapwr_16 | timing | 3136 | 0.300% | 0.007% | 2962 174 0 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/X/A///combinational.rise_transition[6,1] (timing, index_1 1.5, index_2 0.00194254) at n+41p4mV_p-4p3mV_31p1C: predicted 0.0220571, direct 0.0219911, |rel error| 0.300% by joint from anchor n+0mV_p+0mV_40C |

Histogram bins of |relative error|: [0, 0.1%), [0.1, 0.3%), [0.3, 1%), [1, 2%), [2, 3%), [3, 5%), [5, 10%), [10, 30%), >= 30%.

## Per arc (timing and power tables)

| cell | arc (pin/related/pg/when) | tables | entries | worst | median | histogram |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | X/A// | timing | 1568 | 0.280% | 0.007% | 1503 65 0 0 0 0 0 0 0 |
| lpflow_clkbufkapwr_2 | X/A/KAPWR/ | power | 784 | 0.145% | 0.001% | 781 3 0 0 0 0 0 0 0 |
| lpflow_clkinvkapwr_8 | Y/A// | timing | 1568 | 0.733% | 0.010% | 1443 100 25 0 0 0 0 0 0 |
| lpflow_clkinvkapwr_8 | Y/A/KAPWR/ | power | 784 | 1.699% | 0.001% | 743 27 13 1 0 0 0 0 0 |
| lpflow_inputiso0p_1 | A//VPWR/!SLEEP | power | 112 | 0.012% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | A//VPWR/SLEEP | power | 112 | 0.012% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/!A | power | 112 | 0.084% | 0.004% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/A | power | 112 | 0.084% | 0.004% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/A// | timing | 1568 | 0.217% | 0.006% | 1524 44 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/A/VPWR/ | power | 784 | 0.113% | 0.001% | 783 1 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/SLEEP// | timing | 1568 | 0.207% | 0.007% | 1548 20 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/SLEEP/VPWR/ | power | 784 | 0.108% | 0.001% | 783 1 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | A//VPWR/!SLEEP_B | power | 112 | 0.022% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | A//VPWR/SLEEP_B | power | 112 | 0.022% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/!A | power | 112 | 0.086% | 0.009% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/A | power | 112 | 0.086% | 0.009% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/A// | timing | 1568 | 0.208% | 0.007% | 1553 15 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/A/VPWR/ | power | 784 | 0.277% | 0.001% | 778 6 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/SLEEP_B// | timing | 1568 | 0.203% | 0.007% | 1549 19 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/SLEEP_B/VPWR/ | power | 784 | 0.082% | 0.002% | 784 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D//VPWR/!SLEEP_B | power | 112 | 0.024% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D//VPWR/SLEEP_B | power | 112 | 0.024% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D/SLEEP_B// | timing | 288 | 6.888% | 0.042% | 228 41 11 1 4 2 1 0 0 |
| lpflow_inputisolatch_1 | Q/D// | timing | 1568 | 0.154% | 0.007% | 1559 9 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | Q/D/VPWR/ | power | 784 | 0.389% | 0.002% | 775 8 1 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | Q/SLEEP_B// | timing | 1568 | 0.134% | 0.006% | 1559 9 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | Q/SLEEP_B/VPWR/ | power | 784 | 0.097% | 0.002% | 784 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | A//VPWR/!SLEEP | power | 112 | 0.194% | 0.010% | 85 27 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | A//VPWR/SLEEP | power | 112 | 0.194% | 0.010% | 85 27 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/!A | power | 112 | 0.055% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/A | power | 112 | 0.055% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/A// | timing | 1568 | 0.172% | 0.008% | 1557 11 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/A/VPWR/ | power | 784 | 0.373% | 0.011% | 752 31 1 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/SLEEP// | timing | 1568 | 0.345% | 0.010% | 1494 68 6 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/SLEEP/VPWR/ | power | 784 | 0.711% | 0.005% | 755 24 5 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/!SLEEP | power | 112 | 0.008% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/SLEEP | power | 112 | 0.008% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//VPWR/!SLEEP | power | 112 | 0.192% | 0.010% | 86 26 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//VPWR/SLEEP | power | 112 | 0.192% | 0.010% | 86 26 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/!A | power | 112 | 0.001% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/A | power | 112 | 0.001% | 0.000% | 112 0 0 0 0 0 0 0 0 |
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
| leakage basis-subthreshold | 182 |
| leakage linear | 52 |
| leakage quadratic | 30 |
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
