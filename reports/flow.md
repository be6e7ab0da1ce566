# lpflow_block through OpenROAD on Yaps's Liberty

Written by `flow/run.sh` on 2026-12-17 from the run in `/work/main/out/flow`. The design (flow/designs/lpflow_block) puts each of the seven lpflow cells on a timed path; the flow (OpenROAD-flow-scripts, sky130hd) reads the kit's shipped sky130_fd_sc_hd__tt_025C_1v80 Liberty with these cells replaced by Yaps's models (docs/flow.md):

- `lpflow_clkbufkapwr_2__n+0mV_p+0mV_25C.lib` (dvthn=0mV dvthp=0mV temp=25C vth=cc)
- `lpflow_clkinvkapwr_8__n+0mV_p+0mV_25C.lib` (dvthn=0mV dvthp=0mV temp=25C vth=cc)
- `lpflow_inputiso0p_1__n+0mV_p+0mV_25C.lib` (dvthn=0mV dvthp=0mV temp=25C vth=cc)
- `lpflow_inputiso1n_1__n+0mV_p+0mV_25C.lib` (dvthn=0mV dvthp=0mV temp=25C vth=cc)
- `lpflow_inputisolatch_1__n+0mV_p+0mV_25C.lib` (dvthn=0mV dvthp=0mV temp=25C vth=cc)
- `lpflow_isobufsrc_4__n+0mV_p+0mV_25C.lib` (dvthn=0mV dvthp=0mV temp=25C vth=cc)
- `lpflow_isobufsrckapwr_16__n+0mV_p+0mV_25C.lib` (dvthn=0mV dvthp=0mV temp=25C vth=cc)

Tools: openroad 26Q2; Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0); OpenSTA 3.1.0; KLayout 0.30.8; magic 8.3.629; netgen 1.5.321; cores 2.

## Checks

| check | verdict | measured |
|---|---|---|
| merged Liberty read by OpenSTA | pass | 0 warnings (the shipped file alone: 0); 7 cells equal to Yaps's files as OpenSTA reads them |
| flow to GDS, ODB, SPEF | pass | see the run times below |
| power grid (PSM) | pass | VDD and VSS: every shape connected; 3 KAPWR strips bridged to VPWR |
| DRC (KLayout, sky130A_mr.drc) | pass | 0 violations over 236 rules |
| LVS (Magic, Netgen) | pass | Circuits match uniquely. 32 cell instances, 40 nets; 15 circuits compared |
| timing (OpenSTA, SPEF, then SDF) | pass | 0 warnings; 0 unannotated and 0 partly annotated drivers with the SPEF; 0 and 0 arcs not annotated with the SDF (delays, checks); 30 path ends |
| against ngspice of the extracted layout (Magic RC) | pass | 20 paths and launches, worst 2.9% (bound 10%); report_power -2.8% on VDD (bound 10%) |

## Run time

Wall-clock seconds of each step on 2 cores (the flow's threads: 2).

| step | s | verdict |
|---|---:|---|
| liberty | 4.7 | pass |
| flow | 90.8 | pass |
| power_grid | 0.0 | pass |
| drc | 6.6 | pass |
| lvs | 1.9 | pass |
| sta | 1.9 | pass |
| spice | 134.2 | pass |
| total | 240.1 | |

The flow's stages, as it logs them (whole seconds, peak MB); the flow step's wall time also holds make's own work and each tool's start-up between them:

1_1_yosys_canonicalize 0 (65), 1_2_yosys 3 (68), 1_synth 1 (112), 2_1_floorplan 1 (132), 2_2_floorplan_macro 1 (109), 2_3_floorplan_tapcell 1 (110), 2_4_floorplan_pdn 1 (112), 3_1_place_gp_skip_io 1 (111), 3_2_place_iop 0 (110), 3_3_place_gp 1 (209), 3_4_place_resized 1 (131), 3_5_place_dp 1 (113), 4_1_cts 13 (156), 5_1_grt 6 (224), 5_2_route 8 (567), 5_3_fillcell 1 (111), 6_1_fill 1 (110), 6_1_merge 2 (382), 6_report 4 (171), Total 47 (567).

## Worst paths

Worst slack per path group, setup (max) and hold (min), with the SPEF:

| group | check | slack (ns) | startpoint | endpoint |
|---|---|---:|---|---|
| clk | setup | 1.2086 | `u_latch/Q` | `dout[1]$_DFF_P_/D` |
| clk | hold | 0.3481 | `r_in[1]$_DFF_P_/Q` | `u_latch/D` |

Every constrained endpoint's worst path: slack with the SPEF and with the SDF written from it (largest difference 2.0e-06 ns setup, 7.4e-04 ns hold: the SDF holds one value per check), and the instances from startpoint to endpoint (cell in brackets):

| check | SPEF (ns) | SDF (ns) | startpoint | endpoint | through |
|---|---:|---:|---|---|---|
| setup | 1.2086 | 1.2086 | `u_latch/Q` | `dout[1]$_DFF_P_/D` | lpflow_inputisolatch_1 (u_latch) > lpflow_isobufsrckapwr_16 (u_isobufk) > dfxtp_1 (dout[1]$_DFF_P_) |
| setup | 1.4759 | 1.4759 | `r_sleep_b$_DFF_P_/Q` | `u_latch/D` | dfxtp_1 (r_sleep_b$_DFF_P_) > lpflow_inputiso1n_1 (u_iso1n) > lpflow_inputisolatch_1 (u_latch) |
| setup | 2.0070 | 2.0070 | `dout[3]$_DFF_P_/Q` | `dout[3]` | dfxtp_1 (dout[3]$_DFF_P_) > clkdlybuf4s50_1 (output9) |
| setup | 2.0865 | 2.0865 | `dout[1]$_DFF_P_/Q` | `dout[1]` | dfxtp_1 (dout[1]$_DFF_P_) > clkdlybuf4s50_1 (output7) |
| setup | 2.0977 | 2.0977 | `dout[2]$_DFF_P_/Q` | `dout[2]` | dfxtp_1 (dout[2]$_DFF_P_) > clkdlybuf4s50_1 (output8) |
| setup | 2.1008 | 2.1008 | `dout[0]$_DFF_P_/Q` | `dout[0]` | dfxtp_1 (dout[0]$_DFF_P_) > clkdlybuf4s50_1 (output6) |
| setup | 2.9975 | 2.9975 | `sleep` | `r_sleep_b$_DFF_P_/D` | clkdlybuf4s50_1 (input5) > inv_1 (_1_) > dfxtp_1 (r_sleep_b$_DFF_P_) |
| setup | 3.0148 | 3.0148 | `r_sleep$_DFF_P_/Q` | `dout[0]$_DFF_P_/D` | dfxtp_1 (r_sleep$_DFF_P_) > lpflow_inputiso0p_1 (u_iso0p) > lpflow_isobufsrc_4 (u_isobuf) > dfxtp_1 (dout[0]$_DFF_P_) |
| setup | 3.0330 | 3.0330 | `din[2]` | `r_in[2]$_DFF_P_/D` | clkdlybuf4s50_1 (input3) > dfxtp_1 (r_in[2]$_DFF_P_) |
| setup | 3.0471 | 3.0471 | `din[0]` | `r_in[0]$_DFF_P_/D` | clkdlybuf4s50_1 (input1) > dfxtp_1 (r_in[0]$_DFF_P_) |
| setup | 3.0684 | 3.0684 | `sleep` | `r_sleep$_DFF_P_/D` | clkdlybuf4s50_1 (input5) > dfxtp_1 (r_sleep$_DFF_P_) |
| setup | 3.1089 | 3.1089 | `din[1]` | `r_in[1]$_DFF_P_/D` | clkdlybuf4s50_1 (input2) > dfxtp_1 (r_in[1]$_DFF_P_) |
| setup | 3.1159 | 3.1159 | `din[3]` | `r_in[3]$_DFF_P_/D` | clkdlybuf4s50_1 (input4) > dfxtp_1 (r_in[3]$_DFF_P_) |
| setup | 3.1683 | 3.1683 | `r_sleep$_DFF_P_/Q` | `dout[2]$_DFF_P_/D` | dfxtp_1 (r_sleep$_DFF_P_) > lpflow_inputiso0p_1 (u_iso0p_2) > dfxtp_1 (dout[2]$_DFF_P_) |
| setup | 3.3338 | 3.3338 | `r_sleep_b$_DFF_P_/Q` | `dout[3]$_DFF_P_/D` | dfxtp_1 (r_sleep_b$_DFF_P_) > lpflow_inputiso1n_1 (u_iso1n_3) > dfxtp_1 (dout[3]$_DFF_P_) |
| hold | 0.3481 | 0.3481 | `r_in[1]$_DFF_P_/Q` | `u_latch/D` | dfxtp_1 (r_in[1]$_DFF_P_) > lpflow_inputiso1n_1 (u_iso1n) > lpflow_inputisolatch_1 (u_latch) |
| hold | 0.4364 | 0.4364 | `r_in[3]$_DFF_P_/Q` | `dout[3]$_DFF_P_/D` | dfxtp_1 (r_in[3]$_DFF_P_) > lpflow_inputiso1n_1 (u_iso1n_3) > dfxtp_1 (dout[3]$_DFF_P_) |
| hold | 0.4474 | 0.4475 | `r_in[2]$_DFF_P_/Q` | `dout[2]$_DFF_P_/D` | dfxtp_1 (r_in[2]$_DFF_P_) > lpflow_inputiso0p_1 (u_iso0p_2) > dfxtp_1 (dout[2]$_DFF_P_) |
| hold | 0.5702 | 0.5709 | `r_in[0]$_DFF_P_/Q` | `dout[0]$_DFF_P_/D` | dfxtp_1 (r_in[0]$_DFF_P_) > lpflow_inputiso0p_1 (u_iso0p) > lpflow_isobufsrc_4 (u_isobuf) > dfxtp_1 (dout[0]$_DFF_P_) |
| hold | 0.7453 | 0.7453 | `r_sleep$_DFF_P_/Q` | `dout[1]$_DFF_P_/D` | dfxtp_1 (r_sleep$_DFF_P_) > lpflow_isobufsrckapwr_16 (u_isobufk) > dfxtp_1 (dout[1]$_DFF_P_) |
| hold | 0.8214 | 0.8214 | `din[3]` | `r_in[3]$_DFF_P_/D` | clkdlybuf4s50_1 (input4) > dfxtp_1 (r_in[3]$_DFF_P_) |
| hold | 0.8298 | 0.8298 | `din[1]` | `r_in[1]$_DFF_P_/D` | clkdlybuf4s50_1 (input2) > dfxtp_1 (r_in[1]$_DFF_P_) |
| hold | 0.8734 | 0.8734 | `sleep` | `r_sleep$_DFF_P_/D` | clkdlybuf4s50_1 (input5) > dfxtp_1 (r_sleep$_DFF_P_) |
| hold | 0.8960 | 0.8960 | `din[0]` | `r_in[0]$_DFF_P_/D` | clkdlybuf4s50_1 (input1) > dfxtp_1 (r_in[0]$_DFF_P_) |
| hold | 0.8981 | 0.8981 | `sleep` | `r_sleep_b$_DFF_P_/D` | clkdlybuf4s50_1 (input5) > inv_1 (_1_) > dfxtp_1 (r_sleep_b$_DFF_P_) |
| hold | 0.9100 | 0.9100 | `din[2]` | `r_in[2]$_DFF_P_/D` | clkdlybuf4s50_1 (input3) > dfxtp_1 (r_in[2]$_DFF_P_) |
| hold | 1.8298 | 1.8298 | `dout[0]$_DFF_P_/Q` | `dout[0]` | dfxtp_1 (dout[0]$_DFF_P_) > clkdlybuf4s50_1 (output6) |
| hold | 1.8328 | 1.8328 | `dout[2]$_DFF_P_/Q` | `dout[2]` | dfxtp_1 (dout[2]$_DFF_P_) > clkdlybuf4s50_1 (output8) |
| hold | 1.8436 | 1.8436 | `dout[1]$_DFF_P_/Q` | `dout[1]` | dfxtp_1 (dout[1]$_DFF_P_) > clkdlybuf4s50_1 (output7) |
| hold | 1.9251 | 1.9251 | `dout[3]$_DFF_P_/Q` | `dout[3]` | dfxtp_1 (dout[3]$_DFF_P_) > clkdlybuf4s50_1 (output9) |

Yaps's cells on these paths: lpflow_clkbufkapwr_2, lpflow_clkinvkapwr_8, lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_inputisolatch_1, lpflow_isobufsrc_4, lpflow_isobufsrckapwr_16 (on clock paths, sinks included: lpflow_clkbufkapwr_2, lpflow_clkinvkapwr_8, lpflow_inputisolatch_1). Shipped models on them: clkbuf_4, clkdlybuf4s50_1, dfxtp_1, inv_1.

## Against ngspice of the extracted layout

Magic extracted the routed design from its DEF (net names kept) with the kit's cell layouts and the wiring's resistance (docs/flow.md): 10337 resistors and 6430 capacitors in the top cell. On the supplies it wrote 5175 resistors on VDD (0.00126 to 44 ohm, median 9.3; 0 above 10 kohm) and 5120 on VSS (0.0018 to 44 ohm, median 9.3; 0 above 10 kohm): the rails, straps and vias. They are removed and every node of each supply joined: the supplies are ideal sources at the rails (inside each cell Magic's resistances from the cell's rail pins to its devices stay). 39 resistors remain on 9 signal nets (clk, din[0], din[1], din[2], din[3], dout[0], dout[2], dout[3], sleep; extresist builds no network on the nets that join cells only); every net keeps its capacitances. Resistors below 1 ohm are shorted (190 in the cells, 2 at the top).

ngspice (the kit's tt models) ran 13 clock cycles of 4.0 ns (the SDC's clock; inputs their input delay after the rising edge, ideal edges, outputs unloaded, as the SDC sets no driving cell or load; flow/designs/lpflow_block/stimulus.txt). Each path's arrival at the endpoint's D pin from the launching clock edge at the clock port: OpenSTA with the SPEF against ngspice, error = (OpenSTA - ngspice) / ngspice.

| check | launch | startpoint | endpoint | clock edge | ngspice (ps) | Yaps (ps) | error | shipped (ps) | error |
|---|---|---|---|---|---:|---:|---:|---:|---:|
| setup | rise | `r_sleep$_DFF_P_/Q` | `dout[0]$_DFF_P_/D` | rise | 974.7 | 947.1 | -2.8% | 930.1 | -4.6% |
| setup | fall | `r_sleep$_DFF_P_/Q` | `dout[0]$_DFF_P_/D` | rise | 1159.5 | 1160.6 | 0.1% | 1130.6 | -2.5% |
| hold | rise | `r_in[0]$_DFF_P_/Q` | `dout[0]$_DFF_P_/D` | rise | 896.8 | 882.1 | -1.6% | 877.9 | -2.1% |
| hold | fall | `r_in[0]$_DFF_P_/Q` | `dout[0]$_DFF_P_/D` | rise | 915.3 | 915.1 | -0.0% | 896.0 | -2.1% |
| setup | rise | `u_latch/Q` | `dout[1]$_DFF_P_/D` | fall | 971.3 | 951.9 | -2.0% | 974.0 | 0.3% |
| setup | fall | `u_latch/Q` | `dout[1]$_DFF_P_/D` | fall | 1047.6 | 1036.5 | -1.1% | 998.3 | -4.7% |
| hold | rise | `r_sleep$_DFF_P_/Q` | `dout[1]$_DFF_P_/D` | rise | 1112.1 | 1080.1 | -2.9% | 1080.5 | -2.8% |
| hold | fall | `r_sleep$_DFF_P_/Q` | `dout[1]$_DFF_P_/D` | rise | 1049.9 | 1063.4 | 1.3% | 1083.2 | 3.2% |
| setup | rise | `r_sleep$_DFF_P_/Q` | `dout[2]$_DFF_P_/D` | rise | 1105.2 | 1073.8 | -2.8% | 1082.5 | -2.1% |
| setup | fall | `r_sleep$_DFF_P_/Q` | `dout[2]$_DFF_P_/D` | rise | 1019.0 | 1027.4 | 0.8% | 1001.5 | -1.7% |
| hold | rise | `r_in[2]$_DFF_P_/Q` | `dout[2]$_DFF_P_/D` | rise | 770.7 | 762.2 | -1.1% | 762.3 | -1.1% |
| hold | fall | `r_in[2]$_DFF_P_/Q` | `dout[2]$_DFF_P_/D` | rise | 778.5 | 780.0 | 0.2% | 783.2 | 0.6% |
| setup | rise | `r_sleep_b$_DFF_P_/Q` | `dout[3]$_DFF_P_/D` | rise | 983.9 | 975.2 | -0.9% | 955.1 | -2.9% |
| setup | fall | `r_sleep_b$_DFF_P_/Q` | `dout[3]$_DFF_P_/D` | rise | 880.3 | 880.8 | 0.1% | 860.5 | -2.3% |
| hold | rise | `r_in[3]$_DFF_P_/Q` | `dout[3]$_DFF_P_/D` | rise | 828.8 | 817.6 | -1.4% | 806.2 | -2.7% |
| hold | fall | `r_in[3]$_DFF_P_/Q` | `dout[3]$_DFF_P_/D` | rise | 936.6 | 938.3 | 0.2% | 918.7 | -1.9% |
| setup | rise | `r_sleep_b$_DFF_P_/Q` | `u_latch/D` | rise | 981.1 | 975.4 | -0.6% | 953.5 | -2.8% |
| setup | fall | `r_sleep_b$_DFF_P_/Q` | `u_latch/D` | rise | 878.5 | 881.1 | 0.3% | 860.0 | -2.1% |
| hold | rise | `r_in[1]$_DFF_P_/Q` | `u_latch/D` | rise | 831.0 | 821.5 | -1.1% | 809.2 | -2.6% |
| hold | fall | `r_in[1]$_DFF_P_/Q` | `u_latch/D` | rise | 936.0 | 940.8 | 0.5% | 919.4 | -1.8% |

- Yaps, max rise r_sleep$_DFF_P_/Q -> dout[0]$_DFF_P_/D: OpenSTA's path (through u_iso0p/SLEEP, u_iso0p/X, u_isobuf/A, u_isobuf/X, 1219.0 ps) did not switch the pin in ngspice (a pin of it moved after the endpoint did); the other analysis's path from the same launch to the same transition, through u_isobuf/SLEEP, u_isobuf/X, did, and is the one compared.
- shipped, max rise r_sleep$_DFF_P_/Q -> dout[0]$_DFF_P_/D: OpenSTA's path (through u_iso0p/SLEEP, u_iso0p/X, u_isobuf/A, u_isobuf/X, 1205.3 ps) did not switch the pin in ngspice (a pin of it moved after the endpoint did); the other analysis's path from the same launch to the same transition, through u_isobuf/SLEEP, u_isobuf/X, did, and is the one compared.

Worst error: Yaps 2.9%, shipped 4.7% (bound 10%, the specification's whole-path bound).

Power over 10 cycles (40.0 ns), every driver's activity and duty as ngspice measured them (checks/spice/activity.tcl). VDD is the one supply rail: the KAPWR pins are bridged to VPWR in the layout, so the two cannot be measured apart. ngspice: 1.367e-11 J, 0.0003418 W.

| Liberty | internal (W) | switching (W) | leakage (W) | total (W) | error |
|---|---:|---:|---:|---:|---:|
| yaps | 0.0002588 | 7.339e-05 | 2.307e-10 | 0.0003322 | -2.8% |
| shipped | 0.000255 | 7.085e-05 | 1.993e-10 | 0.0003259 | -4.7% |

Time: extract 13.4, ngspice 116.1, sta_paths 1.9, sta_power_and_compare 2.1, total 134.1 s.
