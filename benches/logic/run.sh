# Zarvia IF VGA: logic bench, the gain logic around the model and its reset test, in Icarus.
set -u

ROOT=${ROOT:-$(cd "$(dirname "$0")/../.." && pwd)}
OUT=${SIGNOFF_DIR:-$ROOT/build/logic}

# a source, tool, compile, run or summary line that fails exits 1 and prints no figure
fail() {
    echo "logic: $*" >&2
    exit 1
}

mkdir -p "$OUT" || fail "cannot make $OUT"
for t in iverilog vvp; do
    command -v "$t" >/dev/null 2>&1 || fail "$t not found"
done

RTL=$ROOT/rtl/gain_ctrl.sv
MODEL=$ROOT/model/zv_vga_model.sv
TB=$ROOT/benches/logic
for f in "$RTL" "$MODEL" "$TB/tb_logic.sv" "$TB/tb_reset.sv"; do
    [ -f "$f" ] || fail "missing $f"
done

# build NAME SOURCES...: compile top NAME into $OUT/NAME.vvp
build() {
    name=$1
    shift
    rm -f "$OUT/$name.vvp" "$OUT/$name.log"
    if ! iverilog -g2012 -s "$name" -o "$OUT/$name.vvp" "$@" >"$OUT/$name.compile.log" 2>&1; then
        tail -n 20 "$OUT/$name.compile.log" >&2
        fail "$name: compile failed ($OUT/$name.compile.log)"
    fi
    [ -s "$OUT/$name.vvp" ] || fail "$name: compile wrote no $name.vvp"
}

# run NAME: vvp in $OUT, log in $OUT/NAME.log
run() {
    name=$1
    (cd "$OUT" && vvp -n "$name.vvp") >"$OUT/$name.log" 2>&1
    st=$?
    if [ $st -ne 0 ]; then
        tail -n 20 "$OUT/$name.log" >&2
        fail "$name: vvp exited $st ($OUT/$name.log)"
    fi
}

# summary LOG REGEX: the one line matching REGEX (extended), else fail
summary() {
    n=$(grep -c -E "$2" "$1")
    [ "$n" -eq 1 ] || fail "$1: $n lines match '$2', expected 1"
    grep -E "$2" "$1"
}

build tb_logic "$RTL" "$MODEL" "$TB/tb_logic.sv"
build tb_reset "$RTL" "$TB/tb_reset.sv"
run tb_logic
run tb_reset

LOG=$OUT/tb_logic.log
line=$(summary "$LOG" '^tb_logic: [0-9]+ checks, [0-9]+ failed$') || exit 1
checks=$(echo "$line" | sed -E 's/^tb_logic: ([0-9]+) checks, ([0-9]+) failed$/\1/')
failed=$(echo "$line" | sed -E 's/^tb_logic: ([0-9]+) checks, ([0-9]+) failed$/\2/')
[ "$checks" -gt 0 ] || fail "$LOG: no checks ran"
[ "$failed" -le "$checks" ] || fail "$LOG: $failed failed of $checks checks"
errors=$(grep -c '^ERROR:' "$LOG")        # the model's $error lines
echo "logic: tb_logic: $checks checks, $failed failed; $errors lines flagged by the model; log $LOG" >&2
if grep -q '^FAIL' "$LOG"; then
    grep '^FAIL' "$LOG" | head -n 20 >&2
fi

RLOG=$OUT/tb_reset.log
line=$(summary "$RLOG" '^tb_reset: [0-9]+ samples, [0-9]+ unknown bits$') || exit 1
samples=$(echo "$line" | sed -E 's/^tb_reset: ([0-9]+) samples, ([0-9]+) unknown bits$/\1/')
unknown=$(echo "$line" | sed -E 's/^tb_reset: ([0-9]+) samples, ([0-9]+) unknown bits$/\2/')
[ "$samples" -gt 0 ] || fail "$RLOG: no samples taken"
echo "logic: tb_reset: $samples samples, $unknown output bits unknown after reset; log $RLOG" >&2
if grep -q '^FAIL' "$RLOG"; then
    grep '^FAIL' "$RLOG" >&2
fi

# failed checks plus the model's $error lines
echo "failures = $((failed + errors))"
echo "reset_x = $unknown"
