#!/usr/bin/env bash
# SPDX-License-Identifier: Apache-2.0
# Set up, build and run every test: unit tests and the ngspice/OpenSTA/Yosys
# tests (label "spice"). Results are computed afresh (no cache carried in).
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
export YAPS_CACHE="$(mktemp -d)/cache"
cd build
ctest --output-on-failure -j"$(nproc)" "$@"
