# SPDX-License-Identifier: Apache-2.0
"""Checks the merged Liberty with OpenSTA.

Pass when OpenSTA reads the merged file with no error and no warning that
reading the shipped file alone does not also give (none is attributable to
the merge), and when each replaced cell's area and input capacitances, as
OpenSTA reads them from the merged file, equal those it reads from Yaps's
own file: the cells the flow links are Yaps's models.

usage: check_liberty.py --shipped LIB --merged LIB --out DIR YAPS.lib [...]
"""

import argparse
import os
import re
import sys

import pnr_common as pc

HERE = os.path.dirname(os.path.abspath(__file__))
WARNING = re.compile(r"^(Warning|Error)\b.*", re.M)


def cell_names(path):
    with open(path) as f:
        return re.findall(r'^\s*cell\s*\(\s*"?([^")]+)"?\s*\)', f.read(), re.M)


def read_with_sta(lib, cells, log):
    text = pc.run_tool(["sta", "-no_init", "-no_splash", "-exit",
                        os.path.join(HERE, "sta_liberty.tcl")], log,
                       env={"PNR_LIB": lib, "PNR_CELLS": " ".join(cells)})
    # A warning names the file it is in; drop the path so that the shipped
    # and merged files' messages compare.
    warnings = [re.sub(r"\S+\.lib\b", "LIB", w) for w in WARNING.findall(text)]
    values = [l for l in text.splitlines() if l.startswith(("PNR_CELL", "PNR_PIN"))]
    return warnings, values


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--shipped", required=True)
    parser.add_argument("--merged", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("libs", nargs="+")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    try:
        yaps_cells = {}
        for lib in args.libs:
            for c in cell_names(lib):
                yaps_cells[c] = lib
        cells = sorted(yaps_cells)
        shipped_w, shipped_v = read_with_sta(args.shipped, cells,
                                             os.path.join(args.out, "sta_shipped.log"))
        merged_w, merged_v = read_with_sta(args.merged, cells,
                                           os.path.join(args.out, "sta_merged.log"))
        own_v = []
        for lib in args.libs:
            _, v = read_with_sta(lib, cell_names(lib), os.path.join(
                args.out, "sta_" + os.path.basename(lib).replace(".lib", ".log")))
            own_v += v
    except pc.ToolError as e:
        print(e, file=sys.stderr)
        return 1
    extra = [w for w in merged_w if w not in shipped_w]
    differ_from_yaps = sorted(set(merged_v) ^ set(own_v))
    same_as_shipped = sorted(set(merged_v) & set(shipped_v) - {l for l in merged_v
                                                               if l.startswith("PNR_CELL")})
    missing = [l for l in merged_v if l.endswith(" missing")]
    ok = not extra and not differ_from_yaps and not missing and merged_v
    pc.write_summary(os.path.join(args.out, "liberty.json"), {
        "pass": bool(ok), "warnings_merged": len(merged_w), "warnings_shipped": len(shipped_w),
        "warnings_from_merge": extra, "cells": cells,
        "values_differing_from_yaps": differ_from_yaps,
        "pin_values_equal_to_shipped": same_as_shipped})
    if extra:
        pc.error(201, "OpenSTA warns on the merged Liberty where the shipped one reads clean:\n  "
                 + "\n  ".join(extra))
    if missing:
        pc.error(202, "cells missing from the merged Liberty: " + ", ".join(missing))
    if differ_from_yaps:
        pc.error(203, "the merged Liberty's cells differ from Yaps's files as OpenSTA reads them:"
                 "\n  " + "\n  ".join(differ_from_yaps))
    if ok:
        pc.info(204, "merged Liberty read by OpenSTA: %d warnings (shipped alone: %d), %d cells "
                "equal to Yaps's files (%d input capacitances of %d also equal to the shipped)"
                % (len(merged_w), len(shipped_w), len(cells), len(same_as_shipped),
                   sum(1 for l in merged_v if l.startswith("PNR_PIN"))))
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
