# SPDX-License-Identifier: Apache-2.0
# Yaps: extract one standard cell's layout for LVS with Magic (sky130A tech):
# devices and connectivity only, no parasitic capacitance or resistance, in
# the form Netgen compares. Run from a scratch folder holding a copy of the
# cell's .mag file, so the kit is never written.
load {{mag_file}}
select top cell
extract all
ext2spice lvs
ext2spice -o {{spice_out}}
quit -noprompt
