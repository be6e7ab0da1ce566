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

An anchor is seven direct characterisations (`chr::characterise`): base, ±hn on ΔVthn, ±hp on ΔVthp, ±hT on
T. They run through the ordinary flow (deck cache included): every deck of every (cell, condition) pair goes
into one pool of at most `--jobs` ngspice processes, longest decks first. The seven
flattened vectors and the base cell (as a Liberty file, for the structure) are stored under
`<cache>/anchors/<cell>__<condition>__h<hn>_<hp>_<hT>__<digest>.{anchor,lib}`; the digest covers the
transient controls, netlist source and overrides, so a different characterisation set-up never reuses an
anchor; it also covers the deck templates, so a change of measurement (the nwell energy, a window) never
lets an old anchor serve. The basis fits of an anchor are stored beside it (`.fit`, keyed by a digest of the
seven vectors, the basis constants and the fit options; refitted when missing, stale or damaged), so a
prediction reads numbers and does no fitting. `<cache>/anchors/<digest>.index` lists the anchor conditions; `yaps predict` loads them and needs no
ngspice when an anchor serves.

**Steps: hn = hp = 20 mV, hT = 40 °C.** They come from two measurements on lpflow_clkbufkapwr_2:

- *Noise* (`yaps validate --noise-study`): the same point run with the default transient controls
  (`tstep 5e-12`, `method=gear`) and with tightened ones (`tstep 1e-12`, `method=gear reltol=1e-4`). Largest
  |difference| per entry kind over lpflow_clkbufkapwr_2 and lpflow_isobufsrc_4 at 0 mV, 0 mV, 25 °C: timing
  1.05e-3 ns (`X/A combinational.rise_transition[0,0]` of lpflow_clkbufkapwr_2, 0.017383 vs 0.016338 ns: the
  smallest transitions, where a 5 ps step is coarse), power 9.7e-4 pJ (`X/SLEEP/VPWR fall_power[0,0]` of
  lpflow_isobufsrc_4, 0.015741 vs 0.016714), capacitance 2.0e-6 pF, leakage 1e-9 nW (a DC operating point).
  These are the absolute floors (`SurrogateOptions::floor*`, and the energy floor of `yaps compare`): an
  entry's relative error is |p − d| / max(|d|, floor). The decks run step-capped (ngspice's largest step is
  min(tstep, span/50)), so CPU goes as 1/tstep: `--tstep 2e-12` cuts the noise to 1.48e-4 ns, 1.62e-4 pJ and
  5.4e-7 pF for 1.6× the CPU of all seven cells on 8 cores (2.7× on one), which would have pushed `yaps char`
  under 10× the naive way (issue 7, measured 5.5×); it stays an option for studies. The tightened run of
  lpflow_inputisolatch_1 failed a measure (`SLEEP_B->Q`, point 45: the output edge left the window under
  reltol 1e-4), so the latch is not in the noise figure.
- *Truncation against noise* (`yaps validate --step-study --temp 0`, h = 5, 10, 20 on each axis): per entry
  D(h) is fitted as f′ + f‴h²/6 and `chooseStepSize` minimises |f‴|h²/6 + ε/h with the noise above
  (`reports/validate_steps.md`). For every timing and power entry on every axis the optimum is the largest
  step tried, 20 (mV or °C): the curvature is small (median |D(20) − D(5)|/|D(5)| 0.2–0.9%) and the noise,
  amplified by 1/h, dominates. Leakage (no noise) prefers 5, but the subthreshold basis, not the central
  difference, serves it far from the anchor.

We took hn = hp = 20 mV and hT = 40 °C (T beyond the study's largest step so that the two lattice anchors'
T runs, −40/40 °C and 45/125 °C, span the whole box). Measured on the same 8 held-out points, going from
10/10/20 to 20/20/40 lowered the worst timing error from 17.8% to 7.1% and the worst leakage error from 3.5%
to 1.5%; the smallest transitions had been extrapolating run noise divided by a 10 mV step.

## Prediction and model choice

Per cell and entry kind (timing, power, leakage, capacitance) a `TablePredictor` holds the anchor's central
differences and one basis model fitted to the seven runs (`BasisModel`: alpha-power delay law for timing,
alpha-power current law for power, subthreshold law for leakage; capacitance is linear only). Per entry:

1. linear, while the diagonal curvature estimate ½Σc·Δ² stays within 1% of the value plus the kind's noise floor;
2. otherwise the basis model, if it fitted that entry's seven runs within 2% rms;
3. otherwise the diagonal quadratic (linear plus the curvature term).

**With two or more anchors stored, timing and power come from the joint polynomial instead**
(`sens/JointQuadratic`, `--model joint`; `auto` switches to it by itself): per entry one least-squares fit of
1, n, p, t, n², p², t² and, where the anchors identify them, n·t and p·t (anchors at two temperatures) and
n·p (anchors at two thresholds), to the runs of every stored anchor, evaluated at the target. Two anchors
at 0 and 85 °C give 14 runs for 9 coefficients: the temperature axis is interpolated between anchors
instead of extrapolated from one, and the threshold slopes change with temperature. On the 8 held-out
points of the old runs (tstep 5 ps, nwell energy not yet booked, all seven cells) it took the timing/power
entries over 5% from 599 to 325 and the median error from 0.18% to 0.057%; weighting the runs by distance
to the target (`--joint-radius 3`, `6`) or adding T³ changed little (323–396 over 5%), so the fit is
unweighted. Leakage stays on the rule above (the subthreshold basis), capacitance on linear.

The predicted Liberty files carry `yaps_origin : "predicted"`, the anchor, its distance and the count of
entries per model in a header comment.

## Re-anchoring

Distances are measured in units of (100 mV, 100 mV, 42.5 °C) and the nearest anchor serves. Beyond 1.25 units
(`ReanchorPolicy.maxDistance`) `AnchorSet::propose` asks for a new anchor (at the target or 1.25 units toward
it); we snap that point to a lattice (ΔVth multiples of 100 mV, T = 0 °C + multiples of 85 °C) so that anchors
are shared between targets and never sit on a target (a held-out point is never an anchor). With these
defaults two anchors, (0, 0, 0 °C) and (0, 0, 85 °C), cover the box ±50 mV, −40…125 °C. `--max-anchors` caps
the count; at the cap the nearest anchor serves and a warning says how far it is.

## Measured accuracy, all seven cells (8 held-out points, seed 1, 2026-12-16)

`yaps validate --cells all --points 8 --seed 1` (reports/validate.md, one PNG per cell): anchors
(0, 0, 0 °C) and (0, 0, 85 °C), 14 runs per cell; timing and power by the joint polynomial, leakage by the
subthreshold basis, capacitance linear. 32 544 timing/power comparisons: **median 0.062%, 198 over 5%
(68 of them within the measured noise of their kind); worst 291%** (lpflow_inputisolatch_1 `hold_falling`
at the smallest slews, 5.7 ps predicted against 1.5 ps direct: a constraint near zero found by bisection
with 1.5 ps resolution). Worst per cell, timing / power / leakage: clkbufkapwr_2 10.1 / 5.5 / 4.0%,
clkinvkapwr_8 15.2 / 165 / 8.2%, inputiso0p_1 13.6 / 4.9 / 3.9%, inputiso1n_1 9.6 / 7.0 / 5.7%,
inputisolatch_1 291 / 34 / 59%, isobufsrc_4 9.4 / 41 / 5.2%, isobufsrckapwr_16 16.1 / 9.9 / 4.5%. The large
ratios sit on entries near zero (fall_power through its zero crossing at large slews, hold constraints near 0,
hidden energies of a few fJ); the largest timing errors on the smallest transitions (12–20 ps, where the 5 ps
step's noise is 1 ps) at the points farthest from both anchors in threshold (ΔVthn ≈ +50 mV with
|ΔVthp| ≈ 30–45 mV), where the missing n·p term and third-order terms act. **The 5% bound is not met.**
What would close it, measured here: the noise floor drops 7× with `--tstep 2e-12` (at 1.6–2.7× CPU), and
anchors at ΔVth = ±50 mV would identify n·p and bring every point within 25 mV of a run.

### Earlier: lpflow_clkbufkapwr_2 alone, single-anchor rule (before the joint model and the nwell energy)

Worst / median |relative error| against direct runs, per model rule (`--model`), floors as above:

| steps | model rule | timing worst | timing median | power worst | power median | leakage worst |
|---|---|---|---|---|---|---|
| 10/10/20 | auto | 17.8% | 0.28% | 12.7% | 0.07% | 3.5% |
| 10/10/20 | linear only | 7.0% | | 26.4% | 0.07% | 351% |
| 10/10/20 | quadratic only | 55.2% | 0.31% | 9.3% | 0.06% | 316% |
| 10/10/20 | basis only | 17.8% | 1.25% | 12.7% | 0.13% | 3.5% |
| 20/20/40 | **auto (default)** | **7.1%** | 0.27% | **14.2%** | 0.07% | **1.5%** |
| 20/20/40 | linear only | 7.1% | 0.26% | 27.1% | 0.07% | 817% |
| 20/20/40 | quadratic only | 18.1% | 0.28% | 9.4% | 0.05% | 98% |
| 20/20/40 | basis only | 16.2% | 1.51% | 14.2% | 0.12% | 1.5% |

**The 5% worst-error target is not met.** The medians are well under 1%, but a few dozen of the 2352
timing/power comparisons exceed 5%: the smallest transitions (0.012–0.018 ns, where the direct run's own
noise is up to 1.3e-3 ns) and fall_power near its zero crossing at large slews (|fall_power| ≈ 1e-3 pJ,
where the basis fit of the entry's seven runs extrapolates badly). Error against distance from the serving
anchor (units of 10 mV / 10 °C, worst timing entry, 10/10/20 steps): 3.6 → 2.7%, 4.6 → 5.1%, 5.2 → 6.7%,
6.2 → 7.9%, 6.9 → 17.8%; so 5% needs the serving anchor within about 4 units, i.e. a 50 mV ΔVth lattice
(up to 18 anchors for the box instead of 2). We did not have the simulation time to build it.
The subthreshold basis holds leakage within 1.5% where the linear and quadratic models are off by factors.

`reports/validate.md` holds this run (per-kind and per-arc histograms, per-point errors, the PNG); 9 of the
22 entries over 5% differ from the direct run by less than the measured integration noise of their kind
(reported for information; the verdict counts them). The study over all seven cells was not run: under the
shared machine's load (load average 30–50 on 8 cores) one deck took 1–3 minutes and the remaining cells need
about 5 decks per run × 22 runs each.

`yaps predict` for lpflow_clkbufkapwr_2 with stored anchors: 0.08 s (one anchor read and fitted; the others
are only listed), no ngspice, 51 transients saved against a direct run.

## Planted fault

`tests/cases/faults/kvt_flipped.cfg` (`kvt_sign = -1`, read with `--fault`) flips the sign of kvt in every
basis model after its fit. Only entries a basis model serves are affected; `SurrogateFixture.FlippedKvtPushesBasisEntriesOut`
(synthetic cell with known laws) and `SurrogateSpice.HeldOutPointsWithinFivePercentAndKvtFaultCaught`
(ngspice) assert that validation then fails and that the worst entry is a basis-served one. On the 8 held-out
points of `reports/validate_kvt_flipped.md` the fault raises the entries over 5% from 22 to 88 and the worst
error to 1960% (fall_power near zero at 114 °C, basis-alpha).

The spice test (`tests/spice/test_surrogate.cc`, one cell, 2 anchors, 2 held-out points, then the fault on
the stored anchors) took 64 s with an empty cache and `jobs = 2` on the loaded machine. It currently fails
its 5% bound: worst 7.07% on `X/A combinational.fall_transition[3,0]` (0.01097 predicted vs 0.01181 ns direct,
an absolute error of 8.4e-4 ns, below the 1.23e-3 ns run noise); the fault half passes.
