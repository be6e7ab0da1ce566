# SPDX-License-Identifier: Apache-2.0
"""Merges Yaps's Liberty cells into the kit's shipped library.

The flow reads one library for timing: OpenSTA links a cell to the first
library read that holds it, so a second library with the same cell names
(ADDITIONAL_LIBS) is never used. The merged file is the shipped one with the
groups of the given cells replaced, text for text, by Yaps's groups. Yaps's
table templates are added under a "yaps_" prefix so that they cannot collide
with the shipped ones, and each replaced cell names the file it came from.

A Yaps file whose units, thresholds or condition differ from the shipped
header is refused: its values would be read in the shipped header's units.

usage: merge_liberty.py --base SHIPPED.lib --out MERGED.lib YAPS.lib [...]
"""

import argparse
import os
import re
import sys

TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")

# Header attributes that must agree between the shipped file and Yaps's, with
# how they are compared: as text (units) or as numbers.
UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                   "pulling_resistance_unit")
NUMBER_ATTRIBUTES = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                     "output_threshold_pct_rise", "output_threshold_pct_fall",
                     "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                     "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                     "slew_derate_from_library", "nom_process", "nom_temperature",
                     "nom_voltage")


class MergeError(Exception):
    """A user-facing error; the message carries its id."""


class Group:
    """A group directly inside the library: its type, first argument and span."""

    def __init__(self, kind, name, start, end):
        self.kind = kind
        self.name = name
        self.start = start  # the first character of its line
        self.end = end      # after its closing brace and the newline that follows


def top_groups(text, path):
    """The groups one level inside the library group, in file order.

    Comments and quoted strings are skipped so that braces in them do not
    count.
    """
    groups = []
    depth = 0
    n = len(text)
    statement = 0      # where the current statement may begin
    open_start = None  # where the open depth-1 group's header begins
    token = re.compile(r'/\*|//|"|[{};]')
    pos = 0
    while True:
        m = token.search(text, pos)
        if not m:
            break
        t = m.group(0)
        i = m.start()
        if t == "/*":
            j = text.find("*/", i + 2)
            if j < 0:
                raise MergeError("[ERROR PNR-0051] %s: unclosed comment" % path)
            pos = j + 2
            if text[statement:i].strip() == "":
                statement = pos
            continue
        if t == "//":
            j = text.find("\n", i)
            pos = n if j < 0 else j
            if text[statement:i].strip() == "":
                statement = pos
            continue
        if t == '"':
            j = i + 1
            while j < n and text[j] != '"':
                j += 2 if text[j] == "\\" else 1
            if j >= n:
                raise MergeError("[ERROR PNR-0052] %s: unclosed string" % path)
            pos = j + 1
            continue
        pos = i + 1
        if t == "{":
            if depth == 1:
                open_start = statement
            depth += 1
        elif t == "}":
            depth -= 1
            if depth < 0:
                raise MergeError("[ERROR PNR-0053] %s: unbalanced '}' at line %d"
                                 % (path, text.count("\n", 0, i) + 1))
            if depth == 1:
                while text[open_start].isspace():
                    open_start += 1
                line_start = text.rfind("\n", 0, open_start) + 1
                head = text[open_start:text.find("{", open_start)]
                h = re.match(r'\s*(\w+)\s*\(\s*"?([^")]*)"?\s*\)\s*$', head)
                if not h:
                    raise MergeError("[ERROR PNR-0054] %s: cannot read the group header '%s'"
                                     % (path, head.strip()))
                end = i + 1
                if end < n and text[end] == "\n":
                    end += 1
                groups.append(Group(h.group(1), h.group(2), line_start, end))
        statement = pos
    if depth != 0:
        raise MergeError("[ERROR PNR-0055] %s: %d group(s) left open" % (path, depth))
    return groups


def header_attributes(text, groups):
    """Simple attributes of the library level (outside every inner group)."""
    outside = []
    last = 0
    for g in groups:
        outside.append(text[last:g.start])
        last = g.end
    outside.append(text[last:])
    flat = re.sub(r"/\*.*?\*/", "", "".join(outside), flags=re.S)
    attrs = {}
    for m in re.finditer(r"(\w+)\s*:\s*\"?([^\";\n]*)\"?\s*;", flat):
        attrs.setdefault(m.group(1), m.group(2).strip())
    m = re.search(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)", flat)
    if m:
        attrs["capacitive_load_unit"] = "%g%s" % (float(m.group(1)), m.group(2).lower())
    return attrs


def check_header(base_attrs, attrs, path):
    for name in UNIT_ATTRIBUTES + ("capacitive_load_unit",):
        a = base_attrs.get(name)
        b = attrs.get(name)
        if a is None or b is None or a.lower() != b.lower():
            raise MergeError("[ERROR PNR-0056] %s: %s is %s, the shipped library's is %s"
                             % (path, name, b, a))
    for name in NUMBER_ATTRIBUTES:
        a = base_attrs.get(name)
        b = attrs.get(name)
        try:
            same = a is not None and b is not None and float(a) == float(b)
        except ValueError:
            same = False
        if not same:
            raise MergeError("[ERROR PNR-0057] %s: %s is %s, the shipped library's is %s;"
                             " a merged library holds one condition"
                             % (path, name, b, a))


def merge(base_path, yaps_paths):
    with open(base_path) as f:
        base = f.read()
    base_groups = top_groups(base, base_path)
    base_attrs = header_attributes(base, base_groups)
    base_cells = {g.name: g for g in base_groups if g.kind == "cell"}
    if not base_cells:
        raise MergeError("[ERROR PNR-0058] %s: no cell groups" % base_path)

    templates = {}    # renamed template name -> its text
    replaced = {}     # cell name -> (new text, source file)
    for path in yaps_paths:
        with open(path) as f:
            text = f.read()
        groups = top_groups(text, path)
        check_header(base_attrs, header_attributes(text, groups), path)
        own = {}
        for g in groups:
            if g.kind in TEMPLATE_GROUPS:
                new = "yaps_" + g.name
                body = text[g.start:g.end].replace('"%s"' % g.name, '"%s"' % new, 1)
                if new in templates and templates[new].split() != body.split():
                    raise MergeError("[ERROR PNR-0059] %s: template %s differs from the"
                                     " one of the same name in an earlier file"
                                     % (path, g.name))
                templates[new] = body
                own[g.name] = new
        cells = [g for g in groups if g.kind == "cell"]
        if not cells:
            raise MergeError("[ERROR PNR-0060] %s: no cell group" % path)
        condition = header_attributes(text, groups).get("yaps_condition", "")
        for g in cells:
            if g.name not in base_cells:
                raise MergeError("[ERROR PNR-0061] %s: cell %s is not in the shipped library;"
                                 " the merge only replaces cells" % (path, g.name))
            if g.name in replaced:
                raise MergeError("[ERROR PNR-0062] %s: cell %s is also in %s"
                                 % (path, g.name, replaced[g.name][1]))
            body = text[g.start:g.end]
            for old, new in own.items():
                body = re.sub(r'(\w+\s*\(\s*)"%s"(\s*\)\s*\{)' % re.escape(old),
                              r'\1"%s"\2' % new, body)
            note = "  /* Yaps: %s (%s) */\n" % (os.path.basename(path), condition)
            replaced[g.name] = (note + body, path)

    # Splice from the end so that earlier offsets stay valid.
    edits = [(base_cells[name].start, base_cells[name].end, text)
             for name, (text, _) in replaced.items()]
    first_cell = min(g.start for g in base_groups if g.kind == "cell")
    edits.append((first_cell, first_cell, "".join(templates[k] for k in sorted(templates))))
    out = base
    for start, end, text in sorted(edits, key=lambda e: (e[0], e[1]), reverse=True):
        out = out[:start] + text + out[end:]
    lib_open = out.find("{") + 1
    banner = ("\n    /* Merged by Yaps's flow: the shipped %s with %d cell(s) replaced by"
              " Yaps's models: %s. */" % (os.path.basename(base_path), len(replaced),
                                          ", ".join(sorted(replaced))))
    return out[:lib_open] + banner + out[lib_open:], sorted(replaced)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--base", required=True, help="the shipped Liberty file")
    parser.add_argument("--out", required=True, help="the merged Liberty file to write")
    parser.add_argument("libs", nargs="+", help="Yaps's Liberty files")
    args = parser.parse_args(argv)
    try:
        text, cells = merge(args.base, args.libs)
    except (MergeError, OSError) as e:
        msg = str(e)
        if not msg.startswith("[ERROR"):
            msg = "[ERROR PNR-0063] " + msg
        print(msg, file=sys.stderr)
        return 1
    with open(args.out, "w") as f:
        f.write(text)
    print("[INFO PNR-0064] merged %d cell(s) into %s: %s"
          % (len(cells), args.out, " ".join(cells)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
