# Yaps — Yet Another Power Surrogate

Set-up on a fresh machine (Debian, with ngspice, OpenSTA `sta`, Yosys and the sky130A kit under `$PDK_ROOT`):

```sh
bash scripts/main.sh     # installs missing packages, builds, characterises the 7 lpflow cells into out/, compares with the kit
bash scripts/test.sh     # installs, builds and runs every test (ctest; unit + ngspice/OpenSTA/Yosys tests)
```

CI (`.ci/run` runs the test command, then prints `UNMET.md`, the figures not yet met, and repeats ctest's summary
as its last line): 365 ctest tests, none disabled. Measured on a clean clone of 67e6ebd with an empty HOME and
`taskset -c 0,1 bash .ci/run`, 2026-12-17 (a long ngspice study on the other six cores): 365 passed, 0 failed,
ctest 2899 s, the whole run 57 minutes (ring-oscillator study 1021 s, `yaps verify` at the shifted condition
369 s, the predicted chain with its base set 293 s, the place-and-route flow with its ngspice step 257 s).

Yaps characterises the sky130_fd_sc_hd lpflow cells with our own ngspice runs and writes Liberty power and timing
models at a shifted nMOS threshold, pMOS threshold and temperature. The user's requirement is in
`../shared/SPECIFICATION.md` (cited as the specification).

## Commands

```sh
build/yaps char --cells all --dvthn 20 --dvthp -10 --temp 85 --out out   # direct ngspice characterisation, one Liberty per cell
build/yaps compare --cells all --report reports/vs_shipped.md            # nominal run against the kit's shipped tables
build/yaps predict --cells all --dvthn 20 --dvthp -10 --temp 85 --out p  # sensitivity surrogate (builds its base set once)
build/yaps validate --cells lpflow_clkbufkapwr_2 --points 8 --seed 1     # surrogate against direct runs at held-out points
build/yaps verify --lib samples/lpflow_clkbufkapwr_2__n+0mV_p+0mV_25C.lib --report v.md  # independent SPICE reference, every entry type
build/yaps vth-check --out reports/vth_check.md                          # prove the threshold shift with V_GS sweeps
build/yaps ro-report --out reports/ro.md                                 # phase 2: ring oscillators, inverse problem, model chips (30 by default; reports/ro.md ran --chips 12, about 1 h on 6 workers)
build/yaps plan --cells all --conditions conds.txt --out plan            # job list for GNU parallel / Slurm (then collect)
build/yaps gates                                                         # every pass/fail bound, its reason and where it applies
```

- `--cells`: `all` or a comma list of `lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_isobufsrc_4,
  lpflow_isobufsrckapwr_16, lpflow_clkbufkapwr_2, lpflow_clkinvkapwr_8, lpflow_inputisolatch_1`.
- `--dvthn`, `--dvthp` in mV (|x| ≤ 300). A positive shift raises |Vth| of that polarity. By default
  (`--vth-definition cc`) a shift is what a measurement sees: each device's constant-current threshold
  (|V_GS| at 100 nA·W/L, |V_DS| = 50 mV) moves by the request. BSIM4's `delvto` does not do that by itself
  (with `mobMod = 0` it also moves the mobility; the cc threshold moves 1–3% less on the nfets and 6–14% less on
  pfet_01v8_hvt), so Yaps calibrates: per device kind, size and temperature one small ngspice deck
  (`decks/vth_calibrate.sp`, cached) measures that threshold over a delvto grid, and the delvto that meets the
  request is added to the one the kit sets on every nfet_01v8/special_nfet_01v8 and subtracted from the one on
  every pfet_01v8_hvt (a pMOS threshold is negative in BSIM4). `--vth-definition model` applies the request as
  delvto itself (BSIM4's vth0). Liberty files name it in `yaps_condition` (`vth=cc`). `--temp` in °C; outside
  −40..125 °C a warning is printed and every Liberty written carries a comment and
  `yaps_model_extrapolation : "true"`.
- `--jobs N` ngspice processes (default: the cores this process may use); `--cache DIR` (default `.cache/ngspice`
  or `$YAPS_CACHE`; keyed by SHA-256 of deck text + ngspice version), `--no-cache`, `--keep` (keep decks and
  ngspice logs); `--netlist CELL=FILE` takes a cell's subckt from another SPICE file (planted faults);
  `--netlist-source plain|extracted` (default `plain`, the kit's SPICE netlist with junction areas estimated from W
  by the sky130 diffusion rules, since the netlist gives none (src/char/CellNetlist.hh); `extracted` runs the
  layout path as a chain of checks: Magic DRC of the kit's layout beside its tap cell, Netgen LVS against the
  kit's CDL, then Magic's extraction of every net's resistance and capacitance and every junction, and stops with
  `LAY-0040`/`LAY-0041` naming the cell and the first fault; `--parasitics c` extracts capacitance only;
  `--layout CELL=FILE.mag` and `--lvs-netlist CELL=FILE` put one's own layout or schematic through it;
  docs/layout.md, reports/vs_shipped_extracted.md).
- Bad input (docs/input.md): every number typed is read as a finite number in range, every option error exits 2
  with a `CLI-00NN` id, Liberty units are read and converted, `--out`, `--report` and the cache are checked
  before the first deck, SIGINT/SIGTERM remove the scratch and stop ngspice, a run whose decks are all cached
  needs no ngspice, and no Liberty is written that fails the structural check (liberty/LibertyCheck.hh).
- Transient controls (docs/transient.md): each table point's largest step is the fastest edge's full ramp / 20
  (`--steps-per-edge`; the input's ramp and, on arcs, the output's as measured: a point whose own output edge
  asks for a finer step is re-run at it), between 0.1 ps and `--tstep` (default 5 ps). Hidden-power decks take
  ramp / 40, the setup, hold and min_pulse_width bisections ramp / 4 (measured: within one bisection quantum of a
  1 ps run). A transient that stops short ("timestep too small") is re-run at 0.7× its step, at most three times.
  `--spice-options` sets the decks' `.option` line (default `method=gear`).

What each Liberty value is, and where it comes from:

| value | how |
|---|---|
| delays, transitions | 50%–50% and the header's 20%–80% crossings of the output, found whichever way it moves |
| `timing_sense`, `timing_type` | from the measured directions: the output following a combinational input is positive_unate, against it negative_unate; the latch's Q rising and falling on SLEEP_B's opening edge and still on its closing one is non_unate `rising_edge`. Each is checked against the cell's function |
| `internal_power`, per `related_pg_pin` | each supply's charge over the edge's window, less leakage and ½CV² (docs/energy.md); hidden power per `when` state, SLEEP_B's with `when` on the stored Q |
| setup, hold, `min_pulse_width` | bisections (decks/latch_*.sp); a pulse is never narrower than its own ramp (slew / 0.6), and where that ramp-wide pulse already sets the latch the width written is the ramp (the cell's comment says at which slews) |
| `leakage_power` per `when` | one DC operating point per state, gmin 1e-18, every supply's current counted, the nwell's booked to its supply (docs/leakage.md) |
| capacitance | the input source's charge over each edge at the middle slew |
| `max_transition`, `max_capacitance` | from the cell's own tables: inputs, the largest slew they are indexed at; outputs, the load at which the worst transition reaches that slew (or the largest load, said in the cell's comment) |
| `area` | the MACRO's SIZE in the kit's LEF |
| `nom_temperature`, `nom_voltage` | the characterised condition |

Output file names carry the cell and the condition: `lpflow_clkbufkapwr_2__n+20mV_p-10mV_85C.lib`.

### Surrogate (`yaps predict`, `yaps validate`)

A target inside ΔVth ±50 mV, −40..125 °C is predicted from the base set (docs/sensitivity.md): per cell 33 direct
runs (the thresholds on a 3 × 3 grid of 0 and ±50 mV at −15, 40 and 95 °C, and at rest 25 °C either side of each
grid) at the char's 5 ps with the constraint searches at 2 ps and 18 bisections, and the leakage operating points
alone on a grid (the thresholds at −50, 0, +50 mV, the temperature every 15 °C). Per entry one polynomial over
the 33 runs serves timing, power and capacitance; leakage is interpolated in log over its grid. The first
`yaps predict` builds the base set, later ones read it and need no ngspice (`--no-build` forbids building). The
base set costs 27 characterisations of the same cells at default controls (wall; 29 in CPU; measured on three
cells by `bash bench/surrogate.sh`, reports/bench_surrogate.md), so the surrogate pays off from the 28th point,
not the fourth we aimed at (UNMET.md; the designs measured on the way are in docs/sensitivity.md); a
prediction is 2 881x faster than `yaps char` at one point. Targets outside the box are served by anchors on a lattice.
`yaps validate` draws held-out points and compares every entry (timing, power, capacitance, leakage) with a direct
run there; an entry passes within 5% or within the measured noise of one run, and the report says what the base
set cost in table points. Study options (anchors): `--steps`, `--no-mixed`, `--lattice-temp`, `--model`,
`--no-joint-cubic`, `--joint-leakage`; `--noise-study`, `--step-study`. `yaps char --bisections N
--constraint-tstep S` set the constraint searches' count and largest step.

### Independent reference (`yaps verify`)

`yaps verify --lib FILE [--lib FILE ...] [--entries N --seed S] [--report FILE] [--noise]` reads a Liberty file
alone (cells, pins, functions, the latch, `when`, `related_pg_pin`, indices, the header's thresholds, derate and
`voltage_map`, the condition in `yaps_condition`), samples every table (its corners, centre and N random
entries, fixed seed), builds its own testbench per entry from `decks/ref/` and runs the kit's netlist in ngspice
through the same runner and cache. It shares no planning or measuring code with the characteriser: only the
circuit under test (the netlist as loaded, the condition's delvto). Entry types: delays, transitions, rise and
fall power per `related_pg_pin`, hidden power per `when` (held and switching states), leakage per `when` and
`cell_leakage_power`, the three capacitances, setup and hold, `min_pulse_width`, `timing_sense` and
`timing_type`, `max_capacitance` and `max_transition`, the `function` (DC truth table) and the `latch` group.
Bounds: timing 5%, power 10% (floor: the reference's noise, 0.07 fJ), capacitance 10%, leakage 15%, constraints
10% or 1.83 ps (the gates `verify.*` of src/util/Gates.cc, each with its reason). Exit 0 only when every entry is inside its bound. Method and controls: docs/verify.md;
figures: reports/verify.md (all seven samples and all seven cells at +25 mV, −15 mV, 70 °C: every entry inside).
It replaces `yaps check`, which compared a model with a second run of the same characteriser.

### Gates, the spec and the house rules

Every pass/fail bound lives once, in the gate registry (`src/util/Gates.cc`; `yaps gates` prints it, `yaps gates
--check NAME VALUE [REFERENCE]` judges one value, as `bench/bench.sh` does): name, form (upper, lower, band,
relative with an absolute floor), limit, floor, the measured reason and where it applies. The checks read their
bounds there: the medians against the shipped tables (25% timing, 35% power; 10% timing with extracted netlists),
the surrogate's held-out entries (5% with the measured noise floors), whole timed paths and report_power (10%),
the threshold check (1 mV), the ring-oscillator recovery (0.5 mV, 0.5 °C), cond(A) and the ring measures' noise
and jitter, `yaps verify`'s per-type bounds, the tests' own decks, the runs' sanity checks and the benchmark's
targets. The suite `Gates` feeds each gate a value just inside and just past every side and kind of its bound,
and fails when a gate lacks its cases. Where a check judges many items, a check-level case plants one item just
past its gate (and one just inside), each side and term, on a real run's items, and the verdict must fail naming
that item alone (`tests/PlantedCase.hh`): `yaps verify` per entry group (`Verify.OneEntryJustPast...`),
`yaps compare`'s medians per cell (`CompareCheck.*`), the held-out surrogate (`HeldOutVerdict.*`), the ring
study's sets and row filters (`RingStudy.*`). `CheckCases.*` fails when a gate has no such case and does not
stand, by name, on UNMET.md.
`Spec.*` compares every SDC under tests/cases with the boundary stated once in
`tests/cases/designs/boundary.spec` (StaProof's ngspice decks read the SDC files themselves) and every Liberty file
we commit with the shipped header (units, thresholds, derate, default_max_transition, nom voltage and process,
voltage_map) and its own condition; each is shown to fail when one value moves by one step. `HouseRules.*` checks
that message ids are unique, that nothing is skipped or disabled that UNMET.md does not name, that no fixed
temporary path, direct ngspice run or time limit is used, that .spef/.def/.log fixtures are committed, and that a
kit path without sky130A (`nokit`) is a clear error.

### Scale-out

`yaps plan --cells all --conditions conds.txt --out plan --cache /shared/cache` writes every deck of a sweep
(`conds.txt`: one `dvthn_mV dvthp_mV temp_C` a line) and `plan/jobs.txt`, one `yaps run-deck` command a line, and
`plan/slurm.sh`. Run them with `parallel --jobs N < plan/jobs.txt` (across hosts: `parallel --sshloginfile HOSTS`,
with the cache on a shared folder) or `sbatch plan/slurm.sh`, then `yaps collect --cells all --conditions conds.txt
--cache /shared/cache --out out`. The test `ScaleOut.GnuParallelJobListMatchesInProcessPool` shows the collected
Liberty byte-identical to the in-process pool's. `cmake --build build --target bench` runs `bench/bench.sh`
(reports/bench.md).

### Threshold check (`yaps vth-check`)

`yaps vth-check [--out reports/vth_check.md] [--shifts -60,-30,-10,0,10,30,60] [--temps -40,25,125]
[--kinds nfet_01v8,special_nfet_01v8,pfet_01v8_hvt] [--vth-definition cc|model] [--jobs N] [--cache DIR | --no-cache]`
sweeps V_GS of every device kind and size the seven cells use, with each shift applied through
`CellNetlist::delvtoLines` and the delvto calibration (the characterisation's own path), and extracts ΔVth by
constant current (100 nA·W/L), max g_m, BSIM4's own `vth` and equal `vgsteff` (docs/vth_check.md). Exit status:
**0** when the bound of gate vth.cc_shift (constant current, |V_DS| = 50 mV, ≤ 1 mV) holds; **3** when it fails while BSIM4's
own `vth` moves by the applied delvto within 1 mV; **4** when that fails, i.e. the `delvto` lines do not reach the
device. It exits 0: worst 0.003 mV (reports/vth_check.md). With `--vth-definition model` it exits 3 (1.66 mV nfet,
1.81 mV special_nfet, 8.45 mV pfet_01v8_hvt: the mobility term, reports/vth_check_model.md).

### Place and route (`flow/run.sh`)

`bash flow/run.sh [LIB_DIR [OUT_DIR]]` takes a folder of Yaps's Liberty files (default `samples/`, the seven
cells at the nominal condition) through OpenROAD-flow-scripts on sky130hd: the kit's shipped
tt_025C_1v80 Liberty with those cells replaced by Yaps's (OpenSTA links the first library read, so a second
library would be ignored), a small design that puts each of the seven cells on a timed path
(`flow/designs/lpflow_block`), GDS, ODB and SPEF (OpenRCX); then the checks, each failing the run on a
miss: the merged Liberty read by OpenSTA with no warning, the power grid's connectivity (PSM), DRC
(KLayout, the kit's `sky130A_mr.drc`: 0 violations), LVS (Magic extraction, Netgen with the kit's setup:
unique match), and sign-off timing with the SPEF and with an SDF that OpenSTA writes and reads back (no
warning, nothing unannotated, every slack met). With `--spice` it also simulates the routed design's
extracted layout (Magic R and C, ngspice with the SDC's stimulus) and holds every register-to-register path
and launch to OpenSTA's arrival with Yaps's Liberty and the SPEF within 10%, and report_power within 10%.
It writes `reports/flow.md` (figures, run time per step, worst paths); ctest runs it with `--spice` on
`samples/extracted`, the seven cells characterised from their layouts (`Flow.LpflowBlockSignsOff`, label
`spice`, about 4 minutes on 2 cores: worst path 2.9%, report_power −2.8%; the plain netlists' samples miss
by up to 14.3%, having no wiring), and the planted faults of `tests/cases/flow` through the same checks
(`--plant CASE --from OUT_DIR`: a narrowed wire, two swapped pins, one path just past 10%). How each
flow fact (dont_use lpflow cells, the KAPWR clock buffer's dont_touch, KAPWR and the power grid, pins on
GDS datatype 16, the netlist with supplies for LVS) is handled: docs/flow.md.

## Layout

| folder | what |
|---|---|
| `src/liberty/` | Liberty parser (group tree), header and cell-structure reader, writer, boolean `function`/`when` expressions |
| `src/spice/` | deck templates, ngspice worker pool, measure parser, SHA-256 keyed result cache |
| `src/char/` | cell netlists and `delvto`, arc/hidden-power/leakage planning, energy accounting, compare |
| `src/sens/` | conditions, anchors, central differences, basis functions (alpha-power, mobility, Vth(T)) |
| `src/ringosc/` | phase 2: inverse problem (cond(A), triple selection, iterative solve) |
| `app/` | the `yaps` CLI (parsing and dispatch only) |
| `decks/` | ngspice deck templates (`{{key}}` placeholders) |
| `flow/` | the place-and-route flow: `run.sh`, the design for ORFS, the hooks and checks in `scripts/` |
| `sta/`, `synth/` | OpenSTA Tcl and Yosys scripts |
| `tests/unit`, `tests/spice` | GoogleTest; `spice` label tests run ngspice, sta, yosys |
| `tests/cases/`, `tests/fixtures/` | inputs we wrote / files taken from elsewhere |

## How values are measured

See `docs/energy.md` for the energy convention, `docs/leakage.md` for leakage and `docs/transient.md` for the
transient controls. Every table point is a transient of the kit's transistor netlist
(`libs.ref/sky130_fd_sc_hd/spice`, models `libs.tech/combined/sky130.lib.spice` section `tt`, whose lines each deck
carries with their includes made absolute: ngspice's `.lib FILE tt` parses every section, 4 s a process, the section
alone 0.16 s, same models); one ngspice process sweeps all points of an arc (`alter` on the input source and the
load); a big cell's arc is cut into decks of whole slew rows so that the cores finish together; leakage states
are DC operating points. A failed measure stops the run with an error naming the deck and the point; it never
becomes a default. The figures not yet met are listed in `UNMET.md`, which `.ci/run` prints.

## Packages

Debian: cmake, g++, git (the house-rules test reads `git ls-files`), libeigen3-dev, libgtest-dev (GoogleTest), libcli11-dev, gnuplot-nox, parallel.
