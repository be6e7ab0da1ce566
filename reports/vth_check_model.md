# Threshold-shift check (`yaps vth-check`)

Every number below comes from our own ngspice runs (** ngspice-45 : Circuit level simulation program, models `combined/sky130.lib.spice` section `tt`): 21 sweep decks (0 from cache), 22.1 s wall time. Threshold definition `model`: a request is applied as delvto itself (BSIM4's vth0 moves by it). Shifts -60 -30 -10 0 +10 +30 +60 mV; temperatures -40 25 125 C; |V_DS| 0.05 1.8 V. Method: `docs/vth_check.md`.

## Acceptance

Threshold proof: worst |extracted − requested| ≤ 1 mV by the constant-current method (I_D = 100 nA · W/L) at |V_DS| = 0.05 V. The bound is not widened.

| kind | sizes | cc, low V_DS (mV) | cc verdict | cc, high V_DS | max g_m | delvto − request | BSIM4 vth − delvto | path verdict |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 2 | 1.66 | **FAIL** | 1.47 | 1.32 | 0.00 | 0.000 | PASS |
| special_nfet_01v8 | 1 | 1.81 | **FAIL** | 1.60 | 1.52 | 0.00 | 0.000 | PASS |
| pfet_01v8_hvt | 4 | 8.45 | **FAIL** | 6.83 | 18.81 | 0.00 | 0.000 | PASS |

Figures are the worst |difference| in mV over every size, temperature and shift of the kind. "delvto − request" is what the calibration adds (0 under the model definition); "BSIM4 vth − delvto" proves the delvto lines reach the device.

- Constant-current criterion: **FAIL** (the mobility term below; measured, not waived).
- Path proof, BSIM4's own `vth` moves by the applied delvto within 1 mV: PASS: the delvto lines characterisation uses reach every device with the documented sign.
- `yaps vth-check` exit status: 3 (0 all pass, 3 constant current fails with the path holding, 4 the path fails).
- Not bound: |V_DS| = 1.8 V and max g_m. Their thresholds include DIBL and the strong-inversion mobility, so they move by the request only to the figures above.

## Why delvto and the constant-current threshold differ: the mobility term, measured

`delvto` adds to BSIM4's `vth0`; with `mobMod = 0` (all three kinds) the vertical field of the mobility model is (vgsteff + 2·Vth)/toxe, so the shift also changes the mobility and with it the current at equal gate overdrive. Three measurements per (device, T) at low |V_DS| test that reading:

1. Compared at equal BSIM4 `vgsteff` instead of equal current, the shift is the applied delvto to within 0.024 mV (worst of all rows): the threshold term is exact.
2. At that equal `vgsteff` the current is not the same: the change below ("ΔI at equal vgsteff") is the mobility factor.
3. The cc error is proportional to the shift: a least-squares line through the origin leaves the residual below, and its sign opposes the current change (more current at equal overdrive needs less gate, so the cc shift falls short).

| kind | cc error / shift | fit residual (mV) | ΔI at equal vgsteff, largest + shift | sign agrees |
|---|---|---|---|---|
| nfet_01v8 | +0.97 .. +2.53 % | 0.145 | -2.76 .. -1.40 % | yes |
| special_nfet_01v8 | +2.33 .. +2.77 % | 0.149 | -3.19 .. -2.95 % | yes |
| pfet_01v8_hvt | -13.57 .. -5.88 % | 0.448 | +4.81 .. +6.92 % | yes |

Scaling the applied `delvto` to make the constant-current figure match is what the default `--vth-definition cc` does. The body term plays no part (V_BS = 0).

## Per device, size and temperature

Differences in mV (worst over the shifts); "gap/shift" is the proportional fit's slope of cc − request; ΔI at equal vgsteff at the largest positive shift, low V_DS.

| kind | W/L (µm) | T (C) | cc Vth at 0, low V_DS (V) | cc low | cc high | gap/shift | ΔI equal vgsteff | max g_m | BSIM4 vth − delvto | equal vgsteff − delvto |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42/0.15 | -40 | 0.7590 | 1.31 | 1.06 | +2.03 % | -2.76 % | 0.35 | 0.000 | 0.002 |
| nfet_01v8 | 0.42/0.15 | 25 | 0.7012 | 1.45 | 1.22 | +2.23 % | -2.73 % | 0.59 | 0.000 | 0.002 |
| nfet_01v8 | 0.42/0.15 | 125 | 0.6264 | 1.66 | 1.47 | +2.53 % | -2.61 % | 1.05 | 0.000 | 0.002 |
| nfet_01v8 | 0.65/0.15 | -40 | 0.7464 | 0.67 | 0.54 | +0.97 % | -1.40 % | 0.53 | 0.000 | 0.001 |
| nfet_01v8 | 0.65/0.15 | 25 | 0.6938 | 0.77 | 0.65 | +1.12 % | -1.45 % | 0.86 | 0.000 | 0.001 |
| nfet_01v8 | 0.65/0.15 | 125 | 0.6263 | 0.95 | 0.83 | +1.35 % | -1.45 % | 1.32 | 0.000 | 0.001 |
| special_nfet_01v8 | 0.36/0.15 | -40 | 0.7277 | 1.49 | 1.20 | +2.33 % | -3.19 % | 0.66 | 0.000 | 0.000 |
| special_nfet_01v8 | 0.36/0.15 | 25 | 0.6672 | 1.61 | 1.35 | +2.51 % | -3.13 % | 1.02 | 0.000 | 0.000 |
| special_nfet_01v8 | 0.36/0.15 | 125 | 0.5885 | 1.81 | 1.60 | +2.77 % | -2.95 % | 1.52 | 0.000 | 0.000 |
| pfet_01v8_hvt | 0.42/0.15 | -40 | 0.9840 | 5.12 | 4.71 | -7.87 % | +6.45 % | 8.12 | 0.000 | 0.024 |
| pfet_01v8_hvt | 0.42/0.15 | 25 | 0.8697 | 6.25 | 5.48 | -9.79 % | +6.47 % | 10.92 | 0.000 | 0.023 |
| pfet_01v8_hvt | 0.42/0.15 | 125 | 0.6975 | 7.82 | 6.34 | -12.49 % | +6.47 % | 15.49 | 0.000 | 0.022 |
| pfet_01v8_hvt | 0.55/0.15 | -40 | 0.9866 | 4.95 | 4.70 | -7.55 % | +6.02 % | 8.07 | 0.000 | 0.020 |
| pfet_01v8_hvt | 0.55/0.15 | 25 | 0.8610 | 6.46 | 5.75 | -10.14 % | +6.62 % | 12.02 | 0.000 | 0.021 |
| pfet_01v8_hvt | 0.55/0.15 | 125 | 0.6739 | 8.45 | 6.78 | -13.57 % | +6.92 % | 18.81 | 0.000 | 0.021 |
| pfet_01v8_hvt | 0.64/0.15 | -40 | 0.9960 | 4.69 | 4.66 | -7.12 % | +5.76 % | 7.46 | 0.000 | 0.019 |
| pfet_01v8_hvt | 0.64/0.15 | 25 | 0.8680 | 6.22 | 5.77 | -9.76 % | +6.47 % | 11.29 | 0.000 | 0.019 |
| pfet_01v8_hvt | 0.64/0.15 | 125 | 0.6776 | 8.27 | 6.83 | -13.28 % | +6.87 % | 18.12 | 0.000 | 0.020 |
| pfet_01v8_hvt | 1/0.15 | -40 | 1.0307 | 3.96 | 4.29 | -5.88 % | +4.81 % | 6.17 | 0.000 | 0.016 |
| pfet_01v8_hvt | 1/0.15 | 25 | 0.8971 | 5.60 | 5.56 | -8.68 % | +5.90 % | 9.51 | 0.000 | 0.017 |
| pfet_01v8_hvt | 1/0.15 | 125 | 0.6990 | 7.78 | 6.72 | -12.44 % | +6.62 % | 16.08 | 0.000 | 0.018 |

## Devices

| kind | W/L (µm) | I_D criterion | cells |
|---|---|---|---|
| nfet_01v8 | 0.42/0.15 | 280.0 nA | lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_isobufsrckapwr_16, lpflow_clkbufkapwr_2, lpflow_clkinvkapwr_8, lpflow_inputisolatch_1 |
| nfet_01v8 | 0.65/0.15 | 433.3 nA | lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_isobufsrc_4, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1 |
| special_nfet_01v8 | 0.36/0.15 | 240.0 nA | lpflow_inputisolatch_1 |
| pfet_01v8_hvt | 0.42/0.15 | 280.0 nA | lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_inputisolatch_1 |
| pfet_01v8_hvt | 0.55/0.15 | 366.7 nA | lpflow_inputisolatch_1 |
| pfet_01v8_hvt | 0.64/0.15 | 426.7 nA | lpflow_inputisolatch_1 |
| pfet_01v8_hvt | 1/0.15 | 666.7 nA | lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_isobufsrc_4, lpflow_isobufsrckapwr_16, lpflow_clkbufkapwr_2, lpflow_clkinvkapwr_8, lpflow_inputisolatch_1 |
