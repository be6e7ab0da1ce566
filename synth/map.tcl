# SPDX-License-Identifier: Apache-2.0
# Maps a small design onto a Liberty library that Yaps wrote and writes the
# mapped netlist. Run with: yosys -c synth/map.tcl, with the environment
#   YAPS_LIBERTY_FILE  the library (one cell or the merged library)
#   YAPS_DESIGN        the Verilog design, top module "top"
#   YAPS_MAPPED        the mapped Verilog to write
#   YAPS_MAPPER        "abc" (abc -liberty; needs two cell classes or more) or
#                      "extract" (one-cell libraries: ABC refuses a library
#                      with one cell class, so the cell's own function, read
#                      from its Liberty, is matched against the design)
# Latches and flip-flops are mapped by dfflibmap in both cases. The script
# fails if a generic Yosys cell is left unmapped.
foreach v {YAPS_LIBERTY_FILE YAPS_DESIGN YAPS_MAPPED YAPS_MAPPER} {
  if { ![info exists ::env($v)] } {
    puts "Error: set $v"
    exit 1
  }
}
set lib $::env(YAPS_LIBERTY_FILE)
set mapper $::env(YAPS_MAPPER)

if { $mapper eq "extract" } {
  # The cell's function as fine-grained gates, the pattern extract looks for.
  yosys read_liberty -ignore_miss_func $lib
  yosys proc
  yosys techmap
  yosys opt
  yosys design -stash cells
}
yosys read_liberty -lib $lib
yosys read_verilog $::env(YAPS_DESIGN)
if { $mapper eq "extract" } {
  yosys synth -top top -noabc
} else {
  yosys synth -top top
}
yosys dfflibmap -liberty $lib
if { $mapper eq "abc" } {
  yosys abc -liberty $lib
} elseif { $mapper eq "extract" } {
  yosys extract -map %cells
} else {
  puts "Error: YAPS_MAPPER must be abc or extract"
  exit 1
}
yosys opt_clean
# Every cell must be one of the library's: no generic $_..._ gate is left.
yosys select -assert-none top/t:\$*
yosys stat -liberty $lib
yosys write_verilog -noattr $::env(YAPS_MAPPED)
puts "yaps: mapped onto $lib"
