# SPDX-License-Identifier: Apache-2.0
"""Checks that every message id of the flow's scripts is emitted from one
place only: pc.info/warn/error(N, ...) in Python, "[LEVEL PNR-NNNN]" in any
script's text, and die NNNN in run.sh. A mention without a level (a grep for
an id, a test for it in a log) is not an emission.

usage: check_ids.py FLOW_DIR
"""

import os
import re
import sys

PATTERNS = [
    re.compile(r"\bpc\.(?:info|warn|error)\(\s*(\d+)\s*,"),
    re.compile(r"\[(?:INFO|WARNING|ERROR) PNR-(\d{4})\]"),
    re.compile(r"\bdie (\d{4}) "),
]


def main(argv):
    if len(argv) != 1:
        print("[ERROR PNR-0801] usage: check_ids.py FLOW_DIR", file=sys.stderr)
        return 2
    where = {}
    for folder, _, files in os.walk(argv[0]):
        for name in files:
            if not name.endswith((".py", ".tcl", ".sh")):
                continue
            path = os.path.join(folder, name)
            with open(path) as f:
                text = f.read()
            found = set()
            for pattern in PATTERNS:
                for m in pattern.finditer(text):
                    line = text.count("\n", 0, m.start()) + 1
                    found.add((int(m.group(1)), line))
            for ident, line in found:
                where.setdefault(ident, []).append("%s:%d" % (os.path.relpath(path, argv[0]),
                                                              line))
    reused = {k: v for k, v in where.items() if len(v) > 1}
    for ident, places in sorted(reused.items()):
        print("[ERROR PNR-0802] id PNR-%04d is emitted at %s" % (ident, ", ".join(places)),
              file=sys.stderr)
    if len(where) < 50:
        print("[ERROR PNR-0803] only %d ids found: the scan misses the scripts' messages"
              % len(where), file=sys.stderr)
        return 1
    if reused:
        return 1
    print("[INFO PNR-0804] %d message ids, each emitted at one place" % len(where))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
