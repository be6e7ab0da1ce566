# SPDX-License-Identifier: Apache-2.0
"""The routed design against ngspice of its own layout.

Magic extracts the design from the flow's DEF with the kit's cell layouts
(devices, capacitances, resistance networks; flow/scripts/magic_rcx.tcl).
The resistors Magic writes on the supply nets are counted and reported, then
the supplies are made ideal at the rails: every node of VDD and of VSS is one
node, driven by an ideal source. ngspice (the kit's tt models) runs the
design with a stimulus that follows the SDC: the clock's period and waveform,
each input port's vector (the design's stimulus file) applied its input
delay after the rising edge, ideal input edges and no output load, since the
SDC sets no driving cell, transition or load.

OpenSTA, with the Liberty under test and the SPEF, reports every
register-to-register endpoint's worst path, setup and hold, launched rising
and falling; each arrival at the endpoint's D pin, from the launching clock
edge at the clock port, is compared with ngspice's: the 50% crossing of the
endpoint's D pin after that edge, in a cycle where the startpoint moves the
way the path launches, no other register of the endpoint's fan-in moves
before the D pin does, and the path's own pins move in order before it
(where the startpoint reaches the endpoint twice and the other path switched
the pin, the other analysis's path from the same launch to the same
transition is the one compared, and the summary says so). Then report_power, with every driver's activity and
duty as ngspice measured them, against the supply's energy over the same
cycles. Pass when every path and launch is measured and within the bound, and
the power too. The same comparison with a second Liberty (the kit's shipped
one) is reported beside it, not judged.

usage: check_spice.py --run DIR --lib FILE [--compare-lib FILE] --stimulus FILE
                      --top NAME --out DIR
       check_spice.py --plant CASE --summary FILE
  DIR is a flow/run.sh output folder (products/6_final.{def,v,sdc,spef}).
"""

import argparse
import json
import os
import re
import shutil
import sys
import tempfile
import time

import pnr_common as pc

HERE = os.path.dirname(os.path.abspath(__file__))
# The specification's bound for whole timed paths against transistor-level
# runs (gate path.delay of src/util/Gates.cc), and the same bound for
# report_power against the design's transient (gate path.report_power).
PATH_BOUND = 0.10
POWER_BOUND = 0.10
VDD = 1.8  # the kit's nominal supply, the Liberty's nom_voltage
# Ideal edges: the SDC sets no input transition. ngspice needs a ramp; 1 ps is
# below the smallest slew the Liberty tables are indexed at (10 ps).
RAMP = 1e-12
# The transient's largest step. At 2 ps an 8 ns run took 7 minutes (50 ms a
# step, measured); at 10 ps the whole run takes 100 s, and against 5 ps every
# 50% crossing of every probed node (308) moved by 3.6 ps at most (measured),
# 0.5% of the shortest arrival compared (770 ps), a twentieth of the bound.
MAX_STEP = 10e-12
SUPPLIES = ("VDD", "VSS")
# Resistors below 1 ohm are shorted, the project's threshold for extracted
# cells (docs/layout.md: a resistor's time constant with a node's few fF is
# then below 0.01 ps).
SHORTED_OHMS = 1.0
PORT = re.compile(r"get_ports\s+(?:\{([^}]*)\}|([^\s\]]+))")


# ---------------------------------------------------------------- inputs

def read_sdc(path):
    """The clock's period and waveform and each input port's delay; refuses
    the environment commands this stimulus does not model."""
    with open(path) as f:
        text = f.read()
    for cmd in ("set_driving_cell", "set_input_transition", "set_load", "set_drive"):
        if re.search(r"^\s*%s\b" % cmd, text, re.M):
            raise pc.ToolError("[ERROR PNR-0721] %s sets %s, which the ngspice stimulus does"
                               " not model" % (path, cmd))
    clocks = re.findall(r"^\s*create_clock\b(.*)$", text, re.M)
    if len(clocks) != 1:
        raise pc.ToolError("[ERROR PNR-0722] %s: %d clocks; the stimulus drives one"
                           % (path, len(clocks)))
    m = re.search(r"-period\s+([0-9.eE+-]+)", clocks[0])
    port = PORT.search(clocks[0])
    wave = re.search(r"-waveform\s+\{([^}]*)\}", clocks[0])
    if not m or not port:
        raise pc.ToolError("[ERROR PNR-0723] %s: cannot read the clock's period and port" % path)
    period = float(m.group(1)) * 1e-9
    rise, fall = 0.0, period / 2
    if wave:
        rise, fall = (float(v) * 1e-9 for v in wave.group(1).split())
    delays = {}
    for line in re.findall(r"^\s*set_input_delay\b(.*)$", text, re.M):
        d = re.match(r"\s*([0-9.eE+-]+)", line)
        p = PORT.search(line)
        if d and p:
            name = p.group(1) or p.group(2)
            delays[name] = max(delays.get(name, 0.0), float(d.group(1)) * 1e-9)
    return {"clock": port.group(1) or port.group(2), "period": period, "rise": rise, "fall": fall,
            "input_delay": delays}


def read_stimulus(path):
    """The ports line and one row of port values per clock cycle."""
    ports, rows = None, []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if words[0] == "ports":
                ports = words[1:]
                continue
            if ports is None or len(words) != len(ports) or any(w not in "01" for w in words):
                raise pc.ToolError("[ERROR PNR-0724] %s:%d: a row needs one 0 or 1 per port"
                                   " after a 'ports' line" % (path, n))
            rows.append([int(w) for w in words])
    if not rows:
        raise pc.ToolError("[ERROR PNR-0725] %s holds no cycle" % path)
    return ports, rows


def model_section(section="tt"):
    """The kit's model library's section, its includes made absolute: what a
    deck puts where it would write `.lib FILE tt` (the project's decks do the
    same: ngspice parses every section of the file for a .lib line)."""
    lib = pc.pdk_path("libs.tech", "combined", "sky130.lib.spice")
    out, inside = ["* models: section %s of %s" % (section, lib)], False
    with open(lib) as f:
        for line in f:
            w = line.split()
            head = w[0].lower() if w else ""
            if not inside:
                inside = head == ".lib" and len(w) == 2 and w[1] == section
                continue
            if head == ".endl":
                return "\n".join(out) + "\n"
            if head in (".include", ".inc", ".lib") and len(w) >= 2:
                name = w[1].strip("\"'")
                full = name if os.path.isabs(name) else os.path.join(os.path.dirname(lib), name)
                out.append(" ".join([w[0], '"%s"' % full] + w[2:]))
            else:
                out.append(line.rstrip("\n"))
    raise pc.ToolError("[ERROR PNR-0726] %s has no closed section %s" % (lib, section))


def nominal_temperature(lib):
    """The Liberty's nom_temperature: the temperature ngspice runs at."""
    with open(lib) as f:
        m = re.search(r"\bnom_temperature\s*:\s*([-0-9.eE+]+)", f.read(200000))
    if not m:
        raise pc.ToolError("[ERROR PNR-0754] %s gives no nom_temperature" % lib)
    return float(m.group(1))


# ------------------------------------------------------- extracted netlist

def spice_value(text):
    m = re.match(r"([0-9.eE+-]+)([a-zA-Z]*)$", text)
    if not m:
        raise ValueError(text)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    return float(m.group(1)) * scale[m.group(2).lower()]


def read_extracted(path, top):
    """Cell subcircuits (their lines and ports) and the top cell's elements."""
    lines = []
    with open(path) as f:
        for line in f:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    cells, cell_body, top_ports, elements, current = {}, {}, None, [], None
    for line in lines:
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            current = w[1]
            if current == top:
                top_ports = w[2:]
            else:
                cells[current] = w[2:]
                cell_body[current] = []
            continue
        if w[0].lower() == ".ends":
            current = None
            continue
        if current is None:
            continue
        if current != top:
            cell_body[current].append(w)
        else:
            elements.append(w)
    if top_ports is None:
        raise pc.ToolError("[ERROR PNR-0727] %s holds no subcircuit %s" % (path, top))
    # Each cell's own small resistors shorted, as the project's cell
    # extraction does (docs/layout.md).
    cell_lines, shorted = [], 0
    for cell, body in cell_body.items():
        body, n = short_small_resistors(body, SHORTED_OHMS)
        shorted += n
        cell_lines.append(" ".join([".subckt", cell] + cells[cell]))
        cell_lines += [" ".join(w) for w in body]
        cell_lines.append(".ends")
    return cells, cell_lines, top_ports, elements, shorted


def wiring_resistance_tech(text):
    """The kit's Magic tech with the typical corner's resistance of the
    diffusions, their contacts and the wells set to zero, as the project's
    cell extraction does (docs/layout.md): the device models carry their
    source/drain resistance (rdsw) already, and counted twice it made the
    cells slower than the kit's tables (measured there)."""
    out, block, changed = [], 0, 0
    for line in text.splitlines():
        w = line.split()
        if w and w[0] == "variants":
            block = 1 if block == 0 and "(),(orig),(si)" in line else (2 if block == 1 else block)
        if block == 1 and len(w) >= 3 and w[0] in ("resist", "contact"):
            types = w[1]
            well_or_diff = w[0] == "resist" and ("well" in types or (
                ("diff" in types or "sd" in types) and "res" not in types))
            diff_contact = w[0] == "contact" and any(
                c in types for c in ("ndc", "pdc", "nsc", "psc", "ndic", "pdic"))
            if well_or_diff or diff_contact:
                line = " " + " ".join([w[0], types, "0"] + w[3:])
                changed += 1
        out.append(line)
    if not changed:
        raise pc.ToolError("[ERROR PNR-0755] the kit's Magic tech has no typical-corner"
                           " resistances for the diffusions, their contacts and the wells")
    return "\n".join(out) + "\n"


def wiring_rc(folder):
    """A magicrc in folder that loads the wiring-only tech copy."""
    rc = pc.pdk_path("libs.tech", "magic", "sky130A.magicrc")
    tech = pc.pdk_path("libs.tech", "magic", "sky130A.tech")
    with open(tech) as f:
        tech_text = wiring_resistance_tech(f.read())
    with open(rc) as f:
        rc_text = f.read()
    load = "tech load $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"
    if load not in rc_text:
        raise pc.ToolError("[ERROR PNR-0756] %s does not load the tech as '%s'" % (rc, load))
    copy = os.path.join(folder, "sky130A_wiring.tech")
    with open(copy, "w") as f:
        f.write(tech_text)
    new_rc = os.path.join(folder, "sky130A_wiring.magicrc")
    with open(new_rc, "w") as f:
        f.write(rc_text.replace(load, "tech load " + copy))
    return new_rc


def short_small_resistors(elements, ohms):
    """Joins the nodes of every resistor below ohms when one of them is a
    node Magic made (net.t3, net.n12), never two named ones; returns the
    elements left and the count shorted."""
    parent = {}

    def root(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    made = lambda n: "." in n
    kept, shorted = [], 0
    for w in elements:
        if w[0][0].upper() == "R" and spice_value(w[3]) < ohms:
            a, b = root(w[1]), root(w[2])
            if a == b:
                shorted += 1
                continue
            if made(a) or made(b):
                if made(a):
                    parent[a] = b
                else:
                    parent[b] = a
                shorted += 1
                continue
        kept.append(w)
    out = []
    for w in kept:
        kind = w[0][0].upper()
        if kind in "RC":
            a, b = root(w[1]), root(w[2])
            if a == b:
                continue
            out.append([w[0], a, b] + w[3:])
        elif kind == "X":
            out.append([w[0]] + [root(n) for n in w[1:-1]] + [w[-1]])
        else:
            out.append(w)
    return out, shorted


def supply_of(node):
    for s in SUPPLIES:
        if node == s or node.startswith(s + "."):
            return s
    return None


def ideal_supplies(elements):
    """Joins every node of each supply into one; returns the elements kept
    and what was on the supplies: the resistors Magic wrote there (count and
    values per supply), capacitors left with both ends on one node."""
    stats = {s: {"resistors": 0, "ohms": []} for s in SUPPLIES}
    kept, dropped_c = [], 0
    for w in elements:
        kind = w[0][0].upper()
        if kind in "RC":
            a, b = supply_of(w[1]), supply_of(w[2])
            if kind == "R" and (a or b):
                if a != b:
                    raise pc.ToolError("[ERROR PNR-0728] resistor %s joins %s and %s: a supply"
                                       " reaches a signal through a resistor" % (w[0], w[1], w[2]))
                stats[a]["resistors"] += 1
                stats[a]["ohms"].append(spice_value(w[3]))
                continue
            n1, n2 = a or w[1], b or w[2]
            if n1 == n2:
                dropped_c += 1
                continue
            kept.append([w[0], n1, n2] + w[3:])
        elif kind == "X":
            kept.append([w[0]] + [supply_of(n) or n for n in w[1:-1]] + [w[-1]])
        else:
            raise pc.ToolError("[ERROR PNR-0729] the top cell holds an element %s that this"
                               " check does not read" % w[0])
    summary = {}
    for s, st in stats.items():
        ohms = sorted(st["ohms"])
        summary[s] = {"resistors": st["resistors"],
                      "min_ohm": ohms[0] if ohms else 0, "max_ohm": ohms[-1] if ohms else 0,
                      "median_ohm": ohms[len(ohms) // 2] if ohms else 0,
                      "below_1_ohm": sum(1 for o in ohms if o < 1),
                      "above_10k_ohm": sum(1 for o in ohms if o > 1e4)}
    summary["capacitors_within_one_supply"] = dropped_c
    return kept, summary


def plain_name(name):
    return name.replace("\\", "")


class Nodes:
    """SPICE-safe names for the top cell's nodes."""

    def __init__(self):
        self.names = {"VDD": "vdd", "VSS": "vss"}
        self.used = set(self.names.values())

    def __call__(self, node):
        if node not in self.names:
            base = re.sub(r"[^A-Za-z0-9_]", "_", plain_name(node)).lower() or "n"
            new, k = "t_" + base, 1
            while new in self.used:
                new = "t_%s_%d" % (base, k)
                k += 1
            self.used.add(new)
            self.names[node] = new
        return self.names[node]


# ------------------------------------------------------------------ OpenSTA

def run_sta(mode, lib, run, top, out, tag, activity=None):
    products = os.path.join(run, "products")
    env = {"PNR_MODE": mode, "PNR_LIB": lib, "PNR_TOP": top,
           "PNR_NETLIST": os.path.join(products, "6_final.v"),
           "PNR_SDC": os.path.join(products, "6_final.sdc"),
           "PNR_SPEF": os.path.join(products, "6_final.spef"),
           "PNR_JSON": os.path.join(out, "sta_%s_paths.json" % tag),
           "PNR_ACTIVITY": activity or ""}
    text = pc.run_tool(["sta", "-no_init", "-exit", os.path.join(HERE, "sta_spice.tcl")],
                       os.path.join(out, "sta_%s_%s.log" % (tag, mode)), env=env,
                       stdin_text="")
    bad = [l for l in text.splitlines() if re.match(r"\s*(Warning|Error)", l)]
    if bad:
        raise pc.ToolError("[ERROR PNR-0730] OpenSTA (%s, %s) warned: %s" % (tag, mode, bad[0]))
    return text, env["PNR_JSON"]


def read_paths(text, json_path):
    """The ARRIVAL rows with their launch edge (from the JSON reports, in the
    same order), the fan-in registers per endpoint and the drivers."""
    with open(json_path) as f:
        blob = f.read()
    reports, pos, dec = [], 0, json.JSONDecoder()
    while True:
        while pos < len(blob) and blob[pos].isspace():
            pos += 1
        if pos >= len(blob):
            break
        obj, pos = dec.raw_decode(blob, pos)
        reports.extend(obj["checks"])
    paths, fanin, drivers = [], {}, {}
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "PNR_SPICE_ARRIVAL":
            paths.append({"kind": w[1], "launch": w[2], "arrival": float(w[3]), "start": w[4],
                          "end": w[5], "end_edge": "rise" if w[6] == "^" else "fall",
                          "through": w[7].split(",") if len(w) > 7 else []})
        elif w[0] == "PNR_SPICE_OTHER" and paths:
            paths[-1]["other"] = {"kind": w[1], "arrival": float(w[2]),
                                  "through": w[3].split(",") if len(w) > 3 else []}
        elif w[0] == "PNR_SPICE_FANIN":
            fanin[w[1]] = w[2].split(",") if len(w) > 2 else []
        elif w[0] == "PNR_SPICE_DRIVER":
            drivers[w[1]] = w[2]
    if len(reports) != len(paths):
        raise pc.ToolError("[ERROR PNR-0731] %d JSON reports for %d paths (%s)"
                           % (len(reports), len(paths), json_path))
    for p, r in zip(paths, reports):
        clock_path = r.get("source_clock_path") or []
        if r.get("startpoint") != p["start"] or r.get("endpoint") != p["end"] or not clock_path:
            raise pc.ToolError("[ERROR PNR-0732] the JSON report for %s -> %s does not match"
                               % (p["start"], p["end"]))
        p["edge"] = r["source_clock_edge"]
        p["edge_time"] = float(clock_path[0]["arrival"])
        p["sta"] = p["arrival"] - p["edge_time"]
        if "other" in p:
            p["other"]["sta"] = p["other"]["arrival"] - p["edge_time"]
        p["cells"] = [e["cell"].replace("sky130_fd_sc_hd__", "") for e in r["source_path"]
                      if e.get("instance") and e["pin"].endswith(("/Q", "/X", "/Y"))]
    return paths, fanin, drivers


def path_name(p):
    return "%s %s %s -> %s" % (p["kind"], p["launch"], p["start"], p["end"])


def report_power_total(text):
    for line in text.splitlines():
        w = line.split()
        if w and w[0] == "Total" and len(w) >= 5:
            return {"internal": float(w[1]), "switching": float(w[2]), "leakage": float(w[3]),
                    "total": float(w[4])}
    raise pc.ToolError("[ERROR PNR-0733] report_power printed no Total line")


# ------------------------------------------------------------------ ngspice

def write_deck(path, cell_lines, elements, nodes, sdc, ports, rows, probes, window, tstop,
               temp):
    lines = ["* the routed design, extracted by Magic, with its SDC's stimulus",
             model_section()]
    lines += cell_lines
    lines.append("* the top cell, supplies ideal at the rails")
    for w in elements:
        kind = w[0][0].upper()
        if kind == "X":
            lines.append(" ".join([w[0]] + [nodes(n) for n in w[1:-1]] + [w[-1]]))
        else:
            lines.append(" ".join([w[0], nodes(w[1]), nodes(w[2])] + w[3:]))
    period = sdc["period"]
    lines.append("vvdd vdd 0 %g" % VDD)
    lines.append("vvss vss 0 0")
    # The clock: its first rising edge one period in, so the registers start
    # from the DC state of the first row.
    lines.append("vclk %s 0 pulse(0 %g %.6e %g %g %.6e %.6e)"
                 % (nodes(sdc["clock"]), VDD, period + sdc["rise"], RAMP, RAMP,
                    sdc["fall"] - sdc["rise"] - RAMP, period))
    for j, port in enumerate(ports):
        delay = sdc["input_delay"].get(port)
        if delay is None:
            raise pc.ToolError("[ERROR PNR-0734] the SDC gives input port %s no delay" % port)
        pwl, level = ["0 %g" % (VDD * rows[0][j])], rows[0][j]
        for k, row in enumerate(rows):
            if row[j] != level:
                t = k * period + delay
                pwl.append("%.6e %g %.6e %g" % (t, VDD * level, t + RAMP, VDD * row[j]))
                level = row[j]
        lines.append("v_in%d %s 0 pwl(%s)" % (j, nodes(port), " ".join(pwl)))
    # KLU: the sparse solver's factorisation took a third of the run (a 1.5 ns
    # run: 73 s with Sparse 1.3, 37 s with KLU, the same charge, measured).
    lines.append(".option method=gear klu")
    lines.append(".temp %g" % temp)
    lines.append(".save %s i(vvdd) i(vvss)" % " ".join("v(%s)" % n for n in probes))
    lines.append(".tran %g %.6e 0 %g" % (MAX_STEP, tstop, MAX_STEP))
    lines.append(".meas tran q_vdd integ i(vvdd) from=%.6e to=%.6e" % window)
    lines.append(".meas tran q_vss integ i(vvss) from=%.6e to=%.6e" % window)
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("run")
    lines.append("wrdata waves.txt " + " ".join("v(%s)" % n for n in probes))
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def run_ngspice(folder):
    # The kit's ngspice settings, one thread (the project's decks run so).
    with open(pc.pdk_path("libs.tech", "combined", "spinit")) as f:
        spinit = f.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(spinit + "\nset num_threads=1\n")
    text = pc.run_tool(["ngspice", "-b", "deck.sp"], os.path.join(folder, "ngspice.log"),
                       cwd=folder, stdin_text="")
    meas = {}
    for name in ("q_vdd", "q_vss"):
        m = re.search(r"^%s\s*=\s*([-0-9.eE+]+)" % name, text, re.M)
        if not m:
            raise pc.ToolError("[ERROR PNR-0735] ngspice measured no %s (log %s)"
                               % (name, os.path.join(folder, "ngspice.log")))
        meas[name] = float(m.group(1))
    if not os.path.exists(os.path.join(folder, "waves.txt")):
        raise pc.ToolError("[ERROR PNR-0736] ngspice wrote no waves.txt")
    return meas


def read_waves(path, probes):
    with open(path) as f:
        head = f.readline().split()
        cols = [[] for _ in head]
        for line in f:
            w = line.split()
            if len(w) == len(head):
                for c, v in zip(cols, w):
                    c.append(float(v))
    names = {h.lower(): k for k, h in enumerate(head)}
    waves = {}
    for n in probes:
        k = names.get("v(%s)" % n, names.get(n))
        if k is None:
            raise pc.ToolError("[ERROR PNR-0737] waves.txt has no column for %s" % n)
        waves[n] = cols[k]
    return cols[0], waves


def crossings(t, v, level):
    """(time, 'rise'|'fall') of every crossing of level, interpolated."""
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if (a < 0) != (b < 0) and a != b:
            tc = t[k - 1] + (t[k] - t[k - 1]) * (-a) / (b - a)
            out.append((tc, "rise" if b > a else "fall"))
    return out


# ------------------------------------------------------------------ verdict

def judge(rows, bound):
    """Each row's relative error of OpenSTA against ngspice; the rows out of
    the bound or not measured. The same code judges a planted case."""
    failing = []
    for r in rows:
        if r.get("spice") is None:
            r["error"] = None
            failing.append(r["name"])
            continue
        r["error"] = (r["sta"] - r["spice"]) / r["spice"]
        if abs(r["error"]) > bound:
            failing.append(r["name"])
    return failing


def switched(cross, nodes, te, td):
    """Whether the pins of a path (their nodes, startpoint first) moved in
    order between the edge te and the endpoint's crossing td: the path that
    switched the endpoint. Where a startpoint reaches an endpoint twice, the
    pin can move on one path before the other's last input has moved."""
    last = te
    for n in nodes:
        later = [t for t, _ in cross[n] if last <= t <= td]
        if not later:
            return False
        last = later[0]
    return True


def measure_paths(paths, fanin, sdc, clock_times, waves_t, pin_node, probes_x, window):
    """ngspice's arrival for each path and launch, from the launching edge;
    where the path OpenSTA reports did not switch the endpoint and the other
    analysis's path from the same launch to the same transition did, that
    one is compared (p["compared"] says which)."""
    level = VDD / 2
    cross = {n: crossings(waves_t, v, level) for n, v in probes_x.items()}
    for p in paths:
        end_node = pin_node(p["end"])
        start_node = pin_node(p["start"])
        inst_of = lambda pin: pin.rsplit("/", 1)[0]
        others = [pin_node(f + "/Q") for f in fanin.get(p["end"], [])
                  if f != inst_of(p["start"])]
        along = [start_node] + [pin_node(x) for x in p["through"]]
        other = p.get("other")
        along_other = ([start_node] + [pin_node(x) for x in other["through"]]
                       if other and other["through"] != p["through"] else None)
        found = []
        for te in clock_times[p["edge"]]:
            if not window[0] <= te <= window[1]:
                continue
            ends = [t for t, d in cross[end_node] if te < t < te + sdc["period"]
                    and d == p["end_edge"]]
            if not ends:
                continue
            td = ends[0]
            moved = [t for t, d in cross[start_node] if te < t < td and d == p["launch"]]
            quiet = not any(te < t < td for o in others for t, _ in cross[o])
            if not (moved and quiet):
                continue
            if switched(cross, along, te, td):
                found.append((td - te, "reported"))
            elif along_other and switched(cross, along_other, te, td):
                found.append((td - te, "other"))
            else:
                found.append((td - te, "none"))
        p["occurrences"] = len(found)
        p["spice"], p["compared"] = found[0] if found else (None, None)
        p["spice_spread"] = (max(f[0] for f in found) - min(f[0] for f in found)
                             if found else None)
        if p["compared"] == "other":
            p["sta_reported"] = p["sta"]
            p["sta"] = other["sta"]
            p["compared_through"] = other["through"]
        elif p["compared"] == "none":
            # No path OpenSTA names switched the pin: not measured.
            p["spice"] = None


def activity_lines(drivers, pin_node, cross_of, duty_of, ports, clock, cycles):
    lines = []
    # The clock port's activity is the clock's own (OpenSTA refuses another).
    for port in ports:
        n = pin_node(port)
        lines.append("set_power_activity -input_ports [get_ports {%s}] -activity %.6f -duty %.6f"
                     % (port, cross_of(n) / cycles, duty_of(n)))
    for pin in sorted(drivers):
        n = pin_node(pin)
        lines.append("set_power_activity -pins [get_pins {%s}] -activity %.6f -duty %.6f"
                     % (pin, cross_of(n) / cycles, duty_of(n)))
    return lines


# --------------------------------------------------------------------- main

def check(args):
    os.makedirs(args.out, exist_ok=True)
    start = time.monotonic()
    seconds = {}
    products = os.path.join(args.run, "products")
    sdc = read_sdc(os.path.join(products, "6_final.sdc"))
    ports, rows = read_stimulus(args.stimulus)

    # Magic's extraction.
    t0 = time.monotonic()
    extract_dir = os.path.join(args.out, "extract")
    os.makedirs(extract_dir, exist_ok=True)
    spice = os.path.join(args.out, "%s_rc.spice" % args.top)
    # The tech copy lives in a scratch folder, never beside the kit.
    scratch = tempfile.mkdtemp(prefix="pnr_rcx.")
    try:
            out = pc.run_tool(["magic", "-dnull", "-noconsole", "-rcfile", wiring_rc(scratch),
                           os.path.join(HERE, "magic_rcx.tcl")],
                          os.path.join(args.out, "magic.log"), cwd=extract_dir,
                          env={"PNR_DEF": os.path.abspath(os.path.join(products, "6_final.def")),
                               "PNR_TLEF": pc.pdk_path("libs.ref", "sky130_fd_sc_hd", "techlef",
                                                       "sky130_fd_sc_hd__nom.tlef"),
                               "PNR_TOP": args.top, "PNR_SPICE": spice}, stdin_text="")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    if "PNR-0772]" not in out or not os.path.exists(spice):
        raise pc.ToolError("[ERROR PNR-0738] Magic wrote no RC netlist (log %s)"
                           % os.path.join(args.out, "magic.log"))
    seconds["extract"] = time.monotonic() - t0
    cells, cell_lines, _, elements, cell_shorted = read_extracted(spice, args.top)
    raw_r = sum(1 for w in elements if w[0][0].upper() == "R")
    raw_c = sum(1 for w in elements if w[0][0].upper() == "C")
    elements, supplies = ideal_supplies(elements)
    elements, top_shorted = short_small_resistors(elements, SHORTED_OHMS)
    signal_r = sum(1 for w in elements if w[0][0].upper() == "R")
    signal_r_nets = sorted({re.sub(r"\.n\d+$", "", plain_name(n)) for w in elements
                            if w[0][0].upper() == "R" for n in w[1:3]})
    pc.info(739, "Magic: %d resistors and %d capacitors in the top cell; on the supplies %s"
            " resistors (VDD) and %s (VSS), made ideal at the rails; %d resistors on %d signal"
            " nets" % (raw_r, raw_c, supplies["VDD"]["resistors"], supplies["VSS"]["resistors"],
                       signal_r, len(signal_r_nets)))

    # The instances' pins as nodes.
    nodes = Nodes()
    inst_nodes = {}
    for w in elements:
        if w[0][0].upper() == "X":
            cell = w[-1]
            if cell not in cells:
                raise pc.ToolError("[ERROR PNR-0740] instance %s of %s, which the netlist does"
                                   " not define" % (w[0], cell))
            inst_nodes[plain_name(w[0][1:])] = dict(zip(cells[cell], w[1:-1]))

    def pin_node(pin):
        if "/" not in pin:
            return nodes(pin)
        inst, name = pin.rsplit("/", 1)
        try:
            return nodes(inst_nodes[inst][name])
        except KeyError:
            raise pc.ToolError("[ERROR PNR-0741] the extracted netlist has no pin %s" % pin)

    # OpenSTA's paths, with each Liberty.
    t0 = time.monotonic()
    libs = [("yaps", args.lib)] + ([("shipped", args.compare_lib)] if args.compare_lib else [])
    sta = {}
    for tag, lib in libs:
        text, json_path = run_sta("paths", lib, args.run, args.top, args.out, tag)
        sta[tag] = read_paths(text, json_path)
    seconds["sta_paths"] = time.monotonic() - t0
    paths, fanin, drivers = sta["yaps"]
    if not paths:
        raise pc.ToolError("[ERROR PNR-0742] OpenSTA reports no register-to-register path")

    # ngspice.
    period = sdc["period"]
    n = len(rows)
    tstop = (n + 1) * period + period
    # Whole cycles from the second rising edge (the first row's registers
    # loaded) to the last one that captures a row.
    window = (2 * period + sdc["rise"], (n + 1) * period + sdc["rise"])
    cycles = round((window[1] - window[0]) / period)
    through = [x for tag in sta for p in sta[tag][0]
               for x in p["through"] + p.get("other", {}).get("through", [])]
    probe_pins = sorted(set([sdc["clock"]] + ports + list(drivers) + through +
                            [p["end"] for p in paths] + [p["start"] for p in paths] +
                            [f + "/Q" for fs in fanin.values() for f in fs]))
    probes = sorted({pin_node(p) for p in probe_pins})
    deck_dir = os.path.join(args.out, "ngspice")
    os.makedirs(deck_dir, exist_ok=True)
    write_deck(os.path.join(deck_dir, "deck.sp"), cell_lines, elements, nodes, sdc, ports, rows,
               probes, window, tstop, nominal_temperature(args.lib))
    t0 = time.monotonic()
    meas = run_ngspice(deck_dir)
    seconds["ngspice"] = time.monotonic() - t0
    wt, waves = read_waves(os.path.join(deck_dir, "waves.txt"), probes)
    clk = crossings(wt, waves[pin_node(sdc["clock"])], VDD / 2)
    clock_times = {"rise": [t for t, d in clk if d == "rise"],
                   "fall": [t for t, d in clk if d == "fall"]}
    cross_cache = {}

    def cross_in_window(node):
        if node not in cross_cache:
            cross_cache[node] = sum(1 for t, _ in crossings(wt, waves[node], VDD / 2)
                                    if window[0] <= t < window[1])
        return cross_cache[node]

    def duty(node):
        high, v = 0.0, waves[node]
        for k in range(1, len(wt)):
            if window[0] <= wt[k - 1] and wt[k] <= window[1]:
                high += (wt[k] - wt[k - 1]) * (1 if (v[k] + v[k - 1]) / 2 > VDD / 2 else 0)
        return high / (window[1] - window[0])

    energy = -meas["q_vdd"] * VDD
    spice_power = energy / (window[1] - window[0])
    activity = os.path.join(args.out, "activity.tcl")
    with open(activity, "w") as f:
        f.write("# Each driver's activity (transitions per clock period) and duty, as ngspice"
                " measured them over %d cycles\n" % cycles)
        f.write("\n".join(activity_lines(drivers, pin_node, cross_in_window, duty, ports,
                                         sdc["clock"], cycles)) + "\n")

    result = {"libs": {}, "supplies": supplies, "signal_resistors": signal_r,
              "signal_resistor_nets": signal_r_nets, "raw_resistors": raw_r,
              "raw_capacitors": raw_c, "shorted_resistors": {"cells": cell_shorted,
                                                               "top": top_shorted},
              "cycles": cycles, "window_s": list(window),
              "period_s": period, "stimulus_rows": n,
              "spice_energy_vdd_j": energy, "spice_power_vdd_w": spice_power,
              "spice_charge_vss_c": meas["q_vss"], "spice_charge_vdd_c": meas["q_vdd"],
              "path_bound": PATH_BOUND, "power_bound": POWER_BOUND}
    t0 = time.monotonic()
    for tag, lib in libs:
        ps, fi, _ = sta[tag]
        measure_paths(ps, fi, sdc, clock_times, wt, pin_node,
                      {k: waves[k] for k in probes}, window)
        rowsj = []
        for p in ps:
            rowsj.append({"name": path_name(p), "kind": p["kind"], "launch": p["launch"],
                          "start": p["start"], "end": p["end"], "end_edge": p["end_edge"],
                          "edge": p["edge"], "cells": p["cells"], "sta": p["sta"],
                          "spice": p["spice"], "occurrences": p["occurrences"],
                          "spice_spread": p["spice_spread"], "through": p["through"],
                          "compared": p["compared"],
                          "sta_reported": p.get("sta_reported"),
                          "compared_through": p.get("compared_through")})
        failing = judge(rowsj, PATH_BOUND)
        text, _ = run_sta("power", lib, args.run, args.top, args.out, tag, activity)
        power = report_power_total(text)
        power["spice_vdd"] = spice_power
        power["error"] = (power["total"] - spice_power) / spice_power
        errors = [abs(r["error"]) for r in rowsj if r["error"] is not None]
        result["libs"][tag] = {"lib": lib, "paths": rowsj, "failing": failing,
                               "worst_error": max(errors) if errors else None,
                               "power": power}
    seconds["sta_power_and_compare"] = time.monotonic() - t0
    seconds["total"] = time.monotonic() - start
    result["seconds"] = {k: round(v, 1) for k, v in seconds.items()}
    yaps = result["libs"]["yaps"]
    power_ok = abs(yaps["power"]["error"]) <= POWER_BOUND
    result["pass"] = not yaps["failing"] and power_ok
    pc.write_summary(os.path.join(args.out, "spice.json"), result)
    for tag in result["libs"]:
        r = result["libs"][tag]
        pc.info(743, "%s: %d paths and launches, worst error %s; report_power %.4g W against"
                " ngspice %.4g W on VDD (%+.1f%%)"
                % (tag, len(r["paths"]), "%.1f%%" % (100 * r["worst_error"])
                   if r["worst_error"] is not None else "-", r["power"]["total"], spice_power,
                   100 * r["power"]["error"]))
    for name in yaps["failing"]:
        row = next(r for r in yaps["paths"] if r["name"] == name)
        if row["spice"] is None:
            pc.error(744, "path %s: no cycle of the stimulus launches it alone, or no path"
                     " OpenSTA names switched its endpoint (%s)" % (name, args.stimulus))
        else:
            pc.error(745, "path %s: OpenSTA %.1f ps, ngspice %.1f ps, error %+.1f%% (bound %.0f%%)"
                     % (name, 1e12 * row["sta"], 1e12 * row["spice"], 100 * row["error"],
                        100 * PATH_BOUND))
    if not power_ok:
        pc.error(746, "report_power %.4g W against ngspice %.4g W on VDD: %+.1f%% (bound %.0f%%)"
                 % (yaps["power"]["total"], spice_power, 100 * yaps["power"]["error"],
                    100 * POWER_BOUND))
    if result["pass"]:
        pc.info(747, "every path within %.0f%% of ngspice (worst %.1f%%), power within %.0f%%"
                % (100 * PATH_BOUND, 100 * yaps["worst_error"], 100 * POWER_BOUND))
        return 0
    return 1


def read_case(path):
    case = {"plant": []}
    with open(path) as f:
        for line in f:
            w = line.split("#", 1)[0].split()
            if not w:
                continue
            if w[0] == "plant":
                case["plant"].append((float(w[1]), w[2]))
            else:
                case[w[0]] = w[1:]
    return case


def plant(args):
    """Moves one path's OpenSTA arrival so that the error the check computes
    is the case's multiple of the bound, and judges every path with the same
    code. Past the bound the verdict must fail naming that path besides the
    ones the run itself fails on; inside it, the run's own verdict must stand.
    The figures are a real run's: the case's 'figures' file (a run's
    spice.json) or --summary."""
    case = read_case(args.plant)
    figures = case.get("figures")
    summary_path = (os.path.join(os.path.dirname(os.path.abspath(args.plant)), figures[0])
                    if figures else args.summary)
    if not summary_path:
        pc.error(748, "%s: no 'figures' line and no --summary" % args.plant)
        return 1
    with open(summary_path) as f:
        summary = json.load(f)
    rows = summary["libs"]["yaps"]["paths"]
    want = " ".join(case.get("path", []))
    target = [r for r in rows if r["name"] == want]
    if case.get("check") != ["spice"] or len(target) != 1 or not case["plant"]:
        pc.error(749, "%s: needs 'check spice', one 'path' of the run (%s) and 'plant' lines"
                 % (args.plant, want))
        return 1
    own = judge([dict(r) for r in rows], PATH_BOUND)
    if want in own:
        pc.error(751, "%s: %s fails in the run itself; plant on a passing path"
                 % (args.plant, want))
        return 1
    ok = True
    for multiple, expect in case["plant"]:
        planted = [dict(r) for r in rows]
        row = next(r for r in planted if r["name"] == want)
        row["sta"] = row["spice"] * (1 + multiple * PATH_BOUND)
        failing = judge(planted, PATH_BOUND)
        got = "fail" if want in failing else "pass"
        right = got == expect and sorted(set(failing) - {want}) == sorted(own)
        ok = ok and right
        text = ("%s: error %+.2f%% planted on %s: %s; failing besides the run's own %d: %s"
                % (os.path.basename(args.plant), 100 * row["error"], want, got, len(own),
                   ", ".join(sorted(set(failing) - set(own))) or "none"))
        if right:
            pc.info(750, text)
        else:
            pc.error(757, text + " (expected %s)" % expect)
    return 0 if ok else 1


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run")
    parser.add_argument("--lib")
    parser.add_argument("--compare-lib")
    parser.add_argument("--stimulus")
    parser.add_argument("--top", default="lpflow_block")
    parser.add_argument("--out")
    parser.add_argument("--plant")
    parser.add_argument("--summary")
    args = parser.parse_args(argv)
    try:
        if args.plant:
            return plant(args)
        for need in ("run", "lib", "stimulus", "out"):
            if not getattr(args, need):
                pc.error(752, "--%s is needed (see the usage)" % need)
                return 2
        return check(args)
    except (pc.ToolError, OSError, ValueError, KeyError) as e:
        print(e if isinstance(e, pc.ToolError) else "[ERROR PNR-0753] %r" % e, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
