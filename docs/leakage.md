# Leakage per state

How Yaps measures `leakage_power` (one group per `when` state of the kit's cell) and `cell_leakage_power`
(their mean), and what an independent simulation disputed in the method it replaces (issue 14).

## Method (src/char/LeakagePlanner, decks/leakage.sp)

- **One DC operating point per state**, not the average of a transient: a state's leakage is what the cell
  settles into however long it is held. Inner nodes of a stack or of a closed latch are charged by pA
  currents through fF, with time constants of 0.1–1 ms; a transient read at 30–40 ns saw them still moving.
- **Every pin's current is read**: VPWR, KAPWR, the nwell (VPB) and pwell (VNB) bias sources, VGND and the
  inputs. The power is what the sources deliver: V·I of VPWR, KAPWR and VPB. The nwell's current is booked
  to the supply that biases it, as the dynamic energy books its charge (docs/energy.md); VNB and VGND sit at
  0 V and deliver none. The currents must sum to zero (to ngspice's own precision, 1.4e-4 of the largest pin
  current, seen the same at reltol 1e-9, vntol 1e-12 and abstol 1e-18): a source left out of the sum would
  miss by its whole current, and is an error (CHR-0073).
- **gmin = 1e-18 S** in these decks (CharOptions::gmin). ngspice's default 1e-12 S puts 1.8 pA across every
  junction at 1.8 V, more than many states leak. At 1e-18 S it is 1.8 aA a junction: the smallest leakage
  reported, lpflow_clkinvkapwr_8 `!A` (0.000443 nW, 0.246 pA), moves by 0.066% when gmin drops tenfold, every
  other state by less (table below).
- **A latch's stored value** is set with `.nodeset` on its output and on the input of the inverter that
  drives it (CellNetlist::inverterInput; a_476_47# in lpflow_inputisolatch_1): a closed latch is bistable, and
  Newton alone picks either branch. States that store the same value share one deck.
- **Checks, each an error naming the deck and the state, never a value**: the output at the function's value
  (or the stored one) within 10% of VDD (CHR-0023), the currents balanced (CHR-0073), the power positive
  (CHR-0074).

## Measured (plain netlists, 25 °C)

| check | figure | test |
|---|---|---|
| lpflow_clkinvkapwr_8 `A` (Y low): Yaps against a deck of the test's own | 0.0324935 against 0.0324938 nW; the nwell gives 0.032395 nW of it, KAPWR 9.9e-5 nW | `Leakage.ClkinvkapwrCountsTheNwellAndIgnoresGmin` |
| the same cell, gmin 1e-18 against 1e-19 | `A` 0.0324935 / 0.0324937 nW, `!A` 0.000442813 / 0.000442521 nW (0.066%) | same |
| gmin sweep, `!A` (KAPWR current) | 1e-12: 14.6 pA; 1e-15: 0.260 pA; 1e-16: 0.247 pA; 1e-18: 0.2458 pA | by hand, this page |
| lpflow_inputisolatch_1 hold states: operating point against a 1 ms transient into the state (our own deck) | `!D&!SLEEP_B&!Q` 0.00808854 / 0.00808561, `D&!SLEEP_B&Q` 0.00721876 / 0.00722088, `D&!SLEEP_B&!Q` 0.00815681 / 0.00815624, `!D&!SLEEP_B&Q` 0.00722142 / 0.00722142 nW | `Leakage.LatchHoldStatesEqualTheirSettledTransient` |
| a negative state, unbalanced currents, an output off its value | errors CHR-0074, CHR-0073, CHR-0023 | `LeakageAssemble.*` (unit) |

The latch's `!D&!SLEEP_B&!Q` state's 1 ms transient reaches its operating point; at 100 µs it is 1.3% off (VPWR
alone 74%: a stack node is still charging). The old reading (30–40 ns, gmin 1e-12, no nwell) gave 0.666 nW,
82× the operating point.

## Before and after, against the kit (nW)

Before: the mean of VPWR + KAPWR current over 30–40 ns of a transient, gmin 1e-12, no nwell. Now: the method
above. Shipped: the kit's tt_025C_1v80 values.

| cell | when | before | now | shipped |
|---|---|---|---|---|
| lpflow_inputiso0p_1 | `!SLEEP&A` | 0.00675 | 0.00837 | 0.00117 |
| lpflow_inputiso0p_1 | `!SLEEP&!A` | 0.0115 | 0.00281 | 0.00642 |
| lpflow_inputiso0p_1 | `SLEEP&A` | 0.00331 | 0.00682 | 0.00696 |
| lpflow_inputiso0p_1 | `SLEEP&!A` | 0.00329 | 0.00677 | 0.00665 |
| lpflow_inputiso1n_1 | `!A&SLEEP_B` | 0.0066 | 0.00687 | 0.00911 |
| lpflow_inputiso1n_1 | `!A&!SLEEP_B` | 0.00674 | 0.00431 | 0.00156 |
| lpflow_inputiso1n_1 | `A&SLEEP_B` | 0.00345 | 0.00441 | 0.00288 |
| lpflow_inputiso1n_1 | `A&!SLEEP_B` | 0.00674 | 0.00431 | 0.000748 |
| lpflow_isobufsrc_4 | `!A&SLEEP` | 0.00345 | 0.011 | 0.000481 |
| lpflow_isobufsrc_4 | `!A&!SLEEP` | 0.00348 | 0.011 | 0.0041 |
| lpflow_isobufsrc_4 | `A&SLEEP` | 2.95e-05 | 0.00321 | 0.0116 |
| lpflow_isobufsrc_4 | `A&!SLEEP` | 0.0276 | 0.00435 | 0.0129 |
| lpflow_isobufsrckapwr_16 | `!A&SLEEP` | 0.0168 | 0.0546 | 0.011 |
| lpflow_isobufsrckapwr_16 | `!A&!SLEEP` | 0.0168 | 0.0546 | 0.0146 |
| lpflow_isobufsrckapwr_16 | `A&SLEEP` | 0.0133 | 0.0468 | 0.022 |
| lpflow_isobufsrckapwr_16 | `A&!SLEEP` | 0.0803 | 0.0161 | 0.027 |
| lpflow_clkbufkapwr_2 | `A` | 0.0066 | 0.00282 | 0.00366 |
| lpflow_clkbufkapwr_2 | `!A` | 0.00331 | 0.00547 | 0.00465 |
| lpflow_clkinvkapwr_8 | `A` | 9.87e-05 | 0.0325 | 0.00945 |
| lpflow_clkinvkapwr_8 | `!A` | 0.0264 | 0.000443 | 0.00433 |
| lpflow_inputisolatch_1 | `D&SLEEP_B&Q` | 0.0102 | 0.00718 | 0.00408 |
| lpflow_inputisolatch_1 | `!D&!SLEEP_B&!Q` | 0.666 | 0.00809 | 0.0102 |
| lpflow_inputisolatch_1 | `!D&SLEEP_B&!Q` | 0.0149 | 0.00808 | 0.0102 |
| lpflow_inputisolatch_1 | `D&!SLEEP_B&Q` | 0.109 | 0.00722 | 0.00323 |
| lpflow_inputisolatch_1 | `D&!SLEEP_B&!Q` | 0.375 | 0.00816 | 0.0105 |
| lpflow_inputisolatch_1 | `!D&!SLEEP_B&Q` | 0.109 | 0.00722 | 0.00348 |

The medians per cell are in reports/vs_shipped.md; those above 35% stand in UNMET.md. Where we stay far from
the kit, the nwell current dominates: it is the reverse current of the pFET drain junctions, whose areas the
plain netlist does not give (CellNetlist estimates them from W, docs/energy.md). On lpflow_clkinvkapwr_8 `A`
the eight pFET drains at 0 V against the 1.8 V nwell give 0.0324 nW where the kit has 0.0095 nW in all;
`!A`, with every drain at the nwell's potential, leaves only the subthreshold current of the off nFETs.
Extracted junction areas (issue 17) are the next step for these figures.
