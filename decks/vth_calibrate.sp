* Yaps delvto calibration deck: {{title}}
* One device of one kind and size, wrapped in subckt yaps_dev and placed as
* xdut (the flattened name characterisation alters). At one temperature and
* |V_DS| = {{vds}} V, for each added delvto magnitude d of the grid, the deck
* sweeps |V_GS| and measures the constant-current threshold: |V_GS| where
* |I_D| = {{current}} A, interpolated on ln|I_D| (exact for a subthreshold
* exponential). Yaps inverts d -> cc threshold so that a requested shift moves
* the constant-current threshold by that amount (docs/vth_check.md).
{{models}}
{{wrapper_subckt}}
.option {{options}}

vd d 0 {{vd}}
vg g 0 0
xdut d g 0 0 yaps_dev

.control
set numdgt=12
* One thread per deck: the runner parallelises over decks.
set num_threads=1
option temp = {{temp}}
* The grid: {{grid_count}} values, {{grid_step}} V apart, centred on 0
* (a compose list of signed numbers would be read as one expression).
let yaps_grid = (vector({{grid_count}}) - {{grid_half}}) * {{grid_step}}
let yaps_n = length(yaps_grid)
let yaps_base = @{{device}}[delvto]
let k = 0
while k < yaps_n
* A pfet's |Vth| rises as its (negative) delvto falls: polarity -1.
  let yaps_dv = yaps_base + {{polarity}} * yaps_grid[k]
  alter @{{device}}[delvto] = yaps_dv
  dc vg 0 {{vg_stop}} {{vg_step}}
  let yaps_lid = ln(abs(i(vd)))
  let yaps_avg = abs(v(g))
  meas dc yaps_cc find yaps_avg when yaps_lid={{log_current}}
  echo "@yaps-point $&k"
  let d = const.yaps_grid[const.k]
  let cc = yaps_cc
  print d cc
* destroy before counting: a let after dc lands in the dc plot, and the
* counter must stay in const.
  destroy all
  let k = k + 1
end
alter @{{device}}[delvto] = yaps_base
echo "@yaps-end"
.endc
.end
