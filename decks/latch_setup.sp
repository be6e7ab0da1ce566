* Yaps latch setup deck: {{title}}
* setup_falling of D against the closing (falling) enable. Per (enable slew,
* D slew) point, bisection on the offset s = t50(enable) - t50(D): a trial
* passes when Q reaches the new D value no later than 1.1x the D->Q delay of
* an early D change (violation_delay_degrade_pct 10) and holds it.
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
let vmid = vdd * {{in_pct}} / 100
let vomid = vdd * {{out_pct}} / 100
let rampfrac = ({{slew_hi_pct}} - {{slew_lo_pct}}) / 100
let qnew = {{d_new}}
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
    let tend = tc + 4e-9 + rc
    let tq = tend - 20e-12
    let tc0 = tc - rc / 2
    let tc1 = tc + rc / 2
    alter @vclk[pwl] = [ 0 $&vdd $&tc0 $&vdd $&tc1 0 ]
    * Reference: D changes 3 ns before the closing edge.
    let td = tc - 3e-9
    let td0 = td - rd / 2
    let td1 = td + rd / 2
    alter @vd[pwl] = [ 0 {{d_old}} $&td0 {{d_old}} $&td1 {{d_new}} ]
    let d0 = 1e3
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
    meas tran d0 trig v({{data_node}}) val=$&vmid {{d_edge}}=1 targ v({{out_node}}) val=$&vomid {{d_edge}}=1
    * Results cross `destroy all` as text: plot vectors die with their plot.
    set d0text = "$&d0"
    destroy all
    let short = short + ($fulltext lt tend - 10e-12)
    * A measure that failed left its 1e3 sentinel: count it as short too.
    let short = short + ($d0text gt 100)
    let d0 = $d0text
    let dmax = 1.1 * d0
    let slo = -3e-9
    let shi = 3e-9
    let k = 0
    while k < {{iterations}}
      let s = (slo + shi) / 2
      let td = tc - s
      let td0 = td - rd / 2
      let td1 = td + rd / 2
      let tchk = td + dmax
      alter @vd[pwl] = [ 0 {{d_old}} $&td0 {{d_old}} $&td1 {{d_new}} ]
      let qchk = 1e3
      let qend = 1e3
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
      meas tran qchk find v({{out_node}}) at=$&tchk
      meas tran qend find v({{out_node}}) at=$&tq
      set qchktext = "$&qchk"
      set qendtext = "$&qend"
      destroy all
      let short = short + ($fulltext lt tend - 10e-12)
      let short = short + ($qchktext gt 100) + ($qendtext gt 100)
      let okchk = abs($qchktext - qnew) lt vdd / 2
      let okend = abs($qendtext - qnew) lt vdd / 10
      if okchk * okend
        let shi = s
      else
        let slo = s
      end
      let k = k + 1
    end
    let setup = shi
    let resolution = shi - slo
    echo "@yaps-point $&pt"
    print setup resolution d0 step short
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
