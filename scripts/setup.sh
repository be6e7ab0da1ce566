#!/usr/bin/env bash
# SPDX-License-Identifier: Apache-2.0
# Installs what Yaps needs on a fresh Debian machine (where missing) and builds.
set -euo pipefail
cd "$(dirname "$0")/.."

need=()
for pkg in cmake g++ make git libeigen3-dev libgtest-dev libcli11-dev gnuplot-nox parallel; do
  dpkg -s "$pkg" >/dev/null 2>&1 || need+=("$pkg")
done
if [ ${#need[@]} -gt 0 ]; then
  echo "setup: installing ${need[*]}"
  if [ "$(id -u)" -ne 0 ]; then SUDO=sudo; else SUDO=; fi
  $SUDO apt-get update -qq
  DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq "${need[@]}" >/dev/null
fi
for tool in ngspice sta yosys; do
  command -v "$tool" >/dev/null || { echo "setup: '$tool' is not on PATH" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] ||
  { echo "setup: PDK_ROOT must point at the folder holding sky130A" >&2; exit 1; }

cmake -S . -B build -DCMAKE_BUILD_TYPE=Release >/dev/null
cmake --build build -j"$(nproc)"
