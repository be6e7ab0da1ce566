# SPDX-License-Identifier: Apache-2.0
# The final netlist with supply pins and every instance (tap, decap and fill
# cells included), the schematic side of LVS. The flow's 6_final.v has
# neither.
write_verilog -include_pwr_gnd $::env(RESULTS_DIR)/6_final_pwr.v
