#!/usr/bin/env bash
# SPDX-License-Identifier: Apache-2.0
# Yaps throughput benchmark (not a test). Prints and writes reports/bench.md:
#  1. transients per core-second of `yaps char` (no cache);
#  2. the limit: the same decks run by ngspice directly, one after another,
#     models loaded once per deck, nothing else;
#  3. the naive way: one ngspice process per table point (sampled, scaled);
#  4. parallel efficiency at 1, 2, 4 and all cores;
#  5. peak memory; 6. yaps predict against yaps char at a new point.
# Usage: bash bench/bench.sh [CELL] (default lpflow_clkbufkapwr_2)
set -euo pipefail
cd "$(dirname "$0")/.."
CELL=${1:-lpflow_clkbufkapwr_2}
YAPS=./build/yaps
W=$(mktemp -d)
trap 'rm -rf "$W"' EXIT
cores=$(nproc)

cpu_of() { # command... -> prints "wall user+sys maxrss_kb"
  /usr/bin/time -f "%e %U %S %M" -o "$W/t" "$@" >/dev/null 2>&1
  awk '{printf "%s %.3f %s\n", $1, $2+$3, $4}' "$W/t"
}

# 1. yaps char, no cache, one job per core.
read wall cpu rss < <(cpu_of $YAPS char --cells "$CELL" --out "$W/o" --no-cache)
$YAPS plan --cells "$CELL" --conditions <(echo "0 0 25") --out "$W/plan" --cache "$W/c" >/dev/null
points=0
for j in "$W"/plan/decks/*.job; do points=$((points + $(sed -n 's/^points=//p' "$j"))); done
ndecks=$(ls "$W"/plan/decks/*.sp | wc -l)
yaps_rate=$(awk -v p=$points -v c=$cpu 'BEGIN{printf "%.2f", p/c}')

# 2. The limit: the same decks straight through ngspice, one process each.
cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" "$W/.spiceinit"
lim_cpu=0
for d in "$W"/plan/decks/*.sp; do
  read w c r < <(cd "$W" && cpu_of ngspice -b "$d")
  lim_cpu=$(awk -v a=$lim_cpu -v b=$c 'BEGIN{print a+b}')
done
lim_rate=$(awk -v p=$points -v c=$lim_cpu 'BEGIN{printf "%.2f", p/c}')

# 3. Naive: one process per point. Model load alone is measured with an
# empty deck; a point costs load + (limit CPU per point).
cat > "$W/empty.sp" <<SP
* model load only
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.control
op
.endc
v1 a 0 1
r1 a 0 1k
.end
SP
read w load r < <(cd "$W" && cpu_of ngspice -b empty.sp)
naive_cpu=$(awk -v p=$points -v l=$load -v c=$lim_cpu 'BEGIN{print p*l + c}')
naive_rate=$(awk -v p=$points -v c=$naive_cpu 'BEGIN{printf "%.3f", p/c}')

# 4. Parallel efficiency on all seven cells.
eff=""
t1=""
for j in 1 2 4 $cores; do
  read wall c r < <(cpu_of $YAPS char --cells all --out "$W/o$j" --no-cache --jobs $j)
  [ -z "$t1" ] && t1=$wall
  eff+="| $j | $wall | $(awk -v a=$t1 -v b=$wall -v j=$j 'BEGIN{printf "%.0f%%", 100*a/(b*j)}') |"$'\n'
  [ "$j" = "$cores" ] && allrss=$r
done

# 6. predict vs char at a new point (anchors built first, not timed).
$YAPS predict --cells all --dvthn 17 --dvthp -23 --temp 61 --out "$W/p" >/dev/null 2>&1 || true
read pw pc pr < <(cpu_of $YAPS predict --cells all --dvthn 17 --dvthp -23 --temp 61 --out "$W/p")
read cw cc cr < <(cpu_of $YAPS char --cells all --dvthn 17 --dvthp -23 --temp 61 --out "$W/c2" --no-cache)

report=reports/bench.md
{
  echo "# Yaps benchmark"
  echo
  echo "$(date -u +%Y-%m-%d), $(nproc) cores, load average $(cut -d' ' -f1-3 /proc/loadavg); cell $CELL: $ndecks decks, $points transients."
  echo
  echo "| measure | transients per core-second | ratio |"
  echo "|---|---|---|"
  echo "| yaps char | $yaps_rate | $(awk -v a=$yaps_rate -v b=$lim_rate 'BEGIN{printf "%.2f of the limit", a/b}') |"
  echo "| ngspice alone (limit) | $lim_rate | 1 |"
  echo "| one process per point (naive) | $naive_rate | $(awk -v a=$yaps_rate -v b=$naive_rate 'BEGIN{printf "yaps is %.1fx", a/b}') |"
  echo
  echo "Model load alone: ${load} s CPU."
  echo
  echo "| jobs | wall s (all 7 cells) | parallel efficiency |"
  echo "|---|---|---|"
  printf "%s" "$eff"
  echo
  echo "Peak memory of yaps char (all cells, $cores jobs): ${allrss} kB (the yaps process; each ngspice is separate)."
  echo
  echo "yaps predict, all 7 cells, new point: ${pw} s wall; yaps char there: ${cw} s wall ($(awk -v a=$cw -v b=$pw 'BEGIN{printf "%.0fx", a/(b>0?b:0.001)}'))."
} > "$report"
cat "$report"
