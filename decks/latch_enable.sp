* Yaps latch enable arc deck: {{title}}
* The enable opens on a data value the latch does not hold, so the output
* follows the enable's rising edge. Per (enable slew, load) point: close the
* latch, change D, open it (edge 1: Q rises); close, change D back, open
* (edge 2: Q falls). Each opening edge owns a window of length W. Q's
* direction in each window is measured (its crossings are found whichever way
* it moves), and so is its stillness between them, while the enable closes and
* D changes: an enable whose falling edge moved Q would not be rising_edge.
* Step: as arc.sp, the fastest of the enable's ramp and Q's edge / {{steps_per_edge}}
* within [{{step_min}}, {{step_max}}] s, re-run 1.25x too coarse or stopped short
* (0.7x), at most {{retries}} times in all.
{{models}}
{{cell_subckt}}
.temp {{temp}}
.option {{options}}

vvpwr vpwr 0 {{vdd}}
vkapwr kapwr 0 {{vdd}}
vvgnd vgnd 0 0
vvpb vpb 0 {{vdd}}
vvnb vnb 0 0
vin {{in_node}} 0 pwl(0 {{vdd}} 1n {{vdd}} 2n 0 3n 0 4n {{vdd}} 5n {{vdd}} 6n 0 7n 0 8n {{vdd}})
vd {{data_node}} 0 pwl(0 0 1n 0 2n {{vdd}} 3n {{vdd}} 4n 0)
xdut {{dut_pins}} {{cell}}
cload {{out_node}} 0 1f

.control
set numdgt=12
set num_threads=1
{{delvto}}
compose slews values {{slews}}
compose loads values {{loads}}
let vdd = {{vdd}}
let vmid = vdd * {{in_pct}} / 100
let vomid = vdd * {{out_pct}} / 100
let vlo = vdd * {{slew_lo_pct}} / 100
let vhi = vdd * {{slew_hi_pct}} / 100
let rampfrac = ({{slew_hi_pct}} - {{slew_lo_pct}}) / 100
let ns = length(slews)
let nl = length(loads)
let guess = vector(nl) * 0 + 1
let pt = 0
let i = 0
while i < ns
  let j = 0
  while j < nl
    let slew = slews[i]
    let cl = loads[j]
    let r = slew / rampfrac
    let w = {{window_base}} + 2 * r + {{window_per_load}} * cl
    let tc0 = 0.2e-9
    let tc1 = tc0 + r
    let td0 = tc1 + 0.5e-9
    let td1 = td0 + 50e-12
    let t1 = td1 + 1e-9
    let t1e = t1 + r
    let tf0 = t1 + w
    let tf1 = tf0 + r
    let tg0 = tf1 + 0.5e-9
    let tg1 = tg0 + 50e-12
    let t2 = tg1 + 1e-9
    let t2e = t2 + r
    let tstop = t2 + w
    alter cload = cl
    alter @vin[pwl] = [ 0 $&vdd $&tc0 $&vdd $&tc1 0 $&t1 0 $&t1e $&vdd $&tf0 $&vdd $&tf1 0 $&t2 0 $&t2e $&vdd ]
    alter @vd[pwl] = [ 0 0 $&td0 0 $&td1 $&vdd $&tg0 $&vdd $&tg1 0 ]
    let edge = r
    if guess[j] < edge
      let edge = guess[j]
    end
    let step = edge / {{steps_per_edge}}
    if step > {{step_max}}
      let step = {{step_max}}
    end
    if step < {{step_min}}
      let step = {{step_min}}
    end
    let tries = 0
    let again = 1
    while again
      let tlast = 0
      tran $&step $&tstop 0 $&step
      let tlast = time[length(time) - 1]
      let wa = t1 - 0.02e-9
      let wb = t1 + w - 0.02e-9
      let wc = t2 - 0.02e-9
      let wd = tstop - 0.02e-9
      let sa = wb - 0.3e-9
      let sc = wd - 0.3e-9
      meas tran tin1 when v({{in_node}})=$&vmid cross=1 from=$&wa to=$&wb
      meas tran tin2 when v({{in_node}})=$&vmid cross=1 from=$&wc to=$&wd
      meas tran tout1 when v({{out_node}})=$&vomid cross=1 from=$&wa to=$&wb
      meas tran tout2 when v({{out_node}})=$&vomid cross=1 from=$&wc to=$&wd
      meas tran tlo1 when v({{out_node}})=$&vlo cross=1 from=$&wa to=$&wb
      meas tran thi1 when v({{out_node}})=$&vhi cross=1 from=$&wa to=$&wb
      meas tran tlo2 when v({{out_node}})=$&vlo cross=1 from=$&wc to=$&wd
      meas tran thi2 when v({{out_node}})=$&vhi cross=1 from=$&wc to=$&wd
      meas tran vout_a find v({{out_node}}) at=$&wa
      meas tran vout_b find v({{out_node}}) at=$&wb
      meas tran vout_c find v({{out_node}}) at=$&wc
      meas tran vout_d find v({{out_node}}) at=$&wd
      set againnext = "0"
      set stepnext = "$&step"
      set rampnext = "$&r"
      if tlast < tstop - 10e-12
        if tries < {{retries}}
          set againnext = "1"
          let finer = step * 0.7
          set stepnext = "$&finer"
        end
      else
        let oramp = abs(thi1 - tlo1)
        if abs(thi2 - tlo2) < oramp
          let oramp = abs(thi2 - tlo2)
        end
        let oramp = oramp / rampfrac
        set rampnext = "$&oramp"
        let need = oramp / {{steps_per_edge}}
        if r / {{steps_per_edge}} < need
          let need = r / {{steps_per_edge}}
        end
        if need < {{step_min}}
          let need = {{step_min}}
        end
        if step > 1.25 * need
          if tries < {{retries}}
            set againnext = "1"
            set stepnext = "$&need"
          end
        end
      end
      let again = $againnext
      if again
        set triesnext = "$&tries"
        destroy all
        let tries = $triesnext + 1
        let step = $stepnext
        let again = 1
      end
    end
    meas tran q_in_1 integ i(vin) from=$&wa to=$&wb
    meas tran q_in_2 integ i(vin) from=$&wc to=$&wd
    let we = tf0 - 0.02e-9
    let wf = tg0 - 0.02e-9
    meas tran q_in_3 integ i(vin) from=$&we to=$&wf
    * Between the opening windows the enable closes and D changes: Q holds.
    meas tran vhold_min min v({{out_node}}) from=$&wb to=$&wc
    meas tran vhold_max max v({{out_node}}) from=$&wb to=$&wc
    meas tran q_vpwr_1 integ i(vvpwr) from=$&wa to=$&wb
    meas tran q_vpwr_2 integ i(vvpwr) from=$&wc to=$&wd
    meas tran q_kapwr_1 integ i(vkapwr) from=$&wa to=$&wb
    meas tran q_kapwr_2 integ i(vkapwr) from=$&wc to=$&wd
    meas tran q_vpb_1 integ i(vvpb) from=$&wa to=$&wb
    meas tran q_vpb_2 integ i(vvpb) from=$&wc to=$&wd
    meas tran i_vpwr_1 avg i(vvpwr) from=$&sa to=$&wb
    meas tran i_vpwr_2 avg i(vvpwr) from=$&sc to=$&wd
    meas tran i_kapwr_1 avg i(vkapwr) from=$&sa to=$&wb
    meas tran i_kapwr_2 avg i(vkapwr) from=$&sc to=$&wd
    meas tran i_vpb_1 avg i(vvpb) from=$&sa to=$&wb
    meas tran i_vpb_2 avg i(vvpb) from=$&sc to=$&wd
    echo "@yaps-point $&pt"
    print w step tries tin1 tin2 tout1 tout2 tlo1 thi1 tlo2 thi2 vout_a vout_b vout_c vout_d vhold_min vhold_max q_in_1 q_in_2 q_in_3 q_vpwr_1 q_vpwr_2 q_kapwr_1 q_kapwr_2 q_vpb_1 q_vpb_2 i_vpwr_1 i_vpwr_2 i_kapwr_1 i_kapwr_2 i_vpb_1 i_vpb_2
    destroy all
    let guess[j] = $rampnext
    let pt = pt + 1
    let j = j + 1
  end
  let i = i + 1
end
echo "@yaps-end"
* quit: a transient that stopped past its last measured time has all its
* data, but would make ngspice exit 1 as the last analysis; the measures
* decide (every one must be there, spice/MeasureParser).
quit
.endc
.end
