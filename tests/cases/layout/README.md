<!-- SPDX-License-Identifier: Apache-2.0 -->
# Layout fixtures

- `lpflow_clkbufkapwr_2_li1_below_rule.mag`, `lpflow_clkbufkapwr_2_li1_at_rule.mag` (DRC,
  `tests/spice/test_layout_drc.cc`): copies of the kit's
  `libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__lpflow_clkbufkapwr_2.mag` (Apache-2.0) with two `#` lines on
  top (Magic's reader skips them) and one line changed: the X output's vertical li1 (`locali`) bar `rect 277
  165 345 350` (units of 0.005 um; x 1.385..1.725 um, y 0.825..1.75 um, 0.34 um wide) becomes `rect 313 165
  345 350` (x 1.565..1.725, 0.16 um: 0.01 um below li.1, li1 width >= 0.17 um, `width *li 170` in
  sky130A.tech) and `rect 311 165 345 350` (x 1.555..1.725, 0.17 um: exactly li.1). Narrowed from the left, so
  no li1 spacing shrinks. Beside its tap the first fails with li.1 alone (Magic's boxes x 1.725..1.735, y
  0.825..1.92 um); the second is clean.
- `lvs_clkbufkapwr_2_kit.spice` (LVS, `tests/spice/test_layout_lvs.cc`): the `.SUBCKT` of
  `sky130_fd_sc_hd__lpflow_clkbufkapwr_2` copied unchanged from the kit's
  `libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl` (Apache-2.0) under four `*` comment lines; it must
  match the layout, so the failures below are their change and not the copy.
- `lvs_clkbufkapwr_2_long_l.spice` (LVS): the same with device `MMIP0` (the input pFET, gate A,
  `pfet_01v8_hvt`, w=1.0) at `l=0.30` instead of `l=0.15`. Netgen matches the circuits and reports the
  property error `l circuit1: 0.15 circuit2: 0.3` on `sky130_fd_pr__pfet_01v8_hvt:MMIP0`.
- `lvs_clkbufkapwr_2_pins_swapped.spice` (LVS): the same with pins `A` and `X` trading places in the
  `.SUBCKT` line (`X KAPWR VGND VNB VPB VPWR A`), the devices untouched. Netgen pairs pins by name and
  matches; Yaps's pin-order check fails it at pins 1 and 7.
- `lvs_clkbufkapwr_2_pins_rewired.spice` (LVS): the same with the devices' connections to `A` and `X`
  exchanged (the four device cards; the `.SUBCKT` line untouched). Netgen fails it: "Top level cell failed
  pin matching", `A` against `X` in its pin table.
