# SPDX-License-Identifier: Apache-2.0
# OpenSTA's side of the comparison with ngspice of the extracted layout, in
# one of two modes (PNR_MODE), with the Liberty PNR_LIB, the netlist, the SDC
# and the SPEF:
#  "paths": every register-to-register endpoint's worst path, setup (max) and
#    hold (min), each launched rising and falling where the path exists, as
#    "PNR_SPICE_ARRIVAL" lines (kind, launch, arrival at the endpoint in s,
#    startpoint, endpoint, the pins through) with its JSON report appended to
#    PNR_JSON; the registers in each endpoint's fan-in as "PNR_SPICE_FANIN";
#    the instances' output pins and their nets as "PNR_SPICE_DRIVER".
#  "power": sources PNR_ACTIVITY (set_power_activity lines from the ngspice
#    run) and prints report_power.
read_liberty $::env(PNR_LIB)
read_verilog $::env(PNR_NETLIST)
link_design $::env(PNR_TOP)
read_sdc $::env(PNR_SDC)
read_spef $::env(PNR_SPEF)

proc pnr_is_port {pin} {
  return [expr {[$pin instance] eq [sta::top_instance]}]
}

# The pins of path strictly between start and end, in order.
proc pnr_through {path start end} {
  set through {}
  set seen 0
  foreach pin [lreverse [$path pins]] {
    if {$pin eq $end} {
      break
    }
    if {$seen} {
      lappend through [get_full_name $pin]
    }
    if {$pin eq $start} {
      set seen 1
    }
  }
  return $through
}

proc pnr_paths {} {
set registers [all_registers -cells]
set json $::env(PNR_JSON)
set f [open $json w]
close $f
foreach end [all_registers -data_pins] {
  set end_inst [$end instance]
  set fanin {}
  foreach c [get_fanin -to $end -flat -only_cells] {
    if {$c ne $end_inst && [lsearch -exact $registers $c] >= 0} {
      lappend fanin [get_full_name $c]
    }
  }
  puts "PNR_SPICE_FANIN [get_full_name $end] [join $fanin ,]"
  foreach kind {max min} {
    set worst [find_timing_paths -path_delay $kind -to $end -group_path_count 1 \
                 -endpoint_path_count 1]
    if {[llength $worst] == 0} {
      continue
    }
    set path [[lindex $worst 0] path]
    set start [[$path start_path] pin]
    if {[pnr_is_port $start]} {
      # An input port's path is not register to register.
      continue
    }
    set names [pnr_through $path $start $end]
    set args {}
    foreach name $names {
      lappend args -through [get_pins $name]
    }
    foreach launch {rise fall} {
      set pes [find_timing_paths -path_delay $kind -${launch}_from $start {*}$args -to $end \
                 -group_path_count 1 -endpoint_path_count 1]
      if {[llength $pes] == 0} {
        continue
      }
      set p [[lindex $pes 0] path]
      puts [format "PNR_SPICE_ARRIVAL %s %s %.6e %s %s %s %s" $kind $launch [$p arrival] \
              [get_full_name $start] [get_full_name $end] [$p edge] [join $names ,]]
      report_checks -path_delay $kind -${launch}_from $start {*}$args -to $end \
        -format json >> $json
      # The other analysis's path from the same launch to the same transition
      # at the endpoint: where the startpoint reaches the endpoint twice, the
      # one of the two that switches the pin.
      set end_tr [expr {[$p edge] eq "^" ? "rise" : "fall"}]
      set other [expr {$kind eq "max" ? "min" : "max"}]
      set alts [find_timing_paths -path_delay $other -${launch}_from $start -${end_tr}_to $end \
                  -group_path_count 1 -endpoint_path_count 1]
      if {[llength $alts] > 0} {
        set a [[lindex $alts 0] path]
        puts [format "PNR_SPICE_OTHER %s %.6e %s" $other [$a arrival] \
                [join [pnr_through $a $start $end] ,]]
      }
    }
  }
}
foreach inst [get_cells *] {
  foreach pin [get_pins -of_objects $inst -filter "direction == output"] {
    set net [$pin net]
    if {$net ne "NULL"} {
      puts "PNR_SPICE_DRIVER [get_full_name $pin] [get_full_name $net]"
    }
  }
}
}

if {$::env(PNR_MODE) eq "power"} {
  source $::env(PNR_ACTIVITY)
  report_power -digits 8
} else {
  pnr_paths
}
