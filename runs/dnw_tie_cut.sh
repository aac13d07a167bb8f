#!/usr/bin/env bash
# A planted layout patch on a copy: signoff's drc, lvs and pex of the OFC cell, then layout/dnw_check.py.
# usage: runs/dnw_tie_cut.sh PATCH   (exit 0 when the check fails on the cut tie; signoff's lines are printed as they come)
set -u
patch=$1
root=$(pwd)
work=$(mktemp -d "${TMPDIR:-/tmp}/dnwcut.XXXXXX")
git ls-files -z | (cd "$root" && xargs -0 cp --parents -t "$work")
cd "$work" || exit 1
patch -p1 --fuzz=0 < "$root/$patch" || { echo "the patch does not apply"; exit 1; }
make -s layout >/dev/null || { echo "make layout failed on the patched copy"; exit 1; }
echo "== signoff run signoff/ofc.toml --only drc,lvs,pex (patched copy)"
signoff run signoff/ofc.toml --only drc,lvs,pex 2>&1 | grep -v '^signoff '
echo "== python3 layout/dnw_check.py build/layout/zv_ofc.gds zv_ofc (patched copy)"
out=$(python3 layout/dnw_check.py build/layout/zv_ofc.gds zv_ofc); st=$?
echo "$out"
cd "$root" && rm -rf "$work"
[ $st -eq 1 ] && echo "$out" | grep -q 'touched only by capacitors' &&
  { echo "the deep n-well check fails on the patched copy with its finding, as it must"; exit 0; }
echo "the deep n-well check did not fail on the patched copy"; exit 1
