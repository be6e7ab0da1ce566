<!-- SPDX-License-Identifier: Apache-2.0 -->
# Sensitivity surrogate (`yaps predict`, `yaps validate`)

The maths (central differences, basis functions, re-anchoring) is in `docs/sensitivity_math.md`; this page
says how the surrogate is put together from it and what we measured. Code: `src/sens/EntryVector`,
`BaseDesign`, `RunSet`, `DesignFit` (the base set, which serves the validated box), `Anchor`, `Surrogate`
(anchors, which serve targets outside it), `Validate`. All numbers below are from our own ngspice runs.

## Entries

`flattenCell` walks a Liberty cell in a fixed order and names every number
`cell/pin/related/pg/when/table[i,j]`: pin capacitances, every timing table (table name prefixed with the
timing type, e.g. `combinational.cell_rise`), every `internal_power` rise/fall table (with `related_pg_pin`),
every `leakage_power` and `cell_leakage_power`. `applyEntries` writes a vector back in the same order, so a
predicted cell is the anchor's base cell with new values: same groups, same names as `yaps char`.

## The base set (design v4, `src/sens/BaseDesign.cc`)

A target inside the validated box (ΔVthn, ΔVthp in ±50 mV, T in −40…125 °C) is predicted from the base set: a
designed list of runs, the same for every cell, each a direct characterisation (`chr::characterise` through
`characterisePairs`, the deck cache included) or, for leakage, the operating points alone:

- **33 whole runs**: the thresholds on a 3 × 3 grid (0 and ±50 mV each) at −15, 40 and 95 °C, and the thresholds
  at rest 25 °C either side of each grid (−40, 10 / 15, 65 / 70, 120 °C);
- **108 leakage runs**: the leakage operating points alone (`leakageOnly`, a small fraction of a run) on a grid of
  the thresholds at −50, 0, +50 mV and the temperature every 15 °C from −40 to 125 °C.

Controls (`useDesignControls`): the char's largest step, 5 ps, for arcs, hidden power and the rest (with the
per-edge rule, docs/transient.md), and 2 ps with 18 bisections for the constraint searches. Measured on all seven
cells at (+17, −23 mV, 68 °C) against a largest step of 1 ps: at 5 ps the worst entry is a transition 0.51% off
(delays 0.09%, energies 0.03%), well inside 5%; the constraints are 1.17 ps off at 5 ps and 0.23 ps at 2 ps,
and a hold constraint near −3 ps needs the 2 ps (its floor is 0.206 ps). Per run of all seven cells this is
803 ngspice-seconds (arcs 408, constraints 340, hidden power 36, min_pulse_width 17, leakage 2) against 929 at
the earlier 2 ps everywhere and 571 for `yaps char` at its defaults (5 ps, 12 bisections).

Per entry kind the fit (`DesignFit`, once per cell, then a product at each target):

- timing (delays, transitions, constraints), power and capacitance: one least-squares polynomial per entry over
  the 33 whole runs, in the plain coordinates (ΔVthn/50 mV, ΔVthp/50 mV, (T − 42.5 °C)/82.5 °C): the
  biquadratic in the thresholds times (1, t, t²), and t³ (28 terms, model `design`);
- leakage (`design-grid`): log(value) interpolated over the grid, Lagrange through the three threshold levels of
  each axis and through the four temperatures nearest the target in 1/T. One polynomial over the box cannot
  hold leakage: from −40 to 125 °C a state rises from a floor that barely moves (0.0028 nW for lpflow_isobufsrc_4
  `A&SLEEP` up to 35 °C) by two decades, with a knee where the junction and subthreshold currents cross. On the
  dense grid of the study below, global polynomials in log(value) of up to 63 terms missed by 8–47%; the local
  interpolation over 15 °C missed the held-out points by at most 2.1% (all states but the femtowatt one of the
  floor above), against 11–13% with 30 °C between levels.

The run vectors and the base cell's Liberty (for the structure) are stored per cell as
`<cache>/anchors/<cell>__design-v4__<digest>.{runs,lib}`; the digest covers the design's conditions, the
controls, the decks and the netlists, so another set-up never reuses a stored set. `yaps predict` builds what is
missing (all cells' missing runs in one worker pool; `--no-build` forbids it) and otherwise needs no ngspice.
`--model basis` fits the basis models (alpha-power, subthreshold, with kvt) over the same runs instead, for the
planted fault below. Predicted Liberty files carry `yaps_origin : "predicted"` and a comment naming the design
and the nearest whole run.

## What the base set costs, and why not four characterisations

The specification's surrogate "avoids a full re-characterisation at every ageing or thermal point"; the target
was a base set worth at most four direct characterisations of the same cells. Measured here, it is not reached:
every way of cheapening the runs that we measured either misses 5% or saves little.

- **Coarse sub-grids of the tables, interpolated.** The change of an entry with the thresholds and temperature
  is not smooth enough over slew and load: a slow input's delay is set by the switching threshold, which moves
  with both. From (0, 0, 25 °C) to (+17, −23 mV, 68 °C), interpolating the change from a 3 × 3 (4 × 4) sub-grid
  of the 7 × 7 tables missed by 6.0% (4.5%) on timing and 14% (11.8%) on power at best (eight interpolation
  forms tried: differences and ratios, linear and Lagrange, in index, log, square root and value of the axes);
  the change of +50 mV on ΔVthn alone at 42.5 °C still missed by 3.5% (2.4%) and 4.6% (3.6%).
- **Coarse transient steps for the differences.** The differences of runs at 20 ps and 5 steps an edge (the arcs
  at 36% of their cost) added to one run at 5 ps missed by 5.2% on timing and power; at 10 ps and 10 steps (70%)
  by 1.2% and 1.7%, too small a saving to pay for the error.
- **Fewer whole runs.** The temperature alone needs five levels or more (cubic in T over −40, −15, 42.5, 95,
  125 °C: delays 0.40%, constraints 5.3%, energies 1.9% at the levels between), since a slow input's small-load
  delay bends with T (lpflow_clkinvkapwr_8 `cell_fall` at 1.5 ns: 15.5, 14.4, 21.1 and 70.0 ps at −40, 25, 42.5
  and 125 °C). On the eight held-out points of seed 1, all seven cells: seven temperatures with ±50 mV on each
  threshold at −40, 42.5 and 125 °C and the mixed runs at 42.5 °C (23 runs) missed by 2.3% on timing, 5.3% on
  power and 12% on constraints; with 3 × 3 grids at −40, 42.5 and 125 °C (31 runs) by 2.3%, 9.8% and 6.1%. The
  entries that need the grids 55 °C apart are those near zero: lpflow_clkinvkapwr_8's `fall_power` at 1.5 ns and
  the smallest loads, which changes sign across the box, and the latch's hold constraints within a few ps of
  zero (their floor is 0.2 ps).
- **Cheaper runs.** What is left is the run itself: the arcs at the char's 5 ps instead of 2 ps save 14% per run;
  the latch's constraint searches are 42% of a run (340 of 803 ngspice-seconds), 18 bisections of transients at
  2 ps, and their step cannot grow (above).

So the base set is 33 whole runs and 108 leakage points a cell. Measured from nothing by `bash bench/surrogate.sh`
on the three cells of the first measurement (lpflow_clkbufkapwr_2, lpflow_isobufsrckapwr_16,
lpflow_inputiso1n_1; 6 jobs, 2026-12-17, reports/bench_surrogate.md): 2 721 s wall and 15 112 s CPU against
99.4 s and 519 s for one `yaps char` of the same cells at default controls, 27.4 (wall) and 29.1 (CPU)
characterisations; predict is the cheaper way from the 28th point on (30th in CPU) and 2 881x faster than
`yaps char` at one point (0.035 s). Over all seven cells the base set holds 36.8 direct runs' worth of table
points (reports/validate.md). The earlier base set (33 anchor runs at 2 ps) cost 24x in wall on these cells
and four cores; the leakage grid, 108 operating points and the delvto calibrations at its twelve temperatures,
costs about what the 5 ps saves. UNMET.md holds both figures. What would cut it further: a constraint search
that converges in fewer trials than bisection (a secant on the output's push-out), and fewer, better-placed whole runs for the entries near zero.

**Noise floors** (`yaps validate --noise-study`): the same point (0, 0, 25 °C) characterised with the
surrogate's controls and with tightened ones (largest step 1 ps, `method=gear reltol=1e-4`); the largest
|difference| per entry kind is the absolute floor of that kind (`SurrogateOptions::floor*`). Over all seven
cells (2026-12-16, re-measured after the per-edge transient rule, docs/transient.md): timing 1.42e-4 ns
(`X/A combinational.rise_transition[2,1]` of lpflow_isobufsrckapwr_16, 21.289 vs 21.147 ps), constraints
2.06e-4 ns (`hold_falling.fall_constraint[0,1]` of lpflow_inputisolatch_1, −317.78 vs −317.57 ps), power
1.84e-4 pJ (`Y/A/KAPWR rise_power[1,5]` of lpflow_clkinvkapwr_8, 0.668874 vs 0.669058 pJ), capacitance 8.94e-7
pF, leakage 1.06e-7 nW (a DC operating point; the spread of the op between the two runs' tolerances; the
leakage floor is now the larger scatter below). The
latch's tight run completes now (before, its SLEEP_B->Q deck stopped with "timestep too small" at 1 ps; a run
that stops short is re-run at 0.7× its step). The floors before that rule (fixed 2 ps against fixed 1 ps) were
timing 1.50e-4 ns, constraints 1.60e-4 ns (the latch against 1.25 ps), power 4.76e-4 pJ, capacitance 1.96e-6 pF.
An entry passes
validation when |predicted − direct| ≤ max(5%·|direct|, floor), the form of SPICE's own reltol with abstol:
a difference below the noise of one direct run is not a prediction error.

**Leakage floor: the scatter of one run about its own trend.** An operating point does not only move with
its tolerances; it scatters from one temperature to the next. Leakage of all seven cells at (0, 0, T), T every
1 °C over −40…125 °C (166 operating points a state), each value against a quadratic in log(value) through its
eight neighbours: where the scatter is noise (more than 1% of the value) it reaches 8.4e-7 nW
(lpflow_clkinvkapwr_8 `!A` at −3 °C, 2.0% of 4.2e-5 nW; 6.6% of 6.4e-6 nW at −21 °C). Those femtowatt states
of the inverter's off nfet at cold move by several percent between neighbouring temperatures and thresholds
(at (+50, +50 mV) from −19.7 to −18.9 °C by 3%, from −18.9 to −18.1 °C by 3%, against 9% a degree on average),
which no smooth model follows and no direct run repeats. The held-out leakage floor is that scatter, 8.4e-7 nW
(gate heldout.leakage); larger states scatter by 1e-5 of their value at most.

## Anchors (targets outside the box)

Outside the base set's box (ΔVth beyond ±50 mV, T beyond −40…125 °C), or with `--model linear` or
`quadratic` for studies, the surrogate works from anchors.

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

**Transient controls of the anchors and of the validation's direct runs: tstep 2 ps, 18 bisections**
(`useSurrogatePrecision`; `yaps predict` and `yaps validate` apply it unless `--tstep` is given; `yaps char` keeps
5 ps and 12; the base set has its own, above). A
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

**Anchor steps ±50 mV, ±50 mV, ±25 °C with the mixed runs** (the base set's grids are these anchors' runs; the study behind both). The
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

## Measured accuracy, all seven cells (8 held-out points, seed 1)

`yaps validate --cells all --points 8 --seed 1` (reports/validate.md, one PNG per cell; 2026-12-17), the base
set above against direct runs at the surrogate's controls (2 ps, 18 bisections), every entry held to its gate:
**PASS: worst 3.33% over 32 904 timing and power comparisons (median 0.011%), capacitance 0.031%, leakage
1.80%.** Worst per cell, timing / power / leakage: clkbufkapwr_2 0.50 / 0.40 / 1.52%, clkinvkapwr_8
0.53 / 1.35 / 1.80%, inputiso0p_1 0.51 / 0.30 / 1.74%, inputiso1n_1 0.52 / 0.38 / 1.71%, inputisolatch_1
3.33 / 1.20 / 1.56%, isobufsrc_4 0.53 / 0.69 / 1.47%, isobufsrckapwr_16 0.37 / 0.60 / 1.50%. The worst timing
entry is the hold constraint near zero of every earlier run: lpflow_inputisolatch_1
`hold_falling.fall_constraint[2,0]` at (+49.9 mV, −26.4 mV, 25.4 °C), −2.861 ps against −2.998 ps (0.137 ps,
under its 0.206 ps floor). 342 timing and power entries are more than 5% off and pass through their floor
(transitions, constraints and energies near zero; 116 with the anchors at 2 ps). The worst leakage entry is the
femtowatt state of the floor above: lpflow_clkinvkapwr_8 `!A` at (+49.7, +43.3 mV, −18.9 °C), 1.91e-6 nW
against 2.21e-6 nW (3.0e-7 nW, under the 8.4e-7 nW floor); every other state is within 1.8% of its direct
value. Before (anchors' subthreshold basis) the worst leakage entry was 53.6% off.

The base set's table points over the seven cells: 26 997 (33 whole runs and 108 × 26 operating points),
against 733 for one direct run: 36.8 runs' worth in points. Built in that run beside other work (4 334 s wall,
34 190 ngspice-seconds for the 987 (cell, condition) runs not already in the deck cache); its cost on a quiet
host is reports/bench_surrogate.md. `yaps predict` with the base set stored: 8 points × 7 cells in 0.015 s.

## Planted fault

`tests/cases/faults/kvt_flipped.cfg` (`kvt_sign = -1`, read with `--fault`) flips the sign of kvt in every
basis model after its fit. Only entries a basis model serves are affected: inside the box `auto` serves every
entry by the base set's design fit, where kvt does not act, so the fault is shown with `--model basis`, which
fits the basis models (alpha-power for timing and power, subthreshold for leakage) over the same runs and serves
every entry by them: on the 8 held-out points of seed 1 (all seven cells) 17 419 of 33 456 entries fail, worst 27 727%
(a setup constraint of the latch at 114 °C, basis-alpha), leakage up to 18 588%, timing medians 4–36% where
the sound design fit's are 0.01% (reports/validate_kvt_flipped.md). `SurrogateFixture.FlippedKvtPushesBasisEntriesOut` and
`SurrogateFixture.BaseSetServesTheBoxByItsDesignFit` (synthetic cell with known laws, anchors and base set) and
`SurrogateSpice.KvtFaultCaughtBySameCheck` (ngspice, lpflow_clkbufkapwr_2) assert that the same check that
passes the sound surrogate fails the faulty one, and that the worst entry is a basis-served one.

The spice tests (`tests/spice/test_surrogate.cc`) build the base set for lpflow_clkbufkapwr_2 (33 whole runs and
108 leakage points, 2 jobs) and validate 3 held-out points (seed 11): worst 0.447% on timing and power, 0.005% on
capacitance, 0.068% on leakage (2026-12-17; 6 min 46 s for both tests on 2 jobs beside a busy host);
`StaProof.PredictedChainDelayAgreesWithNgspiceAtHeldOutPoint` plays the predicted Liberty back over a
three-cell chain and through `yaps verify`, every entry type (docs/proof.md).
