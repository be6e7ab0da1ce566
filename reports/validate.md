# Surrogate validation (`yaps validate`)

Held-out points: 8 (seed 1), uniform in dVthn, dVthp in +-50 mV and T in -40..125 C, none on an anchor or on the anchor lattice. Every entry predicted by `Surrogate` is compared with a direct `yaps char` run at the same point.

|rel error| = |predicted - direct| / max(|direct|, floor / 5.000%), so an entry passes when it is within 5.000% of the direct value or within the floor, the measured integration noise of one direct run (as SPICE's reltol with abstol); floors (docs/sensitivity.md): timing 0.000142 ns (setup/hold constraints 0.000206 ns), power 0.000184 pJ, leakage 8.4e-07 nW, capacitance 8.94e-07 pF.

**PASS: worst |relative error| of timing and power entries 3.332%, of capacitances 0.031%, of leakage entries 1.795% <= 5.000%**

Base set: design v4, 33 characterisations and 108 leakage operating points per cell (docs/sensitivity.md); kvt sign 1. Its table points (transients and operating points) over these cells: 26997, against 733 for one direct run of the same cells (36.8308 runs' worth in points; reports/bench_surrogate.md has it in seconds). Built here: 987 (cell, condition) runs, 4334 s wall, 3.419e+04 ngspice seconds, 301 of 1353 whole-run decks from the deck cache.

Median |relative error| of timing and power entries: 0.011% over 32904 comparisons; 342 of them are more than 5.000% off the direct value and pass through the noise floor.

## Points

| point | nearest run (base set) or anchor that served | distance (10 mV, 10 C units) | worst timing | worst power | worst capacitance | worst leakage |
|---|---|---|---|---|---|---|
| n+49p7mV_p+43p3mV_-18p9C | n+50mV_p+50mV_-15C | 0.775822 | 0.715% | 1.200% | 0.026% | 1.795% |
| n+49p9mV_p-26p4mV_25p4C | n+50mV_p-50mV_40C | 2.77512 | 3.332% | 0.779% | 0.022% | 0.194% |
| n-11p2mV_p+17mV_114p4C | n+0mV_p+0mV_120C | 2.1114 | 1.721% | 0.486% | 0.025% | 0.887% |
| n+34p6mV_p-18p7mV_46p6C | n+50mV_p+0mV_40C | 2.5108 | 2.338% | 0.744% | 0.010% | 1.076% |
| n-5p7mV_p-27mV_48p2C | n+0mV_p-50mV_40C | 2.50745 | 0.715% | 0.861% | 0.023% | 1.348% |
| n+41p4mV_p-4p3mV_31p1C | n+50mV_p+0mV_40C | 1.31019 | 0.519% | 0.834% | 0.014% | 0.944% |
| n+43p9mV_p+27p8mV_78p1C | n+50mV_p+50mV_95C | 2.85598 | 0.600% | 1.354% | 0.019% | 1.736% |
| n+30p3mV_p-40p7mV_45p5C | n+50mV_p-50mV_40C | 2.24684 | 0.739% | 0.807% | 0.031% | 1.105% |

Transients of the direct runs at the held-out points: 5864; prediction time for all points and cells: 0.0145711 s.

## Per cell and entry kind

| cell | kind | entries | worst | median | histogram | worst entry |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | capacitance | 24 | 0.011% | 0.003% | 24 0 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00164727, direct 0.00164708, |rel error| 0.011% by design from anchor n+50mV_p+50mV_-15C |
| lpflow_clkbufkapwr_2 | leakage | 24 | 1.524% | 0.335% | 4 6 11 3 0 0 0 0 0 | lpflow_clkbufkapwr_2/////cell_leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00723147, direct 0.00734335, |rel error| 1.524% by design-grid from anchor n+50mV_p+50mV_95C |
| lpflow_clkbufkapwr_2 | power | 784 | 0.399% | 0.005% | 752 25 7 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/X/A/KAPWR//fall_power[2,3] (power, index_1 0.0531329, index_2 0.0118742) at n+49p7mV_p+43p3mV_-18p9C: predicted -0.00500084, direct -0.00498096, |rel error| 0.399% by design from anchor n+50mV_p+50mV_-15C |
| lpflow_clkbufkapwr_2 | timing | 1568 | 0.503% | 0.011% | 1426 106 36 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/X/A///combinational.fall_transition[5,3] (timing, index_1 0.650743, index_2 0.0118742) at n-11p2mV_p+17mV_114p4C: predicted 0.0683632, direct 0.068021, |rel error| 0.503% by design from anchor n+0mV_p+0mV_120C |
| lpflow_clkinvkapwr_8 | capacitance | 24 | 0.016% | 0.002% | 24 0 0 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0172829, direct 0.0172857, |rel error| 0.016% by design from anchor n+50mV_p+50mV_-15C |
| lpflow_clkinvkapwr_8 | leakage | 24 | 1.795% | 0.338% | 5 7 10 2 0 0 0 0 0 | lpflow_clkinvkapwr_8////!A/leakage_power (leakage, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 1.91068e-06, direct 2.21229e-06, |rel error| 1.795% by design-grid from anchor n+50mV_p+50mV_-15C |
| lpflow_clkinvkapwr_8 | power | 784 | 1.354% | 0.004% | 737 35 11 1 0 0 0 0 0 | lpflow_clkinvkapwr_8/Y/A/KAPWR//fall_power[6,2] (power, index_1 1.5, index_2 0.00708829) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00143739, direct 0.00138757, |rel error| 1.354% by design from anchor n+50mV_p+50mV_95C |
| lpflow_clkinvkapwr_8 | timing | 1568 | 0.528% | 0.013% | 1404 158 6 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/Y/A///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n-5p7mV_p-27mV_48p2C: predicted 0.0304543, direct 0.030616, |rel error| 0.528% by design from anchor n+0mV_p-50mV_40C |
| lpflow_inputiso0p_1 | capacitance | 48 | 0.026% | 0.003% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/SLEEP////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00105989, direct 0.00106017, |rel error| 0.026% by design from anchor n+50mV_p+50mV_-15C |
| lpflow_inputiso0p_1 | leakage | 40 | 1.736% | 0.308% | 13 7 15 5 0 0 0 0 0 | lpflow_inputiso0p_1////SLEEP&A/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0093283, direct 0.0094931, |rel error| 1.736% by design-grid from anchor n+50mV_p+50mV_95C |
| lpflow_inputiso0p_1 | power | 2016 | 0.300% | 0.004% | 1981 34 1 0 0 0 0 0 0 | lpflow_inputiso0p_1/X/SLEEP/VPWR//fall_power[2,3] (power, index_1 0.0531329, index_2 0.00920279) at n+49p7mV_p+43p3mV_-18p9C: predicted -0.00738437, direct -0.00740659, |rel error| 0.300% by design from anchor n+50mV_p+50mV_-15C |
| lpflow_inputiso0p_1 | timing | 3136 | 0.512% | 0.011% | 2862 194 80 0 0 0 0 0 0 | lpflow_inputiso0p_1/X/A///combinational.fall_transition[4,3] (timing, index_1 0.282311, index_2 0.00920279) at n-11p2mV_p+17mV_114p4C: predicted 0.0640763, direct 0.06375, |rel error| 0.512% by design from anchor n+0mV_p+0mV_120C |
| lpflow_inputiso1n_1 | capacitance | 48 | 0.025% | 0.004% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/SLEEP_B////fall_capacitance (capacitance, index_1 0, index_2 0) at n-11p2mV_p+17mV_114p4C: predicted 0.00111895, direct 0.00111922, |rel error| 0.025% by design from anchor n+0mV_p+0mV_120C |
| lpflow_inputiso1n_1 | leakage | 40 | 1.711% | 0.556% | 10 3 22 5 0 0 0 0 0 | lpflow_inputiso1n_1////!A&SLEEP_B/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0102333, direct 0.0104114, |rel error| 1.711% by design-grid from anchor n+50mV_p+50mV_95C |
| lpflow_inputiso1n_1 | power | 2016 | 0.380% | 0.006% | 1945 61 10 0 0 0 0 0 0 | lpflow_inputiso1n_1/X/SLEEP_B/VPWR//fall_power[2,2] (power, index_1 0.0531329, index_2 0.00348554) at n+30p3mV_p-40p7mV_45p5C: predicted 0.00310706, direct 0.00309309, |rel error| 0.380% by design from anchor n+50mV_p-50mV_40C |
| lpflow_inputiso1n_1 | timing | 3136 | 0.520% | 0.012% | 2813 258 65 0 0 0 0 0 0 | lpflow_inputiso1n_1/X/A///combinational.rise_transition[5,2] (timing, index_1 0.650743, index_2 0.00348554) at n-11p2mV_p+17mV_114p4C: predicted 0.0567345, direct 0.056441, |rel error| 0.520% by design from anchor n+0mV_p+0mV_120C |
| lpflow_inputisolatch_1 | capacitance | 48 | 0.020% | 0.005% | 48 0 0 0 0 0 0 0 0 | lpflow_inputisolatch_1/SLEEP_B////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00119729, direct 0.00119704, |rel error| 0.020% by design from anchor n+50mV_p+50mV_-15C |
| lpflow_inputisolatch_1 | leakage | 56 | 1.560% | 0.538% | 9 14 26 7 0 0 0 0 0 | lpflow_inputisolatch_1////D&!SLEEP_B&!Q/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0144849, direct 0.0147145, |rel error| 1.560% by design-grid from anchor n+50mV_p+50mV_95C |
| lpflow_inputisolatch_1 | power | 2128 | 1.200% | 0.008% | 2047 65 15 1 0 0 0 0 0 | lpflow_inputisolatch_1/Q/SLEEP_B/VPWR//fall_power[2,3] (power, index_1 0.0531329, index_2 0.00900162) at n+49p7mV_p+43p3mV_-18p9C: predicted -0.000396493, direct -0.000352331, |rel error| 1.200% by design from anchor n+50mV_p+50mV_-15C |
| lpflow_inputisolatch_1 | timing | 3448 | 3.332% | 0.015% | 2946 384 115 1 1 1 0 0 0 | lpflow_inputisolatch_1/D/SLEEP_B///hold_falling.fall_constraint[2,0] (timing, index_1 1.5, index_2 0.01) at n+49p9mV_p-26p4mV_25p4C: predicted -0.00286106, direct -0.00299835, |rel error| 3.332% by design from anchor n+50mV_p-50mV_40C |
| lpflow_isobufsrc_4 | capacitance | 48 | 0.031% | 0.004% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrc_4/A////fall_capacitance (capacitance, index_1 0, index_2 0) at n+30p3mV_p-40p7mV_45p5C: predicted 0.00208614, direct 0.0020855, |rel error| 0.031% by design from anchor n+50mV_p-50mV_40C |
| lpflow_isobufsrc_4 | leakage | 40 | 1.471% | 0.287% | 9 12 13 6 0 0 0 0 0 | lpflow_isobufsrc_4////!A&!SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0180007, direct 0.0182695, |rel error| 1.471% by design-grid from anchor n+50mV_p+50mV_95C |
| lpflow_isobufsrc_4 | power | 2016 | 0.686% | 0.014% | 1833 167 16 0 0 0 0 0 0 | lpflow_isobufsrc_4/X/SLEEP/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0112811) at n+49p7mV_p+43p3mV_-18p9C: predicted -0.00401062, direct -0.00403831, |rel error| 0.686% by design from anchor n+50mV_p+50mV_-15C |
| lpflow_isobufsrc_4 | timing | 3136 | 0.526% | 0.014% | 2865 228 43 0 0 0 0 0 0 | lpflow_isobufsrc_4/X/A///combinational.fall_transition[4,4] (timing, index_1 0.282311, index_2 0.0318771) at n-11p2mV_p+17mV_114p4C: predicted 0.064728, direct 0.064389, |rel error| 0.526% by design from anchor n+0mV_p+0mV_120C |
| lpflow_isobufsrckapwr_16 | capacitance | 48 | 0.016% | 0.003% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/SLEEP////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00780962, direct 0.00781087, |rel error| 0.016% by design from anchor n+50mV_p+50mV_-15C |
| lpflow_isobufsrckapwr_16 | leakage | 40 | 1.500% | 0.194% | 9 14 13 4 0 0 0 0 0 | lpflow_isobufsrckapwr_16/////cell_leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0743335, direct 0.0754658, |rel error| 1.500% by design-grid from anchor n+50mV_p+50mV_95C |
| lpflow_isobufsrckapwr_16 | power | 4032 | 0.598% | 0.014% | 3549 429 54 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/X/A/VPWR//fall_power[2,3] (power, index_1 0.0531329, index_2 0.0293204) at n+30p3mV_p-40p7mV_45p5C: predicted 0.0251276, direct 0.0249783, |rel error| 0.598% by design from anchor n+50mV_p-50mV_40C |
| lpflow_isobufsrckapwr_16 | timing | 3136 | 0.373% | 0.013% | 2677 399 60 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/X/SLEEP///combinational.fall_transition[6,4] (timing, index_1 1.5, index_2 0.113912) at n-5p7mV_p-27mV_48p2C: predicted 0.0663869, direct 0.06614, |rel error| 0.373% by design from anchor n+0mV_p-50mV_40C |

Histogram bins of |relative error|: [0, 0.1%), [0.1, 0.3%), [0.3, 1%), [1, 2%), [2, 3%), [3, 5%), [5, 10%), [10, 30%), >= 30%.

## Per arc (timing and power tables)

| cell | arc (pin/related/pg/when) | tables | entries | worst | median | histogram |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | X/A// | timing | 1568 | 0.503% | 0.011% | 1426 106 36 0 0 0 0 0 0 |
| lpflow_clkbufkapwr_2 | X/A/KAPWR/ | power | 784 | 0.399% | 0.005% | 752 25 7 0 0 0 0 0 0 |
| lpflow_clkinvkapwr_8 | Y/A// | timing | 1568 | 0.528% | 0.013% | 1404 158 6 0 0 0 0 0 0 |
| lpflow_clkinvkapwr_8 | Y/A/KAPWR/ | power | 784 | 1.354% | 0.004% | 737 35 11 1 0 0 0 0 0 |
| lpflow_inputiso0p_1 | A//VPWR/!SLEEP | power | 112 | 0.015% | 0.002% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | A//VPWR/SLEEP | power | 112 | 0.015% | 0.002% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/!A | power | 112 | 0.237% | 0.011% | 107 5 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/A | power | 112 | 0.237% | 0.011% | 107 5 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/A// | timing | 1568 | 0.512% | 0.010% | 1396 132 40 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/A/VPWR/ | power | 784 | 0.149% | 0.004% | 777 7 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/SLEEP// | timing | 1568 | 0.495% | 0.013% | 1466 62 40 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/SLEEP/VPWR/ | power | 784 | 0.300% | 0.004% | 766 17 1 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | A//VPWR/!SLEEP_B | power | 112 | 0.046% | 0.008% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | A//VPWR/SLEEP_B | power | 112 | 0.046% | 0.008% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/!A | power | 112 | 0.235% | 0.016% | 105 7 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/A | power | 112 | 0.235% | 0.016% | 105 7 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/A// | timing | 1568 | 0.520% | 0.011% | 1398 133 37 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/A/VPWR/ | power | 784 | 0.226% | 0.004% | 757 27 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/SLEEP_B// | timing | 1568 | 0.437% | 0.013% | 1415 125 28 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/SLEEP_B/VPWR/ | power | 784 | 0.380% | 0.005% | 754 20 10 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D//VPWR/!SLEEP_B | power | 112 | 0.050% | 0.007% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D//VPWR/SLEEP_B | power | 112 | 0.050% | 0.007% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D/SLEEP_B// | timing | 288 | 3.332% | 0.025% | 244 27 14 1 1 1 0 0 0 |
| lpflow_inputisolatch_1 | Q/D// | timing | 1568 | 0.488% | 0.012% | 1332 193 43 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | Q/D/VPWR/ | power | 784 | 0.380% | 0.006% | 761 21 2 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | Q/SLEEP_B// | timing | 1568 | 0.494% | 0.015% | 1346 164 58 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | Q/SLEEP_B/VPWR/ | power | 784 | 1.200% | 0.008% | 749 21 13 1 0 0 0 0 0 |
| lpflow_inputisolatch_1 | SLEEP_B//VPWR/!D&!Q | power | 112 | 0.236% | 0.020% | 106 6 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | SLEEP_B//VPWR/!D&Q|D&!Q | power | 112 | 0.230% | 0.018% | 106 6 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | SLEEP_B//VPWR/D&Q | power | 112 | 0.234% | 0.020% | 101 11 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | SLEEP_B/SLEEP_B// | timing | 24 | 0.016% | 0.000% | 24 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | A//VPWR/!SLEEP | power | 112 | 0.327% | 0.031% | 83 28 1 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | A//VPWR/SLEEP | power | 112 | 0.327% | 0.031% | 83 28 1 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/!A | power | 112 | 0.078% | 0.016% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/A | power | 112 | 0.078% | 0.016% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/A// | timing | 1568 | 0.526% | 0.011% | 1419 116 33 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/A/VPWR/ | power | 784 | 0.577% | 0.017% | 710 67 7 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/SLEEP// | timing | 1568 | 0.475% | 0.016% | 1446 112 10 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/SLEEP/VPWR/ | power | 784 | 0.686% | 0.010% | 733 44 7 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/!SLEEP | power | 112 | 0.138% | 0.001% | 108 4 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/SLEEP | power | 112 | 0.138% | 0.001% | 108 4 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//VPWR/!SLEEP | power | 112 | 0.316% | 0.034% | 84 27 1 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//VPWR/SLEEP | power | 112 | 0.316% | 0.034% | 84 27 1 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/!A | power | 112 | 0.046% | 0.007% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/A | power | 112 | 0.046% | 0.007% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/!A | power | 112 | 0.086% | 0.017% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/A | power | 112 | 0.086% | 0.017% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/A// | timing | 1568 | 0.368% | 0.012% | 1337 196 35 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/A/KAPWR/ | power | 784 | 0.276% | 0.004% | 759 25 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/A/VPWR/ | power | 784 | 0.598% | 0.042% | 608 145 31 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP// | timing | 1568 | 0.373% | 0.013% | 1340 203 25 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/KAPWR/ | power | 784 | 0.359% | 0.005% | 749 34 1 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/VPWR/ | power | 784 | 0.506% | 0.031% | 601 163 20 0 0 0 0 0 0 |

## Models that served

| kind model | entries x points |
|---|---|
| capacitance design | 288 |
| leakage design-grid | 264 |
| power design | 13776 |
| timing design | 19128 |

## Plots

![lpflow_clkbufkapwr_2](validate_lpflow_clkbufkapwr_2.png)
![lpflow_clkinvkapwr_8](validate_lpflow_clkinvkapwr_8.png)
![lpflow_inputiso0p_1](validate_lpflow_inputiso0p_1.png)
![lpflow_inputiso1n_1](validate_lpflow_inputiso1n_1.png)
![lpflow_inputisolatch_1](validate_lpflow_inputisolatch_1.png)
![lpflow_isobufsrc_4](validate_lpflow_isobufsrc_4.png)
![lpflow_isobufsrckapwr_16](validate_lpflow_isobufsrckapwr_16.png)
