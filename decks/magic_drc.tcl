# SPDX-License-Identifier: Apache-2.0
# Yaps: full design rule check of one standard cell as the kit places it, in a
# row beside a well tap (Magic, sky130A tech). Run from a scratch folder
# holding copies of the cell's and the tap's .mag files and the wrapper that
# abuts them. Cells are read from this folder only, so a missing copy is not
# silently replaced by the kit's. The wrapper is flattened so that every rule
# sees the cell and the tap as one layout. Boxes print in microns.
path search .
if {[catch {
  load {{wrapper}}
  flatten {{flat}}
  load {{flat}}
  select top cell
  drc style drc(full)
  drc check
  drc catchup
  set um [cif scale out]
  puts "YAPS_DRC_COUNT [drc list count total]"
  foreach {why boxes} [drc listall why] {
    foreach b $boxes {
      set c {}
      foreach v $b {
        lappend c [format %.3f [expr {$v * $um}]]
      }
      puts "YAPS_DRC_BOX [join $c { }] $why"
    }
  }
  puts "YAPS_DRC_END"
} err]} {
  puts "YAPS_DRC_FAILED $err"
  exit 1
}
quit -noprompt
