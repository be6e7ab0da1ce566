# SPDX-License-Identifier: Apache-2.0
# Yaps: extract one standard cell's layout into an ngspice subckt with device
# junction areas/perimeters (ad/as/pd/ps), every node's capacitance and the
# wiring resistance of every net (Magic, sky130A tech). Run from a scratch
# folder holding a copy of the cell's .mag file.
#
# Resistance: `extract do resistance` then `extresist all` splits each net
# into a network of its wire and contact resistances (the wiring's only: the
# run folder's tech copy zeroes the diffusions, their contacts and the
# wells, chr::wiringResistanceTech). The tolerance (the ratio of a net's
# resistance to its driver's below which Magic keeps a net whole) is 1;
# 0.1, 1, 10 and 100 give the same networks on these cells. Capacitance:
# cthresh 0 keeps every coupling and ground capacitance however small.
#
# yaps_r is "on" (the default: R and C) or "off" (`--parasitics c`:
# capacitance only, every net one node).
load {{mag_file}}
select top cell
set yaps_r {{resistance}}
if {$yaps_r == "on"} { extract do resistance }
extract all
if {$yaps_r == "on"} {
  ext2sim labels on
  ext2sim
  extresist tolerance 1
  extresist all
}
ext2spice lvs
ext2spice cthresh 0
if {$yaps_r == "on"} { ext2spice extresist on }
ext2spice -o {{spice_out}}
quit -noprompt
