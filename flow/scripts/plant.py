# SPDX-License-Identifier: Apache-2.0
"""Plants one fault from a case file into a finished run's layout or netlist
and runs the same check on it; passes when the check fails as the case
expects.

A case file (tests/cases/flow/*.case) holds "key value..." lines and
comments:
  check drc           narrow one routed wire of the top cell
    layer L/D         the drawing layer of the wire (68/20: met1)
    from W            the wire's width, um, before
    width W           the width, um, it is narrowed to over a stretch
    length L          the stretch's length, um, at the wire's middle
    expect RULE       the one rule that must fail; every other must pass
  check lvs           exchange two pins' nets on one instance of the
    instance NAME     schematic netlist (the powered Verilog)
    swap PIN PIN
    expect NET...     nets the LVS failure must name (the flow's names)
  check spice         move one path's OpenSTA arrival against ngspice
    path NAME         the path as the check names it
    plant M VERDICT   error planted: M times the bound; VERDICT pass or
                      fail (a failure must name that path alone); repeated

usage: plant.py --case FILE --run DIR --out DIR
  DIR is a finished flow/run.sh output folder.
"""

import argparse
import json
import os
import re
import subprocess
import sys

import pnr_common as pc

HERE = os.path.dirname(os.path.abspath(__file__))
DBU_PER_UM = 1000  # the flow's GDS database unit is 1 nm
# Beyond the reach of every met1 spacing rule of sky130A_mr.drc (the largest,
# m1.3ab, 0.28 um), so that the neck can break no rule but the width.
REACH_DBU = 300


def read_case(path):
    case = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.split("#", 1)[0].split()
            if not line:
                continue
            if line[0] in case:
                raise pc.ToolError("[ERROR PNR-0601] %s:%d: %s given twice" % (path, n, line[0]))
            case[line[0]] = line[1:]
    for key in ("check", "expect"):
        if key not in case:
            raise pc.ToolError("[ERROR PNR-0602] %s: no '%s' line" % (path, key))
    return case


def case_check(path):
    """The case's check, read before its other lines."""
    with open(path) as f:
        for line in f:
            words = line.split("#", 1)[0].split()
            if words and words[0] == "check" and len(words) > 1:
                return words[1]
    return None


def number(case, key, path):
    try:
        return float(case[key][0])
    except (KeyError, IndexError, ValueError):
        raise pc.ToolError("[ERROR PNR-0603] %s: '%s' needs a number" % (path, key))


def narrow_wire(gds_in, gds_out, layer, from_um, width_um, length_um):
    """Narrows the middle of the longest straight wire of the top cell on
    layer that is from_um wide and whose stretch has no other shape of that
    layer (the cells' included) within REACH_DBU: the wire keeps its ends,
    vias and neighbours. Returns where."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(gds_in)
    top = layout.top_cell()
    ln, dt = (int(v) for v in layer.split("/"))
    index = layout.find_layer(ln, dt)
    if index is None:
        raise pc.ToolError("[ERROR PNR-0604] %s has no layer %s" % (gds_in, layer))
    wide = int(round(from_um * DBU_PER_UM))
    width = int(round(width_um * DBU_PER_UM))
    length = int(round(length_um * DBU_PER_UM))
    below = top.begin_shapes_rec(index)
    below.min_depth = 1
    in_cells = db.Region(below)
    wires = []
    for shape in top.shapes(index).each():
        # Routed wires are paths or boxes; a straight one is a rectangle.
        if not (shape.is_box() or shape.is_path()) or not shape.polygon.is_box():
            continue
        wires.append((shape.bbox(), shape))
    order = sorted(range(len(wires)), key=lambda k: (-max(wires[k][0].width(),
                                                          wires[k][0].height()),
                                                     wires[k][0].left, wires[k][0].bottom))
    for k in order:
        box, shape = wires[k]
        horizontal = box.width() >= box.height()
        wire_width = box.height() if horizontal else box.width()
        if wire_width != wide or max(box.width(), box.height()) < length + 2 * wire_width:
            continue
        centre = box.center()
        if horizontal:
            stretch = db.Box(centre.x - length // 2, box.bottom, centre.x + length // 2, box.top)
        else:
            stretch = db.Box(box.left, centre.y - length // 2, box.right, centre.y + length // 2)
        reach = db.Region(stretch.enlarged(REACH_DBU, REACH_DBU))
        if not (in_cells & reach).is_empty():
            continue
        others = db.Region([wires[j][0] for j in range(len(wires)) if j != k])
        for other in top.shapes(index).each():
            if not (other.is_box() or other.is_path()) or not other.polygon.is_box():
                others.insert(other.polygon)
        if not (others & reach).is_empty():
            continue
        cut = (wire_width - width) // 2
        if horizontal:
            neck = db.Box(stretch.left, box.bottom + cut, stretch.right, box.top - cut)
        else:
            neck = db.Box(box.left + cut, stretch.bottom, box.right - cut, stretch.top)
        new = (db.Region(box) - db.Region(stretch)) + db.Region(neck)
        top.shapes(index).erase(shape)
        top.shapes(index).insert(new.merged())
        layout.write(gds_out)
        return "wire %s narrowed from %.3f to %.3f um over %s" % (
            box.to_dtype(1.0 / DBU_PER_UM), wire_width / DBU_PER_UM,
            (neck.height() if horizontal else neck.width()) / DBU_PER_UM,
            stretch.to_dtype(1.0 / DBU_PER_UM))
    raise pc.ToolError("[ERROR PNR-0605] %s: no %.3f um wire on %s long and free enough for"
                       " the neck" % (gds_in, from_um, layer))


def swap_pins(verilog_in, verilog_out, instance, pin_a, pin_b):
    with open(verilog_in) as f:
        text = f.read()
    m = re.search(r"\s%s\s*\((.*?)\);" % re.escape(instance), text, re.S)
    if not m:
        raise pc.ToolError("[ERROR PNR-0606] %s has no instance %s" % (verilog_in, instance))
    body = m.group(1)
    nets = {}
    for pin in (pin_a, pin_b):
        p = re.search(r"\.%s\(([^()]*)\)" % re.escape(pin), body)
        if not p:
            raise pc.ToolError("[ERROR PNR-0607] %s: instance %s has no pin %s"
                               % (verilog_in, instance, pin))
        nets[pin] = p.group(1)
    new_body = re.sub(r"\.(%s|%s)\(([^()]*)\)" % (re.escape(pin_a), re.escape(pin_b)),
                      lambda p: ".%s(%s)" % (p.group(1),
                                             nets[pin_b] if p.group(1) == pin_a else nets[pin_a]),
                      body)
    with open(verilog_out, "w") as f:
        f.write(text[:m.start(1)] + new_body + text[m.end(1):])
    return "%s: %s now on %s, %s on %s" % (instance, pin_a, nets[pin_b].strip(), pin_b,
                                           nets[pin_a].strip())


def run_check(argv):
    proc = subprocess.run([sys.executable] + argv, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    sys.stdout.write(proc.stdout)
    return proc.returncode, proc.stdout


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", required=True)
    parser.add_argument("--run", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    name = os.path.basename(args.case)
    if case_check(args.case) == "spice":
        # The path check's case: one path's figure moved across the bound,
        # judged by the check's own code on the run's figures.
        code, _ = run_check([os.path.join(HERE, "check_spice.py"), "--plant", args.case,
                             "--summary", os.path.join(args.run, "checks", "spice",
                                                       "spice.json")])
        return code
    try:
        case = read_case(args.case)
        products = os.path.join(args.run, "products")
        if case["check"] == ["drc"]:
            gds = os.path.join(args.out, "planted.gds")
            where = narrow_wire(os.path.join(products, "6_final.gds"), gds,
                                case["layer"][0], number(case, "from", args.case),
                                number(case, "width", args.case),
                                number(case, "length", args.case))
            pc.info(608, "%s: %s" % (name, where))
            code, _ = run_check([os.path.join(HERE, "check_drc.py"), "--gds", gds,
                                 "--out", args.out])
            with open(os.path.join(args.out, "drc.json")) as f:
                summary = json.load(f)
            failed = sorted(summary["by_rule"])
            ok = code != 0 and failed == sorted(case["expect"])
            detail = "rules failing: %s" % (", ".join(failed) or "none")
        elif case["check"] == ["lvs"]:
            verilog = os.path.join(args.out, "planted_pwr.v")
            where = swap_pins(os.path.join(products, "6_final_pwr.v"), verilog,
                              case["instance"][0], case["swap"][0], case["swap"][1])
            pc.info(609, "%s: %s" % (name, where))
            code, output = run_check([os.path.join(HERE, "check_lvs.py"),
                                      "--gds", os.path.join(products, "6_final.gds"),
                                      "--verilog", verilog, "--top", "lpflow_block",
                                      "--out", args.out])
            with open(os.path.join(args.out, "lvs.json")) as f:
                summary = json.load(f)
            named = summary.get("nets_named", [])
            ok = code != 0 and all(n in named for n in case["expect"])
            detail = "nets named: %s" % (", ".join(named) or "none")
        else:
            raise pc.ToolError("[ERROR PNR-0610] %s: check must be drc or lvs" % args.case)
    except (pc.ToolError, OSError, KeyError, IndexError) as e:
        print(e if isinstance(e, pc.ToolError) else
              "[ERROR PNR-0611] %s: %r" % (args.case, e), file=sys.stderr)
        return 1
    if ok:
        pc.info(612, "%s: the check fails as planted (%s)" % (name, detail))
        return 0
    pc.error(613, "%s: the check did not fail as planted: exit %d, %s; expected %s"
             % (name, code, detail, " ".join(case["expect"])))
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
