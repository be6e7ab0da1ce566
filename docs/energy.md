# Energy accounting

How Yaps turns supply currents into Liberty `internal_power` (pJ with the kit's units: V and pF), and the
measurement that shows it is the kit's own convention.

## Rule

For each arc point the input makes two edges, each owning a window of length W (settled at both ends; a supply
current above 1 µA at a window's end is an error, not a number). For every supply S that feeds a device of the
cell (VPWR, KAPWR; each has its own voltage source, so they are measured separately):

    E_S(edge) = -V_S · ( ∫_W i(V_S) dt  −  ½(I_S,before + I_S,after) · W )  −  [S = output's related_power_pin] · ½ · C_load · V²

- the integral is ngspice `.measure ... integ i(vS)`; the source current is negative when the supply delivers;
- the static current of each state (averaged over the last 0.3 ns of each window) times W is the leakage over
  the window, subtracted;
- ½·C·V² of the load is subtracted on both output edges from the supply that drives the output (KAPWR on the
  KAPWR cells), so `fall_power` goes negative at large loads;
- one `internal_power` group is written per supply with `related_pg_pin`; a supply that feeds no device
  (VPWR on lpflow_clkbufkapwr_2) gets no group.

Hidden power (input pins) uses the same rule without the load term, measured in the states that hold the
output (the mean of them where there are several). As in the kit's library it carries no `when`: OpenSTA books
an input pin's internal_power on every toggle of the pin, switching the output or not. So the output arc's
`internal_power` holds the rest of the edge's energy, net of the related pin's hidden energy at that input slew
(linear between the hidden table's slews), and a toggle that switches the output costs hidden + arc = the whole
supply energy, once. The kit's tables follow this: on lpflow_isobufsrc_4 the shipped X/A `fall_power` is about
0.015–0.022 pJ below our gross edge energy at every load, which is A's shipped hidden `fall_power` (0.021–0.025 pJ).

## Measured (plain netlists, 25 °C, slew index 2 = 0.053 ns, loads from the smallest to the largest)

| cell | table | ours | shipped |
|---|---|---|---|
| lpflow_clkbufkapwr_2 (KAPWR) | rise_power | 0.0073 … 0.4647 | 0.0104 … 0.4625 |
| | fall_power | 0.0102 … −0.4441 | 0.0146 … −0.4395 |
| lpflow_inputiso1n_1 (VPWR) | rise_power | 0.0047 … 0.2791 | 0.0095 … 0.2800 |
| | fall_power | 0.0079 … −0.2647 | 0.0075 … −0.2639 |

Both cells agree with the shipped tables in sign and trend across the load axis: rise_power grows with the
load, fall_power falls through zero to −½·C·V²-sized values at the largest load, and at the largest load both
edges agree within 1%. At small loads ours are lower: the plain netlists carry neither junction areas nor wiring
capacitance; with `--netlist-source extracted` (Magic on the kit's layout) the power median error of
lpflow_clkbufkapwr_2 falls from 15.9% to 1.4% (reports/vs_shipped_extracted.md).

The test `SampleChar.KapwrEnergyConventionOnClkbufkapwr2` re-measures this on every CI run.
