* Yaps ring-oscillator deck: {{title}}
* An odd-inverting ring of lpflow cells; the configuration is set by the
* enable levels and by which supply (VPWR, KAPWR) each pin is hooked to.
* Per point (one condition): frequency over {{cycles}} cycles after the first
* {{rise_a}} - 1 settling cycles, and the energy per cycle drawn from VPWR and from KAPWR
* over exactly those cycles.
{{models}}
{{cells}}
.temp {{temp}}
.option {{options}}

vvpwr vpwr 0 {{vpwr}}
vkapwr kapwr 0 {{kapwr}}
vvgnd vgnd 0 0
vvpb vpb 0 {{vpb}}
vvnb vnb 0 0
{{enables}}
{{stages}}
.ic v({{probe}})=0

.control
set numdgt=12
set num_threads=1
{{delvto}}
tran {{tstep}} {{tstop}}
let vmid = {{vmid}}
meas tran t_a when v({{probe}})=$&vmid rise={{rise_a}}
meas tran t_b when v({{probe}})=$&vmid rise={{rise_b}}
meas tran q_vpwr integ i(vvpwr) from=t_a to=t_b
meas tran q_kapwr integ i(vkapwr) from=t_a to=t_b
let freq = {{cycles}} / (t_b - t_a)
let e_vpwr = -q_vpwr * {{vpwr}} / {{cycles}}
let e_kapwr = -q_kapwr * {{kapwr}} / {{cycles}}
echo "@yaps-point 0"
print freq e_vpwr e_kapwr
echo "@yaps-end"
.endc
.end
