# Threshold-shift check (`yaps vth-check`)

Every number below comes from our own ngspice runs (** ngspice-45 : Circuit level simulation program, models `combined/sky130.lib.spice` section `tt`): 7 decks (0 from cache), 668.2 s wall time.

## Method

- Each device kind and size that the seven lpflow cells use is wrapped in `.subckt yaps_dev d g s b` as `X0` and placed as `xdut`, so its flattened name is `m.xdut.x0.m<model>`, the form characterisation alters. The requested shift is applied by `CellNetlist::delvtoLines("xdut", condition)`, the same function the characterisation decks use (ΔVthn added to nfet `delvto`, ΔVthp subtracted from pfet `delvto`), and removed by the same function with the negated shift.
- Source and bulk at 0 V; |V_GS| swept 0..1.8 V in 5 mV steps at |V_DS| = 0.05 V and 1.8 V; temperatures set with `option temp`. pMOS voltages and currents are taken as magnitudes, so a positive extracted ΔVth means |Vth| rose.
- **Constant current (cc)**: |V_GS| where |I_D| = 100 nA · W/L, log-linear interpolation between sweep points.
- **Max g_m (gm)**: tangent at the steepest point extrapolated to zero; on I_D minus |V_DS|/2 at low |V_DS|, on sqrt(I_D) at high |V_DS|.
- **BSIM4 vth (model)**: the device's own `vth` output (the threshold the model computes, including DIBL).
- **Equal vgsteff (veff)**: the |V_GS| step that brings BSIM4's `vgsteff` of the shifted device back to the unshifted device's value at its constant-current point; it separates the threshold term from the current prefactor (mobility).
- ΔVth is each method's value minus the unshifted device's at the same temperature and |V_DS|. Acceptance: worst |cc − requested| ≤ 1 mV at |V_DS| = 0.05 V.

## Summary

| kind | sizes | worst cc, low V_DS (mV) | worst cc, high V_DS | worst gm | worst model vth | worst equal-vgsteff | verdict |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 2 | 1.66 | 1.47 | 1.32 | 0.000 | 0.002 | **FAIL** |
| special_nfet_01v8 | 1 | 1.81 | 1.60 | 1.52 | 0.000 | 0.000 | **FAIL** |
| pfet_01v8_hvt | 4 | 8.45 | 6.83 | 18.81 | 0.000 | 0.024 | **FAIL** |

Overall: **FAIL** (bound 1 mV, constant current, low V_DS).

## Why the pfet misses by constant current

Measured in this run, over every kind, size, temperature and V_DS: BSIM4's own `vth` moves by the requested amount to within 0.0000 mV, and the V_GS that restores `vgsteff` to within 0.024 mV. So the `delvto` path shifts the threshold itself exactly, with the sign the CLI documents. The constant-current shift differs because the current at equal vgsteff is not the same: `delvto` adds to BSIM4's `vth0`, and with `mobMod = 0` (all three kinds) the effective vertical field of the mobility model is (vgsteff + 2·Vth)/toxe, so the shift also changes the mobility. For the nfets a higher Vth lowers the mobility a little, so their constant-current shift comes out slightly larger than requested; for pfet_01v8_hvt a higher |Vth| raises the mobility by a few percent, which at the same gate voltage gives more current, so the constant-current |V_GS| moves by less than the request (and by less still at larger currents, where mobility weighs more). It is not the current criterion (it persists down to deep subthreshold), not the body term (V_BS = 0), and not the kit's pfet subckt (mult = 1, nf = 1, and its `delvto` expression is only evaluated once; `alter` adds to the result). Scaling the applied `delvto` to make the constant-current figure match would move BSIM4's threshold by more than requested, so `delvtoLines` is unchanged.

## Devices

| kind | W (µm) | L (µm) | W/L | I_D criterion | cells |
|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | 0.15 | 2.800 | 280.0 nA | lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_isobufsrckapwr_16, lpflow_clkbufkapwr_2, lpflow_clkinvkapwr_8, lpflow_inputisolatch_1 |
| nfet_01v8 | 0.65 | 0.15 | 4.333 | 433.3 nA | lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_isobufsrc_4, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1 |
| special_nfet_01v8 | 0.36 | 0.15 | 2.400 | 240.0 nA | lpflow_inputisolatch_1 |
| pfet_01v8_hvt | 0.42 | 0.15 | 2.800 | 280.0 nA | lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_inputisolatch_1 |
| pfet_01v8_hvt | 0.55 | 0.15 | 3.667 | 366.7 nA | lpflow_inputisolatch_1 |
| pfet_01v8_hvt | 0.64 | 0.15 | 4.267 | 426.7 nA | lpflow_inputisolatch_1 |
| pfet_01v8_hvt | 1 | 0.15 | 6.667 | 666.7 nA | lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_isobufsrc_4, lpflow_isobufsrckapwr_16, lpflow_clkbufkapwr_2, lpflow_clkinvkapwr_8, lpflow_inputisolatch_1 |

## Extracted ΔVth by constant current against requested

Cells give the extracted shift in mV; the last columns give the worst |extracted − requested| of each method over the row's shifts.

### nfet_01v8 W=0.42 L=0.15

| T (C) | abs(V_DS) (V) | cc Vth at 0 (V) | -60 | -30 | -10 | 0 | +10 | +30 | +60 | worst cc | worst gm | worst model | worst veff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 | 0.05 | 0.7590 | -61.13 | -30.59 | -10.20 | 0.00 | 10.21 | 30.63 | 61.31 | 1.31 | 0.31 | 0.000 | 0.002 |
| -40 | 1.8 | 0.6676 | -60.92 | -30.48 | -10.16 | 0.00 | 10.17 | 30.51 | 61.06 | 1.06 | 0.35 | 0.000 | 0.002 |
| 25 | 0.05 | 0.7012 | -61.23 | -30.64 | -10.22 | 0.00 | 10.23 | 30.70 | 61.45 | 1.45 | 0.59 | 0.000 | 0.002 |
| 25 | 1.8 | 0.6075 | -61.03 | -30.54 | -10.19 | 0.00 | 10.19 | 30.59 | 61.22 | 1.22 | 0.20 | 0.000 | 0.002 |
| 125 | 0.05 | 0.6264 | -61.37 | -30.72 | -10.25 | 0.00 | 10.26 | 30.80 | 61.66 | 1.66 | 1.05 | 0.000 | 0.002 |
| 125 | 1.8 | 0.5206 | -61.20 | -30.64 | -10.22 | 0.00 | 10.23 | 30.70 | 61.47 | 1.47 | 0.24 | 0.000 | 0.002 |

### nfet_01v8 W=0.65 L=0.15

| T (C) | abs(V_DS) (V) | cc Vth at 0 (V) | -60 | -30 | -10 | 0 | +10 | +30 | +60 | worst cc | worst gm | worst model | worst veff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 | 0.05 | 0.7464 | -60.50 | -30.27 | -10.09 | 0.00 | 10.10 | 30.31 | 60.67 | 0.67 | 0.53 | 0.000 | 0.001 |
| -40 | 1.8 | 0.6544 | -60.40 | -30.22 | -10.08 | 0.00 | 10.08 | 30.25 | 60.54 | 0.54 | 0.07 | 0.000 | 0.001 |
| 25 | 0.05 | 0.6938 | -60.57 | -30.31 | -10.11 | 0.00 | 10.11 | 30.36 | 60.77 | 0.77 | 0.86 | 0.000 | 0.001 |
| 25 | 1.8 | 0.5980 | -60.48 | -30.26 | -10.09 | 0.00 | 10.10 | 30.31 | 60.65 | 0.65 | 0.23 | 0.000 | 0.001 |
| 125 | 0.05 | 0.6263 | -60.67 | -30.37 | -10.13 | 0.00 | 10.14 | 30.44 | 60.95 | 0.95 | 1.32 | 0.000 | 0.001 |
| 125 | 1.8 | 0.5167 | -60.58 | -30.32 | -10.11 | 0.00 | 10.12 | 30.38 | 60.83 | 0.83 | 0.58 | 0.000 | 0.001 |

### special_nfet_01v8 W=0.36 L=0.15

| T (C) | abs(V_DS) (V) | cc Vth at 0 (V) | -60 | -30 | -10 | 0 | +10 | +30 | +60 | worst cc | worst gm | worst model | worst veff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 | 0.05 | 0.7277 | -61.31 | -30.68 | -10.23 | 0.00 | 10.24 | 30.72 | 61.49 | 1.49 | 0.66 | 0.000 | 0.000 |
| -40 | 1.8 | 0.6378 | -61.05 | -30.55 | -10.19 | 0.00 | 10.19 | 30.58 | 61.20 | 1.20 | 0.43 | 0.000 | 0.000 |
| 25 | 0.05 | 0.6672 | -61.40 | -30.73 | -10.25 | 0.00 | 10.25 | 30.78 | 61.61 | 1.61 | 1.02 | 0.000 | 0.000 |
| 25 | 1.8 | 0.5758 | -61.16 | -30.61 | -10.21 | 0.00 | 10.21 | 30.65 | 61.35 | 1.35 | 0.29 | 0.000 | 0.000 |
| 125 | 0.05 | 0.5885 | -61.52 | -30.80 | -10.27 | 0.00 | 10.28 | 30.87 | 61.81 | 1.81 | 1.52 | 0.000 | 0.000 |
| 125 | 1.8 | 0.4861 | -61.33 | -30.70 | -10.24 | 0.00 | 10.25 | 30.77 | 61.60 | 1.60 | 0.16 | 0.000 | 0.000 |

### pfet_01v8_hvt W=0.42 L=0.15

| T (C) | abs(V_DS) (V) | cc Vth at 0 (V) | -60 | -30 | -10 | 0 | +10 | +30 | +60 | worst cc | worst gm | worst model | worst veff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 | 0.05 | 0.9840 | -54.88 | -27.53 | -9.21 | 0.00 | 9.23 | 27.74 | 55.68 | 5.12 | 8.12 | 0.000 | 0.019 |
| -40 | 1.8 | 0.9110 | -55.29 | -27.70 | -9.25 | 0.00 | 9.26 | 27.84 | 55.83 | 4.71 | 4.98 | 0.000 | 0.024 |
| 25 | 0.05 | 0.8697 | -53.75 | -26.95 | -9.00 | 0.00 | 9.04 | 27.16 | 54.51 | 6.25 | 10.92 | 0.000 | 0.019 |
| 25 | 1.8 | 0.7825 | -54.52 | -27.32 | -9.12 | 0.00 | 9.13 | 27.43 | 54.99 | 5.48 | 6.25 | 0.000 | 0.023 |
| 125 | 0.05 | 0.6975 | -52.18 | -26.17 | -8.74 | 0.00 | 8.76 | 26.33 | 52.84 | 7.82 | 15.49 | 0.000 | 0.018 |
| 125 | 1.8 | 0.5869 | -53.66 | -26.87 | -8.97 | 0.00 | 8.97 | 26.96 | 54.02 | 6.34 | 7.70 | 0.000 | 0.022 |

### pfet_01v8_hvt W=0.55 L=0.15

| T (C) | abs(V_DS) (V) | cc Vth at 0 (V) | -60 | -30 | -10 | 0 | +10 | +30 | +60 | worst cc | worst gm | worst model | worst veff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 | 0.05 | 0.9866 | -55.05 | -27.63 | -9.23 | 0.00 | 9.25 | 27.83 | 55.89 | 4.95 | 8.07 | 0.000 | 0.017 |
| -40 | 1.8 | 0.9024 | -55.30 | -27.72 | -9.25 | 0.00 | 9.27 | 27.86 | 55.88 | 4.70 | 4.92 | 0.000 | 0.020 |
| 25 | 0.05 | 0.8610 | -53.54 | -26.86 | -8.97 | 0.00 | 8.99 | 27.05 | 54.29 | 6.46 | 12.02 | 0.000 | 0.017 |
| 25 | 1.8 | 0.7614 | -54.25 | -27.18 | -9.07 | 0.00 | 9.08 | 27.29 | 54.71 | 5.75 | 6.38 | 0.000 | 0.021 |
| 125 | 0.05 | 0.6739 | -51.55 | -25.85 | -8.64 | 0.00 | 8.65 | 26.00 | 52.17 | 8.45 | 18.81 | 0.000 | 0.018 |
| 125 | 1.8 | 0.5485 | -53.22 | -26.64 | -8.89 | 0.00 | 8.90 | 26.71 | 53.52 | 6.78 | 7.72 | 0.000 | 0.021 |

### pfet_01v8_hvt W=0.64 L=0.15

| T (C) | abs(V_DS) (V) | cc Vth at 0 (V) | -60 | -30 | -10 | 0 | +10 | +30 | +60 | worst cc | worst gm | worst model | worst veff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 | 0.05 | 0.9960 | -55.31 | -27.75 | -9.27 | 0.00 | 9.29 | 27.96 | 56.16 | 4.69 | 7.46 | 0.000 | 0.016 |
| -40 | 1.8 | 0.9027 | -55.34 | -27.74 | -9.26 | 0.00 | 9.28 | 27.89 | 55.95 | 4.66 | 4.62 | 0.000 | 0.019 |
| 25 | 0.05 | 0.8680 | -53.78 | -26.98 | -9.02 | 0.00 | 9.03 | 27.15 | 54.52 | 6.22 | 11.29 | 0.000 | 0.016 |
| 25 | 1.8 | 0.7588 | -54.23 | -27.17 | -9.07 | 0.00 | 9.08 | 27.29 | 54.71 | 5.77 | 6.09 | 0.000 | 0.019 |
| 125 | 0.05 | 0.6776 | -51.73 | -25.94 | -8.67 | 0.00 | 8.68 | 26.09 | 52.33 | 8.27 | 18.12 | 0.000 | 0.017 |
| 125 | 1.8 | 0.5431 | -53.17 | -26.62 | -8.88 | 0.00 | 8.89 | 26.69 | 53.48 | 6.83 | 7.60 | 0.000 | 0.020 |

### pfet_01v8_hvt W=1 L=0.15

| T (C) | abs(V_DS) (V) | cc Vth at 0 (V) | -60 | -30 | -10 | 0 | +10 | +30 | +60 | worst cc | worst gm | worst model | worst veff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 | 0.05 | 1.0307 | -56.04 | -28.11 | -9.39 | 0.00 | 9.41 | 28.34 | 56.92 | 3.96 | 6.17 | 0.000 | 0.012 |
| -40 | 1.8 | 0.9202 | -55.71 | -27.93 | -9.33 | 0.00 | 9.35 | 28.12 | 56.43 | 4.29 | 4.04 | 0.000 | 0.016 |
| 25 | 0.05 | 0.8971 | -54.40 | -27.30 | -9.12 | 0.00 | 9.14 | 27.48 | 55.19 | 5.60 | 9.51 | 0.000 | 0.014 |
| 25 | 1.8 | 0.7695 | -54.44 | -27.28 | -9.11 | 0.00 | 9.13 | 27.42 | 55.00 | 5.56 | 5.47 | 0.000 | 0.017 |
| 125 | 0.05 | 0.6990 | -52.22 | -26.18 | -8.75 | 0.00 | 8.77 | 26.34 | 52.86 | 7.78 | 16.08 | 0.000 | 0.014 |
| 125 | 1.8 | 0.5472 | -53.28 | -26.68 | -8.90 | 0.00 | 8.91 | 26.77 | 53.64 | 6.72 | 7.24 | 0.000 | 0.018 |
