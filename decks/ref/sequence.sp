* Yaps reference testbench: {{title}}
* Part of `yaps verify`'s independent path (src/verify/): it shares no deck,
* planning or measuring code with the characteriser. Every input starts at a
* level; then each event (an edge of one input, or a wait) opens a window of
* its own. ngspice's own truncation-error control at reltol 1e-6 and trtol 1
* sets every step, within a limit of 1 us that only keeps its smallest step
* (1e-11 of the limit) fine after a long hold (src/verify/Reference.hh
* states the noise this leaves, measured against a run at reltol 1e-7,
* trtol 0.1).
{{models}}
{{cell_subckt}}
.temp {{temp}}
.option {{options}}

{{supplies}}
{{inputs}}
xdut {{dut_pins}} {{cell}}
{{load}}

.control
set numdgt=12
set num_threads=1
{{delvto}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{measures}}
echo "@yaps-point 0"
{{prints}}
echo "@yaps-end"
quit
.endc
.end
