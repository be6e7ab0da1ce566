<!-- SPDX-License-Identifier: Apache-2.0 -->
# Sensitivity and inverse-problem maths (`src/sens/`, `src/ringosc/`)

**Units.** ΔVthn, ΔVthp in mV (the requested shift of each device's constant-current
threshold, applied as calibrated delvto, docs/vth_check.md; ΔVthp counts as a
shift of |Vthp| unless `BasisConstants::pmosShiftSign = −1`), T in °C, Tr = 25 °C.
Distances are scaled: d = ‖(ΔVthn/10 mV, ΔVthp/10 mV, ΔT/10 °C)‖₂ (`ConditionScale`).
T outside −40…125 °C is flagged as extrapolation.

**Central differences** (`centralDifference`), per table entry, step h per axis:
k = (p(+h) − p(−h))/2h, c = (p(+h) − 2p(0) + p(−h))/h².
With the four mixed runs, c_np = (p(+,+) − p(+,−) − p(−,+) + p(−,−))/(4·hn·hp).
First-order model Δp = kn·ΔVthn + kp·ΔVthp + kT·ΔT; its truncation estimate is
the second-order term e = ½(cn·ΔVthn² + cp·ΔVthp² + cT·ΔT²) + c_np·ΔVthn·ΔVthp.

**Joint polynomial** (`jointPolynomial`), per entry, over the runs of a column of
anchors (same threshold base, several T): least squares in monomials n^a·p^b·t^c
of n = ΔVthn/10 mV, p = ΔVthp/10 mV, t = (T − Tr)/10 °C, taken only where the runs
identify them (docs/sensitivity.md lists which); a rank-deficient design is an
internal error (SNS-0071). Entries may be fitted as log(value) where every run is
positive (`JointOptions::logEntry`).
**Step choice** (`chooseStepSize`): fit D(h) ≈ f′ + (f‴/6)h² to derivatives taken
at several h; minimise |f‴|h²/6 + ε/h (ε = run noise) ⇒ h* = (3ε/|f‴|)^{1/3},
clamped to the allowed range.

**Basis functions** (`BasisModel`), per polarity x ∈ {n, p}:
Vth_x(T) = Vth0_x + ΔVth_x − s·kvt_x·(T − Tr) (s = `kvtSign`, +1; a planted fault sets −1),
μ(T) = (T_K/Tr_K)^(−k_x),
alpha-power drive I_x ∝ μ(T)·(VDD − Vth_x)^(α_x),
subthreshold leakage I_x ∝ μ(T)·vT²·exp(−Vth_x/(n·vT)), vT = k_B·T_K/q.
Each current is normalised to 1 at (0, 0, Tr). Delay-like entries use g_x = I0/I
(delay ∝ C·V/I), drive-like entries g_x = I/I0, leakage the subthreshold ratio.
An entry is p = a + bn·(gn − 1) + bp·(gp − 1). The six globals (α, k, kvt per
polarity; kvt in mV/K; bounds α∈[1, 2.5], k∈[0, 3], kvt∈[0, 5]) are fitted by
bounded Levenberg–Marquardt on residuals relative to each entry's rms; the
per-entry (a, bn, bp) come from linear least squares inside each residual
(variable projection). Entries of another law get weight 0 in the global fit.

**Model choice** (`TablePredictor`): an entry keeps the linear model while
|e| ≤ relTol·|p| + absFloor; otherwise the basis model with the smallest
per-entry fit rms serves it (if that rms ≤ `maxBasisFitRms`, else it is flagged).

**Re-anchoring** (`AnchorSet`): the nearest anchor in d serves; beyond
`maxDistance` the policy proposes a new anchor at the target if it is within
`maxStep`, else at the point `maxStep` along the line to it, until `maxAnchors`.

**Inverse problem** (`ringosc/`): unknowns x = (ΔVthn, ΔVthp, ΔT). Relative
change y_i(x) = (m_i(x) − m_i(0))/m_i(0). Triples of measures are ranked by
cond(A) = ‖A‖₂‖A⁻¹‖₂ = σmax/σmin of their 3×3 sensitivity rows, columns scaled
per 10 mV / 10 °C (a 1-norm variant exists). Newton: x ← x + J(x)⁻¹(y* − y(x)),
J_i = (∂m_i/∂x)/m_i(0) re-taken through the caller as `InverseOptions::relinearise`
says (Always: at every estimate; Never: the start's J throughout, a chord
iteration; WhenSlow: the last J until a step is more than half the one before,
then a new one at the estimate); each step is
scaled down so no axis moves more than 30 mV / 30 °C; stop when every component of
the step is below 0.1 mV / 0.1 °C. The final estimate averages the converged
solutions of the top m triples (with their sample standard deviation).
