# SPDX-License-Identifier: Apache-2.0
# Sign-off timing of the routed design with OpenSTA, in one of two modes
# (PNR_MODE): "spef" reads the flow's SPEF, reports what it left unannotated
# and writes an SDF (PNR_SDF_OUT, PNR_SDF_DIGITS digits); "sdf" reads that
# SDF back instead and reports what it left unannotated. Both print every
# constrained endpoint's worst path, setup (max) and hold (min), as one
# "PNR_PATH" line: kind, path group, slack (ns), startpoint, endpoint and the
# instances (name:cell) from startpoint to endpoint; then the instances on
# those paths' clock paths, one "PNR_CLOCK_CELL" line each.
# check_sta.py reads those lines; the full reports go to the log.
read_liberty $::env(PNR_LIB)
read_verilog $::env(PNR_NETLIST)
link_design $::env(PNR_TOP)
read_sdc $::env(PNR_SDC)
if {$::env(PNR_MODE) eq "spef"} {
  read_spef $::env(PNR_SPEF)
  report_parasitic_annotation -report_unannotated
  write_sdf -no_timestamp -no_version -digits $::env(PNR_SDF_DIGITS) $::env(PNR_SDF_OUT)
} else {
  read_sdf $::env(PNR_SDF_IN)
  report_annotated_delay -report_unannotated
  report_annotated_check -report_unannotated -setup -hold
}

report_checks -path_delay min_max -group_path_count 100 -fields {slew cap input_pins} -digits 4

proc pnr_short {cell} {
  regsub {^sky130_fd_sc_hd__} $cell {} cell
  return $cell
}

# The instance (name:cell) of a pin, "" for a port.
proc pnr_inst {pin} {
  set inst [$pin instance]
  if {$inst eq [sta::top_instance]} {
    return ""
  }
  return "[get_full_name $inst]:[pnr_short [get_name [$inst cell]]]"
}

# Instances on the launching and capturing clock paths of the paths reported.
set clock_insts [dict create]

foreach kind {max min} {
  set ends [find_timing_paths -path_delay $kind -group_path_count 1000 \
              -endpoint_path_count 1 -unique_paths_to_endpoint -sort_by_slack]
  foreach pe $ends {
    set path [$pe path]
    set start_pin [[$path start_path] pin]
    # The path's pins run from the endpoint back to the startpoint and on
    # through the launching clock path.
    set cells {}
    set data 1
    foreach pin [$path pins] {
      set c [pnr_inst $pin]
      if {$c ne "" && !$data} {
        dict set clock_insts $c 1
      } elseif {$c ne "" && [lindex $cells 0] ne $c} {
        set cells [linsert $cells 0 $c]
      }
      if {$pin eq $start_pin} {
        set data 0
      }
    }
    set capture [$pe target_clk_path]
    if {$capture ne "NULL"} {
      foreach pin [$capture pins] {
        set c [pnr_inst $pin]
        if {$c ne ""} {
          dict set clock_insts $c 1
        }
      }
    }
    set clk [$pe target_clk]
    set group [expr {$clk eq "NULL" ? "unclocked" : [get_name $clk]}]
    puts [format "PNR_PATH %s %s %.6f %s %s %s" $kind $group \
            [expr {[$pe slack] * 1e9}] [get_full_name $start_pin] \
            [get_full_name [$pe pin]] [join $cells ","]]
  }
}
foreach c [lsort [dict keys $clock_insts]] {
  puts "PNR_CLOCK_CELL $c"
}
