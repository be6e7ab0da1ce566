# SPDX-License-Identifier: Apache-2.0
# Connects KAPWR to the power grid: a met1 bridge from each KAPWR cell's
# KAPWR strip to the VPWR rail beside it, as a special wire of VDD. The
# platform's grid reaches VPWR through the met1 follow-pin rails only, so
# without the bridge KAPWR is connected in the netlist but not in metal
# (PSM-0069 in the final report, an open in LVS). The 0.14 um gap between
# strip and rail is met1's minimum space, so no routed wire can pass through
# it. Runs before detailed routing so that the router sees the bridges.
set block [ord::get_db_block]
set met1 [[ord::get_db_tech] findLayer met1]
set vdd [$block findNet VDD]
if {$vdd == "NULL"} {
  error "\[ERROR PNR-0101\] kapwr_bridge: no VDD net; run after the PDN"
}

# The met1 boxes of a master's terminal, in the placed instance's frame.
proc flw_met1_boxes {inst term} {
  set master [$inst getMaster]
  set mterm [$master findMTerm $term]
  if {$mterm == "NULL"} {
    return {}
  }
  set w [$master getWidth]
  set h [$master getHeight]
  set bb [$inst getBBox]
  set x0 [$bb xMin]
  set y0 [$bb yMin]
  set orient [$inst getOrient]
  set out {}
  foreach mpin [$mterm getMPins] {
    foreach box [$mpin getGeometry] {
      if {[[$box getTechLayer] getName] ne "met1"} {
        continue
      }
      set xl [$box xMin]; set yl [$box yMin]; set xh [$box xMax]; set yh [$box yMax]
      switch $orient {
        R0   { set r [list $xl $yl $xh $yh] }
        MX   { set r [list $xl [expr {$h - $yh}] $xh [expr {$h - $yl}]] }
        MY   { set r [list [expr {$w - $xh}] $yl [expr {$w - $xl}] $yh] }
        R180 { set r [list [expr {$w - $xh}] [expr {$h - $yh}] [expr {$w - $xl}] [expr {$h - $yl}]] }
        default {
          error "\[ERROR PNR-0102\] kapwr_bridge: [$inst getName] has orientation $orient"
        }
      }
      lassign $r a b c d
      lappend out [list [expr {$x0 + $a}] [expr {$y0 + $b}] [expr {$x0 + $c}] [expr {$y0 + $d}]]
    }
  }
  return $out
}

# The box of largest area in a list.
proc flw_largest {boxes} {
  set best {}
  set area -1
  foreach b $boxes {
    lassign $b xl yl xh yh
    set a [expr {($xh - $xl) * ($yh - $yl)}]
    if {$a > $area} {
      set area $a
      set best $b
    }
  }
  return $best
}

set count 0
foreach inst [$block getInsts] {
  set strips [flw_met1_boxes $inst KAPWR]
  if {[llength $strips] == 0} {
    continue
  }
  set strip [flw_largest $strips]
  set rail [flw_largest [flw_met1_boxes $inst VPWR]]
  lassign $strip sxl syl sxh syh
  lassign $rail rxl ryl rxh ryh
  if {$ryl >= $syh} {
    set yl $syh; set yh $ryl
  } elseif {$ryh <= $syl} {
    set yl $ryh; set yh $syl
  } else {
    error "\[ERROR PNR-0103\] kapwr_bridge: [$inst getName]: KAPWR and VPWR overlap on met1"
  }
  set swire [odb::dbSWire_create $vdd ROUTED]
  odb::dbSBox_create $swire $met1 $sxl $yl $sxh $yh STRIPE
  incr count
}
puts "\[INFO PNR-0104\] kapwr_bridge: $count KAPWR strips bridged to VPWR"
