"""A bench's figures from several runs side by side, each held to the resolution its row needs.

usage: python3 runs/accuracy.py OUT.md "TITLE" BENCH CORNERS LABEL=SPEC_FOLDER ...

CORNERS has commas between them. Each SPEC_FOLDER holds BENCH/CORNER/ as signoff leaves it
(the spec/ folder of `signoff run` or `signoff sim`); the figures are the "name = number"
lines that the bench's deck and its figure script printed (run.log, post.log). The first
LABEL is the reference of the second (a table's column is headed by the label's words before
its first colon), and each later one of the one before it (before,
after, after with the step halved). A figure missing from any run, or a run folder
missing, fails. The record is written whatever the outcome; the exit status is 1 when a
figure moved by more than its resolution. A note:TEXT argument, anywhere after CORNERS,
adds TEXT as a paragraph under the list of runs.
"""

import fnmatch
import math
import os
import re
import sys

# resolution a figure needs, by bench and name: ("abs", units) or ("rel", fraction)
RESOLUTION = {
    "function": [("code*_gain_db", ("abs", 0.01)), ("gain_err_db", ("abs", 0.01)),
                 ("x1_exc_mv", ("rel", 0.05)), ("x2_exc_mv", ("rel", 0.05)),
                 ("w2_settle_mv", ("rel", 0.05))],
    "gain": [("err_db", ("abs", 0.01)), ("step_err_db", ("abs", 0.01))],
    "bw": [("*_mhz", ("rel", 0.01)), ("ratio", ("rel", 0.01)), ("fhp_khz", ("rel", 0.01))],
    "thd": [("thd*_db", ("abs", 1.0))],
    "thdhf": [("thd_*_db", ("abs", 1.0)), ("vout_pp_*_v", ("rel", 0.01))],
    "loop": [("pm*_deg", ("abs", 1.0))],
    # baselines to an eighth of the 4 mV band, W1's clip levels to 10 mV, recovery to 0.1 us
    "startup": [("t_us", ("abs", 0.1)), ("tap_err", ("abs", 0.0)), ("taps?_on_max", ("abs", 0.0)),
                ("w?_end_v", ("abs", 0.001)), ("icm_off_ma", ("rel", 0.01)), ("vcm_off_v", ("abs", 0.001))],
    "overload": [("*base*us_mv", ("abs", 0.5)), ("base*us_max_mv", ("abs", 0.5)),
                 ("c*_pre_mv", ("abs", 0.1)), ("c*_w1_m??_v", ("abs", 0.01)),
                 ("c*_w1_mean_mv", ("abs", 1.0)), ("c*_recover_us", ("abs", 0.1)),
                 ("c*_recover_gt_us", ("abs", 0.1)), ("c*_recovered", ("abs", 0.0)),
                 ("base*us_code", ("abs", 0.0)), ("base*us_sign", ("abs", 0.0))],
}

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class AccuracyError(Exception):
    pass


def figures(run_dir):
    if not os.path.isdir(run_dir):
        raise AccuracyError(f"{run_dir}: no such run folder")
    vals = {}
    for name in ("run.log", "post.log", "command.log"):
        p = os.path.join(run_dir, name)
        if not os.path.isfile(p):
            continue
        with open(p, errors="replace") as fh:
            for line in fh:
                mt = LINE.match(line)
                if mt:
                    try:
                        vals[mt.group(1)] = float(mt.group(2))
                    except ValueError:
                        continue
    return vals


def resolution(bench, name):
    for pat, res in RESOLUTION.get(bench, []):
        if fnmatch.fnmatchcase(name, pat):
            return res
    return None


def moved(res, ref, val):
    kind, size = res
    if kind == "abs":
        return abs(val - ref), abs(val - ref) <= size
    d = abs(val - ref) / abs(ref) if ref != 0 else math.inf
    return d, d <= size


def fmt_res(res):
    return f"{res[1]:g}" if res[0] == "abs" else f"{100 * res[1]:g}%"


def fmt_move(res, d):
    return f"{d:.3g}" if res[0] == "abs" else f"{100 * d:.2g}%"


def record(bench, corners, runs):
    """runs: [(label, spec_folder)]. Returns (lines, all_within)."""
    if len(runs) < 2:
        raise AccuracyError("at least two runs are needed")
    lines, ok = [], True
    for corner in corners:
        figs = [(label, figures(os.path.join(folder, bench, corner))) for label, folder in runs]
        names = [n for n in figs[0][1] if resolution(bench, n)]
        if not names:
            raise AccuracyError(f"{bench} at {corner}: no figure with a resolution in {runs[0][1]}")
        for label, f in figs[1:]:
            missing = [n for n in names if n not in f]
            if missing:
                raise AccuracyError(f"{bench} at {corner}, {label}: missing {', '.join(missing)}")
        short = [lab.split(":", 1)[0] for lab, _ in figs]
        head = "| figure | resolution | " + " | ".join(short)
        for a, b in zip(short, short[1:]):
            head += f" | {b} - {a}"
        lines += [f"### {bench} at {corner}", "", head + " |",
                  "|---|---|" + "---|" * (2 * len(figs) - 1)]
        for n in names:
            res = resolution(bench, n)
            row = f"| {n} | {fmt_res(res)} | " + " | ".join(f"{f[n]:.6g}" for _, f in figs)
            for (_, fa), (_, fb) in zip(figs, figs[1:]):
                d, w = moved(res, fa[n], fb[n])
                ok &= w
                row += f" | {fmt_move(res, d)}" + ("" if w else " NO")
            lines.append(row + " |")
        lines.append("")
    return lines, ok


def main(argv):
    notes = [a[5:] for a in argv[5:] if a.startswith("note:")]
    argv = [a for a in argv if not a.startswith("note:")]
    if len(argv) < 7 or any("=" not in a for a in argv[5:]):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    out, title, bench, corners = argv[1], argv[2], argv[3], argv[4].split(",")
    runs = [tuple(a.split("=", 1)) for a in argv[5:]]
    try:
        body, ok = record(bench, corners, runs)
    except AccuracyError as exc:
        print(f"accuracy: {exc}", file=sys.stderr)
        return 1
    lines = [f"# {title}", "",
             "Generated by runs/accuracy.py; do not edit by hand. Runs, in their columns' order:", ""]
    lines += [f"- {label}" for label, _ in runs]
    for note in notes:
        lines += ["", note]
    lines += ["", "Every figure is within its resolution." if ok else
              "A figure moved by more than its resolution: NO beside the move.", ""]
    with open(out, "w") as fh:
        fh.write("\n".join(lines + body).rstrip() + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
