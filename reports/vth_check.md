# Threshold-shift check (`yaps vth-check`)

Every number below comes from our own ngspice runs (** ngspice-45 : Circuit level simulation program, models `combined/sky130.lib.spice` section `tt`): 21 sweep decks (0 from cache) after 21 delvto calibration decks, 28.1 s wall time. Threshold definition `cc` (the default): a request is applied as the delvto that moves the constant-current threshold by it, calibrated per device kind, size and temperature. Shifts -60 -30 -10 0 +10 +30 +60 mV; temperatures -40 25 125 C; |V_DS| 0.05 1.8 V. Method: `docs/vth_check.md`.

## Acceptance

Threshold proof: worst |extracted − requested| ≤ 1 mV by the constant-current method (I_D = 100 nA · W/L) at |V_DS| = 0.05 V. The bound is not widened.

| kind | sizes | cc, low V_DS (mV) | cc verdict | cc, high V_DS | max g_m | delvto − request | BSIM4 vth − delvto | path verdict |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 2 | 0.00 | PASS | 0.24 | 2.47 | 1.61 | 0.000 | PASS |
| special_nfet_01v8 | 1 | 0.00 | PASS | 0.28 | 3.02 | 1.76 | 0.000 | PASS |
| pfet_01v8_hvt | 4 | 0.00 | PASS | 1.97 | 12.34 | 9.90 | 0.000 | PASS |

Figures are the worst |difference| in mV over every size, temperature and shift of the kind. "delvto − request" is what the calibration adds (0 under the model definition); "BSIM4 vth − delvto" proves the delvto lines reach the device.

- Constant-current criterion: PASS.
- Path proof, BSIM4's own `vth` moves by the applied delvto within 1 mV: PASS: the delvto lines characterisation uses reach every device with the documented sign.
- `yaps vth-check` exit status: 0 (0 all pass, 3 constant current fails with the path holding, 4 the path fails).
- Not bound: |V_DS| = 1.8 V and max g_m. Their thresholds include DIBL and the strong-inversion mobility, so they move by the request only to the figures above.

## Why delvto and the constant-current threshold differ: the mobility term, measured

`delvto` adds to BSIM4's `vth0`; with `mobMod = 0` (all three kinds) the vertical field of the mobility model is (vgsteff + 2·Vth)/toxe, so the shift also changes the mobility and with it the current at equal gate overdrive. Three measurements per (device, T) at low |V_DS| test that reading:

1. Compared at equal BSIM4 `vgsteff` instead of equal current, the shift is the applied delvto to within 0.032 mV (worst of all rows): the threshold term is exact.
2. At that equal `vgsteff` the current is not the same: the change below ("ΔI at equal vgsteff") is the mobility factor.
3. The delvto that meets the request differs from it in proportion to the shift (a least-squares line through the origin leaves the residual below), with the sign of the current change: more current at equal overdrive needs more delvto.

| kind | (delvto − request) / request | fit residual (mV) | ΔI at equal vgsteff, largest + shift | sign agrees |
|---|---|---|---|---|
| nfet_01v8 | -2.46 .. -0.96 % | 0.136 | -2.69 .. -1.39 % | yes |
| special_nfet_01v8 | -2.70 .. -2.28 % | 0.139 | -3.11 .. -2.86 % | yes |
| pfet_01v8_hvt | +6.26 .. +15.70 % | 0.533 | +5.03 .. +7.95 % | yes |

A ΔVth from an ageing or mismatch study is a measured shift, so the default applies the calibrated delvto: BSIM4's vth0 then moves by the request plus the fraction above. `--vth-definition model` applies the request to vth0 instead; the constant-current figure then misses by a fraction of the same size (`yaps vth-check --vth-definition model`, reports/vth_check_model.md). The body term plays no part (V_BS = 0).

## Per device, size and temperature

Differences in mV (worst over the shifts); "gap/shift" is the proportional fit's slope of delvto − request; ΔI at equal vgsteff at the largest positive shift, low V_DS.

| kind | W/L (µm) | T (C) | cc Vth at 0, low V_DS (V) | cc low | cc high | gap/shift | ΔI equal vgsteff | max g_m | BSIM4 vth − delvto | equal vgsteff − delvto |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42/0.15 | -40 | 0.7590 | 0.00 | 0.24 | -1.99 % | -2.69 % | 1.48 | 0.000 | 0.005 |
| nfet_01v8 | 0.42/0.15 | 25 | 0.7012 | 0.00 | 0.22 | -2.18 % | -2.67 % | 1.86 | 0.000 | 0.008 |
| nfet_01v8 | 0.42/0.15 | 125 | 0.6264 | 0.00 | 0.19 | -2.46 % | -2.54 % | 2.47 | 0.000 | 0.007 |
| nfet_01v8 | 0.65/0.15 | -40 | 0.7464 | 0.00 | 0.12 | -0.96 % | -1.39 % | 1.11 | 0.000 | 0.005 |
| nfet_01v8 | 0.65/0.15 | 25 | 0.6938 | 0.00 | 0.12 | -1.11 % | -1.43 % | 1.50 | 0.000 | 0.003 |
| nfet_01v8 | 0.65/0.15 | 125 | 0.6263 | 0.00 | 0.12 | -1.33 % | -1.42 % | 2.08 | 0.000 | 0.005 |
| special_nfet_01v8 | 0.36/0.15 | -40 | 0.7277 | 0.00 | 0.28 | -2.28 % | -3.11 % | 1.98 | 0.000 | 0.004 |
| special_nfet_01v8 | 0.36/0.15 | 25 | 0.6672 | 0.00 | 0.26 | -2.45 % | -3.05 % | 2.41 | 0.000 | 0.007 |
| special_nfet_01v8 | 0.36/0.15 | 125 | 0.5885 | 0.00 | 0.21 | -2.70 % | -2.86 % | 3.02 | 0.000 | 0.007 |
| pfet_01v8_hvt | 0.42/0.15 | -40 | 0.9840 | 0.00 | 0.47 | +8.55 % | +6.91 % | 3.35 | 0.000 | 0.031 |
| pfet_01v8_hvt | 0.42/0.15 | 25 | 0.8697 | 0.00 | 0.88 | +10.85 % | +7.09 % | 5.33 | 0.000 | 0.032 |
| pfet_01v8_hvt | 0.42/0.15 | 125 | 0.6975 | 0.00 | 1.74 | +14.27 % | +7.33 % | 9.01 | 0.000 | 0.024 |
| pfet_01v8_hvt | 0.55/0.15 | -40 | 0.9866 | 0.00 | 0.29 | +8.17 % | +6.42 % | 3.47 | 0.000 | 0.023 |
| pfet_01v8_hvt | 0.55/0.15 | 25 | 0.8610 | 0.00 | 0.82 | +11.29 % | +7.28 % | 6.38 | 0.000 | 0.025 |
| pfet_01v8_hvt | 0.55/0.15 | 125 | 0.6739 | 0.00 | 1.97 | +15.70 % | +7.95 % | 12.34 | 0.000 | 0.026 |
| pfet_01v8_hvt | 0.64/0.15 | -40 | 0.9960 | 0.00 | 0.22 | +7.67 % | +6.11 % | 3.06 | 0.000 | 0.021 |
| pfet_01v8_hvt | 0.64/0.15 | 25 | 0.8680 | 0.00 | 0.53 | +10.82 % | +7.09 % | 5.76 | 0.000 | 0.022 |
| pfet_01v8_hvt | 0.64/0.15 | 125 | 0.6776 | 0.00 | 1.70 | +15.31 % | +7.86 % | 11.69 | 0.000 | 0.023 |
| pfet_01v8_hvt | 1/0.15 | -40 | 1.0307 | 0.00 | 0.52 | +6.26 % | +5.03 % | 2.37 | 0.000 | 0.020 |
| pfet_01v8_hvt | 1/0.15 | 25 | 0.8971 | 0.00 | 0.21 | +9.52 % | +6.38 % | 4.39 | 0.000 | 0.021 |
| pfet_01v8_hvt | 1/0.15 | 125 | 0.6990 | 0.00 | 1.23 | +14.20 % | +7.50 % | 9.75 | 0.000 | 0.023 |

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
