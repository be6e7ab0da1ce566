# Ring oscillators of lpflow cells (issue 6, phase 2)

## The ring
`decks/ring.sp`, filled by `src/ringosc/RingOscillator.cc`: three
`lpflow_clkinvkapwr_1` inverters with `lpflow_isobufsrc_4`, `lpflow_inputiso1n_1`
and `lpflow_inputiso0p_1` between them (three inversions, odd). SLEEP = 0 and
SLEEP_B = VPWR make every isolation cell pass. The inverters' pull-ups hang on
KAPWR, everything else on VPWR; the n-well (VPB) sits at the higher of the two.
Threshold shifts go through `CellNetlist::delvtoLines` on every stage instance;
a chip's mismatch offset adds to its device's request, and both become delvto
through the same calibration (docs/vth_check.md: by default a request moves the
constant-current threshold), calibrated for each temperature the study reaches.

Measures per deck: frequency over 20 cycles after 2 settling cycles (crossings
of VPWR/2 on node n0), and the energy per cycle drawn from VPWR and from KAPWR,
integrated over exactly those 20 cycles.

Cost and step: each point carries its nominal period (measured at (0, 0,
25 °C); re-measured on 2026-12-17, the junction areas estimated since e7ae259
had slowed the rings by up to 35 %, so that the old stop times were too short
for vpwr_low and every such deck ran twice). The step is 400 steps per period
(also ngspice's largest step) of the period predicted at the condition from
the anchor's frequency sensitivity (exp(−s·x)), so a condition whose ring runs
faster keeps its resolution; the stop time is 1.25 × (settling + measured + 1)
of those periods, rounded up to a power of √2 (×1.1 margin) so nearby
conditions share a deck length. A window still too short fails its measure and
the decks are re-run once with 3× the stop time. Loading the kit's models
costs 0.16 s a deck; all nine nominal decks take 19 s on two cores.

Why 400 steps and a step that follows the period (measured, kapwr_low and
vpwr_low, measures at 11 conditions 0.5 mV apart, rms of the residual from a
quadratic fit = the measure's jitter): at 5 cycles and 100 steps the jitter
was up to 0.27 % (vpwr_low e_kapwr); at 20 cycles and 200 steps up to 0.05 %,
at 400 steps 0.004 %. The sensitivities of the energies at 200 steps (and
100) were wrong, not just noisy: kapwr_low e_kapwr per 10 mV ΔVthn −0.354 % at
100 steps, −0.042 % at 400, −0.046 % at 800 (400 and 800 agree within 0.005 %
on every entry). With the step fixed at the nominal period, vpwr_low 1.00/1.40
at (−28, 28, 38) runs 1.5× faster, got 264 steps a period, and its e_kapwr
jittered by 0.25–0.46 % and moved 0.6 % when the step was halved; with the
step following the period, 0.011 %.

Noise (`RingStudy::measureNoise`, run by `anchor()` before every ranking: `ro-estimate`, `ro-report` reduced
or full, the tests): every nominal measure again with 2× the cycles and with half the step (decks cached like
any); the relative changes are printed (RO-0119) and tabled in reports/ro.md. A row enters the triple ranking
only with its noise measured and below 0.1 %; a row whose noise is unknown is not ranked.

## Configurations
| name | VPWR/KAPWR (V) | limiting current |
|---|---|---|
| bal | 1.8/1.8, 1.3/1.3 | strong-inversion nfet and pfet_hvt |
| kapwr_low | 1.8/1.3, 1.4/1.0 | inverter pull-up pfet_hvt with reduced |Vgs|; isolation-cell inputs driven only to KAPWR |
| vpwr_low | 1.3/1.8, 1.0/1.4 | inverter pull-down nfet with Vgs = VPWR, and VPWR-powered isolation cells |
| near_vt | 0.6/0.6, 0.7/0.7 | pfet_01v8_hvt pull-ups in weak inversion (sub-threshold current carries every rising edge) |
| leak_en | 1.8/1.8 | leakage of off pfet_01v8_hvt held off by an enable (below) |

**leak_en** (topology `LeakPullUp`): xi1's pfets are shorted out (its KAPWR pin
is wired to its own output n1), so n1 has only xi1's 0.42 µm nfet pulling down;
the only pull-up is an `lpflow_clkinvkapwr_4` whose input A is held at KAPWR
(the enable), i.e. its 4 µm of pfet_01v8_hvt are off at Vgs = 0 and leak into
n1 (its nfets have drain, source and body on n1, so they carry nothing). Each
rising edge of n1 is that sub-threshold current charging n1 up to the next
stage's threshold (~0.8 V); the falling edge and the other five stages are
fast. Measured before the junction-area estimate (ngspice, tt, 25 °C, tmax 50 ns):
it oscillated at 2.24 kHz
(period 445.4 µs), n1 ramps from ~−0.1 V to 0.8 V each cycle; the single-cycle
periods over 7 cycles were 445.4, 448.9, 445.7, 444.4, 446.4, 444.7, 449.2 µs
(±0.5 % cycle to cycle) and with tmax 200 ns one half-period glitch appeared.
With the junction areas it runs at 1.66 kHz (period 601.6 µs), and its noise
(reports/ro.md) is 0.19 % (freq, step/2) and 4.2 % (e_kapwr, 2x cycles), so
this ring is not as clean as the drive rings: it is measured over 10 cycles at
2200 steps per period and a row enters the ranking only if its measured noise
is below 0.1 % (today only e_vpwr, 0.016 %).

Dropped earlier: **nleak_footer**, a stage whose VGND is a virtual ground held only by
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
iterations, with the Jacobian (six runs of the chosen triple's decks)
re-simulated as `InverseOptions::relinearise` says: `ro-report` and
`ro-estimate` re-linearise at every estimate (Newton, the issue's method); the
CI test (tests/spice/test_ringosc_study.cc) uses `WhenSlow`, chord steps on the
last Jacobian and a new one only when a step is more than half the one before
(2–3 Jacobians a set instead of 5–6, same fixed point). Pure chord iteration on
the nominal Jacobian (`Never`, what the CI test did before) does not converge
on set (−30, −30, 50): the iteration contracts by only 0.95 a step (measured,
kapwr_low + vpwr_low triple, 30 iterations, still 0.9 mV away). Chips use the
nominal-anchor linearisation of each of the top m triples (`averageTopM`), the
second paper's one-shot estimate.

## Results (reports/ro.md, 2026-12-16, shifts as constant-current shifts)
Best triple bal 1.80/1.80 freq, vpwr_low 1.00/1.40 e_vpwr and e_kapwr, cond(A)
5.4 at the anchor. The four sets are recovered within 0.77 mV and 0.22 °C
(target 1 mV / 1 °C). The remaining error lies along (+ΔVthn, −ΔVthp): the
triple's Jacobian near the injected sets has cond 7–80, and near the solution
Newton's steps wander by up to 2.3 mV in that direction with the residual at
1e-4, the level an energy jitter of ~0.01 % (measured above) gives. Set
(−30, 30, 40) never met the 0.1 mV step criterion in 30 iterations (reported
as not converged, stopped 0.65 mV away); the other three converged in 6–7.
Before the shifts were calibrated (delvto = request) the same study gave
0.54 mV / 0.13 °C with all four converged: the difference is that wander, not
a bias. The reduced CI test (kapwr_low, vpwr_low, first points) recovers them
within 0.0035 mV and 0.0025 °C (cond 13.4).
