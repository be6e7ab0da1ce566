<!-- SPDX-License-Identifier: Apache-2.0 -->
# Sensitivity surrogate (`yaps predict`, `yaps validate`)

The maths (central differences, basis functions, re-anchoring) is in `docs/sensitivity_math.md`; this page
says how the surrogate is put together from it and what we measured. Code: `src/sens/EntryVector`, `Anchor`,
`Surrogate`, `Validate`. All numbers below are from our own ngspice runs (deck cache `.cache/sur`).

## Entries

`flattenCell` walks a Liberty cell in a fixed order and names every number
`cell/pin/related/pg/when/table[i,j]`: pin capacitances, every timing table (table name prefixed with the
timing type, e.g. `combinational.cell_rise`), every `internal_power` rise/fall table (with `related_pg_pin`),
every `leakage_power` and `cell_leakage_power`. `applyEntries` writes a vector back in the same order, so a
predicted cell is the anchor's base cell with new values: same groups, same names as `yaps char`.

## Anchors

An anchor is eleven direct characterisations (`chr::characterise`): the base, ±hn on ΔVthn, ±hp on ΔVthp,
±hT on T (the seven runs of the central differences) and the four mixed runs (±hn, ±hp) at the base
temperature, which give the cross derivative ∂²/∂ΔVthn∂ΔVthp and complete a 3 × 3 grid in the two thresholds
(`AnchorSteps::mixed`; `--no-mixed` for seven-run anchors). They run through the ordinary flow (deck cache
included): every deck of every (cell, condition) pair of every missing anchor goes into one pool of at most
`--jobs` ngspice processes, longest decks first. The run vectors and the base cell (as a Liberty file, for the
structure) are stored under `<cache>/anchors/<cell>__<condition>__h<hn>_<hp>_<hT>[x]__<digest>.{anchor,lib}`;
the digest covers the transient controls, netlist source and overrides, so a different characterisation set-up
never reuses an anchor; it also covers the deck templates, so a change of measurement (the nwell energy, a
window) never lets an old anchor serve. The basis fits of an anchor are stored beside it (`.fit`, keyed by a
digest of the run vectors, the basis constants and the fit options; refitted when missing, stale or damaged).
`<cache>/anchors/<digest>.index` lists the anchor conditions; `yaps predict` loads them and needs no ngspice
when the anchors it wants are stored.

**Transient controls of the surrogate's runs: tstep 2 ps, 18 bisections** (`useSurrogatePrecision`;
`yaps predict` and `yaps validate` apply it unless `--tstep` is given; `yaps char` keeps 5 ps and 12). A
prediction interpolates its anchors' runs, so their noise passes into every entry: at 5 ps a 12–20 ps output
transition is measured within 1.05 ps (7%), and a constraint by bisection over 6 ns with 12 steps within
1.5 ps (with 15 steps, 0.18 ps, a constraint still moved by that whole quantum between runs, and one hold
constraint of −2.2 ps missed 5% by 0.2 ps). At 2 ps and 18 steps (0.023 ps) the figures are those of the
noise study below, for 2.5× the CPU (all seven
cells, 8 cores: 38 s → 94 s wall, 285 → 699 s CPU, measured 2026-12-16). Measured on one arc deck of
lpflow_clkbufkapwr_2 against tstep 1 ps with reltol 1e-4: the largest difference of delays/transitions and
of supply energies is 0.996 ps / 0.085 fJ at 5 ps, 0.357 ps / 0.041 fJ at 3 ps, 0.146 ps / 0.033 fJ at 2 ps;
a larger maximum step with tighter truncation control (`trtol=1`, `reltol=1e-4`, step cap 10–50 ps) was
faster but 2–25 ps off, since the solver's local truncation control takes coarse steps through an edge.

**Noise floors** (`yaps validate --noise-study`): the same point (0, 0, 25 °C) characterised with the
surrogate's controls and with tightened ones (largest step 1 ps, `method=gear reltol=1e-4`); the largest
|difference| per entry kind is the absolute floor of that kind (`SurrogateOptions::floor*`). Over all seven
cells (2026-12-16, re-measured after issue 14's transient rule, docs/transient.md): timing 1.42e-4 ns
(`X/A combinational.rise_transition[2,1]` of lpflow_isobufsrckapwr_16, 21.289 vs 21.147 ps), constraints
2.06e-4 ns (`hold_falling.fall_constraint[0,1]` of lpflow_inputisolatch_1, −317.78 vs −317.57 ps), power
1.84e-4 pJ (`Y/A/KAPWR rise_power[1,5]` of lpflow_clkinvkapwr_8, 0.668874 vs 0.669058 pJ), capacitance 8.94e-7
pF, leakage 1.06e-7 nW (a DC operating point; the spread of the op between the two runs' tolerances). The
latch's tight run completes now (before, its SLEEP_B->Q deck stopped with "timestep too small" at 1 ps; a run
that stops short is re-run at 0.7× its step). The floors before issue 14 (fixed 2 ps against fixed 1 ps) were
timing 1.50e-4 ns, constraints 1.60e-4 ns (the latch against 1.25 ps), power 4.76e-4 pJ, capacitance 1.96e-6 pF.
An entry passes
validation when |predicted − direct| ≤ max(5%·|direct|, floor), the form of SPICE's own reltol with abstol:
a difference below the noise of one direct run is not a prediction error.

**Design: steps ±50 mV, ±50 mV, ±25 °C with the mixed runs, and a base set of three anchors.** The
validated box is ΔVthn, ΔVthp in ±50 mV and T in −40…125 °C. The anchors' runs should span it, so that the
polynomial below interpolates and never extrapolates a curvature: the threshold steps are the box's
half-width, and the base set puts the 3 × 3 threshold grids at three temperatures, −15, 40 and 95 °C
(lattice spacing 55 °C from −15 °C; ±25 °C runs keep every run inside −40…120 °C), so every temperature of
the box lies within 27.5 °C of a grid. Measured on lpflow_clkbufkapwr_2 and lpflow_clkinvkapwr_8 at the
8 held-out points of seed 1 (tstep 2 ps; worst |error| of timing and power entries, 4704 comparisons):

| anchors | steps (mV, mV, °C) | runs a cell | terms | entries over 5% | worst |
|---|---|---|---|---|---|
| (0, 0, 0 / 85 °C), mixed runs | 20 / 20 / 40 | 22 | biquadratic × (1, t), t² | 98 | 115% |
| (0, 0, 0 / 85 °C), mixed runs | 50 / 50 / 40 | 22 | same | 3 | 6.64% |
| same | 50 / 50 / 40 | 22 | same + t³ | 1 | 5.29% |
| (0, 0, −15 / 40 / 95 °C), mixed runs | 50 / 50 / 25 | 33 | biquadratic × (1, t, t²), t² | 0 | 3.08% |
| **same (default)** | **50 / 50 / 25** | **33** | **same + t³** | **0** | **1.70%** |

With 20 mV steps the full biquadratic is fitted to runs within ±20 mV and extrapolated 2.5× that: its
higher terms amplify the runs' curvature and noise. The remaining error of the two-anchor designs sat at the
corner (+49.7 mV, +43.3 mV, −18.9 °C), 19 °C below the nearer grid: the threshold terms vary with T beyond
the line the two grids give. Fitting timing entries as log(value) (a study option, since removed) left the worst
entry unchanged. The earlier step study (h = 5, 10, 20 at tstep 5 ps; `yaps validate --step-study`,
`reports/validate_steps.md`) found the largest step best for every timing and power entry on every axis (noise
divided by h dominates the truncation); the central differences of these anchors are now secants over the
box, which the single-anchor rule below still uses when only one anchor serves.

## Prediction and model choice

**With two or more anchors in the serving column, timing and power come from the joint polynomial**
(`sens/JointQuadratic`, `--model joint`; `auto` switches to it by itself). The column is the anchors at the
nearest anchor's threshold base (the base set is one column, in T); per entry one least-squares fit to all
their runs, evaluated at the target. Terms are taken where the runs identify them: 1, n, p, t, n², p², t²;
n·t and p·t with two base temperatures; n·p with the mixed runs; with every anchor's 3 × 3 grid the full
biquadratic in (n, p) (n²p, np², n²p²) times t and, with three base temperatures, times t²; and t³ when four or
more temperatures are run (`--no-joint-cubic` drops it). The base set gives 33 runs for 28 coefficients.
Weighting the runs by distance to the target (`--joint-radius`) changed little on the earlier two-anchor
design, so the fit is unweighted. Capacitance stays linear; leakage stays on the per-entry rule below (the
subthreshold basis): fitted in the joint polynomial it was worse, measured on the two cells above (worst
leakage error: subthreshold basis 5.1% / 20.7%, joint on log(value) 8.7% / 16.1% but median 2–4% against
0.07–0.13%, joint on values 64% / 452%; `--joint-leakage`). At low temperature the leakage decks measure a
floor that does not move with the thresholds (about 9.7 pW on lpflow_clkbufkapwr_2 at 0 °C, ±0.5% over
±50 mV), which neither a polynomial in log(value) nor the subthreshold law holds.

With one anchor (targets outside the box, or `--max-anchors 1`) each entry is served by the rule of
`docs/sensitivity_math.md`:

1. linear, while the curvature estimate (diagonal, plus the mixed term where the anchor has the mixed runs)
   stays within 1% of the value plus the kind's noise floor;
2. otherwise the basis model, if it fitted that entry's runs within 2% rms;
3. otherwise the quadratic (linear plus the curvature term).

The predicted Liberty files carry `yaps_origin : "predicted"` and a header comment with the nearest anchor, its
distance, the column the joint polynomial used and the count of entries per model.

## Re-anchoring

For a target inside the box `yaps predict` first makes sure the base set is stored (building what is missing,
unless `--no-build`). Distances are measured in units of (100 mV, 100 mV, 42.5 °C) and the nearest anchor
serves; beyond 1.25 units (`ReanchorPolicy.maxDistance`, so never inside the box) `AnchorSet::propose` asks
for a new anchor at the target or 1.25 units toward it, snapped to the lattice (ΔVth multiples of 100 mV,
T = −15 °C + multiples of 55 °C) so that anchors are shared between targets and never sit on a target. A
new anchor at another threshold base starts its own column. `--max-anchors` caps the count (a cap below the
base set is refused); at the cap the nearest anchor serves and a warning says how far it is.

## Measured accuracy, all seven cells (8 held-out points, seed 1, 2026-12-16)

`yaps validate --cells all --points 8 --seed 1` (reports/validate.md, one PNG per cell), with threshold shifts as
constant-current shifts (calibrated delvto, docs/vth_check.md): the base set (0, 0, −15 / 40 / 95 °C), 33 runs a
cell at a largest step of 2 ps with the per-edge rule (docs/transient.md); timing and power by the joint
polynomial, leakage by the subthreshold basis (its polynomial in log where no basis fits), capacitance linear.
Regenerated after issue 14 (leakage as DC operating points with the nwell counted, the step rule, SLEEP_B's
hidden power and min_pulse_width, the noise floors re-measured). **PASS: worst 3.33% over 32 904 timing/power
comparisons, median 0.0060%.** 116 of them (0.35%) are more than 5% off the direct value and pass through the
noise floor: transitions, constraints and energies near zero. The worst entry is the same hold constraint near
zero as before: lpflow_inputisolatch_1 `hold_falling.fall_constraint[2,0]` at (+49.9 mV, −26.4 mV, 25.4 °C),
−2.861 ps predicted against −2.998 ps direct (0.137 ps, under the constraint floor of 0.206 ps). Worst per cell,
timing / power / leakage: clkbufkapwr_2 0.22 / 0.13 / 20.3%, clkinvkapwr_8 0.54 / 1.36 / 53.6%, inputiso0p_1
0.21 / 0.09 / 18.4%, inputiso1n_1 0.24 / 0.23 / 31.0%, inputisolatch_1 3.33 / 0.33 / 26.1%, isobufsrc_4
0.33 / 0.67 / 39.5%, isobufsrckapwr_16 0.29 / 0.49 / 28.2%; capacitance ≤ 0.06%. Leakage medians are
0.19–0.82%, but the worst leakage entries (all at (+43.9 mV, +27.8 mV, 78.1 °C), served by the 95 °C anchor) grew
from 32.9%: the leakage now counts the nwell's junction current (docs/leakage.md), whose temperature law is not
the subthreshold basis's. The column's polynomial in log(leakage) for every entry (`--joint-leakage joint-log`)
brings the worst to 14.5% but the medians to 2.8–4.8%. Held-out leakage within 5% is on UNMET.md (issue 18). The
log polynomial takes runs below the leakage floor as the floor where no run lies below −floor. The anchors took
65 min on 6 workers of an 8-core host (33 runs × 7 cells; the latch's bisection decks are a third of it), the
direct runs at the 8 points 20 min; the prediction of all 8 points × 7 cells 0.06 s.
Before the shifts were calibrated (delvto = request) the same validation gave 4.30% worst, median 0.0059%.

The earlier design (anchors (0, 0, 0 / 85 °C) of seven runs, ±20 mV / ±40 °C, tstep 5 ps, error relative to
max(|direct|, noise)) had 198 of 32 544 entries over 5%, worst 291%; the steps above are what changed it.

`yaps predict` with the base set stored reads the three anchors and fits the polynomial per cell: all seven cells
at (+17 mV, −23 mV, 61 °C) in 0.09 s wall (0.07 s CPU), no ngspice, saving 713 transients against a direct run:
about 1000× a direct run at the anchors' 2 ps (94 s on 8 cores) and 430× one at the char default 5 ps (38 s).
Reading the 21 anchor files' text and checking the stored fits' digests is two thirds of it (perf).

## Planted fault

`tests/cases/faults/kvt_flipped.cfg` (`kvt_sign = -1`, read with `--fault`) flips the sign of kvt in every
basis model after its fit. Only entries a basis model serves are affected: with the base set, `auto` serves
timing and power by the joint polynomial and leakage by the subthreshold basis, so the fault moves leakage
(8 held-out points, after issue 14: worst leakage error 53.6% → 1854%, medians 0.2–0.8% → 5.5–11.4%) and no
timing or power entry. Served by the basis models throughout (`--model basis`, reports/validate_kvt_flipped.md),
16 559 of the 32 904 timing/power entries fail, worst 14 744% (a setup constraint at 114 °C, basis-alpha).
`SurrogateFixture.FlippedKvtPushesBasisEntriesOut` (synthetic cell with known laws) and
`SurrogateSpice.KvtFaultCaughtBySameCheck` (ngspice, the two KAPWR clock cells) assert that the same check
that passes the sound surrogate fails the faulty one, and that the worst entry is a basis-served one.

The spice tests (`tests/spice/test_surrogate.cc`) build the base set for lpflow_clkbufkapwr_2 (33 runs,
2 jobs) and validate 3 held-out points (seed 11): worst 0.45% (with lpflow_clkinvkapwr_8 as
well, 3.77%, but its anchors took 15 more minutes of CI on 2 cores);
`StaProof.PredictedChainDelayAgreesWithNgspiceAtHeldOutPoint` plays the predicted Liberty back over a
three-cell chain (docs/proof.md).
