* Yaps gate-level deck: {{title}}
* A netlist of lpflow cells (a design Yosys mapped, or a chain) built from the
* kit's transistor netlists, driven by PWL inputs, with the same supplies as
* the characterisation decks (VPWR and KAPWR measured apart), at the
* condition's temperature and with its delvto shift on every instance. The
* measures are printed once as point 0 of the @yaps-point protocol.
{{models}}
{{subckts}}
.temp {{temp}}
.option {{options}}

vvpwr vpwr 0 {{vdd}}
vkapwr kapwr 0 {{vdd}}
vvgnd vgnd 0 0
vvpb vpb 0 {{vdd}}
vvnb vnb 0 0
{{sources}}
{{instances}}
{{loads}}

.control
set numdgt=12
set num_threads=1
{{delvto}}
tran {{tstep}} {{tstop}}
{{measures}}
echo "@yaps-point 0"
print {{prints}}
echo "@yaps-end"
.endc
.end
