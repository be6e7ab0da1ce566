# SPDX-License-Identifier: Apache-2.0
"""Writes the flow's Markdown report from a run folder: each check's verdict
and figures, the run time of each step and of the flow's stages, and the
worst timed paths. Every number comes from the run's own files.

usage: write_report.py --run DIR --report FILE --libs YAPS.lib [...]
"""

import argparse
import datetime
import json
import os
import re
import sys

import pnr_common as pc


def load(path):
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, ValueError):
        return None


def read_steps(run):
    rows = []
    try:
        with open(os.path.join(run, "steps.tsv")) as f:
            next(f)
            for line in f:
                name, seconds, verdict = line.rstrip("\n").split("\t")
                rows.append((name, float(seconds), verdict))
    except (OSError, ValueError, StopIteration):
        pass
    return rows


def orfs_stages(run):
    """The flow's own table of stage times (logs, seconds)."""
    stages = []
    try:
        with open(os.path.join(run, "logs", "orfs.log")) as f:
            text = f.read()
    except OSError:
        return stages
    table = text[text.rfind("Log "):] if "Log " in text else ""
    for line in table.splitlines()[1:]:
        m = re.match(r"^(\d\w+|Total)\s+(\d+)\s+(\d+)", line)
        if m:
            stages.append((m.group(1), int(m.group(2)), int(m.group(3))))
    return stages


def condition(lib):
    try:
        with open(lib) as f:
            m = re.search(r'yaps_condition\s*:\s*"([^"]*)"', f.read())
        return m.group(1) if m else "?"
    except OSError:
        return "?"


def both_sides(pair):
    """A layout/schematic pair as one number when the sides agree."""
    if isinstance(pair, list) and len(pair) == 2:
        return str(pair[0]) if pair[0] == pair[1] else "%s (layout) / %s (schematic)" % tuple(pair)
    return str(pair)


def cells_text(cells):
    return " > ".join("%s (%s)" % tuple(c.split(":", 1)[::-1]) if ":" in c else c
                      for c in cells)


def percent(x):
    return "-" if x is None else "%.1f%%" % (100 * x)


def spice_section(w, spice):
    """The paths and the power against ngspice of the extracted layout, with
    Yaps's Liberty and with the kit's shipped one side by side."""
    y = spice["libs"]["yaps"]
    k = spice["libs"].get("shipped")
    sup = spice["supplies"]
    w("## Against ngspice of the extracted layout")
    w("")
    w("Magic extracted the routed design from its DEF (net names kept) with the kit's cell "
      "layouts and the wiring's resistance (docs/flow.md): %d resistors and %d capacitors in "
      "the top cell. On the supplies it wrote %d resistors on VDD (%.3g to %.3g ohm, median "
      "%.3g; %d above 10 kohm) and %d on VSS (%.3g to %.3g ohm, median %.3g; %d above 10 kohm): "
      "the rails, straps and vias. They are removed and every node of each supply joined: the "
      "supplies are ideal sources at the rails (inside each cell Magic's resistances from the "
      "cell's rail pins to its devices stay). %d resistors remain on %d signal nets (%s; "
      "extresist builds no network on the nets that join cells only); every net keeps its "
      "capacitances. Resistors below 1 ohm are shorted (%d in the cells, %d at the top)."
      % (spice["raw_resistors"], spice["raw_capacitors"], sup["VDD"]["resistors"],
         sup["VDD"]["min_ohm"], sup["VDD"]["max_ohm"], sup["VDD"]["median_ohm"],
         sup["VDD"]["above_10k_ohm"], sup["VSS"]["resistors"], sup["VSS"]["min_ohm"],
         sup["VSS"]["max_ohm"], sup["VSS"]["median_ohm"], sup["VSS"]["above_10k_ohm"],
         spice["signal_resistors"], len(spice["signal_resistor_nets"]),
         ", ".join(spice["signal_resistor_nets"]), spice["shorted_resistors"]["cells"],
         spice["shorted_resistors"]["top"]))
    w("")
    w("ngspice (the kit's tt models) ran %d clock cycles of %.1f ns (the SDC's clock; inputs "
      "their input delay after the rising edge, ideal edges, outputs unloaded, as the SDC sets "
      "no driving cell or load; flow/designs/lpflow_block/stimulus.txt). Each path's arrival at "
      "the endpoint's D pin from the launching clock edge at the clock port: OpenSTA with the "
      "SPEF against ngspice, error = (OpenSTA - ngspice) / ngspice."
      % (spice["stimulus_rows"] + 2, 1e9 * spice["period_s"]))
    w("")
    w("| check | launch | startpoint | endpoint | clock edge | ngspice (ps) | Yaps (ps) | error | "
      "shipped (ps) | error |")
    w("|---|---|---|---|---|---:|---:|---:|---:|---:|")
    shipped = {r["name"]: r for r in k["paths"]} if k else {}
    for r in y["paths"]:
        s = shipped.get(r["name"])
        w("| %s | %s | `%s` | `%s` | %s | %s | %.1f | %s | %s | %s |"
          % ("setup" if r["kind"] == "max" else "hold", r["launch"], r["start"], r["end"],
             r["edge"], "-" if r["spice"] is None else "%.1f" % (1e12 * r["spice"]),
             1e12 * r["sta"], percent(r["error"]),
             "%.1f" % (1e12 * s["sta"]) if s else "-", percent(s["error"]) if s else "-"))
    w("")
    for tag, lib in (("Yaps", y), ("shipped", k)):
        for r in (lib or {}).get("paths", []):
            if r.get("compared") == "other":
                w("- %s, %s: OpenSTA's path (through %s, %.1f ps) did not switch the pin in "
                  "ngspice (a pin of it moved after the endpoint did); the other analysis's path "
                  "from the same launch to the same transition, through %s, did, and is the one "
                  "compared." % (tag, r["name"], ", ".join(r["through"]),
                                 1e12 * r["sta_reported"], ", ".join(r["compared_through"])))
    w("")
    w("Worst error: Yaps %s, shipped %s (bound %.0f%%, the specification's whole-path bound)."
      % (percent(y["worst_error"]), percent(k["worst_error"]) if k else "-",
         100 * spice["path_bound"]))
    w("")
    w("Power over %d cycles (%.1f ns), every driver's activity and duty as ngspice measured "
      "them (checks/spice/activity.tcl). VDD is the one supply rail: the KAPWR pins are bridged "
      "to VPWR in the layout, so the two cannot be measured apart. ngspice: %.4g J, %.4g W."
      % (spice["cycles"], 1e9 * (spice["window_s"][1] - spice["window_s"][0]),
         spice["spice_energy_vdd_j"], spice["spice_power_vdd_w"]))
    w("")
    w("| Liberty | internal (W) | switching (W) | leakage (W) | total (W) | error |")
    w("|---|---:|---:|---:|---:|---:|")
    for tag in ("yaps", "shipped"):
        if tag in spice["libs"]:
            p = spice["libs"][tag]["power"]
            w("| %s | %.4g | %.4g | %.4g | %.4g | %+.1f%% |"
              % (tag, p["internal"], p["switching"], p["leakage"], p["total"],
                 100 * p["error"]))
    w("")
    w("Time: %s s." % ", ".join("%s %.1f" % kv for kv in spice["seconds"].items()))
    w("")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True)
    parser.add_argument("--report", required=True)
    parser.add_argument("--libs", nargs="+", required=True)
    args = parser.parse_args(argv)
    run = args.run
    steps = read_steps(run)
    verdict = {name: v for name, _, v in steps}
    liberty = load(os.path.join(run, "checks", "liberty", "liberty.json"))
    drc = load(os.path.join(run, "checks", "drc", "drc.json"))
    lvs = load(os.path.join(run, "checks", "lvs", "lvs.json"))
    sta = load(os.path.join(run, "checks", "sta", "sta.json"))
    spice = load(os.path.join(run, "checks", "spice", "spice.json"))
    try:
        with open(os.path.join(run, "versions.txt")) as f:
            versions = [l.strip() for l in f if l.strip()]
    except OSError:
        versions = []
    bridges = "?"
    try:
        with open(os.path.join(run, "logs", "orfs.log")) as f:
            m = re.search(r"PNR-0104\] kapwr_bridge: (\d+)", f.read())
            bridges = m.group(1) if m else "?"
    except OSError:
        pass

    out = []
    w = out.append
    w("# lpflow_block through OpenROAD on Yaps's Liberty")
    w("")
    w("Written by `flow/run.sh` on %s from the run in `%s`. The design "
      "(flow/designs/lpflow_block) puts each of the seven lpflow cells on a timed path; the "
      "flow (OpenROAD-flow-scripts, sky130hd) reads the kit's shipped "
      "sky130_fd_sc_hd__tt_025C_1v80 Liberty with these cells replaced by Yaps's models "
      "(docs/flow.md):" % (datetime.date.today().isoformat(), run))
    w("")
    for lib in args.libs:
        w("- `%s` (%s)" % (os.path.basename(lib), condition(lib)))
    w("")
    if versions:
        w("Tools: " + "; ".join(versions) + ".")
        w("")

    w("## Checks")
    w("")
    w("| check | verdict | measured |")
    w("|---|---|---|")
    if liberty:
        w("| merged Liberty read by OpenSTA | %s | %d warnings (the shipped file alone: %d); "
          "%d cells equal to Yaps's files as OpenSTA reads them |"
          % (verdict.get("liberty", "-"), liberty["warnings_merged"],
             liberty["warnings_shipped"], len(liberty["cells"])))
    else:
        w("| merged Liberty | %s | see logs/liberty.log |" % verdict.get("liberty", "not run"))
    w("| flow to GDS, ODB, SPEF | %s | see the run times below |" % verdict.get("flow", "not run"))
    if verdict.get("power_grid") == "pass":
        w("| power grid (PSM) | pass | VDD and VSS: every shape connected; %s KAPWR strips "
          "bridged to VPWR |" % bridges)
    else:
        w("| power grid (PSM) | %s | see logs/6_report.log |"
          % verdict.get("power_grid", "not run"))
    if drc:
        w("| DRC (KLayout, sky130A_mr.drc) | %s | %d violations%s over %d rules |"
          % (verdict.get("drc", "-"), drc["violations"],
             "".join(" (%s: %d)" % kv for kv in sorted(drc["by_rule"].items())),
             drc["rules_checked"]))
    else:
        w("| DRC | %s | - |" % verdict.get("drc", "not run"))
    if lvs:
        w("| LVS (Magic, Netgen) | %s | %s %s cell instances, %s nets; %d circuits compared%s |"
          % (verdict.get("lvs", "-"), lvs["verdict"], both_sides(lvs.get("devices")),
             both_sides(lvs.get("nets")), lvs["circuits_compared"],
             "; nets failing: " + ", ".join(lvs["nets_named"]) if lvs["nets_named"] else ""))
    else:
        w("| LVS | %s | - |" % verdict.get("lvs", "not run"))
    if sta:
        w("| timing (OpenSTA, SPEF, then SDF) | %s | %d warnings; %d unannotated and %d partly "
          "annotated drivers with the SPEF; %s arcs not annotated with the SDF (delays, "
          "checks); %d path ends |"
          % (verdict.get("sta", "-"), sta["warnings"], sta["unannotated_drivers"][0]
             if sta["unannotated_drivers"] else -1,
             sta["unannotated_drivers"][1] if len(sta["unannotated_drivers"]) > 1 else -1,
             " and ".join(str(n) for n in sta["sdf_not_annotated"]), len(sta["paths"])))
        for p in sta["problems"]:
            w("|  |  | %s |" % p)
    else:
        w("| timing | %s | - |" % verdict.get("sta", "not run"))
    if spice:
        y = spice["libs"]["yaps"]
        w("| against ngspice of the extracted layout (Magic RC) | %s | %d paths and launches, "
          "worst %s (bound %.0f%%)%s; report_power %+.1f%% on VDD (bound %.0f%%) |"
          % (verdict.get("spice", "-"), len(y["paths"]), percent(y["worst_error"]),
             100 * spice["path_bound"],
             "; failing: " + ", ".join(y["failing"]) if y["failing"] else "",
             100 * y["power"]["error"], 100 * spice["power_bound"]))
    else:
        w("| against ngspice | %s | - |" % verdict.get("spice", "not run"))
    w("")

    w("## Run time")
    w("")
    w("Wall-clock seconds of each step on %s cores (the flow's threads: 2)."
      % next((v.split()[1] for v in versions if v.startswith("cores")), "?"))
    w("")
    w("| step | s | verdict |")
    w("|---|---:|---|")
    for name, seconds, v in steps:
        w("| %s | %.1f | %s |" % (name, seconds, v))
    w("| total | %.1f | |" % sum(s for _, s, _ in steps))
    w("")
    stages = orfs_stages(run)
    if stages:
        w("The flow's stages, as it logs them (whole seconds, peak MB); the flow step's wall time "
          "also holds make's own work and each tool's start-up between them:")
        w("")
        w(", ".join("%s %d (%d)" % s for s in stages) + ".")
        w("")

    if sta and sta["paths"]:
        w("## Worst paths")
        w("")
        w("Worst slack per path group, setup (max) and hold (min), with the SPEF:")
        w("")
        w("| group | check | slack (ns) | startpoint | endpoint |")
        w("|---|---|---:|---|---|")
        for p in sta["worst"]:
            w("| %s | %s | %.4f | `%s` | `%s` |"
              % (p["group"], "setup" if p["kind"] == "max" else "hold", p["slack"],
                 p["start"], p["end"]))
        w("")
        w("Every constrained endpoint's worst path: slack with the SPEF and with the SDF "
          "written from it (largest difference %.1e ns setup, %.1e ns hold: the SDF holds one "
          "value per check), and the instances from startpoint to endpoint (cell in brackets):"
          % (sta["sdf_gap_ns"]["max"], sta["sdf_gap_ns"]["min"]))
        w("")
        w("| check | SPEF (ns) | SDF (ns) | startpoint | endpoint | through |")
        w("|---|---:|---:|---|---|---|")
        for p in sta["paths"]:
            w("| %s | %.4f | %s | `%s` | `%s` | %s |"
              % ("setup" if p["kind"] == "max" else "hold", p["slack"],
                 "%.4f" % p["sdf_slack"] if "sdf_slack" in p else "-", p["start"], p["end"],
                 cells_text(p["cells"])))
        w("")
        lpflow = sorted(c for c in sta["cells_on_data_paths"] + sta["cells_on_clock_paths"]
                        if c.startswith("lpflow_"))
        shipped = sorted(set(c for c in sta["cells_on_data_paths"] + sta["cells_on_clock_paths"]
                             if not c.startswith("lpflow_")))
        w("Yaps's cells on these paths: %s (on clock paths, sinks included: %s). Shipped models"
          " on them: %s."
          % (", ".join(sorted(set(lpflow))),
             ", ".join(c for c in sta["cells_on_clock_paths"] if c.startswith("lpflow_")),
             ", ".join(shipped)))
        w("")
    if spice:
        spice_section(w, spice)
    with open(args.report, "w") as f:
        f.write("\n".join(out))
    pc.info(701, "report written: %s" % args.report)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
