# Surrogate validation (`yaps validate`)

Held-out points: 8 (seed 1), uniform in dVthn, dVthp in +-50 mV and T in -40..125 C, none on an anchor or on the anchor lattice. Every entry predicted by `Surrogate` is compared with a direct `yaps char` run at the same point.

|rel error| = |predicted - direct| / max(|direct|, floor); floors (measured integration noise, docs/sensitivity.md): timing 0.00134 ns, power 9.2e-05 pJ, leakage 1e-06 nW, capacitance 1.7e-06 pF.

Anchor steps: dVthn 20 mV, dVthp 20 mV, T 40 C; anchor lattice 100 mV / 85 C from 0 C; max distance 1.25 in units of (100 mV, 100 mV, 42.5 C); kvt sign 1.

**FAIL: 22 timing/power entries exceed 5.000% (9 of them with |predicted - direct| below the measured integration noise of their kind); worst lpflow_clkbufkapwr_2/X/A/KAPWR//fall_power[6,2] (power, index_1 1.5, index_2 0.00413104) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00332785, direct 0.00387678, |rel error| 14.159% by basis-alpha from anchor n+0mV_p+0mV_0C**

Median |relative error| of timing and power entries: 0.205% over 2352 comparisons.

## Points and anchors

| point | anchor that served | distance (10 mV, 10 C units) | worst timing | worst power | worst leakage |
|---|---|---|---|---|---|
| n+49p7mV_p+43p3mV_-18p9C | n+0mV_p+0mV_0C | 6.85725 | 7.062% | 14.159% | 0.988% |
| n+49p9mV_p-26p4mV_25p4C | n+0mV_p+0mV_0C | 6.19042 | 4.588% | 5.581% | 0.655% |
| n-11p2mV_p+17mV_114p4C | n+0mV_p+0mV_85C | 3.57603 | 3.013% | 5.816% | 0.619% |
| n+34p6mV_p-18p7mV_46p6C | n+0mV_p+0mV_85C | 5.49674 | 3.878% | 5.957% | 1.513% |
| n-5p7mV_p-27mV_48p2C | n+0mV_p+0mV_85C | 4.59971 | 4.524% | 3.578% | 1.061% |
| n+41p4mV_p-4p3mV_31p1C | n+0mV_p+0mV_0C | 5.19583 | 4.871% | 5.536% | 0.061% |
| n+43p9mV_p+27p8mV_78p1C | n+0mV_p+0mV_85C | 5.24181 | 6.121% | 6.885% | 1.205% |
| n+30p3mV_p-40p7mV_45p5C | n+0mV_p+0mV_85C | 6.43026 | 4.092% | 2.833% | 1.533% |

Anchors built or loaded: n+0mV_p+0mV_0C n+0mV_p+0mV_85C 

Transients of the direct runs at the held-out points: 408; prediction time for all points and cells: 0.152653 s.

## Per cell and entry kind

| cell | kind | entries | worst | median | histogram | worst entry |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | capacitance | 24 | 0.115% | 0.028% | 23 1 0 0 0 0 0 0 0 | lpflow_clkbufkapwr_2/A////rise_capacitance (capacitance, index_1 0, index_2 0) at n+49p9mV_p-26p4mV_25p4C: predicted 0.00171202, direct 0.00171398, |rel error| 0.115% by linear from anchor n+0mV_p+0mV_0C |
| lpflow_clkbufkapwr_2 | leakage | 24 | 1.533% | 0.961% | 4 1 12 7 0 0 0 0 0 | lpflow_clkbufkapwr_2////A/leakage_power (leakage, index_1 0, index_2 0) at n+30p3mV_p-40p7mV_45p5C: predicted 0.0100542, direct 0.0102107, |rel error| 1.533% by basis-subthreshold from anchor n+0mV_p+0mV_85C |
| lpflow_clkbufkapwr_2 | power | 784 | 14.159% | 0.072% | 431 133 112 48 23 23 13 1 0 | lpflow_clkbufkapwr_2/X/A/KAPWR//fall_power[6,2] (power, index_1 1.5, index_2 0.00413104) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.00332785, direct 0.00387678, |rel error| 14.159% by basis-alpha from anchor n+0mV_p+0mV_0C |
| lpflow_clkbufkapwr_2 | timing | 1568 | 7.062% | 0.266% | 468 391 506 149 23 23 8 0 0 | lpflow_clkbufkapwr_2/X/A///combinational.fall_transition[1,0] (timing, index_1 0.0230506, index_2 0.0005) at n+49p7mV_p+43p3mV_-18p9C: predicted 0.0129468, direct 0.0120928, |rel error| 7.062% by linear from anchor n+0mV_p+0mV_0C |

Histogram bins of |relative error|: [0, 0.1%), [0.1, 0.3%), [0.3, 1%), [1, 2%), [2, 3%), [3, 5%), [5, 10%), [10, 30%), >= 30%.

## Per arc (timing and power tables)

| cell | arc (pin/related/pg/when) | tables | entries | worst | median | histogram |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | X/A// | timing | 1568 | 7.062% | 0.266% | 468 391 506 149 23 23 8 0 0 |
| lpflow_clkbufkapwr_2 | X/A/KAPWR/ | power | 784 | 14.159% | 0.072% | 431 133 112 48 23 23 13 1 0 |

## Models that served

| kind model | entries x points |
|---|---|
| capacitance linear | 24 |
| leakage basis-subthreshold | 18 |
| leakage linear | 6 |
| power basis-alpha | 78 |
| power linear | 706 |
| timing basis-alpha | 19 |
| timing linear | 1528 |
| timing quadratic | 21 |

## Plots

![lpflow_clkbufkapwr_2](validate_lpflow_clkbufkapwr_2.png)
