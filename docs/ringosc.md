# Ring oscillators of lpflow cells (phase 2)

## The ring
`decks/ring.sp`, filled by `src/ringosc/RingOscillator.cc`: three
`lpflow_clkinvkapwr_1` inverters with `lpflow_isobufsrc_4`, `lpflow_inputiso1n_1`
and `lpflow_inputiso0p_1` between them (three inversions, odd). SLEEP = 0 and
SLEEP_B = VPWR make every isolation cell pass. The inverters' pull-ups hang on
KAPWR, everything else on VPWR; the n-well (VPB) sits at the higher of the two.
Threshold shifts go through `CellNetlist::delvtoLines` on every stage instance
and become delvto through the calibration (docs/vth_check.md: by default a
request moves the constant-current threshold), calibrated for each temperature
the study reaches. A chip's mismatch offset is the kit's own: each model bin of
the sky130 device files adds MC_MM_SWITCH·AGAUSS(0,1,1)·slope/sqrt(l·w·mult) to
vth0, the slope (V·µm) from the device's mismatch corner file and named by the
bin (`ring/KitMismatch`: nfet_01v8 3.356 mV·µm, 7.356 in bins 29, 31 and 38;
pfet_01v8_hvt 5.5 mV·µm); Yaps draws the Gaussian per device and adds the
offset to that device's delvto as it is, since delvto adds to vth0 as the
kit's term does.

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
or full, the tests): every nominal measure again with 2× the cycles and with half the step (how far a measure
is from converged controls), and the jitter: the measures at nine conditions (k, k, k)·0.5 mV/°C, k = −4..4,
the rms residual of a quadratic in k (6 degrees of freedom). The jitter is what the solver can resolve: an
injected set's target and the model at an estimate come from the same controls, so a bias of the controls
cancels and only the jitter stays in the residual. All are printed (RO-0119) and tabled in reports/ro.md,
decks cached like any. A row enters the triple ranking only with its noise measured, below 0.1 % (gate
ring.noise) and jittering below 0.01 % (gate ring.jitter); a row whose noise is unknown is not ranked.
A supply point with a row under the noise limit but over the jitter limit gets twice the steps per period
and is measured again, once (`maxRefinements`). Measured: at 400 steps every drive and sub-threshold row
jitters by at most 0.0074 % except vpwr_low 1.00/1.40's three, 0.078 % (freq), 0.164 % (e_vpwr) and 0.102 %
(e_kapwr), although their 2× cycles and step/2 changes are only 0.0004–0.034 %: along the nine conditions the
frequency steps alternate by 0.18 and 0.35 MHz; at 800 steps they are 0.0020 %, 0.0031 % and 0.0017 % and the
steps are even (0.253 MHz). That point now runs at 800 steps, leak_en at 4 400 (its e_vpwr jittered 0.025 %).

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
node). As in the Pleak of A Method of Estimating Process Variation and Chip Temperature Using a Reconfigurable Ring Oscillator,, the configuration is dropped; the
leakage-sensitive row set comes from near_vt instead, whose currents are
sub-threshold but set by the supply level, not by an enable.

## Solve
Relative sensitivities by central differences (±5 mV, ±5 mV, ±5 °C) around
(0, 0, 25 °C), columns scaled per 10 mV, 10 mV, 10 °C; `rankTriples` and
`solveIterative` (src/ringosc/InverseSolver) do the ranking and the
iterations on the triple with the lowest cond(A).

- **Jacobian**: by default (`Relinearise::Broyden`) the anchor's Jacobian,
  which costs nothing more, updated by rank one from every accepted step (the
  secant through the two estimates); a step within ten uncertainties updates
  nothing, since its secant would be the jitter's. A new Jacobian (six runs of
  the triple's decks) is simulated only where a reused one gives a step that
  does not lower the residual. `Always` (a Jacobian at every estimate, Newton),
  `WhenSlow` and `Never` (chord) remain; InverseSolve.RelinearisePolicies counts
  their Jacobians on a model (Newton 5, WhenSlow 3, Broyden 1).
- **Step control** (Deuflhard's natural monotonicity test): a step (limited to
  30 mV / 30 °C as a whole) is taken when the Newton correction at its end, on
  the same Jacobian, is smaller than the one at its start; otherwise, after a
  new Jacobian where the last was reused, it is halved, at most six times. The
  test does not depend on how the rows are scaled: a merit in units of each
  row's jitter let the frequency rows (jitter 1e-7) hold the iterates back,
  26 iterations from (0, 0, 0) towards (40, −30, 40) reaching 28 mV. The
  iterates cannot cycle: undamped, chord iteration cycled between ΔT = 30 and
  60 °C on a model, and now converges there; the full study's Newton had
  wandered ±1 mV for 30 iterations on set (−30, 30, 40).
- **Stop**: converged when every row's residual is within its jitter, when the
  step is within the estimate's uncertainty, or (noise-free problems) when an
  unlimited step is below 0.1 mV / 0.1 °C; a step halved six times without
  passing the step control is "stalled", not converged. A small step from a
  reused Jacobian is not trusted as it is: a Jacobian that overstates a
  sensitivity gives a step too short in that direction (the full study once
  stopped 2 mV from set (40, −30, 40) so). The step is taken (one evaluation)
  and the iteration stops only if the next correction on the same Jacobian is
  small enough to stop on and at most half this one, or the residual is
  within the noise; otherwise a new Jacobian is simulated at the estimate.
- **Chips** start each triple after the first from the chip's first
  converged estimate, on the anchor's Jacobian (`initialJacobian`): the
  converged estimate does not depend on the start, the iterations do.
- **Uncertainty**: one standard deviation of the estimate from the rows' jitter
  through the last Jacobian, sqrt(diag(J⁻¹·diag(σ²)·J⁻ᵀ)), reported per set
  (InverseSolve.UncertaintyIsTheSpreadOfEstimatesUnderTheNoise checks it against
  the spread of 4 000 solves under drawn noise, within 5 %).
- **Verdict**: `judgeRecovery` (used by `ro-report`, exit 3 on a miss, and the
  test): every set converged and each error within 0.5 mV / 0.5 °C (gates
  ring.vth, ring.temp).

Chips (`RingStudy::chipStudy`): per chip a global (ΔVthn, ΔVthp, ΔT) drawn
from N(0, 20 mV, 20 mV, 15 °C), the kit's mismatch on every device of
`copies` copies of each ring (their measures averaged: the s sensors of
"Area Efficient Device-Parameter Estimation using Sensitivity-Configurable
Ring Oscillator", section 3), a 10 ms frequency counter per copy; then each of the top 10
triples solved by the same solver on simulated measures from the nominal
anchor to convergence, and averaged over the top m = 1, 3, 5, 10; the
one-shot estimate (the nominal linearisation, that paper's C1, section 4.3)
beside it. Chips run in parallel, one ngspice each, with their own random stream
(seed, chip), so the result does not depend on the number of jobs.

## Results (reports/ro.md, 2026-12-17)
Rows and points: vpwr_low 1.00/1.40 runs at 800 steps a period (its rows jittered 0.08-0.16% at 400),
leak_en at 4 400 (its rows stay out: 0.10-1.97% jitter). Best triple bal 1.80/1.80 freq,
kapwr_low 1.40/1.00 e_kapwr, vpwr_low 1.30/1.80 e_kapwr, cond(A) 10.39 at the anchor.

Sets (reports/ro.md has every iteration): (−30, 30, 40), (25, 40, 80), (−30, −30, 50), (−45, 45, 75),
(45, 45, 60) and (−45, −45, −20) within 0.20 mV and 0.04 °C, in 5-9 iterations with one simulated
Jacobian each (the anchor's, updated by Broyden, served the rest). Two miss, both along (+ΔVthn, −ΔVthp): (40, −30, 40) by (−2.07, +2.01, +0.44) and
(45, −45, −35) by (−2.60, +1.89, +0.10), each stopped with its step within the uncertainty computed
from the anchor's jitter (0.64 and 0.24 mV). Measured along the segment from the first's estimate to
the set (five conditions 0.7 mV apart): the triple's energies change by 0.001% (kapwr_low e_kapwr)
over the whole 2.9 mV while jittering by ±0.005% there (0.002% at the anchor), so the Jacobian's
central differences (±5 mV) see noise in that direction, and the estimate's uncertainty is
understated. Tried and measured on that segment: reltol 1e-5 and Gear integration leave the jitter as
it is; twice the cycles do not lower it; half the step lowers vpwr_low 1.00/1.40's fifty-fold but
kapwr_low's e_kapwr only 1.7-fold. The reduced CI study (kapwr_low 1.80/1.30 and vpwr_low 1.30/1.80,
two frequencies and an energy, cond 13.8) recovers the specification's four and four across the box
within 0.11 mV and 0.07 °C (uncertainty at most 0.08 mV), in 3-8 iterations.

Chips (12 of the 30 asked; a run of 30 did not finish in the session: six chips held triples whose
solves took 20-40 minutes each on one core): 120 of 120 triple solves converged, 2.9 iterations on
average. Kit mismatch with one copy of each ring is large against the global σ (σ 10.7-21.9 mV per
device), so each estimate's error σ is 9.5-12 mV on the thresholds and 1.7-2.3 °C. Iterated means are
within two standard errors of zero (|mean/SE| at most 1.7, ΔT at m = 5); one-shot means are not on ΔT
(3.4 and 3.7 SE at m = 5 and 10): iterating removes the linearisation's bias. Averaging hardly narrows:
normalised error norm 0.664 at m = 1, 0.656 at m = 10 (−1.2%; one-shot −4.1%), against
"Area Efficient Device-Parameter Estimation using Sensitivity-Configurable Ring Oscillator" (section 4.3, Table 1): −49% (0.185 to 0.0943, with 100 sensors a chip averaged first). Why, measured: the top 10 triples share
rows (9 distinct measures, bal 1.80/1.80 freq in 7), and their errors correlate across chips (mean
pairwise ρ 0.75, 0.65 and 0.41 on ΔVthn, ΔVthp, ΔT: a predicted σ ratio of 0.88, 0.83 and 0.68 at m = 10,
measured 1.11, 0.92 and 0.76). The mismatch of one chip's devices moves every triple the same way. The
remedy of that paper (each configuration averaged over a chip's copies before solving) is built
(`--copies N`) but its run at scale did not fit the session (UNMET.md).
