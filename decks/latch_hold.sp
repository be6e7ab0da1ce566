* Yaps latch hold deck: {{title}}
* hold_falling of D against the closing (falling) enable. Per (enable slew,
* D slew) point, bisection on the offset h = t50(D) - t50(enable): a trial
* passes when Q keeps the old value, with no glitch beyond 10% of VDD.
* Step: the faster of the two ramps / {{steps_per_edge}} within [{{step_min}},
* {{step_max}}] s; a trial whose transient stops short is re-run at 0.7x its
* step, at most {{retries}} times in all.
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
compose dslews values {{d_slews}}
let vdd = {{vdd}}
let rampfrac = ({{slew_hi_pct}} - {{slew_lo_pct}}) / 100
let qold = {{d_old}}
let nc = length(cslews)
let nd = length(dslews)
let pt = 0
let i = 0
while i < nc
  let j = 0
  while j < nd
    * Trials that stopped short even after their re-runs, or lost a measure:
    * an error.
    let short = 0
    let rc = cslews[i] / rampfrac
    let rd = dslews[j] / rampfrac
    let step = rc / {{steps_per_edge}}
    if rd < rc
      let step = rd / {{steps_per_edge}}
    end
    if step > {{step_max}}
      let step = {{step_max}}
    end
    if step < {{step_min}}
      let step = {{step_min}}
    end
    let tc = 4e-9 + rc / 2
    let tend = tc + 4e-9 + rc + rd
    let tq = tend - 20e-12
    let tc0 = tc - rc / 2
    let tc1 = tc + rc / 2
    alter @vclk[pwl] = [ 0 $&vdd $&tc0 $&vdd $&tc1 0 ]
    let hlo = -3e-9
    let hhi = 3e-9
    let k = 0
    while k < {{iterations}}
      let h = (hlo + hhi) / 2
      let td = tc + h
      let td0 = td - rd / 2
      let td1 = td + rd / 2
      alter @vd[pwl] = [ 0 {{d_old}} $&td0 {{d_old}} $&td1 {{d_new}} ]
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
      meas tran qmax max v({{out_node}}) from=$&tc to=$&tq
      meas tran qmin min v({{out_node}}) from=$&tc to=$&tq
      * Results cross `destroy all` as text: plot vectors die with their plot.
      set qmaxtext = "$&qmax"
      set qmintext = "$&qmin"
      destroy all
      let short = short + ($fulltext lt tend - 10e-12)
      * A measure that failed left its 1e3 sentinel: count it as short too.
      let short = short + ($qmaxtext gt 100) + ($qmintext gt 100)
      let okhi = abs($qmaxtext - qold) lt vdd / 10
      let oklo = abs($qmintext - qold) lt vdd / 10
      if okhi * oklo
        let hhi = h
      else
        let hlo = h
      end
      let k = k + 1
    end
    let hold = hhi
    let resolution = hhi - hlo
    echo "@yaps-point $&pt"
    print hold resolution step short
    let pt = pt + 1
    let j = j + 1
  end
  let i = i + 1
end
echo "@yaps-end"
* quit: a transient that stopped past its last measured time has all its
* data, but would make ngspice exit 1 as the last analysis; the measures
* decide (every one must be there, spice/MeasureParser).
quit
.endc
.end
