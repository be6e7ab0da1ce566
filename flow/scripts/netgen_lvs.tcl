# SPDX-License-Identifier: Apache-2.0
# Compares the extracted layout with the powered netlist: the kit's SPICE
# library defines the standard cells on the schematic side, the kit's Netgen
# setup sets the device rules. Reads PNR_LAYOUT, PNR_VERILOG, PNR_CELLS,
# PNR_SETUP, PNR_TOP and PNR_REPORT from the environment.
set layout [readnet spice $::env(PNR_LAYOUT)]
set schematic [readnet spice $::env(PNR_CELLS)]
readnet verilog $::env(PNR_VERILOG) $schematic
lvs "$layout $::env(PNR_TOP)" "$schematic $::env(PNR_TOP)" $::env(PNR_SETUP) $::env(PNR_REPORT) -json
