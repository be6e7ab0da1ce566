# SPDX-License-Identifier: Apache-2.0
"""Layout against schematic: Magic extracts the routed GDS (the standard
cells as subcircuits, from their own layout), Netgen compares it with the
powered netlist, the kit's SPICE library defining the cells and the kit's
Netgen setup the rules.

The netlist's escaped identifiers (\\r_in[0] ) are renamed to plain ones
first: Netgen's Verilog reader is not where the flow's naming should be
tested, and LVS matches by connectivity and by the ports, whose names are
plain. Nets that fail are reported in the flow's own names.

Pass when Netgen's final result is "Circuits match uniquely", every
subcircuit compared matches, and no property error is reported.

usage: check_lvs.py --gds FILE --verilog FILE --top NAME --out DIR
"""

import argparse
import json
import os
import re
import sys
import time

import pnr_common as pc

HERE = os.path.dirname(os.path.abspath(__file__))
ESCAPED = re.compile(r"\\(\S+)(\s)")
PLAIN = re.compile(r"(?<![\\\w$])([A-Za-z_][A-Za-z0-9_$]*)")


def rename_escaped(verilog_in, verilog_out):
    """Writes the netlist with plain names; returns {new: old}."""
    with open(verilog_in) as f:
        text = f.read()
    used = set(PLAIN.findall(ESCAPED.sub(" ", text)))
    names = {}

    def rename(m):
        old = m.group(1)
        if old not in names:
            base = re.sub(r"[^A-Za-z0-9_]", "_", old)
            if not re.match(r"[A-Za-z_]", base):
                base = "n_" + base
            new, k = base, 1
            while new in used:
                new = "%s_%d" % (base, k)
                k += 1
            used.add(new)
            names[old] = new
        return names[old] + m.group(2)

    with open(verilog_out, "w") as f:
        f.write(ESCAPED.sub(rename, text))
    return {new: old for old, new in names.items()}


def read_netgen(json_path, report_path, back):
    with open(json_path) as f:
        circuits = json.load(f)
    with open(report_path) as f:
        report = f.read()
    finals = re.findall(r"^Final result:\s*\n?(.*)$", report, re.M)
    verdict = finals[-1].strip() if finals else "no final result"
    bad_circuits = []
    named = {"layout": [], "schematic": []}
    for c in circuits:
        if c.get("badnets") or c.get("badelements"):
            bad_circuits.append(c.get("name", ["?"])[0])
        # Each fragment pairs the layout's nets with the schematic's.
        for fragment in c.get("badnets") or []:
            for side, nets in zip(("layout", "schematic"), fragment):
                for net in nets:
                    name = net[0] if isinstance(net, list) and net else None
                    if isinstance(name, str):
                        # Schematic names back to the flow's.
                        name = back.get(name, name) if side == "schematic" else name
                        if name not in named[side]:
                            named[side].append(name)
    top = circuits[-1] if circuits else {}
    return {
        "verdict": verdict,
        "match": verdict == "Circuits match uniquely." and not bad_circuits
        and "Property errors were found" not in report,
        "property_errors": "Property errors were found" in report,
        "circuits_compared": len(circuits),
        "circuits_failing": bad_circuits,
        "nets_named": named["schematic"],
        "nets_named_layout": named["layout"],
        "devices": top.get("devices") and [sum(n for _, n in side) for side in top["devices"]],
        "nets": top.get("nets"),
    }


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True)
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    extract_dir = os.path.join(args.out, "extract")
    os.makedirs(extract_dir, exist_ok=True)
    start = time.monotonic()
    layout = os.path.join(args.out, "layout.spice")
    schematic = os.path.join(args.out, "schematic.v")
    report = os.path.join(args.out, "lvs.report")
    try:
        rc = pc.pdk_path("libs.tech", "magic", "sky130A.magicrc")
        cells = pc.pdk_path("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
        setup = pc.pdk_path("libs.tech", "netgen", "sky130A_setup.tcl")
        out = pc.run_tool(["magic", "-dnull", "-noconsole", "-rcfile", rc,
                           os.path.join(HERE, "magic_extract.tcl")],
                          os.path.join(args.out, "magic.log"), cwd=extract_dir,
                          env={"PNR_GDS": os.path.abspath(args.gds), "PNR_TOP": args.top,
                               "PNR_SPICE": layout}, stdin_text="")
        if "PNR-0452]" not in out or not os.path.exists(layout):
            raise pc.ToolError("[ERROR PNR-0401] Magic wrote no extracted netlist (log %s)"
                               % os.path.join(args.out, "magic.log"))
        back = rename_escaped(args.verilog, schematic)
        pc.info(402, "%d escaped names renamed for Netgen" % len(back))
        # The extraction is from GDS: the kit's setup then ignores the fill
        # and tap cells, which hold no devices.
        pc.run_tool(["netgen", "-batch", "source", os.path.join(HERE, "netgen_lvs.tcl")],
                    os.path.join(args.out, "netgen.log"), cwd=args.out,
                    env={"MAGIC_EXT_USE_GDS": "1", "PNR_LAYOUT": layout,
                         "PNR_VERILOG": schematic, "PNR_CELLS": cells, "PNR_SETUP": setup,
                         "PNR_TOP": args.top, "PNR_REPORT": report})
        result = read_netgen(os.path.splitext(report)[0] + ".json", report, back)
    except (pc.ToolError, OSError, ValueError) as e:
        print(e, file=sys.stderr)
        return 1
    result["pass"] = result["match"]
    result["seconds"] = round(time.monotonic() - start, 1)
    pc.write_summary(os.path.join(args.out, "lvs.json"), result)
    if not result["match"]:
        pc.error(403, "LVS of %s: %s; failing: %s; nets (schematic): %s; nets (layout): %s"
                 " (report %s)"
                 % (args.top, result["verdict"], ", ".join(result["circuits_failing"]) or "-",
                    ", ".join(result["nets_named"]) or "-",
                    ", ".join(result["nets_named_layout"]) or "-", report))
        return 1
    pc.info(404, "LVS of %s: %s %s cell instances, %s nets (layout, schematic); %d circuits"
            " compared" % (args.top, result["verdict"], result["devices"], result["nets"],
                           result["circuits_compared"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
