* Yaps hidden-power deck: {{title}}
* An input toggles while the other inputs hold the output; per input slew the
* charge of every supply is integrated over the rising and the falling window.
* One deck per held state; each is written as its own `when` group, and their
* mean as the group of the switching states (docs/energy.md).
* Step: the input's full ramp / {{steps_per_edge}} within [{{step_min}},
* {{step_max}}] s (the output is held, so the input's edge is the fastest);
* a transient that stops short is re-run at 0.7x its step, at most {{retries}}
* times in all.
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
cload {{out_node}} 0 {{load}}
{{nodesets}}

.control
set numdgt=12
set num_threads=1
{{delvto}}
compose slews values {{slews}}
let vdd = {{vdd}}
let rampfrac = ({{slew_hi_pct}} - {{slew_lo_pct}}) / 100
let ns = length(slews)
let pt = 0
let i = 0
while i < ns
  let slew = slews[i]
  let ramp = slew / rampfrac
  let w = {{window_base}} + 2 * ramp
  let t1 = 0.5e-9
  let t2 = t1 + w
  let tstop = t2 + w
  let pw = w - ramp
  let per = 2 * w
  alter @vin[pulse] = [ 0 {{vdd}} $&t1 $&ramp $&ramp $&pw $&per ]
  let step = ramp / {{steps_per_edge}}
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
    set againnext = "0"
    if tlast < tstop - 10e-12
      if tries < {{retries}}
        set againnext = "1"
      end
    end
    let again = $againnext
    if again
      set triesnext = "$&tries"
      set stepnext = "$&step"
      destroy all
      let tries = $triesnext + 1
      let step = $stepnext * 0.7
      let again = 1
    end
  end
  let wa = t1 - 0.02e-9
  let wb = t2 - 0.02e-9
  let wc = tstop - 0.02e-9
  let sa = wb - 0.3e-9
  let sc = wc - 0.3e-9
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
  meas tran vout_min min v({{out_node}}) from=$&wa to=$&wc
  meas tran vout_max max v({{out_node}}) from=$&wa to=$&wc
  echo "@yaps-point $&pt"
  print w step tries q_in_1 q_in_2 q_vpwr_1 q_vpwr_2 q_kapwr_1 q_kapwr_2 q_vpb_1 q_vpb_2 i_vpwr_1 i_vpwr_2 i_kapwr_1 i_kapwr_2 i_vpb_1 i_vpb_2 vout_min vout_max
  destroy all
  let pt = pt + 1
  let i = i + 1
end
echo "@yaps-end"
* quit: a transient that stopped past its last measured time has all its
* data, but would make ngspice exit 1 as the last analysis; the measures
* decide (every one must be there, spice/MeasureParser).
quit
.endc
.end
