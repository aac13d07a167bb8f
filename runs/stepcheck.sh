#!/usr/bin/env bash
# The time-step record of one bench: its figures before, after, and after with the step halved.
# usage: runs/stepcheck.sh BENCH CORNERS BEFORE_SPEC "BEFORE_LABEL" OUT.md ["NOTE"]
#   BEFORE_SPEC: the spec/ folder of a finished run of the bench before the change (BENCH/CORNER/),
#   or "" for a bench with no such run (then the record holds after and halved alone)
#   after: signoff sim of the working tree; halved: the same on a copy with runs/halfstep/BENCH.patch
# Needs make rtl and make extract first. Exits non-zero when a run fails or a figure moves by more
# than its resolution (runs/accuracy.py), after writing what it has.
set -euo pipefail
bench=$1; corners=$2; before=$3; before_label=$4; out=$5; note=${6:-}
patch=runs/halfstep/$bench.patch
[ -f "$patch" ] || { echo "stepcheck: no $patch" >&2; exit 1; }
[ -z "$before" ] || [ -d "$before/$bench" ] || { echo "stepcheck: no $before/$bench" >&2; exit 1; }
# the tree the runs are made from (runs/tree.py); a tree git cannot tell stops the record
tree=$(python3 runs/tree.py) || { echo "stepcheck: the tree's state is unknown" >&2; exit 1; }
mkdir -p build/logs
n=$(echo "$corners" | tr ',' '\n' | wc -l)
# runs at once: one a corner, or STEP_J where fewer cores are to be used
n=${STEP_J:-$n}

signoff sim signoff/vga.toml "$bench" --corner "$corners" -j "$n" --out "build/signoff/step_after_$bench" \
  > "build/logs/step_after_$bench.log" 2>&1 \
  || { echo "stepcheck: the run failed: build/logs/step_after_$bench.log" >&2; exit 1; }

copy=build/stepcopy_$bench
rm -rf "$copy"; mkdir -p "$copy"
# the working tree's files, tracked or not ignored (a deleted one is left out)
git ls-files -z --cached --others --exclude-standard \
  | while IFS= read -r -d '' f; do [ -e "$f" ] && printf '%s\0' "$f"; done \
  | xargs -0 cp --parents -t "$copy"
mkdir -p "$copy/build"
cp -r build/rtl build/layout build/extracted "$copy/build/"
(cd "$copy" && patch -p1 -s --fuzz=0 < "$patch")
(cd "$copy" && signoff sim signoff/vga.toml "$bench" --corner "$corners" -j "$n" \
  --out build/signoff/step_half) > "build/logs/step_half_$bench.log" 2>&1 \
  || { echo "stepcheck: the halved run failed: build/logs/step_half_$bench.log" >&2; exit 1; }

runs=()
[ -z "$before" ] || runs+=("before: $before_label=$before")
runs+=("after: signoff sim of $tree=build/signoff/step_after_$bench/spec"
       "halved: after with the step halved ($patch on a copy)=$copy/build/signoff/step_half/spec")
python3 runs/accuracy.py "$out" "The $bench bench's figures with its time step halved" "$bench" "$corners" \
  "${runs[@]}" "note:Made by \`runs/stepcheck.sh $bench $corners\` (make stepcheck BENCH=$bench)." \
  ${note:+"note:$note"}
