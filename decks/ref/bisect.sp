* Yaps reference bisection: {{title}}
* Part of `yaps verify`'s independent path (src/verify/). The searched time x
* moves the edges of the inputs (each PWL corner is a fixed time plus a
* multiple of x); a trial passes by the criterion its code states (setup:
* the output reaches the new level no later than 1.1x the delay of an early
* data change, violation_delay_degrade_pct 10, and ends there; hold: it stays
* within 10% of VDD of the old level; min_pulse_width: it ends within 10% of
* VDD of the new level). The search keeps the smallest passing x: the upper end
* must pass and the lower end must fail (both are printed, and read), then
* {{bisections}} halvings. A trial whose transient stops short is counted
* (`short`) and read as an error. ngspice's truncation-error control at the
* reference's tolerances, within a 50 ps step limit (the max/min measures
* over a span need points in it).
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
let lo = {{lo}}
let hi = {{hi}}
let vdd = {{vdd}}
let d0 = 0
let short = 0
{{prepare}}
let x = hi
{{trial}}
let okhi = ok
let x = lo
{{trial}}
let oklo = ok
let k = 0
while k < {{bisections}}
  let x = (lo + hi) / 2
{{trial}}
  if ok
    let hi = x
  else
    let lo = x
  end
  let k = k + 1
end
echo "@yaps-point 0"
print okhi oklo lo hi d0 short
echo "@yaps-end"
quit
.endc
.end
