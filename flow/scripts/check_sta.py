# SPDX-License-Identifier: Apache-2.0
"""Sign-off timing with OpenSTA on the merged Liberty and the flow's SPEF,
then on an SDF that OpenSTA writes from them and reads back.

Pass when:
  - neither session prints a warning or an error;
  - the SPEF leaves no driver unannotated, fully or partly;
  - the SDF leaves no delay arc and no setup or hold arc unannotated;
  - both sessions time the same endpoints, and every slack, setup and hold,
    is met in both;
  - each cell named by --require is on a reported path, as data or clock.

The SDF session's slacks are reported beside the SPEF session's, not
bounded by them: an SDF holds one value per timing check and corner, while
OpenSTA with the SPEF times each hold check with the slew of the path at
hand (measured on lpflow_block: setup slacks agree to the SDF's last digit;
hold slacks differ by a fraction of a picosecond where a flip-flop's D is
reached through two arcs of different slew; reports/flow.md gives the
figure).

usage: check_sta.py --lib LIB --netlist V --sdc SDC --spef SPEF --top NAME
                    --out DIR [--digits N] [--require CELL ...]
"""

import argparse
import os
import re
import sys
import time

import pnr_common as pc

HERE = os.path.dirname(os.path.abspath(__file__))
WARNING = re.compile(r"^(Warning|Error)\b.*$", re.M)


def session(args, mode, log, extra):
    env = {"PNR_MODE": mode, "PNR_LIB": args.lib, "PNR_NETLIST": args.netlist,
           "PNR_SDC": args.sdc, "PNR_TOP": args.top}
    env.update(extra)
    text = pc.run_tool(["sta", "-no_init", "-no_splash", "-exit",
                        os.path.join(HERE, "sta_signoff.tcl")], log, env=env)
    paths = {}
    for line in text.splitlines():
        if not line.startswith("PNR_PATH "):
            continue
        f = line.split(" ")
        cells = f[6].split(",") if len(f) > 6 and f[6] else []
        # One worst path per endpoint and kind.
        paths[(f[1], f[5])] = {"kind": f[1], "group": f[2], "slack": float(f[3]),
                               "start": f[4], "end": f[5], "cells": cells}
    clock = [l.split(" ", 1)[1] for l in text.splitlines() if l.startswith("PNR_CLOCK_CELL ")]
    return text, WARNING.findall(text), paths, clock


def main(argv):
    parser = argparse.ArgumentParser()
    for name in ("lib", "netlist", "sdc", "spef", "top", "out"):
        parser.add_argument("--" + name, required=True)
    parser.add_argument("--digits", type=int, default=6)
    parser.add_argument("--require", nargs="*", default=[])
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    start = time.monotonic()
    sdf = os.path.join(args.out, args.top + ".sdf")
    try:
        spef_text, spef_w, spef_paths, clock = session(
            args, "spef", os.path.join(args.out, "sta_spef.log"),
            {"PNR_SPEF": args.spef, "PNR_SDF_OUT": sdf, "PNR_SDF_DIGITS": str(args.digits)})
        sdf_text, sdf_w, sdf_paths, _ = session(
            args, "sdf", os.path.join(args.out, "sta_sdf.log"), {"PNR_SDF_IN": sdf})
    except pc.ToolError as e:
        print(e, file=sys.stderr)
        return 1
    paths, sdf_by_end = spef_paths, sdf_paths

    problems = []
    for w in spef_w + sdf_w:
        problems.append("OpenSTA: " + w)
    unannotated = [int(n) for n in re.findall(r"Found (\d+) (?:partially )?unannotated drivers",
                                               spef_text)]
    if len(unannotated) != 2:
        problems.append("the SPEF session printed no annotation count")
    elif sum(unannotated):
        problems.append("SPEF: %d unannotated and %d partially unannotated drivers"
                        % tuple(unannotated))
    # The totals rows of report_annotated_delay and report_annotated_check.
    totals = [tuple(int(v) for v in m) for m in
              re.findall(r"^-+\n\s+(\d+)\s+(\d+)\s+(\d+)\s*$", sdf_text, re.M)]
    if len(totals) != 2:
        problems.append("the SDF session printed %d annotation tables, expected 2" % len(totals))
    for total, annotated, missing in totals:
        if missing or annotated != total:
            problems.append("SDF: %d of %d arcs not annotated" % (missing, total))
    gaps = {"max": 0.0, "min": 0.0}
    for key, p in paths.items():
        q = sdf_by_end.get(key)
        if q is None:
            problems.append("%s path to %s missing with the SDF" % key)
            continue
        p["sdf_slack"] = q["slack"]
        gaps[key[0]] = max(gaps[key[0]], abs(q["slack"] - p["slack"]))
        if q["slack"] < 0:
            problems.append("%s path %s -> %s violated with the SDF: slack %.4f ns"
                            % (q["kind"], q["start"], q["end"], q["slack"]))
    for key in sdf_by_end:
        if key not in paths:
            problems.append("%s path to %s only with the SDF" % key)
    for p in paths.values():
        if p["slack"] < 0:
            problems.append("%s path %s -> %s violated: slack %.4f ns"
                            % (p["kind"], p["start"], p["end"], p["slack"]))
    on_paths = {c.split(":", 1)[1] for p in paths.values() for c in p["cells"]}
    on_clock = {c.split(":", 1)[1] for c in clock}
    short = [re.sub(r"^sky130_fd_sc_hd__", "", c) for c in args.require]
    absent = [c for c in short if c not in on_paths and c not in on_clock]
    if absent:
        problems.append("not on any timed path: " + ", ".join(absent))

    worst = {}
    for p in paths.values():
        k = (p["kind"], p["group"])
        if k not in worst or p["slack"] < worst[k]["slack"]:
            worst[k] = p
    summary = {
        "pass": not problems, "problems": problems,
        "warnings": len(spef_w) + len(sdf_w), "unannotated_drivers": unannotated,
        "sdf_not_annotated": [t[2] for t in totals], "sdf_digits": args.digits,
        "sdf_gap_ns": gaps, "paths": sorted(paths.values(),
                                                       key=lambda p: (p["kind"], p["slack"])),
        "worst": [dict(worst[k], kind=k[0], group=k[1]) for k in sorted(worst)],
        "cells_on_data_paths": sorted(on_paths), "cells_on_clock_paths": sorted(on_clock),
        "seconds": round(time.monotonic() - start, 1)}
    pc.write_summary(os.path.join(args.out, "sta.json"), summary)
    for w in worst.values():
        pc.info(501, "worst %s slack, group %s: %.4f ns, %s -> %s"
                % ("setup" if w["kind"] == "max" else "hold", w["group"], w["slack"],
                   w["start"], w["end"]))
    if problems:
        pc.error(502, "sign-off timing fails:\n  " + "\n  ".join(problems))
        return 1
    pc.info(503, "sign-off timing: %d path ends met, 0 warnings, SPEF and SDF fully annotated;"
            " SDF slacks within %.1e ns (setup) and %.1e ns (hold) of the SPEF's"
            % (len(paths), gaps["max"], gaps["min"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
