#!/usr/bin/env bash
# SPDX-License-Identifier: Apache-2.0
# Takes Yaps's Liberty files through a place-and-route flow and signs the
# result off: merges them into the kit's shipped library, runs
# OpenROAD-flow-scripts (sky130hd) on flow/designs/lpflow_block to GDS, ODB
# and SPEF, then checks the power grid's connectivity, DRC (KLayout), LVS
# (Magic and Netgen), timing (OpenSTA with the SPEF and with an SDF it
# writes) and the paths and power against ngspice of the extracted layout,
# and writes a Markdown report. Exit 0 only when every check passes.
#
# usage: flow/run.sh [--fresh] [--keep] [--spice] [--report FILE] [LIB_DIR [OUT_DIR]]
#        flow/run.sh --spice --from OUT_DIR [--report FILE] [LIB_DIR]
#        flow/run.sh --plant CASE --from OUT_DIR [--keep]
#   LIB_DIR  Yaps's Liberty files, every *.lib directly in it (default samples/:
#            the seven cells at the nominal condition)
#   OUT_DIR  results, logs and checks (default out/flow); must be new or
#            empty, or a former run's folder with --fresh
#   --report the Markdown report (default reports/flow.md)
#   --keep   keep the scratch folder (the platform copy, TMPDIR)
#   --spice  add the step against ngspice of the extracted layout (Magic RC
#            extraction; every register-to-register path and the power,
#            about 2.5 minutes); with --from, that step alone on a finished
#            run (its LIB_DIR names the report's Liberty files)
#   --plant  plant the case's fault into a finished run's layout, netlist or
#            path figures and run the same check; exit 0 when it fails (or
#            passes) as the case expects
# Needs PDK_ROOT (sky130A), FLOW_HOME (the ORFS flow folder), and on PATH:
# make, openroad, yosys, sta, klayout, magic, netgen; PYTHON_EXE (default
# python3) must import klayout.db.
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/.." && pwd)
scripts="$here/scripts"
design_config="$here/designs/lpflow_block/config.mk"
top=lpflow_block
jobs=2 # the flow's threads: the budget is two cores

say() { printf '%s\n' "$*"; }
die() { printf '[ERROR PNR-%s] %s\n' "$1" "$2" >&2; exit "${3:-1}"; }

lib_dir="$root/samples"
out=""
report="$root/reports/flow.md"
fresh=0
keep=0
spice=0
plant=""
from=""
positional=()
while [ $# -gt 0 ]; do
  case "$1" in
    --fresh) fresh=1 ;;
    --keep) keep=1 ;;
    --spice) spice=1 ;;
    --report) [ $# -ge 2 ] || die 0001 "--report needs a file" 2; report="$2"; shift ;;
    --plant) [ $# -ge 2 ] || die 0002 "--plant needs a case file" 2; plant="$2"; shift ;;
    --from) [ $# -ge 2 ] || die 0003 "--from needs a run folder" 2; from="$2"; shift ;;
    -h|--help) sed -n '3,/^set -euo/p' "$0" | sed '$d; s/^# \{0,1\}//'; exit 0 ;;
    -*) die 0004 "unknown option $1 (see --help)" 2 ;;
    *) positional+=("$1") ;;
  esac
  shift
done
[ ${#positional[@]} -le 2 ] || die 0005 "at most LIB_DIR and OUT_DIR (see --help)" 2
[ ${#positional[@]} -ge 1 ] && lib_dir="${positional[0]}"
[ ${#positional[@]} -ge 2 ] && out="${positional[1]}"

py="${PYTHON_EXE:-python3}"
for tool in make openroad yosys sta klayout magic netgen "$py"; do
  command -v "$tool" >/dev/null || die 0006 "$tool is not on PATH"
done
"$py" -c 'import klayout.db' 2>/dev/null \
  || die 0007 "$py cannot import klayout.db; set PYTHON_EXE to a Python that can"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] \
  || die 0008 "PDK_ROOT (${PDK_ROOT:-unset}) holds no sky130A"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] && [ -d "$FLOW_HOME/platforms/sky130hd" ] \
  || die 0009 "FLOW_HOME (${FLOW_HOME:-unset}) is not an OpenROAD-flow-scripts flow folder with sky130hd"

# A scratch folder for what the tools need at run time. Short: the flow's
# tools put sockets and runtime folders under TMPDIR.
scratch=$(mktemp -d /tmp/pnr.XXXXXX)
cleanup() { if [ "$keep" = 1 ]; then say "[INFO PNR-0018] scratch kept: $scratch"; else rm -rf "$scratch"; fi; }
trap cleanup EXIT
mkdir -p "$scratch/tmp"
export TMPDIR="$scratch/tmp"

if [ -n "$plant" ]; then
  [ -f "$plant" ] || die 0010 "no case file $plant" 2
  [ -n "$from" ] && [ -f "$from/products/6_final.gds" ] \
    || die 0011 "--from must name a finished run's folder (with products/6_final.gds)" 2
  "$py" "$scripts/plant.py" --case "$plant" --run "$from" --out "$scratch/plant"
  exit $?
fi

shipped="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
# The design against ngspice of its own layout: Magic's RC extraction, the
# SDC's stimulus, every register-to-register path and the supply's energy,
# with the merged Liberty (judged) and the shipped one (reported beside it).
spice_check() {
  "$py" "$scripts/check_spice.py" --run "$1" --lib "$1/merged/sky130_fd_sc_hd__tt_025C_1v80.lib" \
    --compare-lib "$shipped" --stimulus "$here/designs/lpflow_block/stimulus.txt" --top "$top" \
    --out "$1/checks/spice"
}
if [ "$spice" = 1 ] && [ -n "$from" ]; then
  [ -f "$from/steps.tsv" ] && [ -f "$from/products/6_final.def" ] \
    || die 0027 "--from must name a finished run's folder (steps.tsv, products/)" 2
  shopt -s nullglob
  libs=("$lib_dir"/*.lib)
  shopt -u nullglob
  set +e
  spice_check "$from" 2>&1 | tee "$from/logs/spice.log"
  status=${PIPESTATUS[0]}
  set -e
  # The step's line in the run's table, replacing a former one.
  t=$("$py" -c 'import json, sys; print(json.load(open(sys.argv[1]))["seconds"]["total"])' \
      "$from/checks/spice/spice.json" 2>/dev/null || true)
  sed -i '/^spice\t/d' "$from/steps.tsv"
  printf 'spice\t%s\t%s\n' "${t:-0}" "$([ "$status" = 0 ] && echo pass || echo fail)" >> "$from/steps.tsv"
  "$py" "$scripts/write_report.py" --run "$from" --report "$report" --libs "${libs[@]}" \
    || say "[WARNING PNR-0028] the report could not be written"
  [ "$status" = 0 ] || die 0029 "the design misses ngspice of its layout (report $report)"
  exit 0
fi

[ -d "$lib_dir" ] || die 0012 "no Liberty folder $lib_dir" 2
shopt -s nullglob
libs=("$lib_dir"/*.lib)
shopt -u nullglob
[ ${#libs[@]} -gt 0 ] || die 0013 "$lib_dir holds no .lib file" 2
[ -n "$out" ] || out="$root/out/flow"
if [ -e "$out" ] && [ -n "$(ls -A "$out")" ]; then
  if [ "$fresh" = 1 ] && [ -f "$out/steps.tsv" ]; then
    rm -rf "$out"
  elif [ "$fresh" = 1 ]; then
    die 0014 "$out is not empty and holds no former run (steps.tsv): not removed" 2
  else
    die 0015 "$out is not empty (--fresh replaces a former run)" 2
  fi
fi
mkdir -p "$out/logs" "$out/checks" "$out/products" "$out/merged"
out=$(cd "$out" && pwd)
mkdir -p "$(dirname "$report")"

steps="$out/steps.tsv"
printf 'step\tseconds\tverdict\n' > "$steps"
failed=()
now() { date +%s.%N; }
# step NAME COMMAND...: runs and times one step; a failure is recorded and
# the run goes on to the next check. Called in an || list, a function step
# runs without set -e: each returns its status itself.
step() {
  local name="$1"; shift
  local t0 t1 status=0
  say "[INFO PNR-0019] step $name"
  t0=$(now)
  "$@" || status=$?
  t1=$(now)
  local verdict=pass
  [ "$status" = 0 ] || { verdict=fail; failed+=("$name"); }
  printf '%s\t%s\t%s\n' "$name" "$(awk -v a="$t0" -v b="$t1" 'BEGIN { printf "%.1f", b - a }')" \
    "$verdict" >> "$steps"
  say "[INFO PNR-0020] step $name: $verdict ($(tail -1 "$steps" | cut -f2) s)"
  return 0
}
stop_if_failed() {
  if [ ${#failed[@]} -gt 0 ]; then
    write_report
    die 0016 "step ${failed[*]} failed; later steps need it (logs in $out/logs)"
  fi
}
write_report() {
  "$py" "$scripts/write_report.py" --run "$out" --report "$report" --libs "${libs[@]}" \
    || say "[WARNING PNR-0021] the report could not be written"
}

{
  openroad -version 2>&1 | head -1 | sed 's/^/openroad /'
  yosys -V 2>&1 | head -1
  sta -version 2>&1 | head -1 | sed 's/^/OpenSTA /'
  klayout -v 2>&1 | head -1
  magic --version 2>&1 | head -1 | sed 's/^/magic /'
  printf 'netgen %s\n' "$(netgen -batch quit 2>&1 | sed -n 's/^Netgen \([^ ]*\).*/\1/p' | head -1)"
  printf 'cores %s\n' "$(nproc)"
} > "$out/versions.txt" 2>/dev/null || true

merged="$out/merged/sky130_fd_sc_hd__tt_025C_1v80.lib"
merge() {
  { "$py" "$scripts/merge_liberty.py" --base "$shipped" --out "$merged" "${libs[@]}" \
      && "$py" "$scripts/check_liberty.py" --shipped "$shipped" --merged "$merged" \
           --out "$out/checks/liberty" "${libs[@]}"; } 2>&1 | tee "$out/logs/liberty.log"
  return "${PIPESTATUS[0]}"
}
step liberty merge
stop_if_failed

# The platform, copied with its links resolved (rcx_patterns.rules is a
# relative link), so that the kit's files are only read.
cp -rL "$FLOW_HOME/platforms/sky130hd" "$scratch/platform"
orfs() {
  local tools=()
  tools+=(OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)")
  tools+=(OPENSTA_EXE="$(command -v sta)" KLAYOUT_CMD="$(command -v klayout)")
  make -C "$FLOW_HOME" DESIGN_CONFIG="$design_config" FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$out/orfs" PLATFORM_DIR="$scratch/platform" LIB_FILES="$merged" \
    NUM_CORES="$jobs" "${tools[@]}" > "$out/logs/orfs.log" 2>&1 \
    || { say "[ERROR PNR-0022] ORFS failed; the end of $out/logs/orfs.log:"; tail -25 "$out/logs/orfs.log"; return 1; }
  local results="$out/orfs/results/sky130hd/$top/base"
  for f in 6_final.gds 6_final.odb 6_final.def 6_final.v 6_final_pwr.v 6_final.sdc 6_final.spef; do
    [ -f "$results/$f" ] || { say "[ERROR PNR-0023] ORFS wrote no $f"; return 1; }
    cp "$results/$f" "$out/products/" || return 1
  done
  cp "$out/orfs/logs/sky130hd/$top/base/6_report.log" "$out/logs/6_report.log"
}
step flow orfs
stop_if_failed

# The power grid reaches every supply pin: the final report's connectivity
# check (PSM) on VDD and VSS, with the KAPWR bridges in place.
power_grid() {
  local log="$out/logs/6_report.log" ok=0
  for net in VDD VSS; do
    grep -q "All shapes on net $net are connected" "$log" \
      || { say "[ERROR PNR-0024] PSM did not find every shape of $net connected ($log)"; ok=1; }
  done
  if grep -E '^\[(WARNING|ERROR) PSM-' "$log"; then
    say "[ERROR PNR-0025] PSM warned or failed in $log"; ok=1
  fi
  grep -h 'PNR-0104' "$out/orfs/logs/sky130hd/$top/base/"*.log || true
  return $ok
}
step power_grid power_grid

step drc "$py" "$scripts/check_drc.py" --gds "$out/products/6_final.gds" \
  --out "$out/checks/drc" --threads "$jobs"
step lvs "$py" "$scripts/check_lvs.py" --gds "$out/products/6_final.gds" \
  --verilog "$out/products/6_final_pwr.v" --top "$top" --out "$out/checks/lvs"
mapfile -t cells < <(sed -n 's/^\s*cell\s*(\s*"\{0,1\}\([^")]*\)"\{0,1\}\s*).*/\1/p' "${libs[@]}")
step sta "$py" "$scripts/check_sta.py" --lib "$merged" --netlist "$out/products/6_final.v" \
  --sdc "$out/products/6_final.sdc" --spef "$out/products/6_final.spef" --top "$top" \
  --out "$out/checks/sta" --require "${cells[@]}"

if [ "$spice" = 1 ]; then
  step spice spice_check "$out"
fi

write_report
if [ ${#failed[@]} -gt 0 ]; then
  die 0017 "checks failed: ${failed[*]} (report $report, results $out)"
fi
say "[INFO PNR-0026] every check passed (report $report, results $out)"
