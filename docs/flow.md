# Yaps's Liberty in a place-and-route flow

The specification's CI asks that OpenSTA read every Liberty, SPEF and SDF file written with no error or
warning. `flow/run.sh` puts Yaps's Liberty files where they are used: in a placed and routed design with
wires, on the kit's sky130hd platform of OpenROAD-flow-scripts (ORFS), and signs the result off.

```sh
bash flow/run.sh                                   # samples/ (nominal, 7 cells) into out/flow, report reports/flow.md
bash flow/run.sh --fresh --spice samples/extracted out/flow   # CI's run: the cells from their layouts, with the ngspice step
bash flow/run.sh --fresh --report r.md LIBDIR OUT  # another folder of Yaps's files; OUT replaced if it holds a run
bash flow/run.sh --plant tests/cases/flow/drc_met1_neck.case --from out/flow   # a planted fault, same check
bash flow/run.sh --spice --from out/flow           # paths and power against ngspice of the extracted layout
```

It needs `PDK_ROOT` (sky130A), `FLOW_HOME` (the ORFS `flow` folder), `make`, `openroad`, `yosys`, `sta`,
`klayout`, `magic` and `netgen` on `PATH`, and a Python that imports `klayout.db` (`PYTHON_EXE`, default
`python3`). Exit status 0 only when every check passes; 2 for a usage error. ctest runs it as
`Flow.LpflowBlockSignsOff` (label `spice`), then the planted cases `Flow.Planted.*` on that run.

## Steps

| step | what | pass when |
|---|---|---|
| liberty | `flow/scripts/merge_liberty.py`: the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` with the cells of every `*.lib` in LIB_DIR replaced, group for group, by Yaps's; Yaps's table templates added as `yaps_*`. A file whose units, thresholds, derate or nominal process, voltage and temperature differ from the shipped header is refused (one library holds one condition). `check_liberty.py` reads the shipped file, the merged file and each of Yaps's files with OpenSTA | no warning or error on the merged file that the shipped file alone does not give, and each replaced cell's area and input capacitances, as OpenSTA reads them, equal to those of Yaps's own file |
| flow | ORFS (`make -C $FLOW_HOME DESIGN_CONFIG=flow/designs/lpflow_block/config.mk WORK_HOME=OUT/orfs PLATFORM_DIR=<copy> LIB_FILES=<merged> NUM_CORES=2`) from Verilog to `6_final.{gds,odb,def,v,sdc,spef}` (SPEF by OpenRCX) and `6_final_pwr.v` | make succeeds and writes every product |
| power_grid | the final report's PSM connectivity check | every shape of VDD and VSS connected, no PSM warning |
| drc | `check_drc.py`: KLayout, the kit's `sky130A_mr.drc` with `feol`, `beol` and `offgrid` on, 2 threads | 0 violations, and the report defines the metal rules (the back-end rules ran) |
| lvs | `check_lvs.py`: Magic (`sky130A.magicrc`) extracts the GDS, the standard cells as subcircuits from their own layout; Netgen compares with `6_final_pwr.v`, the cells defined by the kit's `sky130_fd_sc_hd.spice`, with the kit's `sky130A_setup.tcl` | "Circuits match uniquely.", no subcircuit failing, no property error |
| sta | `check_sta.py`: OpenSTA with the merged Liberty, `6_final.v`, `6_final.sdc` and the SPEF writes an SDF (6 decimals); a second session reads that SDF instead of the SPEF | no warning or error in either session, no driver unannotated (fully or partly) by the SPEF, no delay, setup or hold arc unannotated by the SDF, the same endpoints timed in both, every slack met, and each of Yaps's cells on a timed data or clock path |
| spice (with `--spice`) | `check_spice.py`: Magic's RC extraction of the DEF, ngspice of it with the SDC's stimulus, OpenSTA with the merged Liberty and the SPEF (and the shipped Liberty, reported beside it); below | every register-to-register path and launch measured and within 10% of ngspice, report_power within 10% on VDD |

The report (`reports/flow.md`) gives each verdict with its figures, the run time of each step and of the
flow's stages, the worst slack per path group and every endpoint's worst path with the instances it
passes. Results stay in OUT: `merged/`, `orfs/` (the flow's logs, reports and results), `products/`,
`checks/<step>/` (each with a JSON summary and the tools' logs), `steps.tsv`.

## The design: flow/designs/lpflow_block

Four data bits and the isolation request are registered (the platform's `dfxtp_1`), pass through the
lpflow cells and are registered again. The clock port drives `lpflow_clkbufkapwr_2`, whose output is the
clock of every flip-flop (CTS builds its tree of shipped `clkbuf_4` behind it) and drives
`lpflow_clkinvkapwr_8`, the enable of `lpflow_inputisolatch_1`: the latch is open while the clock is low.

| bit | register to register |
|---|---|
| 0 | `lpflow_inputiso0p_1` then `lpflow_isobufsrc_4`, both with SLEEP from a register |
| 1 | `lpflow_inputiso1n_1` (SLEEP_B from a register) into the latch, the latch into `lpflow_isobufsrckapwr_16` |
| 2, 3 | `lpflow_inputiso0p_1`, `lpflow_inputiso1n_1` |

Every combinational stage between two registers is one of Yaps's models. Shipped models on timed paths:
the flip-flops, the clock tree's `clkbuf_4`, the `inv_1` that Yosys maps `~sleep` onto, and the
`clkdlybuf4s50_1` buffers the flow puts on every input and output port (the I/O paths cross only those).
The clock is 4 ns, a fifth of it outside the block on each port; the core is 60 um square.

## Flow facts, and how each is handled

- **A second library is not used.** OpenSTA links a cell to the first library read that holds it, so
  Yaps's files passed through `ADDITIONAL_LIBS` are ignored for cells the shipped file also has.
  Hence the merge, and `LIB_FILES` on make's command line (the platform's `config.mk` sets it with `=`).
- **The platform marks every lpflow cell dont_use**: the design instantiates them; synthesis keeps them.
- **The resizer removes the KAPWR clock buffer** unless it is dont_touch: global placement's
  `remove_buffers` (stage 3_3) takes `u_ckbuf` out (measured with the hook off: present in
  `2_4_floorplan_pdn.odb`, absent from `3_3_place_gp.odb`). A dont_touch instance is skipped by
  `global_connect` (measured with the mark set after the floorplan: "[WARNING ODB-0383] u_ckbuf is
  marked do not touch and will be skipped in global connections"), leaving its supplies open.
  `flow/scripts/dont_touch.tcl` runs as `POST_PDN_TCL`, after the PDN's global connections and before
  global placement. It marks only `lpflow_clkbufkapwr_*`: CTS moves the sinks of the clock net the buffer
  drives, and with the KAPWR inverter (a sink) dont_touch too it stops with "[ERROR ODB-0370] Attempt to
  disconnect term A of dont_touch instance u_ckinv" (measured). CTS's `repair_clock_inverters` clones
  the inverter next to its load (`u_ckinv` becomes `u_ckinv_10`).
- **KAPWR.** The platform's global connections match `VPWR` and `VPB`, not `KAPWR`, and its grid reaches
  the cells through the met1 follow-pin rails only, while each KAPWR cell brings KAPWR out as a met1 strip
  of its own 0.14 um (met1's minimum space) below the VPWR rail. Handled in two parts, both in
  `flow/scripts/`: `pdn.tcl` (the design's `PDN_TCL`) adds a global connection of every `KAPWR` pin to VDD
  and then sources the platform's grid; `kapwr_bridge.tcl` (`PRE_DETAIL_ROUTE_TCL`) adds, for every
  instance with a KAPWR pin, a met1 special wire of VDD filling the gap between its KAPWR strip and its
  VPWR rail over the strip's length. A single supply design, so the always-on supply is the primary one.
  The router sees the bridges (no wire fits in the gap anyway); the final report's PSM check then finds
  every shape of VDD connected (PSM-0040), LVS sees KAPWR on VDD in the layout as in the netlist.
  Without the bridges (measured) PSM reports "[WARNING PSM-0039] Unconnected instance u_ckinv_10/KAPWR"
  and the same for `u_isobufk`, then "[ERROR PSM-0069] Check connectivity failed on VDD", and the
  final report stops. The
  alternative, a copied LEF with KAPWR as a signal routed to a pin of its own, would keep a second supply
  but needs a second domain in the grid.
- **CTS dummy loads.** CTS hangs dummy inverters on leaf nets; a dummy's output drives no net, and
  OpenSTA lists it as an unannotated driver when it reads the SPEF. `CTS_ARGS` adds
  `-dont_use_dummy_load` to the platform's arguments.
- **Pins on datatype 16 only.** The flow's GDS draws the routed top-level pins (met2, met3) on the pin
  purpose only; `check_drc.py` copies the top cell's pin shapes to drawing (datatype 20) in a copy of the
  GDS before KLayout's deck, which reads metal from drawing. (On this design the routed wires under the
  pins already cover them: the deck gives 0 violations with or without the copy, measured.)
- **The final Verilog has no supplies.** `flow/scripts/write_lvs_netlist.tcl` (`POST_FINAL_REPORT_TCL`)
  writes `6_final_pwr.v` with `write_verilog -include_pwr_gnd`, every instance kept (fill and tap cells
  included: the kit's Netgen setup ignores them when `MAGIC_EXT_USE_GDS` is set, which `check_lvs.py`
  sets since the extraction is from GDS).
- **Escaped names.** The netlist keeps Yosys's escaped names (`\r_in[0]$_DFF_P_ `); `check_lvs.py` renames
  each to a plain identifier before Netgen and reports failing nets in the flow's names. With the Netgen
  installed here (1.5.321) the netlist as written also matches (measured); the renaming keeps the check
  independent of how a Netgen version splits such names.
- **TMPDIR.** The flow's tools put runtime folders and sockets under TMPDIR; `run.sh` sets it inside a
  scratch folder made by `mktemp -d /tmp/pnr.XXXXXX` (short), with the platform's copy (`cp -rL`:
  `rcx_patterns.rules` is a relative link). The scratch is removed at the end unless `--keep`.
- **ORFS's own message prefix is FLW**, so the flow's scripts use `PNR-NNNN`; `check_ids.py` (ctest
  `Flow.MessageIdsAreUnique`) checks that each id is emitted at one place.

## Planted cases (tests/cases/flow)

`flow/run.sh --plant CASE --from OUT` plants the case's fault into a finished run's products and runs the
same check script on it (`flow/scripts/plant.py`); it passes only when the check fails as the case says.

- `drc_met1_neck.case`: the longest routed met1 wire of the top cell that is 0.14 um wide and has no other
  met1 within 0.3 um of its middle is narrowed to 0.13 um over 0.5 um there (5 nm, one grid step, each
  side). DRC must fail with m1.1 and no other rule.
- `lvs_swap_iso0p.case`: `u_iso0p`'s A and SLEEP exchange their nets in the powered netlist. LVS must fail
  and name both nets (`r_in[0]`, `r_sleep`).

## Against ngspice of the extracted layout (`--spice`)

`bash flow/run.sh --spice` adds a step `spice` (`flow/scripts/check_spice.py`) after the others;
`bash flow/run.sh --spice --from out/flow` runs it alone on a finished run (about 2 minutes on 2 cores:
Magic 15 s, ngspice 98 s) and rewrites the report. Exit status non-zero on a miss. It is not part of the
default run: on Yaps's nominal samples it misses the bound (below), and the default run is what
`Flow.LpflowBlockSignsOff` holds to pass.

- **Extraction.** Magic reads the flow's DEF (`6_final.def`) onto the kit's technology LEF with
  `def read -labels`, so that every net keeps its name (the flow's GDS carries only the ports' names:
  the GDS route gives nets named `a_1059_315#`); the standard cells come from the kit's `.mag` layouts
  through the tech's search path. `flow/scripts/magic_rcx.tcl`: `extract do capacitance`, `coupling`,
  `resistance`, `extract all`, `ext2sim`, `extresist tolerance 10`, `extresist all`, `ext2spice lvs`,
  `cthresh 0`, `extresist on`. Magic reads a copy of the kit's tech (in a scratch folder) with the
  diffusions, their contacts and the wells at zero resistance, as the project's cell extraction does
  (docs/layout.md: the device models carry rdsw already). Resistors below 1 ohm are shorted (the
  project's threshold). extresist builds networks on the ports' nets and the supplies only; the nets
  that join cells keep their capacitances, lumped (their resistance is the SPEF's in OpenSTA).
- **Supply resistors, checked before simulating.** With the kit's tech as it is, Magic writes 11 299
  resistors in the top cell, 11 257 of them on VDD and VSS, 21 above 10 kohm up to 5.3 Mohm (the wells
  and the substrate under the rails: resistors between `VSS.n1157` and `VSS.n1156` of 5.3 Mohm,
  measured). With the wiring tech, 5 175 on VDD and 5 120 on VSS, 0.001 to 44 ohm (rails, straps,
  vias). The check removes every resistor whose two ends are on one supply and joins the supply's
  nodes: **the supplies are ideal sources at the rails** (the cells' own rail-to-device resistances
  stay). A resistor from a supply to a signal would stop the check (`PNR-0728`); there is none.
- **Stimulus, from the SDC.** The clock's period and waveform (`create_clock`, 4 ns), each input port's
  vector applied its `set_input_delay` (0.8 ns) after the rising edge; ideal edges (1 ps ramps) and no
  output load, since the SDC sets no driving cell, transition or load (a `set_driving_cell`,
  `set_input_transition`, `set_load` or `set_drive` stops the check: `PNR-0721`, the stimulus does not
  model it). The vectors are `flow/designs/lpflow_block/stimulus.txt` (11 rows, 13 cycles simulated).
  ngspice runs at the Liberty's `nom_temperature`, the kit's tt section (loaded as the project's decks
  do), `set num_threads=1`, gear, KLU (the sparse solver's factorisation took a third of a run), largest
  step 10 ps (at 2 ps an 8 ns run took 7 minutes; against a 5 ps run every 50% crossing of every probed
  node, 308 of them, moved by 3.6 ps at most, 0.5% of the shortest arrival compared).
- **Paths.** OpenSTA (the Liberty under test, `6_final.v`, the SDC, the SPEF; `sta_spice.tcl`) gives
  every register data pin's worst path, setup and hold, whose startpoint is a register (5 endpoints,
  10 paths), each launched rising and falling (20 rows): the arrival at the D pin less the launching
  clock edge's time (the latch's path launches at the falling edge). ngspice's figure: the 50% crossing
  of the D pin's node after the clock port's 50% crossing, in a cycle where the startpoint's output
  moves the path's way before it and no other register of the endpoint's fan-in moves until then, and
  the path's own pins moved in that order before the D pin did. Where a startpoint reaches an endpoint
  twice, the pin can move on the other path first: then the other analysis's path from the same launch
  to the same transition at the D pin (OpenSTA's min path for a setup row, max for a hold row) is
  compared if its pins moved in order, and the report says so. A path and launch that no cycle measures,
  or that no path OpenSTA names switched, fails the check. Error = (OpenSTA − ngspice) / ngspice; pass
  when every row is within 10% (the specification's whole-path bound, gate `path.delay`).
- **Power.** Every driver's activity (transitions per clock period) and duty as ngspice measured them
  over the 10 whole cycles after the warm-up (`checks/spice/activity.tcl`, `set_power_activity`; the
  clock port keeps the clock's own), then `report_power`, against VDD's energy over the same cycles
  (`.meas integ`). VDD is the one rail: the KAPWR pins are bridged to VPWR (above), so KAPWR and VPWR
  cannot be measured apart in this layout. Bound 10% (gate `path.report_power`).
- **Planted case** `tests/cases/flow/spice_path_bound.case` (`Flow.Planted.spice_path_bound`): on a real
  run's figures (`spice_figures.json`, the 20 rows of the run reported in reports/flow.md), one path's
  OpenSTA arrival is moved so that the error the check computes is 10.1% and −10.1% (the check must
  fail naming that path besides the ones the run fails by itself) and 9.9% and −9.9% (the run's own
  verdict must stand), judged by the check's own `judge()`.

### What it measured (2026-12-17, reports/flow.md)

Yaps's nominal samples: worst path error 14.3%, three rows past 10% (the latch's path to `dout[1]`
launched rising, −14.3%, and falling, −11.6%; `r_sleep` rising to `dout[2]`, −11.3%); report_power
−7.8%. The shipped Liberty on the same layout: every row within 4.7%; report_power −4.7%. The step took
141 s (Magic 31 s, ngspice 106 s; 117 s on a quiet host).

- Yaps's models are faster than the extracted layout on every row (−3.9% to −14.3%). Stage by stage on
  the worst row (`u_latch/Q` to `dout[1]`, clock falling, OpenSTA with Yaps / ngspice / OpenSTA with the
  shipped file, ps): `u_ckbuf` 79 / 90 / 87, `u_ckinv_10` 39 / 49 / 44, the latch's SLEEP_B to Q
  184 / 248 / 249, `u_isobufk` 227 / 263 / 288. On `r_sleep` to `dout[2]` the shipped flip-flop's clock
  to Q is 452 ps with Yaps's Liberty and 475 with the shipped one (514 in ngspice): Yaps's input
  capacitances of the lpflow SLEEP pins it drives are smaller. Yaps's samples come from the kit's plain
  netlists (no wiring parasitics; README: `--netlist-source plain` is the default), and the layout has
  them. The same seven cells characterised from their extracted layouts (`build/yaps char --cells all
  --netlist-source extracted`, 9 min 12 s on 2 cores, 41 decks) and merged the same way, on the same
  layout: worst path error 2.9% (every row −2.9% to +1.3%), report_power −2.8%: the check passes.
  `bash flow/run.sh --spice DIR OUT` on that folder passes every check, the step too, in 3 min 54 s on
  2 cores (the same layout, the same figures).
- `r_sleep` rising to `dout[0]`: `r_sleep` reaches `u_isobuf` twice, through `u_iso0p` to its A pin
  (OpenSTA's setup path, the later one) and directly to its SLEEP pin. SLEEP rising forces X low at
  once, so in ngspice the D pin falls on the direct path, before `u_iso0p`'s output has moved. Compared
  with the setup path the row was +23.7% (shipped) and +13.6% (Yaps); with the direct path, which is
  the one that switched, −4.6% and −9.3%.

## Not done yet

- The pairing of the extraction corner with the Liberty corner in the spec test.
- The flow's default folder is `samples/` (plain netlists), on which the step against ngspice misses
  (three rows past 10%, above): the plain netlists have no wiring. CI (`Flow.LpflowBlockSignsOff`) runs
  the flow with `--spice` on `samples/extracted`, the seven cells characterised from their extracted
  layouts at the nominal condition (`build/yaps char --cells all --netlist-source extracted --out
  samples/extracted`), where every row is within 2.9% and report_power within 2.8%.
- The supplies' own resistance (rails, straps, vias: up to 44 ohm a segment) is not simulated; the rails
  are ideal sources. Magic's extresist builds resistance networks on the ports' nets and the supplies
  only; the nets between cells are lumped capacitances in ngspice (OpenSTA uses the SPEF's resistance).
- KAPWR and VPWR are one rail in this layout (the bridges), so the power check is on VDD as a whole.
