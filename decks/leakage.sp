* Yaps leakage deck: {{title}}
* One DC operating point per input state: the state a cell settles into
* however long it is held, so no transient has to wait for the pA currents
* that charge its inner nodes (a latch's hold state takes about 100 us). Every
* pin's current is read: VPWR, KAPWR, the nwell (VPB) and pwell (VNB) bias
* sources, VGND and the inputs. gmin = {{gmin}} S: ngspice's default 1e-12
* puts 1.8 pA across every junction at 1.8 V, more than many states leak.
* A latch's stored value is set by .nodeset on its output, the node that
* drives it and the rest of its storage loop; the states of one deck share
* those nodesets. itl1 = 1000: with floating stack nodes at -40 C and +50 mV
* the plain Newton needed more than the default 100 iterations, and the gmin
* stepping that ngspice falls back to ignores the nodesets (it stored the
* other value).
{{models}}
{{cell_subckt}}
.temp {{temp}}
.option {{options}} gmin={{gmin}} itl1=1000

vvpwr vpwr 0 {{vdd}}
vkapwr kapwr 0 {{vdd}}
vvgnd vgnd 0 0
vvpb vpb 0 {{vdd}}
vvnb vnb 0 0
{{input_sources}}
xdut {{dut_pins}} {{cell}}
{{nodesets}}

.control
set numdgt=12
set num_threads=1
{{delvto}}
let pt = 0
let npt = {{points}}
while pt < npt
{{state_alters}}
  op
  let i_vpwr = i(vvpwr)
  let i_kapwr = i(vkapwr)
  let i_vpb = i(vvpb)
  let i_vnb = i(vvnb)
  let i_vgnd = i(vvgnd)
  let i_in = {{input_currents}}
  let vout = v({{out_node}})
  echo "@yaps-point $&pt"
  print i_vpwr i_kapwr i_vpb i_vnb i_vgnd i_in vout
  destroy all
  let pt = pt + 1
end
echo "@yaps-end"
* quit: a transient that stopped past its last measured time has all its
* data, but would make ngspice exit 1 as the last analysis; the measures
* decide (every one must be there, spice/MeasureParser).
quit
.endc
.end
