# Proof harness

How CI proves a landing (issue 5). Every figure comes from our own ngspice runs;
`reports/ci_summary.md` holds the last full run's numbers.

## Gates

Every bound below is a gate of the registry (`src/util/Gates.cc`, `yaps gates`): its form, limit, floor, the
measured reason and where it applies, once. `tests/unit/test_gates.cc` feeds each a value just inside and just past
every side and kind of its bound; `tests/spice/test_spec.cc` holds the SDC boundary and our Liberty headers to the
spec; `tests/unit/test_house_rules.cc` checks the house rules a reading of the tree can check.

## Model checker: `yaps verify`

```sh
build/yaps verify --lib samples/lpflow_isobufsrc_4__n+0mV_p+0mV_25C.lib [--netlist CELL=FILE] [--entries N --seed S]
```

An independent SPICE reference for every entry type of a Liberty file (docs/verify.md): its own testbenches
(`decks/ref/`), its own measures and energy accounting (`src/verify/`), compared entry by entry within the
bounds of `src/verify/VerifyBounds.cc`. It replaced `yaps check`, which characterised the cells again with the
same planner and decks and so agreed with any model those shared parts got wrong. Exit code 3 on failure.

## Planted faults (tests/cases/faults/, written by make_faults.py)

| case | edit | caught by |
|---|---|---|
| `inputiso1n_1_rise_fall_swapped.lib` | cell_rise ↔ cell_fall on A->X | A->X cell_rise 354% at [6,0] (model 0.5387, direct 0.1186 ns); cell_fall 78% |
| `isobufsrc_4_cap_in_fF.lib` | pin A capacitance ×1000 (fF under pF) | pin A capacitance 99900% (model 2.0566, direct 0.0020566 pF) |
| `isobufsrc_4_wrong_sense.lib` | SLEEP->X positive_unate | SLEEP->X timing_sense, entry [0]: model positive_unate, direct negative_unate |
| `clkbufkapwr_2_energy_on_vpwr.lib` | A->X group related_pg_pin KAPWR → VPWR | both groups named; KAPWR rise_power 100% at [0,0] (model 0, direct 0.00961 pJ); VPWR rise_power at [6,6] model 0.4673 pJ, direct 0 |
| `inputiso1n_1_pullup_2L.spice` | X7 (output pull-up) l 0.15 → 0.30 µm | A->X cell_rise 49% at [0,6] (model 1.290, direct 2.537 ns), and 11 more tables |
| `isobufsrc_4_pulldown_2L.spice` | output pull-down l doubled | a model characterised from it fails `yaps verify` against the kit's netlist on A->X cell_fall (Verify.DoubledPullDownLengthOfIsobufsrc4IsCaught) |

The timing-sense fault is caught on a categorical entry: the direct run measures the output's direction on each
input edge (decks/arc.sp finds the crossings whichever way the output moves) and writes the sense it saw,
checked against the function; the model's sense must be that one. Until issue 14 the direct run copied the
shipped sense, so this case compared two strings from the kit. The kvt fault and the surrogate playback belong to
`yaps validate` (below). A predicted model (`yaps_origin : "predicted"`) is played back by `yaps verify` too
(StaProof.PredictedChainDelayAgreesWithNgspiceAtHeldOutPoint verifies the Liberty it predicts).

## The sensitivity model played back (issue 5, item 5)

Neither OpenSTA nor Yosys reads the surrogate itself; CI plays it back against ngspice
(`tests/spice/test_surrogate.cc`, `test_sta.cc`) on lpflow_clkbufkapwr_2 (its base set: three anchors of eleven
runs each, 33 runs at tstep 2 ps, 5 minutes on 2 cores; reports/validate.md has all seven cells):

- `SurrogateSpice.HeldOutPointsWithinFivePercent`: 3 held-out points (seed 11), every timing and power entry
  predicted against a direct run, worst error ≤ 5% (or within the measured noise of one run);
- `SurrogateSpice.KvtFaultCaughtBySameCheck`: the same check fails the surrogate with kvt's sign flipped, through
  a basis-served entry;
- `StaProof.PredictedChainDelayAgreesWithNgspiceAtHeldOutPoint`: Liberty predicted at (+37.5 mV, −41.5 mV,
  108 °C) for in → clkbufkapwr_2 → clkbufkapwr_2 → clkbufkapwr_2 → out (`tests/cases/designs/chain_kapwr.v`),
  OpenSTA's data arrival (sum of cell delays) against the chain's transient built from the kit's transistor
  netlists at that point (`char/GateDeck`: the same delvto on every instance, the same temperature), ≤ 10%
  on both edges.

## Yosys (synth/map.tcl)

`yosys -c synth/map.tcl` with `YAPS_LIBERTY_FILE`, `YAPS_DESIGN`, `YAPS_MAPPED`, `YAPS_MAPPER`:
`read_liberty -lib`, `synth`, `dfflibmap -liberty`, then
- `abc -liberty` on the merged library of all seven cells (`writeMergedLibrary`);
- `extract` on a one-cell library: ABC refuses a library with one cell class ("Library with only 1 cell
  classes cannot be used", measured), so the cell's own function, read from its Liberty, is matched in the
  synthesised gates. The buffer (clkbufkapwr_2) is instantiated: Yosys removes a buffer as no logic.

`tests/cases/designs/<cell>.v` use each cell's function; `iso_domain.v` instantiates the isolation cells, the
KAPWR buffer/gate/inverter and the latch (semantics Yosys cannot infer) and leaves its plain logic
`(a_iso & ~b_iso) | ~c_iso` and `~sleep` to ABC, which maps them onto inputiso0p_1, inputiso1n_1 and
clkinvkapwr_8. The script fails if a generic Yosys cell remains.

## OpenSTA against ngspice (sta/report_power.tcl, sta/path_delay.tcl, decks/netlist_tran.sp)

- `report_power` on the mapped iso_domain netlist with `iso_domain_power.sdc` (clk 10 ns, a 1 and d 0.5
  transitions per period, sleep/b/c held, 0.05 ns input slews, 5 fF loads). The same netlist is built from the
  kit's transistor subckts and run in ngspice with the same stimulus; the supplies' average power over 40 ns
  minus STA's instance switching and leakage power is the direct internal power (input nets are charged by the
  ideal sources, which neither side counts). Bound 10% on internal and total power (the whole-path bound:
  a design sums many interpolated look-ups, each held to 5%).
- The chain in → inputiso1n_1 → clkbufkapwr_2 → isobufsrc_4 → out (10 fF): `report_checks` data arrival
  (sum of cell delays) against the 50%-to-50% delay of the chain's transient, ≤ 10% for both edges.
  The gate-level decks come from `src/char/GateDeck` (structural Verilog to the kit's subckts, at a condition).

Tests: `tests/spice/test_verify.cc` (Verify.*: the faults above and the mutations of docs/verify.md), `test_synth.cc` (Synth.*), `test_sta.cc` (StaProof.*),
`test_surrogate.cc` (SurrogateSpice.*).
