# SPDX-License-Identifier: Apache-2.0
"""What the flow's checks share: messages with ids, running a tool from an
argument vector into a log, and the JSON summary each check leaves for the
report."""

import json
import os
import subprocess
import sys
import time


def info(ident, text):
    print("[INFO PNR-%04d] %s" % (ident, text), flush=True)


def warn(ident, text):
    print("[WARNING PNR-%04d] %s" % (ident, text), file=sys.stderr, flush=True)


def error(ident, text):
    print("[ERROR PNR-%04d] %s" % (ident, text), file=sys.stderr, flush=True)


class ToolError(Exception):
    """A tool that could not run or stopped with an error; the message says
    which, with its log."""


def run_tool(argv, log_path, cwd=None, env=None, stdin_text=None):
    """Runs argv (never through a shell), its output into log_path; returns
    the output text. A missing program or a non-zero exit raises ToolError
    naming the command and the log."""
    full_env = dict(os.environ)
    if env:
        full_env.update(env)
    start = time.monotonic()
    try:
        proc = subprocess.run(argv, cwd=cwd, env=full_env, input=stdin_text,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace")
    except OSError as e:
        raise ToolError("[ERROR PNR-0901] cannot run %s: %s" % (argv[0], e))
    with open(log_path, "w") as f:
        f.write(proc.stdout)
    if proc.returncode != 0:
        tail = "\n".join(proc.stdout.splitlines()[-15:])
        raise ToolError("[ERROR PNR-0902] %s exited with %d after %.1f s (log %s):\n%s"
                        % (" ".join(argv), proc.returncode, time.monotonic() - start,
                           log_path, tail))
    return proc.stdout


def write_summary(path, data):
    with open(path, "w") as f:
        json.dump(data, f, indent=1, sort_keys=True)
        f.write("\n")


def pdk_path(*parts):
    root = os.environ.get("PDK_ROOT", "")
    base = os.path.join(root, "sky130A")
    if not root or not os.path.isdir(base):
        raise ToolError("[ERROR PNR-0903] PDK_ROOT (%s) holds no sky130A" % (root or "unset"))
    path = os.path.join(base, *parts)
    if not os.path.exists(path):
        raise ToolError("[ERROR PNR-0904] the kit lacks %s" % path)
    return path
