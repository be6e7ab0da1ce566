* Yaps latch min_pulse_width deck: {{title}}
* The shortest high pulse of the enable that a closed latch holding Q != D
* obeys. Per enable slew: open the latch on D = old, close it, move D to new,
* then one high pulse of the enable with both ramps at the slew, its width w
* measured from 50% to 50%. A trial passes when Q ends within 10% of VDD of
* the new D over the last ns of a window {{settle}} s after the pulse has
* closed. The width is found by bisection on the pulse's flat top f = w - r
* (r the full ramp): a pulse is never narrower than its own edges, so the
* first trial is f = 0, and when it passes the width is r itself (written so,
* as the kit does: its values at the large slews are slew / 0.6). Then
* f = {{flat_max}} s must pass, and {{iterations}} bisections follow.
* Step: the ramp / {{steps_per_edge}} within [{{step_min}}, {{step_max}}] s; a
* trial whose transient stops short is re-run at 0.7x its step, at most
* {{retries}} times in all.
{{models}}
{{cell_subckt}}
.temp {{temp}}
.option {{options}}

vvpwr vpwr 0 {{vdd}}
vkapwr kapwr 0 {{vdd}}
vvgnd vgnd 0 0
vvpb vpb 0 {{vdd}}
vvnb vnb 0 0
vclk {{clk_node}} 0 pwl(0 {{vdd}} 1n {{vdd}} 2n 0)
vd {{data_node}} 0 pwl(0 {{d_old}} 1n {{d_old}} 2n {{d_new}})
xdut {{dut_pins}} {{cell}}
cload {{out_node}} 0 {{load}}

.control
set numdgt=12
set num_threads=1
{{delvto}}
compose cslews values {{clk_slews}}
let vdd = {{vdd}}
let rampfrac = ({{slew_hi_pct}} - {{slew_lo_pct}}) / 100
let qnew = {{d_new}}
let nc = length(cslews)
let pt = 0
let i = 0
while i < nc
  let r = cslews[i] / rampfrac
  let step = r / {{steps_per_edge}}
  if step > {{step_max}}
    let step = {{step_max}}
  end
  if step < {{step_min}}
    let step = {{step_min}}
  end
  * Close at tc0, D to new at td0, the pulse starts at tp0.
  let tc0 = 0.5e-9
  let tc1 = tc0 + r
  let td0 = tc1 + 0.5e-9
  let td1 = td0 + 50e-12
  let tp0 = td1 + 1e-9
  let tp1 = tp0 + r
  alter @vd[pwl] = [ 0 {{d_old}} $&td0 {{d_old}} $&td1 {{d_new}} ]
  let flo = 0
  let fhi = {{flat_max}}
  let edgelimited = 0
  let nohi = 0
  let short = 0
  * k = -2: f = 0; k = -1: f = flat_max; k >= 0: bisection.
  let k = -2
  while k < {{iterations}}
    let f = (flo + fhi) / 2
    if k = -2
      let f = 0
    end
    if k = -1
      let f = {{flat_max}}
    end
    let tp2 = tp1 + f
    let tp3 = tp2 + r
    let tend = tp3 + {{settle}}
    let tq = tend - 1e-9
    let tz = tend - 20e-12
    if f = 0
      alter @vclk[pwl] = [ 0 $&vdd $&tc0 $&vdd $&tc1 0 $&tp0 0 $&tp1 $&vdd $&tp3 0 ]
    else
      alter @vclk[pwl] = [ 0 $&vdd $&tc0 $&vdd $&tc1 0 $&tp0 0 $&tp1 $&vdd $&tp2 $&vdd $&tp3 0 ]
    end
    let qmax = 1e3
    let qmin = 1e3
    let tries = 0
    let again = 1
    while again
      let tlast = 0
      tran $&step $&tend 0 $&step
      let tlast = time[length(time) - 1]
      set againnext = "0"
      if tlast < tend - 10e-12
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
    set fulltext = "$&tlast"
    meas tran qmax max v({{out_node}}) from=$&tq to=$&tz
    meas tran qmin min v({{out_node}}) from=$&tq to=$&tz
    * Results cross `destroy all` as text: plot vectors die with their plot.
    set qmaxtext = "$&qmax"
    set qmintext = "$&qmin"
    destroy all
    let short = short + ($fulltext lt tend - 10e-12)
    * A measure that failed left its 1e3 sentinel: count it as short too.
    let short = short + ($qmaxtext gt 100) + ($qmintext gt 100)
    let okhi = abs($qmaxtext - qnew) lt vdd / 10
    let oklo = abs($qmintext - qnew) lt vdd / 10
    let pass = okhi * oklo
    if k = -2
      if pass
        let edgelimited = 1
        let fhi = 0
        let k = {{iterations}}
      end
    else
      if k = -1
        if pass = 0
          let nohi = 1
          let k = {{iterations}}
        end
      else
        if pass
          let fhi = f
        else
          let flo = f
        end
      end
    end
    let k = k + 1
  end
  let width = r + fhi
  let resolution = fhi - flo
  if edgelimited
    let resolution = 0
  end
  echo "@yaps-point $&pt"
  print width resolution edgelimited nohi step short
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
