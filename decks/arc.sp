* Yaps combinational arc deck: {{title}}
* One ngspice process sweeps every (input slew, output load) point of the arc.
* Per point: input edge 1 at t1, edge 2 at t2 = t1 + W; each edge owns a
* window of length W in which every supply's charge is integrated.
{{models}}
{{cell_subckt}}
.temp {{temp}}
.option {{options}}

vvpwr vpwr 0 {{vdd}}
vkapwr kapwr 0 {{vdd}}
rkapwr kapwr 0 1e12
vvgnd vgnd 0 0
vvpb vpb 0 {{vdd}}
vvnb vnb 0 0
{{static_inputs}}
vin {{in_node}} 0 pulse({{v_in_1}} {{v_in_2}} 1n 10p 10p 1n 4n)
xdut {{dut_pins}} {{cell}}
cload {{out_node}} 0 1f

.control
set numdgt=12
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
    alter @vin[pulse] = [ {{v_in_1}} {{v_in_2}} $&t1 $&ramp $&ramp $&pw $&per ]
    let tstep = {{tstep}}
    tran $&tstep $&tstop
    let wa = t1 - 0.02e-9
    let wb = t2 - 0.02e-9
    let wc = tstop - 0.02e-9
    let sa = wb - 0.3e-9
    let sc = wc - 0.3e-9
    meas tran delay1 trig v({{in_node}}) val=$&vmid {{in_edge1}}=1 targ v({{out_node}}) val=$&vomid {{out_edge1}}=1
    meas tran delay2 trig v({{in_node}}) val=$&vmid {{in_edge2}}=1 targ v({{out_node}}) val=$&vomid {{out_edge2}}=1
    meas tran trans1 trig v({{out_node}}) val={{trans1_from}} {{out_edge1}}=1 targ v({{out_node}}) val={{trans1_to}} {{out_edge1}}=1
    meas tran trans2 trig v({{out_node}}) val={{trans2_from}} {{out_edge2}}=1 targ v({{out_node}}) val={{trans2_to}} {{out_edge2}}=1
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
    print w q_in_1 q_in_2 delay1 delay2 trans1 trans2 q_vpwr_1 q_vpwr_2 q_kapwr_1 q_kapwr_2 q_vpb_1 q_vpb_2 i_vpwr_1 i_vpwr_2 i_kapwr_1 i_kapwr_2 i_vpb_1 i_vpb_2
    destroy all
    let pt = pt + 1
    let j = j + 1
  end
  let i = i + 1
end
echo "@yaps-end"
.endc
.end
