* Yaps leakage deck: {{title}}
* One point per input state. Each input follows a two-phase PWL: a set-up
* value (which sets a latch's stored state) and the state's value; the static
* supply currents are averaged once everything has settled. Nothing but the
* cell loads the supplies: the KAPWR source has no parallel resistor here (a
* 1 TOhm one drew 1.8 pA, 3.2 pW, into every state's leakage).
{{models}}
{{cell_subckt}}
.temp {{temp}}
.option {{options}}

vvpwr vpwr 0 {{vdd}}
vkapwr kapwr 0 {{vdd}}
vvgnd vgnd 0 0
vvpb vpb 0 {{vdd}}
vvnb vnb 0 0
{{input_sources}}
xdut {{dut_pins}} {{cell}}
cload {{out_node}} 0 {{load}}

.control
set numdgt=12
{{delvto}}
let pt = 0
let npt = {{points}}
while pt < npt
{{state_alters}}
  tran 20p 40n
  meas tran i_vpwr avg i(vvpwr) from=30n to=40n
  meas tran i_kapwr avg i(vkapwr) from=30n to=40n
  meas tran vout avg v({{out_node}}) from=30n to=40n
  echo "@yaps-point $&pt"
  print i_vpwr i_kapwr vout
  destroy all
  let pt = pt + 1
end
echo "@yaps-end"
.endc
.end
