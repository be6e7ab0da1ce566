# SPDX-License-Identifier: Apache-2.0
# Reads the Liberty file named by $YAPS_LIBERTY_FILE and lists its cells, so
# that a test can check OpenSTA accepts our writer's output without warnings.
# Usage: YAPS_LIBERTY_FILE=lib.lib sta -no_init -exit sta/read_liberty.tcl
if { ![info exists ::env(YAPS_LIBERTY_FILE)] } {
  puts "Error: set YAPS_LIBERTY_FILE to the Liberty file to read"
  exit 1
}
set lib_file $::env(YAPS_LIBERTY_FILE)
if { [catch { read_liberty $lib_file } msg] } {
  puts "Error: read_liberty $lib_file: $msg"
  exit 1
}
set count 0
foreach cell [get_lib_cells */*] {
  puts "cell [get_full_name $cell]"
  incr count
}
puts "yaps: read $count cells"
