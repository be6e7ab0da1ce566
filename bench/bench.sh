#!/usr/bin/env bash
# SPDX-License-Identifier: Apache-2.0
# Yaps throughput benchmark (not a test). Prints and writes reports/bench.md.
# For one cell and for all seven at the nominal condition:
#  1. transients per core-second of `yaps char` (no cache);
#  2. the limit: the same decks straight through ngspice, one after another,
#     nothing else done; models loaded once (the per-deck model load beyond
#     the first, measured, is taken off);
#  3. the naive way: one ngspice process per table point, loading the models
#     with `.lib FILE tt` as the kit documents (measured on sampled points of
#     the arc decks, scaled to all points);
# then, on all seven cells: 4. parallel efficiency at 1, 2, 4 and all cores;
# 5. peak memory; 6. yaps predict against yaps char at a new point (the base
# set's cost and break-even: bench/surrogate.sh).
# Run it on a quiet machine: ratios, not absolute times, are what we hold to.
# Usage: bash bench/bench.sh [CELL] (default lpflow_clkbufkapwr_2)
# YAPS_BENCH_ANCHORS=DIR: a cache holding the surrogate's base set already
# (yaps validate or predict built it there); by default it is built afresh in
# the scratch folder before 6., which takes an hour or more on 8 cores.
set -euo pipefail
cd "$(dirname "$0")/.."
CELL=${1:-lpflow_clkbufkapwr_2}
YAPS=./build/yaps
W=$(mktemp -d)
trap 'rm -rf "$W"' EXIT
cores=$(nproc)
LIB="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" "$W/.spiceinit"
echo "set num_threads=1" >> "$W/.spiceinit"

cpu_of() { # command... -> prints "wall user+sys maxrss_kb"
  /usr/bin/time -f "%e %U %S %M" -o "$W/t" "$@" >/dev/null 2>&1
  awk '{printf "%s %.3f %s\n", $1, $2+$3, $4}' "$W/t"
}
add() { awk -v a="$1" -v b="$2" 'BEGIN{print a+b}'; }

# Model load alone, both ways: the expanded section that Yaps decks use and
# the `.lib FILE tt` line that the kit documents.
printf '* load only\n.lib "%s" tt\n.control\nop\n.endc\nv1 a 0 1\nr1 a 0 1k\n.end\n' "$LIB" > "$W/lib.sp"
read w load_lib r < <(cd "$W" && cpu_of ngspice -b lib.sp)

rows=""
rates() { # label cells -> appends a row for each of 1..3
  local label=$1 cells=$2 tag=$3
  # One ngspice at a time, as the limit runs them: CPU seconds of parallel
  # processes also carry what they take from each other (on this 8-core host
  # all seven cells took 430 s CPU at 8 jobs and 361 s at 1).
  read wall cpu rss < <(cpu_of $YAPS char --cells "$cells" --out "$W/o$tag" --no-cache --jobs 1)
  $YAPS plan --cells "$cells" --conditions <(echo "0 0 25") --out "$W/plan$tag" --cache "$W/c$tag" >/dev/null
  local points=0 nd=0 lim=0
  if [ -z "${load_sec:-}" ]; then # the models block of a Yaps deck, alone
    awk '/^\* models: section/ {on=1} on && !/^(\.param|\.include|\*|$)/ {exit} on {print}
         END {print ".control\nop\n.endc\nv1 a 0 1\nr1 a 0 1k\n.end"}' \
      "$(ls "$W"/plan$tag/decks/*.sp | head -1)" > "$W/sec.sp"
    read w load_sec r < <(cd "$W" && cpu_of ngspice -b sec.sp)
  fi
  for j in "$W"/plan$tag/decks/*.job; do points=$((points + $(sed -n 's/^points=//p' "$j"))); done
  for d in "$W"/plan$tag/decks/*.sp; do
    read w c r < <(cd "$W" && cpu_of ngspice -b "$d")
    lim=$(add "$lim" "$c"); nd=$((nd + 1))
  done
  lim=$(awk -v l=$lim -v n=$nd -v s=$load_sec 'BEGIN{print l-(n-1)*s}')
  # Naive: every arc deck's first point as a deck of its own with `.lib`.
  local ncpu=0 np=0
  for d in "$W"/plan$tag/decks/*.sp; do
    grep -q '^\* Yaps combinational arc deck' "$d" || continue
    awk -v lib="$LIB" '
      /^\* models: section/ {print ".lib \"" lib "\" tt"; skip=1; next}
      skip && /^(\.param|\.include|\*|$)/ {next}
      {skip=0}
      /^compose (slews|loads) values/ {print $1, $2, $3, $4, $4; next}
      {print}' "$d" > "$W/naive.sp"
    # (a vector of one is a scalar to ngspice: the deck runs its first point
    # 2 x 2 times; a point costs the load plus a quarter of the rest)
    read w c r < <(cd "$W" && cpu_of ngspice -b naive.sp)
    ncpu=$(awk -v a=$ncpu -v c=$c -v l=$load_lib 'BEGIN{print a + l + (c-l)/4}'); np=$((np + 1))
    if [ $np -ge 3 ]; then break; fi
  done
  local per_pt=$(awk -v c=$ncpu -v n=$np 'BEGIN{print c/n}')
  local naive=$(awk -v p=$points -v c=$per_pt 'BEGIN{print p*c}')
  local yr=$(awk -v p=$points -v c=$cpu 'BEGIN{printf "%.3f", p/c}')
  local lr=$(awk -v p=$points -v c=$lim 'BEGIN{printf "%.3f", p/c}')
  local nr=$(awk -v p=$points -v c=$naive 'BEGIN{printf "%.3f", p/c}')
  rows+="| $label | $nd | $points | $yr | $lr | $nr | $(awk -v a=$yr -v b=$lr 'BEGIN{printf "%.2f", a/b}') | $(awk -v a=$yr -v b=$nr 'BEGIN{printf "%.1fx", a/b}') |"$'\n'
  echo "bench: $label done (yaps $yr, limit $lr, naive $nr transients per core-second)" >&2
}
rates "$CELL" "$CELL" 1
rates "all seven" all 7

# 4, 5. Parallel efficiency and peak memory on all seven cells.
eff=""; t1=""
for j in 1 2 4 $cores; do
  read wall c r < <(cpu_of $YAPS char --cells all --out "$W/p$j" --no-cache --jobs $j)
  if [ -z "$t1" ]; then t1=$wall; fi
  eff+="| $j | $wall | $(awk -v a=$t1 -v b=$wall -v j=$j 'BEGIN{printf "%.0f%%", 100*a/(b*j)}') |"$'\n'
  if [ "$j" = "$cores" ]; then allrss=$r; fi
  echo "bench: $j jobs: $wall s" >&2
done

# 6. yaps predict against yaps char at a new point (anchors built first, not
# timed here: bench/surrogate.sh measures the base set's cost and break-even).
ANCHORS=${YAPS_BENCH_ANCHORS:-$W/anchors}
$YAPS predict --cells all --dvthn 17 --dvthp -23 --temp 61 --out "$W/pr" --cache "$ANCHORS" >/dev/null 2>&1
# Twenty predictions under one timer: /usr/bin/time resolves 0.01 s, about
# a prediction's own time, so one alone measured 0.03 to 0.05 s run to run.
read pw20 pc pr < <(cpu_of bash -c "for i in \$(seq 20); do $YAPS predict --cells all --dvthn 17 --dvthp -23 --temp 61 --out '$W/pr' --cache '$ANCHORS' --no-build >/dev/null || exit 1; done")
pw=$(awk -v t=$pw20 'BEGIN{printf "%.4f", t/20}')
read cw cc cr < <(cpu_of $YAPS char --cells all --dvthn 17 --dvthp -23 --temp 61 --out "$W/c2" --no-cache)

report=reports/bench.md
{
  echo "# Yaps benchmark"
  echo
  echo "$(date -u +%Y-%m-%d), $(nproc) cores ($(grep -m1 'model name' /proc/cpuinfo | cut -d: -f2 | sed 's/^ //')), load average at the end $(cut -d' ' -f1-3 /proc/loadavg). \`bash bench/bench.sh\` (or \`cmake --build build --target bench\`)."
  echo
  echo "Transients per core-second (user+sys CPU of every process; yaps char with --jobs 1, one ngspice at a time). Limit: the same decks run by ngspice alone, one after"
  echo "another, less the model load of every deck but one. Naive: one ngspice process per table point loading the models"
  echo "with \`.lib FILE tt\` (3 sampled arc points, scaled). Model load alone: \`.lib FILE tt\` ${load_lib} s CPU; the"
  echo "expanded section that Yaps decks use ${load_sec} s."
  echo
  echo "| cells | decks | transients | yaps char | limit | naive | yaps / limit | yaps / naive |"
  echo "|---|---|---|---|---|---|---|---|"
  printf "%s" "$rows"
  echo
  echo "| jobs | wall s (all 7 cells, no cache) | parallel efficiency |"
  echo "|---|---|---|"
  printf "%s" "$eff"
  echo
  echo "Peak memory (largest process: yaps or one ngspice) of yaps char, all cells, $cores jobs: ${allrss} kB."
  echo
  echo "yaps predict, all 7 cells at (+17 mV, -23 mV, 61 C), base set stored: ${pw} s wall (the mean of 20 runs);"
  echo "yaps char there: ${cw} s wall ($(awk -v a=$cw -v b=$pw 'BEGIN{printf "%.0fx", a/(b>0?b:0.01)}')). The base set's own cost and the"
  echo "break-even: bash bench/surrogate.sh (reports/bench_surrogate.md)."
  echo
  # The verdicts come from the gate registry (`yaps gates`), where the bounds live.
  verdict() { "$YAPS" gates --check "$1" "$2" >/dev/null && echo met || echo "NOT met"; }
  lim= naiv= e= r=
  lim=$(echo "$rows" | awk -F'|' '/all seven/ {gsub(/ |x/,"",$8); print $8+0}')
  naiv=$(echo "$rows" | awk -F'|' '/all seven/ {gsub(/ |x/,"",$9); print $9+0}')
  e=$(awk -v a=$t1 -v b="$(echo "$eff" | grep -v '^$' | tail -1 | cut -d'|' -f3 | tr -d ' ')" -v j=$cores \
    'BEGIN{printf "%.4f", a/(b*j)}')
  r=$(awk -v a=$cw -v b=$pw 'BEGIN{printf "%.1f", a/(b>0?b:0.01)}')
  echo "Targets (gates bench.*): yaps char >= 0.8 of the limit and >= 10x the naive way, on all seven;"
  echo "parallel efficiency >= 80% at all cores; yaps predict >= 1000x faster than yaps char at a new point. Verdicts:"
  echo "limit $lim ($(verdict bench.limit_share "$lim")), naive ${naiv}x ($(verdict bench.naive_ratio "$naiv")); efficiency $(awk -v e=$e 'BEGIN{printf "%.0f%%", 100*e}') ($(verdict bench.efficiency "$e")); predict ${r}x ($(verdict bench.predict_ratio "$r"))."
} > "$report"
cat "$report"
