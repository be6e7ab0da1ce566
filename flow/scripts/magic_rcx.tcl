# SPDX-License-Identifier: Apache-2.0
# RC extraction of the routed design for ngspice with Magic (sky130A tech):
# the flow's DEF read onto the kit's technology LEF, with every net's name as
# a label (the GDS carries only the ports' names), the standard cells taken
# from the kit's layouts (.mag, through the tech's search path) and extracted
# as subcircuits with their devices, capacitances and resistances; the top
# cell's wiring with its capacitances (to substrate and coupling) and the
# resistance networks that extresist builds. Reads PNR_DEF, PNR_TLEF,
# PNR_TOP and PNR_SPICE from the environment; run from a scratch folder.
if {[catch {
  lef read $::env(PNR_TLEF)
  def read $::env(PNR_DEF) -labels
  load $::env(PNR_TOP)
  select top cell
  extract do capacitance
  extract do coupling
  extract do resistance
  extract do adjust
  extract all
  ext2sim labels on
  ext2sim
  extresist tolerance 10
  extresist all
  ext2spice lvs
  ext2spice cthresh 0
  ext2spice extresist on
  ext2spice -o $::env(PNR_SPICE)
} err]} {
  puts "\[ERROR PNR-0771\] magic RC extraction: $err"
  exit 1
}
puts "\[INFO PNR-0772\] extracted $::env(PNR_TOP) with R and C to $::env(PNR_SPICE)"
quit -noprompt
