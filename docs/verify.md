# `yaps verify`: an independent SPICE reference

```sh
build/yaps verify --lib FILE [--lib FILE ...] [--entries N] [--seed S] [--report FILE] [--noise]
                  [--netlist CELL=FILE] [--netlist-source plain|extracted] [--jobs N] [--cache DIR | --no-cache]
```

Plays every entry type of a Liberty file back against ngspice runs of the kit's transistor netlist, by a path
that shares no planning or measuring code with the characteriser (`src/verify/`, deck templates in
`decks/ref/`). Exit status 0 when every sampled entry is inside its bound, 3 when one is not (the table names
it), 1 on an error (a failed measure names its deck).

## What it reads

The Liberty file alone: cells, pins, `function`, the `latch` group, `related_pin`, `timing_type`, `when`,
`related_pg_pin`, the index values of every table, the header's thresholds, `slew_derate_from_library`,
units and `voltage_map`, and the condition in `yaps_condition` (a file without one is run without a shift at
its `nom_temperature`). What it shares with the characteriser is only the circuit under test: the cell's
netlist as the flow loads it (`char/CellNetlist`, junction areas estimated from W; `--netlist` and
`--netlist-source` as for `yaps char`) and the condition's delvto lines (`char/DelvtoMap`, proven by `yaps
vth-check`).

## Sampling

Every table: its four corners, its centre and `--entries` (default 2) random entries, drawn with `--seed`
(default 1) and the table's name (`sampleEntries`). One transient per sampled (slew, load) of an arc serves all
of its tables (delays, transitions, the energy of each supply).

## How each entry is measured

One testbench form serves arcs, hidden power and leakage (`decks/ref/sequence.sp`, `verify/Testbench.hh`):
every input starts at a level, then a list of events follows, each an edge of one input (full ramp = slew ×
derate / threshold span) or a wait, each opening a window of its own (2 ns + 3 ramps + 40 ns/pF of load). In
every window: the input's and output's threshold crossings (delay and the 20–80% time as one trig/targ each),
the output's levels at both ends, each supply's and the input's charge, and each supply's mean current over the
window's last 0.3 ns. A window that ends off a rail or with more than 1 µA on a supply has not settled: the
cell's testbenches are planned again with every window three times as long, at most twice (a planted fault's
slow pull-up needed it once), and then it is an error naming the deck and the window.

| entry | reference |
|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition | the related pin rises then falls in the first state (fixed order) that sensitises the output, from `function` (and the `latch` group); the output's direction picks the table. Edge arcs (the latch's enable): open on data the latch does not hold, both ways, each after a 1 ms hold |
| timing_sense, timing_type | codes from the directions seen: +1 positive_unate / −1 negative_unate / 0 non_unate; +1 rising_edge (moves only on the pin's rising edges) / −1 falling_edge / 0 combinational |
| rise_power, fall_power per related_pg_pin | each supply's charge × V, less the static current of the states at the window's ends over the window, less ½·C·V² on the output's related_power_pin when it switched; the nwell's charge to the power pin whose related_bias_pin it is (or, where that pin feeds no device, the one that does). Compared with the model's energy of that edge as STA adds it: the arc's group plus every group of the input pin whose `when` holds before the edge |
| hidden power per `when`, held states | each state of the `when` in which toggling the pin moves no output, written (a latch: through its open enable) and held 1 ms, then the pin's rise and fall; the group's reference is the mean over its states |
| hidden power, switching `when` | the mean of the pin's held groups (docs/energy.md), at each sampled slew |
| leakage_power per `when`, cell_leakage_power | a 1 ms transient into the state (gmin 1e-18, abstol 1e-15), every supply's V·I averaged over its last 100 µs; cell_leakage_power the mean of the states (a different analysis from the characteriser's operating point) |
| capacitance, rise_/fall_capacitance | the input source's charge / VDD over the pin's rising and falling edges at the middle slew and the smallest load of each arc from the pin (median over the arcs); capacitance their mean |
| setup, hold (rise/fall_constraint) | `decks/ref/bisect.sp`: the data's 50% point x before (setup) or after (hold) the closing edge's; setup passes when Q reaches the new level within 1.1× the delay of an early change (violation_delay_degrade_pct 10) and ends there, hold when Q stays within 10% of VDD of the old level; the bracket ±(2 ns + 2 ramps each) must fail at its lower and pass at its upper end, then 16 halvings; a trial whose transient stops short is an error |
| min_pulse_width | an enable pulse x wide (50%–50%) on data the latch does not hold, Q must end within 10% of VDD of the data; both data values, the larger width; searched from the pulse's own ramp, which may pass (the width is then the ramp) |
| max_capacitance, max_transition | the worst output transition at max_capacitance over the smallest and largest characterised slews: below the grid's largest load it must reach the largest slew (the limit's definition), at the largest load stay under it; the output's max_transition is that transition; an input's max_transition is the largest slew its arcs are played back at |
| function | a DC operating point per input assignment (with the latch transparent) against the function, within 10% of VDD |
| latch | after every edge of the enable arc's sequence, Q at the level the `latch` group gives (held when closed, taken when open) |

Transient controls: no step limit but 1 µs (which keeps ngspice's smallest step, 1e-11 of the limit, fine after
a 1 ms hold); ngspice's truncation-error control at reltol 1e-6, trtol 1, gear. On
lpflow_isobufsrckapwr_16 at 1.72 pF that is within 0.1% of a fixed 0.25 ps run on delay and charge, 0.7 s a
point. The bisections take a 50 ps step limit (their max/min measures need points in the span). `--noise`
re-runs every deck at reltol 1e-7, trtol 0.1 and reports the largest difference per entry type
(reports/verify.md).

## Bounds

The gate registry (`src/util/Gates.cc`, gates `verify.*`; `src/verify/VerifyBounds.cc` maps entry kinds to them)
holds each bound and its reason once: timing 5% (no floor), power 10% with the reference's measured noise, 0.070
fJ, as floor, capacitance 10%, leakage 15%, constraints 10% or 1.83 ps and min_pulse_width 10% or 1.04 ps (the two
searches' quanta), max_capacitance 5% on the transition it is defined by, senses and types exact, function and
latch levels within 10% of VDD. reports/verify.md has the measured agreement.

## Mutations (tests/spice/test_verify.cc)

Each must fail by a value outside its bound on the mutated entry, and only there: a table ×2, cell_rise ↔
cell_fall where they differ by more than 5%, rise_power ↔ fall_power, timing_sense flipped, VPWR ↔ KAPWR groups,
a capacitance ×1000, max_capacitance set to the smallest load, setup ↔ hold, a leakage value moved to another
state; and the mission's CI faults: the fixtures of tests/cases/faults/ (rise/fall swapped, pF written as fF,
wrong sense, KAPWR energy booked to VPWR) and a model characterised with lpflow_isobufsrc_4's output pull-down
twice as long, played back against the kit's netlist.
