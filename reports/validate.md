# Surrogate validation (`yaps validate`)

Held-out points: 8 (seed 1), uniform in dVthn, dVthp in +-50 mV and T in -40..125 C, none on an anchor or on the anchor lattice. Every entry predicted by `Surrogate` is compared with a direct `yaps char` run at the same point.

|rel error| = |predicted - direct| / max(|direct|, floor / 5.000%), so an entry passes when it is within 5.000% of the direct value or within the floor, the measured integration noise of one direct run (as SPICE's reltol with abstol); floors (docs/sensitivity.md): timing 0.000142 ns (setup/hold constraints 0.000206 ns), power 0.000184 pJ, leakage 1.06e-07 nW, capacitance 8.94e-07 pF.

Anchor steps: dVthn 50 mV, dVthp 50 mV, T 25 C; anchor lattice 100 mV / 55 C from -15 C; max distance 1.25 in units of (100 mV, 100 mV, 42.5 C); kvt sign 1.

**PASS: worst |relative error| of timing and power entries 3.332% <= 5.000%**

(2026-12-17, issue 16: the verdict now holds leakage entries to the same gate, heldout.leakage. By that rule this
run, made before, fails on leakage: worst 53.6%, lpflow_clkinvkapwr_8 `!A`; UNMET.md. Not re-run: 65 minutes on
6 workers.)

Median |relative error| of timing and power entries: 0.006% over 32904 comparisons; 116 of them are more than 5.000% off the direct value and pass through the noise floor.

## Points and anchors

| point | anchor that served | distance (10 mV, 10 C units) | worst timing | worst power | worst leakage |
|---|---|---|---|---|---|
| n+49p7mV_p+43p3mV_-18p9C | n+0mV_p+0mV_-15C | 6.60317 | 0.715% | 0.665% | 16.416% |
| n+49p9mV_p-26p4mV_25p4C | n+0mV_p+0mV_40C | 5.83106 | 3.332% | 0.492% | 5.447% |
| n-11p2mV_p+17mV_114p4C | n+0mV_p+0mV_95C | 2.81212 | 1.721% | 0.331% | 11.667% |
| n+34p6mV_p-18p7mV_46p6C | n+0mV_p+0mV_40C | 3.98799 | 2.338% | 0.681% | 1.622% |
| n-5p7mV_p-27mV_48p2C | n+0mV_p+0mV_40C | 2.87877 | 0.715% | 0.552% | 1.811% |
| n+41p4mV_p-4p3mV_31p1C | n+0mV_p+0mV_40C | 4.25636 | 0.519% | 0.418% | 1.907% |
| n+43p9mV_p+27p8mV_78p1C | n+0mV_p+0mV_95C | 5.46412 | 0.600% | 1.359% | 53.558% |
| n+30p3mV_p-40p7mV_45p5C | n+0mV_p+0mV_40C | 5.10375 | 0.739% | 0.317% | 1.893% |

Anchors built or loaded: n+0mV_p+0mV_-15C n+0mV_p+0mV_40C n+0mV_p+0mV_95C 

Transients of the direct runs at the held-out points: 5864; prediction time for all points and cells: 0.0603244 s.

## Per cell and entry kind

| cell | kind | entries | worst | median | histogram | worst entry |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | capacitance | 24 | 0.023% | 0.006% | 24 0 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00164671, direct 0.00164708, |rel error| 0.023% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_clkbufkapwr_2 | leakage | 24 | 20.315% | 0.245% | 11 3 5 2 0 0 1 2 0 | lpflow_clkbufkapwr_2////A/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00699485, direct 0.00581379, |rel error| 20.315% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_clkbufkapwr_2 | power | 784 | 0.130% | 0.001% | 781 3 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/X/A/KAPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0118742) at n-5p7mV_p-27mV_48p2C: predicted -0.00232404, direct -0.00232882, |rel error| 0.130% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_clkbufkapwr_2 | timing | 1568 | 0.216% | 0.007% | 1552 16 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/X/A///combinational.fall_transition[6,0] (timing, index_1 1.5, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0403266, direct 0.040414, |rel error| 0.216% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_clkinvkapwr_8 | capacitance | 24 | 0.048% | 0.010% | 24 0 0 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0172773, direct 0.0172857, |rel error| 0.048% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_clkinvkapwr_8 | leakage | 24 | 53.558% | 0.819% | 8 1 5 3 0 3 1 2 1 | lpflow_clkinvkapwr_8////!A/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0112786, direct 0.00734483, |rel error| 53.558% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_clkinvkapwr_8 | power | 784 | 1.359% | 0.001% | 747 25 11 1 0 0 0 0 0 | lpflow_clkinvkapwr_8/Y/A/KAPWR//fall_power[6,2] (power, index_1 1.5, index_2 0.00708829) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00143759, direct 0.00138757, |rel error| 1.359% by joint from anchor n+0mV_p+0mV_95C |
| lpflow_clkinvkapwr_8 | timing | 1568 | 0.542% | 0.008% | 1517 47 4 0 0 0 0 0 0 | lpflow_clkinvkapwr_8/Y/A///combinational.cell_fall[6,0] (timing, index_1 1.5, index_2 0.0005) at n-5p7mV_p-27mV_48p2C: predicted 0.0304501, direct 0.030616, |rel error| 0.542% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_inputiso0p_1 | capacitance | 48 | 0.059% | 0.008% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00107486, direct 0.00107422, |rel error| 0.059% by linear from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | leakage | 40 | 18.438% | 0.194% | 6 22 4 0 0 1 3 4 0 | lpflow_inputiso0p_1////!SLEEP&A/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.014774, direct 0.0124741, |rel error| 18.438% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso0p_1 | power | 2016 | 0.094% | 0.001% | 2016 0 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/X/SLEEP/VPWR//fall_power[2,2] (power, index_1 0.0531329, index_2 0.00348554) at n+34p6mV_p-18p7mV_46p6C: predicted 0.00181604, direct 0.00181257, |rel error| 0.094% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_inputiso0p_1 | timing | 3136 | 0.207% | 0.007% | 3102 34 0 0 0 0 0 0 0 | lpflow_inputiso0p_1/X/SLEEP///combinational.fall_transition[2,0] (timing, index_1 0.0531329, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 0.0198183, direct 0.0198595, |rel error| 0.207% by joint from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso1n_1 | capacitance | 48 | 0.026% | 0.008% | 48 0 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00104437, direct 0.00104464, |rel error| 0.026% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso1n_1 | leakage | 40 | 30.984% | 0.334% | 11 8 11 2 1 2 1 3 1 | lpflow_inputiso1n_1////!A&!SLEEP_B/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0103167, direct 0.00787629, |rel error| 30.984% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_inputiso1n_1 | power | 2016 | 0.232% | 0.001% | 2010 6 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/X/A/VPWR//fall_power[6,2] (power, index_1 1.5, index_2 0.00348554) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00274995, direct 0.0027414, |rel error| 0.232% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_inputiso1n_1 | timing | 3136 | 0.243% | 0.007% | 3108 28 0 0 0 0 0 0 0 | lpflow_inputiso1n_1/X/SLEEP_B///combinational.rise_transition[6,0] (timing, index_1 1.5, index_2 0.0005) at n-11p2mV_p+17mV_114p4C: predicted 0.0232915, direct 0.023235, |rel error| 0.243% by joint from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | capacitance | 48 | 0.048% | 0.009% | 48 0 0 0 0 0 0 0 0 | lpflow_inputisolatch_1/D////rise_capacitance (capacitance, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.00130675, direct 0.00130612, |rel error| 0.048% by linear from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | leakage | 56 | 26.078% | 0.485% | 9 11 25 2 0 2 0 7 0 | lpflow_inputisolatch_1////D&SLEEP_B&Q/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0191983, direct 0.0152273, |rel error| 26.078% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_inputisolatch_1 | power | 2128 | 0.329% | 0.003% | 2120 7 1 0 0 0 0 0 0 | lpflow_inputisolatch_1/Q/D/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.00900162) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.000759297, direct 0.000747182, |rel error| 0.329% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_inputisolatch_1 | timing | 3448 | 3.332% | 0.008% | 3393 38 14 1 1 1 0 0 0 | lpflow_inputisolatch_1/D/SLEEP_B///hold_falling.fall_constraint[2,0] (timing, index_1 1.5, index_2 0.01) at n+49p9mV_p-26p4mV_25p4C: predicted -0.00286106, direct -0.00299835, |rel error| 3.332% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_isobufsrc_4 | capacitance | 48 | 0.031% | 0.007% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrc_4/SLEEP////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00780861, direct 0.00781104, |rel error| 0.031% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_isobufsrc_4 | leakage | 40 | 39.467% | 0.655% | 8 4 13 8 0 1 3 2 1 | lpflow_isobufsrc_4/////cell_leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.0241692, direct 0.0173297, |rel error| 39.467% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrc_4 | power | 2016 | 0.665% | 0.006% | 1893 118 5 0 0 0 0 0 0 | lpflow_isobufsrc_4/X/SLEEP/VPWR//fall_power[6,3] (power, index_1 1.5, index_2 0.0112811) at n+49p7mV_p+43p3mV_-18p9C: predicted -0.00401145, direct -0.00403831, |rel error| 0.665% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_isobufsrc_4 | timing | 3136 | 0.334% | 0.009% | 3082 51 3 0 0 0 0 0 0 | lpflow_isobufsrc_4/X/SLEEP///combinational.rise_transition[6,0] (timing, index_1 1.5, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.170548, direct 0.171119, |rel error| 0.334% by joint from anchor n+0mV_p+0mV_-15C |
| lpflow_isobufsrckapwr_16 | capacitance | 48 | 0.037% | 0.008% | 48 0 0 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/SLEEP////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00780801, direct 0.00781087, |rel error| 0.037% by linear from anchor n+0mV_p+0mV_-15C |
| lpflow_isobufsrckapwr_16 | leakage | 40 | 28.210% | 0.327% | 13 6 10 1 2 1 4 3 0 | lpflow_isobufsrckapwr_16////A&!SLEEP/leakage_power (leakage, index_1 0, index_2 0) at n+43p9mV_p+27p8mV_78p1C: predicted 0.068552, direct 0.0534685, |rel error| 28.210% by basis-subthreshold from anchor n+0mV_p+0mV_95C |
| lpflow_isobufsrckapwr_16 | power | 4032 | 0.492% | 0.007% | 3667 337 28 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/X/A/VPWR//fall_power[5,2] (power, index_1 0.650743, index_2 0.00754692) at n+49p9mV_p-26p4mV_25p4C: predicted 0.0228372, direct 0.0227254, |rel error| 0.492% by joint from anchor n+0mV_p+0mV_40C |
| lpflow_isobufsrckapwr_16 | timing | 3136 | 0.293% | 0.007% | 3040 96 0 0 0 0 0 0 0 | lpflow_isobufsrckapwr_16/X/SLEEP///combinational.rise_transition[2,1] (timing, index_1 0.0531329, index_2 0.00194254) at n+49p9mV_p-26p4mV_25p4C: predicted 0.0215516, direct 0.021615, |rel error| 0.293% by joint from anchor n+0mV_p+0mV_40C |

Histogram bins of |relative error|: [0, 0.1%), [0.1, 0.3%), [0.3, 1%), [1, 2%), [2, 3%), [3, 5%), [5, 10%), [10, 30%), >= 30%.

## Per arc (timing and power tables)

| cell | arc (pin/related/pg/when) | tables | entries | worst | median | histogram |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | X/A// | timing | 1568 | 0.216% | 0.007% | 1552 16 0 0 0 0 0 0 0 |
| lpflow_clkbufkapwr_2 | X/A/KAPWR/ | power | 784 | 0.130% | 0.001% | 781 3 0 0 0 0 0 0 0 |
| lpflow_clkinvkapwr_8 | Y/A// | timing | 1568 | 0.542% | 0.008% | 1517 47 4 0 0 0 0 0 0 |
| lpflow_clkinvkapwr_8 | Y/A/KAPWR/ | power | 784 | 1.359% | 0.001% | 747 25 11 1 0 0 0 0 0 |
| lpflow_inputiso0p_1 | A//VPWR/!SLEEP | power | 112 | 0.010% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | A//VPWR/SLEEP | power | 112 | 0.010% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/!A | power | 112 | 0.071% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | SLEEP//VPWR/A | power | 112 | 0.071% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/A// | timing | 1568 | 0.191% | 0.006% | 1546 22 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/A/VPWR/ | power | 784 | 0.091% | 0.001% | 784 0 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/SLEEP// | timing | 1568 | 0.207% | 0.007% | 1556 12 0 0 0 0 0 0 0 |
| lpflow_inputiso0p_1 | X/SLEEP/VPWR/ | power | 784 | 0.094% | 0.001% | 784 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | A//VPWR/!SLEEP_B | power | 112 | 0.015% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | A//VPWR/SLEEP_B | power | 112 | 0.015% | 0.001% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/!A | power | 112 | 0.065% | 0.007% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | SLEEP_B//VPWR/A | power | 112 | 0.065% | 0.007% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/A// | timing | 1568 | 0.207% | 0.007% | 1554 14 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/A/VPWR/ | power | 784 | 0.232% | 0.001% | 778 6 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/SLEEP_B// | timing | 1568 | 0.243% | 0.008% | 1554 14 0 0 0 0 0 0 0 |
| lpflow_inputiso1n_1 | X/SLEEP_B/VPWR/ | power | 784 | 0.067% | 0.001% | 784 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D//VPWR/!SLEEP_B | power | 112 | 0.035% | 0.002% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D//VPWR/SLEEP_B | power | 112 | 0.035% | 0.002% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | D/SLEEP_B// | timing | 288 | 3.332% | 0.025% | 244 27 14 1 1 1 0 0 0 |
| lpflow_inputisolatch_1 | Q/D// | timing | 1568 | 0.148% | 0.007% | 1562 6 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | Q/D/VPWR/ | power | 784 | 0.329% | 0.002% | 776 7 1 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | Q/SLEEP_B// | timing | 1568 | 0.135% | 0.007% | 1563 5 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | Q/SLEEP_B/VPWR/ | power | 784 | 0.074% | 0.003% | 784 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | SLEEP_B//VPWR/!D&!Q | power | 112 | 0.058% | 0.007% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | SLEEP_B//VPWR/!D&Q|D&!Q | power | 112 | 0.055% | 0.006% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | SLEEP_B//VPWR/D&Q | power | 112 | 0.062% | 0.007% | 112 0 0 0 0 0 0 0 0 |
| lpflow_inputisolatch_1 | SLEEP_B/SLEEP_B// | timing | 24 | 0.016% | 0.000% | 24 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | A//VPWR/!SLEEP | power | 112 | 0.207% | 0.013% | 81 31 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | A//VPWR/SLEEP | power | 112 | 0.207% | 0.013% | 81 31 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/!A | power | 112 | 0.056% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | SLEEP//VPWR/A | power | 112 | 0.056% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/A// | timing | 1568 | 0.155% | 0.008% | 1557 11 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/A/VPWR/ | power | 784 | 0.286% | 0.011% | 749 35 0 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/SLEEP// | timing | 1568 | 0.334% | 0.009% | 1525 40 3 0 0 0 0 0 0 |
| lpflow_isobufsrc_4 | X/SLEEP/VPWR/ | power | 784 | 0.665% | 0.004% | 758 21 5 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/!SLEEP | power | 112 | 0.007% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//KAPWR/SLEEP | power | 112 | 0.007% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//VPWR/!SLEEP | power | 112 | 0.207% | 0.012% | 82 30 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | A//VPWR/SLEEP | power | 112 | 0.207% | 0.012% | 82 30 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/!A | power | 112 | 0.001% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//KAPWR/A | power | 112 | 0.001% | 0.000% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/!A | power | 112 | 0.056% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | SLEEP//VPWR/A | power | 112 | 0.056% | 0.003% | 112 0 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/A// | timing | 1568 | 0.288% | 0.007% | 1514 54 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/A/KAPWR/ | power | 784 | 0.180% | 0.003% | 764 20 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/A/VPWR/ | power | 784 | 0.492% | 0.037% | 648 115 21 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP// | timing | 1568 | 0.293% | 0.007% | 1526 42 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/KAPWR/ | power | 784 | 0.204% | 0.003% | 768 16 0 0 0 0 0 0 0 |
| lpflow_isobufsrckapwr_16 | X/SLEEP/VPWR/ | power | 784 | 0.364% | 0.022% | 651 126 7 0 0 0 0 0 0 |

## Models that served

| kind model | entries x points |
|---|---|
| capacitance linear | 288 |
| leakage basis-subthreshold | 213 |
| leakage joint | 18 |
| leakage linear | 33 |
| power joint | 13776 |
| timing joint | 19128 |

## Plots

![lpflow_clkbufkapwr_2](validate_lpflow_clkbufkapwr_2.png)
![lpflow_clkinvkapwr_8](validate_lpflow_clkinvkapwr_8.png)
![lpflow_inputiso0p_1](validate_lpflow_inputiso0p_1.png)
![lpflow_inputiso1n_1](validate_lpflow_inputiso1n_1.png)
![lpflow_inputisolatch_1](validate_lpflow_inputisolatch_1.png)
![lpflow_isobufsrc_4](validate_lpflow_isobufsrc_4.png)
![lpflow_isobufsrckapwr_16](validate_lpflow_isobufsrckapwr_16.png)
