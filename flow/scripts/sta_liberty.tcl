# SPDX-License-Identifier: Apache-2.0
# Reads one Liberty file with OpenSTA and prints, for each cell named in
# PNR_CELLS, its area and its input pins' capacitance as OpenSTA sees them,
# one "PNR_CELL" or "PNR_PIN" line each. check_liberty.py compares the merged
# library's lines with Yaps's own files and counts OpenSTA's warnings.
read_liberty $::env(PNR_LIB)
set lib [get_name [lindex [get_libs *] 0]]
puts "PNR_LIBRARY $lib"
foreach c $::env(PNR_CELLS) {
  set cell [get_lib_cells -quiet $lib/$c]
  if {$cell eq ""} {
    puts "PNR_CELL $c missing"
    continue
  }
  puts "PNR_CELL $c area [get_property $cell area]"
  foreach pin [get_lib_pins $lib/$c/*] {
    if {[get_property $pin direction] eq "input"} {
      puts "PNR_PIN $c [get_name $pin] [get_property $pin capacitance]"
    }
  }
}
