* Yaps combinational arc deck: {{title}}
* One ngspice process sweeps every (input slew, output load) point of the arc.
* Per point: input edge 1 (rising) at t1, edge 2 (falling) at t2 = t1 + W;
* each edge owns a window of length W in which every supply's charge is
* integrated. The output's direction in each window is measured, not assumed:
* its 50% and slew-threshold crossings are found whichever way it moves, and
* its levels at the window ends tell the way.
* Step: the largest step is the fastest edge's full ramp / {{steps_per_edge}}
* (the input's, and the output's: the same load's edge of the last slew row
* first, then this point's own, re-running the point when it asks for a step
* 1.25x finer), within [{{step_min}}, {{step_max}}] s. A transient that stops
* short is re-run at 0.7x its step, at most {{retries}} times in all.
{{models}}
{{cell_subckt}}
.temp {{temp}}
.option {{options}}

vvpwr vpwr 0 {{vdd}}
vkapwr kapwr 0 {{vdd}}
vvgnd vgnd 0 0
vvpb vpb 0 {{vdd}}
vvnb vnb 0 0
{{static_inputs}}
vin {{in_node}} 0 pulse(0 {{vdd}} 1n 10p 10p 1n 4n)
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
* The output's full ramp per load, from the last row (1 s: none seen yet).
let guess = vector(nl) * 0 + 1
let pt = 0
let i = 0
while i < ns
  let j = 0
  while j < nl
    let slew = slews[i]
    let cl = loads[j]
    let ramp = slew / rampfrac
    let w = {{window_base}} + 2 * ramp + {{window_per_load}} * cl
    let t1 = 0.5e-9
    let t2 = t1 + w
    let tstop = t2 + w
    let pw = w - ramp
    let per = 2 * w
    alter cload = cl
    alter @vin[pulse] = [ 0 {{vdd}} $&t1 $&ramp $&ramp $&pw $&per ]
    let edge = ramp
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
      let wb = t2 - 0.02e-9
      let wc = tstop - 0.02e-9
      let sa = wb - 0.3e-9
      let sc = wc - 0.3e-9
      meas tran tin1 when v({{in_node}})=$&vmid cross=1 from=$&wa to=$&wb
      meas tran tin2 when v({{in_node}})=$&vmid cross=1 from=$&wb to=$&wc
      meas tran tout1 when v({{out_node}})=$&vomid cross=1 from=$&wa to=$&wb
      meas tran tout2 when v({{out_node}})=$&vomid cross=1 from=$&wb to=$&wc
      meas tran tlo1 when v({{out_node}})=$&vlo cross=1 from=$&wa to=$&wb
      meas tran thi1 when v({{out_node}})=$&vhi cross=1 from=$&wa to=$&wb
      meas tran tlo2 when v({{out_node}})=$&vlo cross=1 from=$&wb to=$&wc
      meas tran thi2 when v({{out_node}})=$&vhi cross=1 from=$&wb to=$&wc
      meas tran vout_a find v({{out_node}}) at=$&wa
      meas tran vout_b find v({{out_node}}) at=$&wb
      meas tran vout_c find v({{out_node}}) at=$&wc
      * Re-run when the transient stopped short or the output's edge asks
      * for a finer step.
      set againnext = "0"
      set stepnext = "$&step"
      set rampnext = "$&ramp"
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
        if ramp / {{steps_per_edge}} < need
          let need = ramp / {{steps_per_edge}}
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
    meas tran q_in_2 integ i(vin) from=$&wb to=$&wc
    meas tran q_vpwr_1 integ i(vvpwr) from=$&wa to=$&wb
    meas tran q_vpwr_2 integ i(vvpwr) from=$&wb to=$&wc
    meas tran q_kapwr_1 integ i(vkapwr) from=$&wa to=$&wb
    meas tran q_kapwr_2 integ i(vkapwr) from=$&wb to=$&wc
    meas tran q_vpb_1 integ i(vvpb) from=$&wa to=$&wb
    meas tran q_vpb_2 integ i(vvpb) from=$&wb to=$&wc
    meas tran i_vpwr_1 avg i(vvpwr) from=$&sa to=$&wb
    meas tran i_vpwr_2 avg i(vvpwr) from=$&sc to=$&wc
    meas tran i_kapwr_1 avg i(vkapwr) from=$&sa to=$&wb
    meas tran i_kapwr_2 avg i(vkapwr) from=$&sc to=$&wc
    meas tran i_vpb_1 avg i(vvpb) from=$&sa to=$&wb
    meas tran i_vpb_2 avg i(vvpb) from=$&sc to=$&wc
    echo "@yaps-point $&pt"
    print w step tries tin1 tin2 tout1 tout2 tlo1 thi1 tlo2 thi2 vout_a vout_b vout_c q_in_1 q_in_2 q_vpwr_1 q_vpwr_2 q_kapwr_1 q_kapwr_2 q_vpb_1 q_vpb_2 i_vpwr_1 i_vpwr_2 i_kapwr_1 i_kapwr_2 i_vpb_1 i_vpb_2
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
