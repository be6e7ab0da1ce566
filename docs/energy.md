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
- the nwell (VPB, its own source in every deck) holds the pFET drain and source junctions and the pFET
  gate-to-body capacitance, and it is tied to a supply in the chip, so its charge is added to that supply's
  integral (and its static current to that supply's): the power pin whose `related_bias_pin` is VPB (VPWR in
  all seven cells), or, where that pin feeds no device (lpflow_clkbufkapwr_2, lpflow_clkinvkapwr_8: every
  pFET sits on KAPWR), the cell's one supply.

Hidden power (input pins) uses the same rule without the load term, measured in each state of the other
inputs that holds the output. Each input pin gets, per supply, one `internal_power` group per held state with
that state as its `when` (`SLEEP`, `!A`, `!SLEEP_B` on the latch's D) and that state's energy, and one group
whose `when` is the states in which the pin switches the output (`!SLEEP`, `A`, `SLEEP_B`), valued as the mean
of the held states; a pin that never switches the output gets no such group. The output arc's `internal_power`
holds the rest of the edge's energy, net of that complement group at the arc's input slew (linear between the
hidden table's slews). OpenSTA weights an input pin's groups by the probability of their `when`, so a toggle in
a held state costs that state's hidden energy, and one that switches the output costs hidden + arc = the whole
supply energy, once. The kit's library writes hidden power without `when` and its arcs net of it: on
lpflow_isobufsrc_4 the shipped X/A `fall_power` is about 0.015–0.022 pJ below our gross edge energy at every
load, which is A's shipped hidden `fall_power` (0.021–0.025 pJ). `yaps compare` sets the kit's unconditional
group against our complement group (the mean of the held states where there is none).

### The latch's enable (lpflow_inputisolatch_1, SLEEP_B)

SLEEP_B moves Q only when it opens on a D that Q does not hold; its closing edge never does. So its held
states name the stored output: `!D&!Q` and `D&Q` (a `when` may name an output pin), and its switching states
`!D&Q|D&!Q`. Each held state's deck starts closed with Q at its value (`.nodeset` on Q and on the node that
drives it, as the leakage decks do) and toggles SLEEP_B: window 1 is the opening edge (rise_power, Q does not
move), window 2 the closing edge (fall_power). The switching group holds their mean, and the Q/SLEEP_B
`rising_edge` arc is net of its rise_power on both of its windows (both are SLEEP_B opening). The closing
edge is thereby booked in every state, through the fall_power of SLEEP_B's groups.

Measured (plain netlist, slew 0.053 ns, `D&Q`, pJ): opening 0.00553, closing 0.00893; a deck written in the
test itself gives 0.00556 and 0.00894 (`LatchEnable.SleepBEnergyPerStateAgainstOwnDeck`). The kit's
unconditional group: 0.0090 and 0.0160. The deck starts from the settled state; started 0.7 ns after a
closing edge instead, the opening costs 0.00497 pJ, 10% less, because the stack nodes of the clocked
inverters have not drifted back to their DC values: Yaps's figure is the first toggle after a hold, which is
how an isolation enable is used.

## Measured (plain netlists, 25 °C, slew index 2 = 0.053 ns, loads from the smallest to the largest)

| cell | table | ours | shipped |
|---|---|---|---|
| lpflow_clkbufkapwr_2 (KAPWR) | rise_power | 0.0093 … 0.4666 | 0.0104 … 0.4625 |
| | fall_power | 0.0129 … −0.4417 | 0.0146 … −0.4395 |
| lpflow_inputiso1n_1 (VPWR) | rise_power | 0.0082 … 0.2826 | 0.0095 … 0.2800 |
| | fall_power | 0.0080 … −0.2647 | 0.0075 … −0.2639 |

Both cells agree with the shipped tables in sign and trend across the load axis: rise_power grows with the
load, fall_power falls through zero to −½·C·V²-sized values at the largest load, and at the largest load both
edges agree within 1%. At small loads ours are mostly lower: the plain netlists carry estimated junction areas
and no wiring capacitance; with `--netlist-source extracted` (Magic on the kit's layout) every cell's power
median error is 1.5–11.8% (reports/vs_shipped_extracted.md).

The test `SampleChar.KapwrEnergyConventionOnClkbufkapwr2` re-measures this on every CI run.

## The nwell's charge (lpflow_isobufsrc_4, 2026-12)

Until the nwell was measured, lpflow_isobufsrc_4 missed the power bound (median 41.9%) once junction areas
were estimated (10.9% without them). Its decks rerun with a charge measure on VPB (plain netlist, slew index 2,
energies in pJ, VPWR | VPB):

| edge | VPWR | VPB |
|---|---|---|
| hidden A rise (SLEEP = 1) | −0.0017 | +0.0107 |
| hidden A fall | +0.0235 | −0.0062 |
| hidden SLEEP rise (A = 0) | −0.0088 | −0.0040 |
| hidden SLEEP fall | +0.0087 | +0.0042 |
| SLEEP rise, X falls (A = 1), load 0.0005 pF | −0.0078 | +0.0119 |
| SLEEP fall, X rises | +0.0494 | −0.0117 |

A pFET drain junction sits between its node and the nwell: when the node rises, VPWR gives the charge and the
nwell takes the junction's share back; when it falls, the nwell gives it. With VPB left out, VPWR was booked
C_j·ΔV·V too much on every rising node and as much too little on every falling one. On this cell that is large:
8 pFETs on the inner node a_27_297#, 4 on X, 1 on a_419_21#, and the pFET gates of SLEEP and a_419_21# couple to
the nwell. Hidden powers came out half the kit's (SLEEP ±0.008 against ±0.016) and of the wrong sign for A
rising (−0.0021 against +0.0073); the output arcs, net of them, were off by the same amounts (X SLEEP
fall_power[0,3] −0.0175 against −0.0017). With VPB in VPWR (slew index 2): hidden A rise +0.0088 (kit
+0.0069), A fall +0.0172 (+0.0209), SLEEP rise −0.0129 (−0.0155), SLEEP fall +0.0128 (+0.0163); X SLEEP
fall_power over the loads 0.0161, 0.0146, 0.0104, −0.0013, −0.0343, −0.1282, −0.3944 against the kit's
0.0145, 0.0131, 0.0091, −0.0025, −0.0354, −0.1292, −0.3953. The cell's power median is 3.7%.

On lpflow_clkbufkapwr_2 and lpflow_clkinvkapwr_8 (nwell booked to KAPWR, their one supply) the plain-netlist
power median rose from 2.2% to 6.4% and from 1.3% to 9.5%; with extracted netlists
it is 1.5% and 2.2% (1.4% and 1.3% in the extracted report this replaces).

Still open: the hidden A deck (SLEEP = 1) starts from the DC operating point, where the floating node a_27_297#
sits at 1.80 V; the first A rise pulls it to 0.77 V through the X-side pFETs and it does not come back within
the windows. After one extra A period it toggles between 0.97 V and 0.73 V, and the A rise then costs 0.0046
pJ (VPWR + VPB) instead of 0.0089, the fall 0.0173 instead of 0.0177 (kit 0.0069 and 0.0209). Both states
occur in use (the first A rise after a long SLEEP hold, and steady toggling); the deck is unchanged.
