# SPDX-License-Identifier: Apache-2.0
# Extracts the routed design's GDS for LVS with Magic (sky130A tech): devices
# and connectivity, no parasitics. The standard cells are extracted from
# their GDS as subcircuits, as the kit's SPICE library defines them. Reads
# PNR_GDS, PNR_TOP and PNR_SPICE from the environment; run from a scratch
# folder (Magic writes its .ext files there).
if {[catch {
  gds flatglob *__fill_*
  gds read $::env(PNR_GDS)
  load $::env(PNR_TOP)
  select top cell
  extract no capacitance
  extract no coupling
  extract no resistance
  extract no adjust
  extract unique
  extract all
  ext2spice lvs
  ext2spice -o $::env(PNR_SPICE)
} err]} {
  puts "\[ERROR PNR-0451\] magic extraction: $err"
  exit 1
}
puts "\[INFO PNR-0452\] extracted $::env(PNR_TOP) to $::env(PNR_SPICE)"
quit -noprompt
