#!/usr/bin/env bash
# SPDX-License-Identifier: Apache-2.0
# The surrogate's cost against direct characterisation (not a test; writes
# reports/bench_surrogate.md). From nothing (an empty cache): the base set of
# the cells built by `yaps predict` (wall and user+sys CPU of every process),
# one `yaps char` of the same cells at a new point at its default controls,
# and one prediction from the stored base set; then the break-even, the
# fewest points N at which the base set and N predictions cost no more than
# N characterisations. The verdicts come from the gate registry.
# Usage: bash bench/surrogate.sh [CELLS] [JOBS] (default all, every core)
set -euo pipefail
cd "$(dirname "$0")/.."
CELLS=${1:-all}
JOBS=${2:-$(nproc)}
YAPS=./build/yaps
W=$(mktemp -d)
trap 'rm -rf "$W"' EXIT
cpu_of() { # command... -> prints "wall user+sys"
  /usr/bin/time -f "%e %U %S" -o "$W/t" "$@" > "$W/out" 2>&1 || { cat "$W/out" >&2; exit 1; }
  awk '{printf "%s %.3f\n", $1, $2+$3}' "$W/t"
}
point=(--dvthn 17 --dvthp -23 --temp 61)
echo "surrogate bench: building the base set of $CELLS from nothing on $JOBS jobs" >&2
read bw bc < <(cpu_of $YAPS predict --cells "$CELLS" "${point[@]}" --out "$W/p" --cache "$W/cache" --jobs "$JOBS")
built=$(grep -o 'built first: [^;]*' "$W/out" || true)
echo "surrogate bench: base set $bw s wall, $bc s CPU" >&2
# Twenty predictions under one timer (a prediction is about 0.01-0.05 s,
# /usr/bin/time's own resolution).
read pw20 pc20 < <(cpu_of bash -c "for i in \$(seq 20); do $YAPS predict --cells '$CELLS' ${point[*]} --out '$W/p' --cache '$W/cache' --no-build >/dev/null || exit 1; done")
pw=$(awk -v t=$pw20 'BEGIN{printf "%.4f", t/20}')
pc=$(awk -v t=$pc20 'BEGIN{printf "%.4f", t/20}')
read cw cc < <(cpu_of $YAPS char --cells "$CELLS" "${point[@]}" --out "$W/c" --no-cache --jobs "$JOBS")
echo "surrogate bench: yaps char $cw s wall, $cc s CPU" >&2
breakeven() { awk -v a=$1 -v c=$2 -v p=$3 'BEGIN{ if (c <= p) {print "never"; exit}
  n = a / (c - p); printf "%d", (n == int(n)) ? n : int(n) + 1 }'; }
nw=$(breakeven $bw $cw $pw); nc=$(breakeven $bc $cc $pc)
uw=$(awk -v a=$bw -v c=$cw 'BEGIN{printf "%.2f", a/c}'); uc=$(awk -v a=$bc -v c=$cc 'BEGIN{printf "%.2f", a/c}')
ratio=$(awk -v a=$cw -v b=$pw 'BEGIN{printf "%.0f", a/(b>0?b:0.001)}')
verdict() { "$YAPS" gates --check "$1" "$2" >/dev/null && echo met || echo "NOT met"; }
report=reports/bench_surrogate.md
{
  echo "# The surrogate's cost (\`bash bench/surrogate.sh\`)"
  echo
  echo "$(date -u +%Y-%m-%d), $(nproc) cores ($(grep -m1 'model name' /proc/cpuinfo | cut -d: -f2 | sed 's/^ //')), $JOBS jobs, cells: $CELLS;"
  echo "load average at the end $(cut -d' ' -f1-3 /proc/loadavg). CPU is user+sys of every process (ngspice included)."
  echo
  echo "| | wall s | CPU s | in yaps char runs (wall / CPU) |"
  echo "|---|---|---|---|"
  echo "| base set, built from nothing (yaps predict, first call) | $bw | $bc | $uw / $uc |"
  echo "| yaps char at (+17 mV, -23 mV, 61 C), default controls, no cache | $cw | $cc | 1 / 1 |"
  echo "| yaps predict there, base set stored (mean of 20) | $pw | $pc | |"
  echo
  echo "The first predict said: ${built:-(nothing built)}."
  echo
  echo "Break-even: from point $nw on (wall; CPU: point $nc), the base set and N predictions cost no more"
  echo "than N characterisations. yaps predict is ${ratio}x faster than yaps char at one point."
  echo
  echo "Verdicts (gates bench.*): base set $uw characterisations ($(verdict bench.base_set_cost "$uw")),"
  echo "break-even at point $nw ($(verdict bench.break_even "$nw")), predict ${ratio}x ($(verdict bench.predict_ratio "$ratio"))."
} > "$report"
cat "$report"
