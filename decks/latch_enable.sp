* Yaps latch enable arc deck: {{title}}
* The enable opens on a data value the latch does not hold, so the output
* follows the enable's rising edge. Per (enable slew, load) point: close the
* latch, change D, open it (edge 1: Q rises); close, change D back, open
* (edge 2: Q falls). Each opening edge owns a window of length W.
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
vin {{in_node}} 0 pwl(0 {{vdd}} 1n {{vdd}} 2n 0 3n 0 4n {{vdd}} 5n {{vdd}} 6n 0 7n 0 8n {{vdd}})
vd {{data_node}} 0 pwl(0 0 1n 0 2n {{vdd}} 3n {{vdd}} 4n 0)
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
    let tstep = {{tstep}}
    tran $&tstep $&tstop
    let wa = t1 - 0.02e-9
    let wb = t1 + w - 0.02e-9
    let wc = t2 - 0.02e-9
    let wd = tstop - 0.02e-9
    let sa = wb - 0.3e-9
    let sc = wd - 0.3e-9
    meas tran q_in_1 integ i(vin) from=$&wa to=$&wb
    meas tran q_in_2 integ i(vin) from=$&wc to=$&wd
    let we = tf0 - 0.02e-9
    let wf = tg0 - 0.02e-9
    meas tran q_in_3 integ i(vin) from=$&we to=$&wf
    meas tran delay1 trig v({{in_node}}) val=$&vmid rise=1 targ v({{out_node}}) val=$&vomid rise=1
    meas tran delay2 trig v({{in_node}}) val=$&vmid rise=2 targ v({{out_node}}) val=$&vomid fall=1
    meas tran trans1 trig v({{out_node}}) val=$&vlo rise=1 targ v({{out_node}}) val=$&vhi rise=1
    meas tran trans2 trig v({{out_node}}) val=$&vhi fall=1 targ v({{out_node}}) val=$&vlo fall=1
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
    print w q_in_1 q_in_2 q_in_3 delay1 delay2 trans1 trans2 q_vpwr_1 q_vpwr_2 q_kapwr_1 q_kapwr_2 q_vpb_1 q_vpb_2 i_vpwr_1 i_vpwr_2 i_kapwr_1 i_kapwr_2 i_vpb_1 i_vpb_2
    destroy all
    let pt = pt + 1
    let j = j + 1
  end
  let i = i + 1
end
echo "@yaps-end"
.endc
.end
