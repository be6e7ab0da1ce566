# SPDX-License-Identifier: Apache-2.0
"""Design rule check of a routed GDS with KLayout and the kit's
sky130A_mr.drc (front end, back end and off-grid rules).

The flow's GDS draws the top-level pins on the pin purpose (datatype 16)
only, and the deck reads metal from drawing (datatype 20): the top cell's
pin shapes are copied to drawing first, into a copy of the GDS. Pass when the
report holds no violation and names the metal rules, which shows that the
back-end rules ran.

usage: check_drc.py --gds FILE --out DIR [--threads N]
"""

import argparse
import os
import sys
import time
import xml.etree.ElementTree as ET

import pnr_common as pc

# li1, met1..met5: (layer, pin datatype, drawing datatype).
PIN_LAYERS = [(67, 16, 20), (68, 16, 20), (69, 16, 20), (70, 16, 20), (71, 16, 20),
              (72, 16, 20)]
# Rules whose presence in the report shows that the back-end checks ran.
BEOL_RULES = ("m1.1", "m2.1", "m3.1")


def pins_to_drawing(gds_in, gds_out):
    import klayout.db as db
    layout = db.Layout()
    layout.read(gds_in)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise pc.ToolError("[ERROR PNR-0301] %s: %d top cells, expected one"
                           % (gds_in, len(tops)))
    top = tops[0]
    copied = 0
    for layer, pin, drawing in PIN_LAYERS:
        src = layout.find_layer(layer, pin)
        if src is None:
            continue
        region = db.Region(top.shapes(src))
        copied += region.count()
        top.shapes(layout.layer(layer, drawing)).insert(region)
    layout.write(gds_out)
    return top.name, copied


def read_report(path):
    """Violations per rule, every rule the deck defined, and the first few
    markers' places (microns) per rule."""
    root = ET.parse(path).getroot()
    rules = [c.findtext("name") for c in root.iter("category")]
    counts = {}
    places = {}
    for item in root.find("items") or []:
        rule = (item.findtext("category") or "?").strip("'")
        counts[rule] = counts.get(rule, 0) + 1
        values = item.find("values")
        if values is not None and len(places.setdefault(rule, [])) < 3:
            places[rule].append((values.findtext("value") or "").strip())
    return counts, rules, places


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--threads", default="2")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    start = time.monotonic()
    report = os.path.join(args.out, "drc.lyrdb")
    try:
        deck = pc.pdk_path("libs.tech", "klayout", "drc", "sky130A_mr.drc")
        gds = os.path.join(args.out, "drc_input.gds")
        top, copied = pins_to_drawing(args.gds, gds)
        pc.info(302, "%s: %d top-level pin shapes copied to drawing" % (top, copied))
        pc.run_tool(["klayout", "-b", "-r", deck, "-rd", "input=" + gds,
                     "-rd", "report=" + report, "-rd", "feol=1", "-rd", "beol=1",
                     "-rd", "offgrid=1", "-rd", "thr=" + args.threads],
                    os.path.join(args.out, "drc.log"), cwd=args.out)
        counts, rules, places = read_report(report)
    except (pc.ToolError, ET.ParseError, OSError) as e:
        print(e, file=sys.stderr)
        return 1
    missing = [r for r in BEOL_RULES if r not in rules]
    total = sum(counts.values())
    ok = total == 0 and not missing
    pc.write_summary(os.path.join(args.out, "drc.json"), {
        "pass": ok, "violations": total, "by_rule": counts, "places": places,
        "rules_checked": len(rules), "top": top, "gds": os.path.abspath(args.gds),
        "seconds": round(time.monotonic() - start, 1)})
    if missing:
        pc.error(303, "the DRC report defines no %s: the back-end rules did not run"
                 % ", ".join(missing))
        return 1
    if total:
        detail = "; ".join("%s: %d (first at %s)" % (r, n, " | ".join(places.get(r, [])))
                           for r, n in sorted(counts.items()))
        pc.error(304, "DRC of %s: %d violations: %s" % (top, total, detail))
        return 1
    pc.info(305, "DRC of %s: 0 violations over %d rules (KLayout, sky130A_mr.drc)"
            % (top, len(rules)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
