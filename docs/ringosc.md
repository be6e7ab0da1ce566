# Ring oscillators of lpflow cells (issue 6, phase 2)

## The ring
`decks/ring.sp`, filled by `src/ringosc/RingOscillator.cc`: three
`lpflow_clkinvkapwr_1` inverters with `lpflow_isobufsrc_4`, `lpflow_inputiso1n_1`
and `lpflow_inputiso0p_1` between them (three inversions, odd). SLEEP = 0 and
SLEEP_B = VPWR make every isolation cell pass. The inverters' pull-ups hang on
KAPWR, everything else on VPWR; the n-well (VPB) sits at the higher of the two.
Threshold shifts go through `CellNetlist::delvtoLines` on every stage instance,
mismatch through extra per-device delvto lines.

Measures per deck: frequency over 20 cycles after 2 settling cycles (crossings
of VPWR/2 on node n0), and the energy per cycle drawn from VPWR and from KAPWR,
integrated over exactly those 20 cycles.

## Configurations
| name | VPWR/KAPWR (V) | limiting current |
|---|---|---|
| bal | 1.8/1.8, 1.3/1.3 | strong-inversion nfet and pfet_hvt |
| kapwr_low | 1.8/1.3, 1.4/1.0 | inverter pull-up pfet_hvt with reduced |Vgs|; isolation-cell inputs driven only to KAPWR |
| vpwr_low | 1.3/1.8, 1.0/1.4 | inverter pull-down nfet with Vgs = VPWR, and VPWR-powered isolation cells |
| near_vt | 0.6/0.6, 0.7/0.7 | pfet_01v8_hvt pull-ups in weak inversion (sub-threshold current carries every rising edge) |

Dropped: **nleak_footer**, a stage whose VGND is a virtual ground held only by
an off nfet footer (lpflow_clkinvkapwr_8 / _16 with A = 0 and KAPWR, VPB, Y
hooked to the virtual ground; also tried lpflow_isobufsrckapwr_16 with KAPWR
hooked to X). Measured: nfet_01v8 leaks 2 pA/µm at 25 °C, pfet_01v8_hvt 3.3
pA/µm, so the stage's own off pull-up fights the footer; with 13.4 µm of
footer the output parks at 0.81 V (the next stage's threshold) and drifts by
0.2 mV/µs, i.e. no stable oscillation within 200 µs; with the isobufsrckapwr
footer the virtual ground rises (junction leakage of its 24 µm of pfet at the
node). As in the first paper's Pleak, the configuration is dropped; the
leakage-sensitive row set comes from near_vt instead, whose currents are
sub-threshold but set by the supply level, not by an enable.

## Solve
Relative sensitivities by central differences (±5 mV, ±5 mV, ±5 °C) around
(0, 0, 25 °C), columns scaled per 10 mV, 10 mV, 10 °C; `rankTriples` and
`solveIterative` (src/ringosc/InverseSolver) do the ranking and the Newton
iterations; the Jacobian is re-simulated at every estimate for the decks of the
chosen triple only. Chips use the nominal-anchor linearisation of each of the
top m triples (`averageTopM`), the second paper's one-shot estimate.
