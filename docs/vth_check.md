# Threshold shifts: what a request means, how it is applied, and the check

Yaps applies `--dvthn`/`--dvthp` as ngspice `delvto` on every flattened transistor. `yaps vth-check` proves that path
with a measurement: it runs the same `delvto` lines on each device kind and size that the seven lpflow cells use
and extracts the threshold shift from DC sweeps. Results: `reports/vth_check.md` (default) and
`reports/vth_check_model.md` (`--vth-definition model`).

## What a requested shift means (`--vth-definition`, `src/char/DelvtoMap.hh`)

`delvto` adds to BSIM4's `vth0`. With `mobMod = 0` (all three kinds) the mobility's vertical field is
(vgsteff + 2·Vth)/toxe, so the same `delvto` also moves the current at equal overdrive: applied as the request
itself, the constant-current threshold moves 1–3% less than requested on the nfets and 6–14% less on
pfet_01v8_hvt (measured, reports/vth_check_model.md). An ageing or mismatch ΔVth is a measured shift (a test
structure's constant-current threshold), so that is what a request means by default:

- `cc` (default): for each device kind, W/L and temperature, `decks/vth_calibrate.sp` sweeps |V_GS| (0..1.8 V, 2 mV
  steps) at |V_DS| = 50 mV for every added delvto magnitude d on a grid (−400..+400 mV, 25 mV apart) and measures
  the constant-current threshold (`meas ... when ln|I_D| = ln(100 nA·W/L)`). The request r is applied as the d
  whose measured shift is r (a cubic through the four grid points around it; `DelvtoCurve::applied`). A request
  outside the calibrated range is an error naming the device. One deck per (size, T) costs about 0.7 s and is cached
  like any deck; `planFlow` runs the condition's decks before planning, the anchors and the ring study run theirs
  for every temperature they reach in one pool.
- `model`: d = r. BSIM4's vth0 moves by the request; the constant-current threshold does not.

A mismatch offset (the ring study's chips) adds to its device's request before calibration. Liberty files carry
the definition in `yaps_condition` (`... vth=cc`) and a comment; `yaps verify` plays a file back in its own
definition (files without the field predate calibration: `model`). Anchors are keyed by it.

## Check deck (`decks/vth_sweep.sp`)

- One device, as the kit's netlists write it (`w`, `l` in µm under the kit's `scale=1e-6`), is wrapped in
  `.subckt yaps_dev` as `X0` and placed as `xdut`; its flattened name `m.xdut.x0.m<model>` is the form the
  characterisation decks alter. Shifts are applied by `CellNetlist::delvtoLines("xdut", condition, map)` (the
  calibrated delvto) and removed by the same applied magnitude, negated.
- One deck per device and temperature (the applied delvto depends on T). Source and bulk at 0 V (no body term);
  |V_GS| 0..1.8 V in 5 mV steps at |V_DS| = 50 mV and 1.8 V; pMOS values taken as magnitudes, so a positive ΔVth
  always means |Vth| rose. The check's grid (5 mV, log-linear interpolation in C++) is not the calibration's
  (2 mV, ngspice `meas`), and its shifts are not grid points.
- `set num_threads=1`: the runner parallelises over decks; BSIM4's OpenMP threads spin-waiting for a busy core made
  a 2-core run of the check take over ten minutes instead of under one.

## Extraction (`src/char/VthCheck.cc`)

| method | what | role |
|---|---|---|
| constant current (cc) | \|V_GS\| at \|I_D\| = 100 nA·W/L, log-linear interpolation | the issue-3 acceptance figure (≤ 1 mV at 50 mV V_DS) |
| max g_m | tangent at the steepest point: on I_D less V_DS/2 (linear), on √I_D (saturation) | second method, printed |
| BSIM4 `vth` | the model's own threshold output | proves the delvto lines reach the device (moves by the applied delvto) |
| equal `vgsteff` | V_GS step that restores BSIM4's `vgsteff` at the unshifted cc point | separates threshold from prefactor |
| ΔI at equal `vgsteff` | current change between shifted and unshifted at that equal `vgsteff` | the mobility term itself |

Each shift is measured against the unshifted device at the same T and V_DS. The report fits the gap between delvto
and the cc shift against the request by a line through the origin (slope and largest residual): the mobility term
gives a gap proportional to the shift with the sign of ΔI.

## Verdicts and exit status

- Constant-current bound (issue 3, not widened): worst 0.003 mV with the default definition; with `model`
  1.66 / 1.81 / 8.45 mV (nfet_01v8 / special_nfet_01v8 / pfet_01v8_hvt).
- Path proof: BSIM4's `vth` moves by the applied delvto within 1 mV for every kind, size, T and V_DS (0.000 mV).
- Not bound: |V_DS| = 1.8 V (DIBL enters) and max g_m (strong-inversion mobility); the report prints both.
- Exit 0 when both hold, 3 when only the path holds, 4 when the path fails.

## Tests

- `tests/unit/test_vth_extract.cc`: extraction on synthetic curves, list parsing errors, proportional fit, exit codes.
- `tests/unit/test_delvto_map.cc`: the calibration's inversion (cubic curve, off-grid requests), out-of-range and
  uncalibrated requests, reading a calibration result, the `vth=` field.
- `tests/spice/test_vth_check.cc`: the full check (every kind and size, −60..+60 mV, −40/125/25 °C): the cc bound
  (≤ 1 mV) on every row, BSIM4 `vth` moving by the applied delvto, the applied/requested ratio of each polarity
  (pfet > 1.03, nfet < 0.999), cc Vth falling with T (the temperature reaches the model); and the model
  definition on pfet_01v8_hvt at +60 mV, 125 °C missing the bound by more than 5 mV (exit 3).
- `tests/spice/test_vth_sign.cc`: lpflow_clkbufkapwr_2 characterised at (0,0,25), (+30,0,25), (0,+30,25): +ΔVthn
  lengthens cell_fall and +ΔVthp cell_rise at the fastest input slew, every load; both cut cell_leakage_power.
- `tests/spice/test_vth_extrapolation.cc`: `yaps char --temp 150` warns `[WARNING CLI-0013]` and its Liberty carries
  the comment and `yaps_model_extrapolation : "true"`.
