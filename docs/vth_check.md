# Threshold-shift check (`yaps vth-check`)

Yaps applies `--dvthn`/`--dvthp` as ngspice `delvto` on every flattened transistor. `yaps vth-check` proves that path
with a measurement: it runs the same `delvto` lines on each device kind and size that the seven lpflow cells use
and extracts the threshold shift from DC sweeps. Results: `reports/vth_check.md`.

## Deck (`decks/vth_sweep.sp`)

- One device, as the kit's netlists write it (`w`, `l` in µm under the kit's `scale=1e-6`), is wrapped in
  `.subckt yaps_dev` as `X0` and placed as `xdut`; its flattened name `m.xdut.x0.m<model>` is the form the
  characterisation decks alter. Shifts are applied by `CellNetlist::delvtoLines("xdut", condition)` and removed by
  the same function with the negated shift: ΔVthn is added to an nfet's `delvto`, ΔVthp subtracted from a pfet's.
- Source and bulk at 0 V (no body term); |V_GS| 0..1.8 V in 5 mV steps at |V_DS| = 50 mV and 1.8 V; temperature by
  `option temp` in a `foreach` (ngspice's `compose` of a single value prints as nothing through `$&`, which once
  left one-temperature runs at 25 °C); pMOS values taken as magnitudes, so a positive ΔVth always means |Vth| rose.
- `set num_threads=1`: the runner parallelises over decks; BSIM4's OpenMP threads spin-waiting for a busy core made
  a 2-core run of the check take over ten minutes instead of under one.

## Extraction (`src/char/VthCheck.cc`)

| method | what | role |
|---|---|---|
| constant current (cc) | \|V_GS\| at \|I_D\| = 100 nA·W/L, log-linear interpolation | the issue-3 acceptance figure (≤ 1 mV at 50 mV V_DS) |
| max g_m | tangent at the steepest point: on I_D less V_DS/2 (linear), on √I_D (saturation) | second method, printed |
| BSIM4 `vth` | the model's own threshold output | the proof that the requested shift is applied |
| equal `vgsteff` | V_GS step that restores BSIM4's `vgsteff` at the unshifted cc point | separates threshold from prefactor |
| ΔI at equal `vgsteff` | current change between shifted and unshifted at that equal `vgsteff` | the mobility term itself |

Each shift is measured against the unshifted device at the same T and V_DS. The report fits the cc error against
the request by a line through the origin (slope and largest residual): the mobility term of `mobMod = 0`, whose
vertical field is (vgsteff + 2·Vth)/toxe, gives an error proportional to the shift whose sign opposes ΔI.

## Verdicts and exit status

- Constant-current bound: as filed, not widened. It fails today (nfet_01v8 1.66 mV, special_nfet_01v8 1.81 mV,
  pfet_01v8_hvt 8.45 mV) with the measured mobility reason.
- Threshold proof: BSIM4's `vth` within 1 mV of the request for every kind, size, T and V_DS (measured 0.000 mV).
- Exit 0 when both hold, 3 when only the proof holds, 4 when the proof fails. A library engineer reads 3 as "the
  shift is applied exactly; the stated constant-current criterion is not met", which is what the report says.

## Tests

- `tests/unit/test_vth_extract.cc`: extraction on synthetic curves, list parsing errors, proportional fit, exit codes.
- `tests/spice/test_vth_check.cc`: reduced run (one size per kind, −30/0/+30 mV, −40/125/25 °C); BSIM4 `vth` within
  1 mV, cc figures finite and of the requested sign, cc Vth falling with T (the temperature reaches the model).
- `tests/spice/test_vth_sign.cc`: lpflow_clkbufkapwr_2 characterised at (0,0,25), (+30,0,25), (0,+30,25): +ΔVthn
  lengthens cell_fall and +ΔVthp cell_rise at the fastest input slew, every load; both cut cell_leakage_power.
- `tests/spice/test_vth_extrapolation.cc`: `yaps char --temp 150` warns `[WARNING CLI-0013]` and its Liberty carries
  the comment and `yaps_model_extrapolation : "true"`.
