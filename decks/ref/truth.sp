* Yaps reference truth table: {{title}}
* Part of `yaps verify`'s independent path (src/verify/): one DC operating
* point per input assignment, the output's level printed for each.
{{models}}
{{cell_subckt}}
.temp {{temp}}
.option {{options}}

{{supplies}}
{{inputs}}
xdut {{dut_pins}} {{cell}}

.control
set numdgt=12
set num_threads=1
{{delvto}}
{{points}}
echo "@yaps-end"
quit
.endc
.end
