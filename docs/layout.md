<!-- SPDX-License-Identifier: Apache-2.0 -->
# Checks of the cells' layouts

## DRC
`layout::runCellDrc` (`src/layout/CellDrc.hh`) runs Magic's full rule deck (`drc style drc(full)`, the kit's
`sky130A.magicrc`) on one cell's layout from `libs.ref/sky130_fd_sc_hd/mag`, or on a given `.mag`, and returns
Magic's count, each rule that fired with its box count, first box and extent in microns, and the seconds
Magic took. Magic runs `decks/magic_drc.tcl` in `<workDir>/drc_<cell>/`, which holds copies of the cell and
the tap, the wrapper, the script and `drc.log`; its search path is that folder only, so the kit is never
written and a missing copy is never silently replaced by the kit's. A result that is not clean is returned;
the caller decides. Messages are `LAY-0001`..`LAY-0011`: a missing layout or an unusable run folder is the
user's (1, 2, 3, 7, 10); a layout with no `FIXED_BBOX`, a tap that does not fit the row, a Magic run that
fails, stops early or cannot read a cell is ours or Magic's (4, 5, 6, 8, 9, 11).

**Well taps.** The hd cells carry no taps: the kit places `sky130_fd_sc_hd__tapvpwrvgnd_1` in every row. Checked
alone, every cell breaks the tap rules; `lpflow_clkbufkapwr_2` gives Magic's count 5: nwell.4 (all nwells
must contain metal-connected N+ taps) on its nwell, LU.3 on its four PMOS and LU.2 on its four NMOS
diffusions (no tap within 15 um). These are rules of the row, not of the cell, so the cell is checked as the
kit places it: a wrapper cell puts the cell at its origin and the tap abutting its right edge, bottoms
aligned, from both files' abutment boxes (`FIXED_BBOX`, the LEF size; a tap of another height or grid is an
error). The tap's nwell then merges with the cell's, its N+ tap reaches VPWR through li1 and metal1, and its
P+ tap reaches VGND. The wrapper is flattened before the check so that every rule sees cell and tap as one
layout; its children carry timestamp 0 so Magic recomputes their bounding boxes (with a matching timestamp it
trusts the wrapper's box lines and flatten clips the rails and the nwell overhang to them). Every rule that
still fires is then a fault of the cell.

The KAPWR cells need nothing more. Each of the seven cells has one nwell, spanning the cell, which is the
VPB pin: the row's tap ties it to VPWR. KAPWR is a metal1 strap that only feeds the PMOS sources, so it needs
no tap of its own. One tap suffices even for the widest cell, `lpflow_isobufsrckapwr_16` (14.26 um): its
farthest diffusion lies 14.1 um from the tap's, inside LU.2 and LU.3's 15 um; a wider cell would need a tap
on each side.

Measured on this machine (Magic 8.3.629, one process at a time), every cell beside its tap:

| cell | count | rules | seconds |
|---|---|---|---|
| lpflow_inputiso0p_1 | 0 | none | 1.87 |
| lpflow_inputiso1n_1 | 0 | none | 2.11 |
| lpflow_isobufsrc_4 | 0 | none | 2.06 |
| lpflow_isobufsrckapwr_16 | 0 | none | 2.53 |
| lpflow_clkbufkapwr_2 | 0 | none | 2.00 |
| lpflow_clkinvkapwr_8 | 0 | none | 2.06 |
| lpflow_inputisolatch_1 | 0 | none | 2.11 |

Seven cells take 14.8 s of Magic (16.4 s in a second run beside other builds). The check finds what it should:
in a copy of `lpflow_clkbufkapwr_2` whose X output li1 bar is 0.16 um wide (li.1 asks 0.17 um), li.1 fires
alone, on the 0.01 um strip where the width falls short (x 1.725..1.735 um, y 0.825..1.92 um, 4 boxes, Magic's
count 1); the same bar at 0.17 um is clean (`tests/cases/layout/README.md`). The tests are
`tests/spice/test_layout_drc.cc` (label spice).

## LVS

`layout/CellLvs` (`runCellLvs`) checks that a cell's layout is the circuit its schematic says, and
`tests/spice/test_layout_lvs.cc` runs it on the seven lpflow cells.

**What is compared.** Magic extracts the kit's `libs.ref/sky130_fd_sc_hd/mag/<cell>.mag` (a copy, in
`<work>/lvs_<cell>/`) with `decks/magic_extract_lvs.tcl`: `extract all`, `ext2spice lvs`, `ext2spice`:
devices and connectivity, no parasitic capacitance or resistance. Netgen
(`netgen -batch lvs "<cell>.spice <cell>" "<cell>.schematic.spice <cell>" sky130A_setup.tcl netgen_lvs.out`,
an argument vector) compares it with the cell's `.subckt` under the kit's setup
(`libs.tech/netgen/sky130A_setup.tcl`): devices by class, connectivity, pins by name, and W and L of
matched devices (1 % tolerance) after merging parallel fingers; the setup ignores ad/as/pd/ps, sa/sb/sd,
area, perim, topography and mult. Yaps reads the report back (`parseNetgenReport`): the verdict, the
device and net counts of both sides, and the first differences as Netgen prints them (counts, net and
device fragments, property errors with both values, pin table rows). Netgen pairs pins by name, so Yaps
also compares the order of the two `.subckt` lines (an instance line connects by position).
`LvsResult::match()` holds when Netgen says "Circuits match" without property errors and the orders
agree; a mismatch is a result, not an error. A cell without a layout (`LAY-0020`), a kit without the
Magic or Netgen setup (`LAY-0021`) and a netlist without the cell's `.subckt` (`LAY-0022`) are the
user's; a failed Magic run (`LAY-0023`, `LAY-0024`: no `.subckt` in its output) or Netgen run
(`LAY-0025`; Netgen exits 0 when its Tcl fails, so a missing report is the failure; `LAY-0026`: a
report without a final result) is an internal error naming the cell and the step.

**Which netlist.** The kit's CDL, `libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl`. It is the
designers' schematic: named devices (`MMIP0`), named nets (`Ab`), fingers as `m=2`. The kit's
`spice/sky130_fd_sc_hd.spice` is itself an extraction of the layout (devices `X0`..., nets `a_27_47#`),
so comparing the layout with it would compare the layout with a copy of itself. The CDL writes MOSFET
cards with short model names (`MMIP0 Ab A KAPWR VPB pfet_01v8_hvt`), which Netgen reads as its own
four-pin transistor and cannot pair with Magic's calls of the kit's device subcircuits; Yaps writes the
cell's `.subckt` for Netgen with each such card as a call of the kit's device (`XMMIP0 ...
sky130_fd_pr__pfet_01v8_hvt`), every value kept. Netgen drops a call's leading X, so the layout's `X0`
is `0` in its report and the CDL's `MMIP0` stays `MMIP0`. `LvsOptions::schematicNetlist` takes another
file in either form.

**Planted cases** (`tests/cases/layout/`, the `.subckt` of lpflow_clkbufkapwr_2 from the CDL):

| Fixture | Change | Netgen | Yaps |
|---|---|---|---|
| `lvs_clkbufkapwr_2_kit.spice` | none | Circuits match uniquely | match |
| `lvs_clkbufkapwr_2_long_l.spice` | `MMIP0` l=0.15 -> 0.30 | Circuits match uniquely; property error `sky130_fd_pr__pfet_01v8_hvt:0 vs. sky130_fd_pr__pfet_01v8_hvt:MMIP0: l circuit1: 0.15 circuit2: 0.3 (delta=66.7%, cutoff=1%)` | mismatch: property l of MMIP0, 0.15 vs 0.3 |
| `lvs_clkbufkapwr_2_pins_swapped.spice` | A and X trade places in the `.SUBCKT` line | Circuits match uniquely (pins by name) | mismatch: pin 1 is A in the layout, X in the schematic; pin 7 X against A |
| `lvs_clkbufkapwr_2_pins_rewired.spice` | the devices' A and X connections exchanged | Top level cell failed pin matching; pin table `A \| X **Mismatch**`, `X \| A **Mismatch**` | mismatch: pins A against X and X against A |

The unmodified copy matches and holds the kit's `.subckt` card for card, and each planted file differs
from it in the cards named (1, 1, 4), so each failure is its change.

**Result** (Magic 8.3.629, Netgen 1.5.321, 2 cores; seconds of one run, wall time):

| Cell | Transistors (layout = CDL with m = kit SPICE) | Devices / nets compared | Netgen | Magic s | Netgen s |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | 8 | 8 / 10 | Circuits match uniquely | 0.85 | 0.10 |
| lpflow_inputiso1n_1 | 8 | 8 / 10 | Circuits match uniquely | 0.77 | 0.09 |
| lpflow_isobufsrc_4 | 18 | 6 / 9 | Circuits match uniquely | 0.80 | 0.08 |
| lpflow_isobufsrckapwr_16 | 58 | 10 / 12 | Circuits match uniquely | 0.82 | 0.11 |
| lpflow_clkbufkapwr_2 | 6 | 4 / 7 | Circuits match uniquely | 0.79 | 0.05 |
| lpflow_clkinvkapwr_8 | 20 | 2 / 6 | Circuits match uniquely | 0.78 | 0.07 |
| lpflow_inputisolatch_1 | 16 | 16 / 15 | Circuits match uniquely | 0.99 | 0.12 |

All seven match, with the pins in the CDL's order. The six LVS tests take about 10 s; Magic's start
(Tcl and the sky130A tech file) is most of each cell's second.

## Extraction with R and C
`chr::extractCellLayout` (`decks/magic_extract.tcl`) extracts the cell with Magic's resistance extraction:
`extract do resistance`, `extract all`, `ext2sim`, then `extresist tolerance 1` and `extresist all`, so every
net, supplies included, becomes a network of its wire, contact and via resistors (the tolerance prunes no net
of these cells: 0.1, 1, 10 and 100 give the same networks). Magic reads a copy of the kit's tech in the run
folder (`chr::wiringResistanceTech`) whose typical corner gives the diffusions, their contacts and the wells no
resistance: the device models carry their own source/drain resistance (rdsw), fitted to devices with their
contacts, and a well's resistance lies between a device and the row's taps, outside the cell; poly and its
contact, li1, mcon, the metals and the vias keep theirs;
`ext2spice lvs`, `ext2spice cthresh 0` (every capacitance, however small) and `ext2spice extresist on` write it
with each device's junction areas and perimeters (ad/as/pd/ps) from the layout. Node names are Magic's:
`<net>.t<k>` a device terminal, `<net>.n<k>` a wire node; the characteriser reads a device's connections on
the net they belong to (`CellNetlist`), the decks simulate the nodes.

Resistors below 1 ohm are shorted (`chr::shortSmallResistors`, threshold `kShortedResistorOhms`): Magic writes
contacts down to 0.02 ohm, and at a DC operating point a 100 S conductance turns the last bit of a 1.8 V node
voltage into 1e-14 A, so a cell's leakage currents no longer summed to zero (measured on
`lpflow_inputiso1n_1`: 1.8e-3 of the largest pin current, past the 1e-3 of gate run.current_balance; 5e-6
with them shorted). Below 1 ohm a resistor's time constant with a node's few fF is under 0.01 ps. Two named
nets (ports tied inside a cell) are never joined, so each supply keeps its own current.

## The chain (`--netlist-source extracted`)
`chr::extractedNetlist` runs, per cell and in a run folder of its own (removed once the netlist is read, kept
with `--keep`): DRC beside the tap (a fault: `LAY-0040`, naming the cell, the count, the first rule and its
box), LVS against the kit's CDL (a difference: `LAY-0041`, naming the cell and the first difference), then the
R and C extraction, which the characteriser simulates. Nothing in the kit is written. `--layout CELL=FILE.mag`
and `--lvs-netlist CELL=FILE` put a layout or a schematic of one's own through the same chain (the planted
cases of `tests/cases/layout` are run this way by `tests/spice/test_layout_chain.cc`).

## Against the shipped tables
`yaps compare --cells all --netlist-source extracted` (2026-12-17, reports/vs_shipped_extracted.md: the wiring's
R and C), the same with every layer's resistance (the kit's tech as it is: diffusions, their contacts and the
wells too; measured before `wiringResistanceTech`), with `--parasitics c`, and with the plain netlist
(reports/vs_shipped.md); medians per cell against the kit's tt_025C_1v80 tables. The gate is 10% timing with
extracted netlists, 35% power:

| cell | timing plain | timing C | timing R (all layers) and C | **timing R (wiring) and C** | power | leakage (all) |
|---|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | 10.9% | 5.4% | 9.1% | **5.0%** | 3.0% | 29.2% |
| lpflow_inputiso1n_1 | 5.6% | 12.4% | 14.3% | **8.3%** | 1.9% | 114.6% |
| lpflow_isobufsrc_4 | 6.4% | 6.9% | 10.8% | **4.8%** | 5.1% | 120.5% |
| lpflow_isobufsrckapwr_16 | 22.6% | 16.4% | 5.5% | **14.1%** | 2.3% | 193.2% |
| lpflow_clkbufkapwr_2 | 5.9% | 2.8% | 8.2% | **2.9%** | 1.5% | 20.3% |
| lpflow_clkinvkapwr_8 | 9.3% | 7.8% | 7.1% | **6.0%** | 7.0% | 166.7% |
| lpflow_inputisolatch_1 | 11.1% | 4.9% | 8.6% | **3.2%** | 3.6% | 49.3% |

With every layer's resistance, six cells moved away from the tables: the device models already carry their
source/drain series resistance (rdsw 532 ohm um on pfet_01v8_hvt), so the diffusion and its contacts counted
it twice. With the wiring's resistance only, six of seven cells are within 10%. `lpflow_isobufsrckapwr_16` is
faster than its tables at its drive-limited entries with every netlist but the double-counting one: at the
largest load `fall_transition[1,6]` is 0.818 ns against 1.106 and `rise_transition[5,6]` 1.208 against 1.505
(UNMET.md); the output stage the kit's netlist and models give is some 20% stronger than the one its tables were
made with. The input waveform cannot close that gap: at the largest load the output transition is the same
for every input slew from 0.01 to 1.5 ns, ours (0.8176 ns falling, 1.2082-1.2083 rising) and the kit's
(1.102-1.106 and 1.498-1.505), so no shape of the input edge moves it. The leakage medians of all netlists agree within 0.1% of a cell's median: the layout's junction
areas do not explain the leakage rows of UNMET.md.

## The extracted Liberty against the extracted netlist
`yaps verify --netlist-source extracted` on the seven cells characterised from their layouts (2026-12-17,
reports/verify_extracted.md, 1087 entries, 237 reference decks): 1086 within their bounds. The one out is a
near-zero `fall_power` of `lpflow_isobufsrc_4` (SLEEP->X at a slow input and the smallest load, -1.62e-4
against -0.81e-4 pJ, 0.81e-4 apart with a floor of 0.70e-4 pJ; UNMET.md). Before, 15 of the latch's hidden
rise_power entries of D while closed were 11-12% below the reference (8.1% with the plain netlist): the deck
closed the latch 0.25 ns before the edge, so the input tri-state's floating node had not settled; it now
starts from the settled closed state, the operating point with the storage loop set by .nodeset (1.4%
extracted, 2.0% plain). CI plays one extracted cell back at its tables' corners and centres
(`LayoutChain.TwoCellsFromTheirLayoutsWithinTheGates`).
