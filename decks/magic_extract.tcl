# Yaps: extract one standard cell's layout into an ngspice subckt with device
# junction areas/perimeters and parasitic capacitances (Magic, sky130A tech).
# Run from a scratch folder holding a copy of the cell's .mag file.
load {{mag_file}}
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {{spice_out}}
quit -noprompt
