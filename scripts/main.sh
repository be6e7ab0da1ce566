#!/usr/bin/env bash
# SPDX-License-Identifier: Apache-2.0
# The main job with defaults: set up, build, characterise the seven lpflow
# cells at the nominal condition into out/, and compare them with the kit's
# shipped tables (reports/vs_shipped.md).
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
./build/yaps char --cells all --out out "$@"
./build/yaps compare --cells all --report reports/vs_shipped.md
