#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
# Writes the planted-fault cases of this folder, each a small edit of our own
# nominal sample (samples/) or of the kit's transistor netlist. Run from the
# repository root: python3 tests/cases/faults/make_faults.py
# Every edit is asserted to hit exactly once, so a changed sample fails loudly.
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..", ".."))
HERE = os.path.join(ROOT, "tests", "cases", "faults")
TAG = "__n+0mV_p+0mV_25C.lib"


def sample(cell):
    with open(os.path.join(ROOT, "samples", cell + TAG)) as f:
        return f.read()


def once(pattern, repl, text, flags=re.S):
    out, n = re.subn(pattern, repl, text, count=1, flags=flags)
    if n != 1:
        sys.exit("make_faults: pattern not found: " + pattern)
    return out


def header(text, what):
    return once(r"(  /\*\n)", r"\1    PLANTED FAULT (tests/cases/faults/make_faults.py): " + what + "\n", text)


def write(name, text):
    with open(os.path.join(HERE, name), "w") as f:
        f.write(text)
    print("wrote", name)


# 1. Rise and fall swapped on lpflow_inputiso1n_1 A->X, where cell_rise and
#    cell_fall differ by far more than the 5% tolerance.
t = sample("lpflow_inputiso1n_1")
t = once(r'(related_pin : "A";\n\s*timing_sense[^\n]*\n\s*timing_type[^\n]*\n\s*)cell_fall(.*?)cell_rise',
         r"\1cell_FALLTMP\2cell_fall", t)
t = t.replace("cell_FALLTMP", "cell_rise", 1)
write("inputiso1n_1_rise_fall_swapped.lib",
      header(t, "cell_rise and cell_fall of A->X swapped"))

# 2. A unit off by 1000: pin A capacitance of lpflow_isobufsrc_4 written in fF
#    under the library's pF unit.
t = sample("lpflow_isobufsrc_4")
m = re.search(r'pin\("A"\) \{.*?\n(\s*capacitance : )([0-9.eE+-]+);', t, re.S)
if not m:
    sys.exit("make_faults: pin A capacitance not found")
fF = float(m.group(2)) * 1000
t = t[: m.start(2)] + ("%.10g" % fF) + t[m.end(2):]
write("isobufsrc_4_cap_in_fF.lib",
      header(t, "pin A capacitance written in fF under capacitive_load_unit(1, pf)"))

# 3. A wrong timing sense: SLEEP->X of lpflow_isobufsrc_4 (negative_unate)
#    written as positive_unate.
t = sample("lpflow_isobufsrc_4")
t = once(r'(related_pin : "SLEEP";\n\s*timing_sense : )"negative_unate"',
         r'\1"positive_unate"', t)
write("isobufsrc_4_wrong_sense.lib",
      header(t, "timing_sense of SLEEP->X positive_unate instead of negative_unate"))

# 4. KAPWR energy booked to VPWR on lpflow_clkbufkapwr_2: the A->X group's
#    related_pg_pin says VPWR, a supply that feeds no device of the cell.
t = sample("lpflow_clkbufkapwr_2")
t = once(r'(internal_power\(\) \{\n\s*related_pin : "A";\n\s*related_pg_pin : )"KAPWR"',
         r'\1"VPWR"', t)
write("clkbufkapwr_2_energy_on_vpwr.lib",
      header(t, "A->X internal power booked to VPWR instead of KAPWR"))

# 5. One transistor's length doubled in another cell than isobufsrc_4: the
#    output pull-up X7 of lpflow_inputiso1n_1, 0.15 -> 0.30 um.
pdk = os.environ.get("PDK_ROOT")
if not pdk:
    sys.exit("make_faults: set PDK_ROOT")
with open(os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")) as f:
    kit = f.read()
sub = re.search(r"\.subckt sky130_fd_sc_hd__lpflow_inputiso1n_1 .*?\.ends\n", kit, re.S).group(0)
sub = once(r"(X7 VPWR a_219_297# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e\+06u) l=150000u",
           r"\1 l=300000u", sub)
write("inputiso1n_1_pullup_2L.spice",
      "* Planted fault (tests/cases/faults/make_faults.py): lpflow_inputiso1n_1 with the\n"
      "* length of its output pull-up X7 (pfet VPWR->X gated by a_219_297#) doubled, 0.15 -> 0.30 um.\n"
      + sub)
