"""The finger-merged netlist of the drawn OFC against Magic's per-finger one, in the whole IP.

usage: python3 runs/netlist_compare.py OUT.md CORNERS MERGED_SPEC FINGERS_SPEC
           [--offset MERGED_SPEC FINGERS_SPEC] [--cmd TEXT ...] [--note TEXT ...]

Each SPEC folder is the spec/ folder of a finished `signoff sim` of the gain and bw benches
(and, with --offset, of the offset bench) at every corner in CORNERS (commas between them).
Read from each run folder: W1 - vcm at code 35 from the gain bench's w1_dc.txt (signed), the
'name = number' figures of run.log and post.log, the run's wall minutes (ci_profile's rule: its
command file to its newest file), and the zv_ofc subcircuit that the run simulated (cells.spice).
The two runs of a corner must run the same deck (run.sp) on different zv_ofc netlists (their MOS
counts differ), and each netlist is the same at every corner of its runs; a missing folder, file, figure or code 35
line, or a figure that is not a number, fails (exit 1) and writes no record. --cmd lists the
commands that made the folders, in the record; --note adds a paragraph.
"""

import argparse
import math
import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ci_profile import ProfileError, run_minutes  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
MOS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
# figures in the record, by bench: (name, unit, format)
SHOWN = {
    "gain": [("w1_code35_mv", "mV", ".2f"), ("w1_dc_v", "V", ".5f"), ("err_db", "dB", ".4f"),
             ("step_err_db", "dB", ".4f")],
    "bw": [("bw41_mhz", "MHz", ".3f"), ("bw6_mhz", "MHz", ".3f"), ("ratio", "", ".4f"),
           ("fhp_khz", "kHz", ".3f"), ("peak41_db", "dB", ".3f")],
    "offset": [("w1_dc_mv", "mV", ".2f"), ("vos_mv", "mV", ".4f")],
}


class CompareError(Exception):
    pass


def figures(run_dir):
    """'name = number' lines of run.log and post.log; both must exist."""
    if not os.path.isdir(run_dir):
        raise CompareError(f"{run_dir}: no such run folder")
    vals = {}
    for name in ("run.log", "post.log"):
        p = os.path.join(run_dir, name)
        if not os.path.isfile(p):
            raise CompareError(f"{p}: missing")
        with open(p, errors="replace") as fh:
            for line in fh:
                mt = LINE.match(line)
                if not mt:
                    continue
                try:
                    vals[mt.group(1)] = float(mt.group(2))
                except ValueError:
                    if name == "post.log":
                        raise CompareError(f"{p}: not a number: {line.strip()!r}") from None
    return vals


def w1_code35_mv(run_dir):
    """W1 - vcm at code 35 (mV, signed) from the gain bench's w1_dc.txt ('code value' lines)."""
    p = os.path.join(run_dir, "w1_dc.txt")
    if not os.path.isfile(p):
        raise CompareError(f"{p}: missing")
    found = []
    with open(p) as fh:
        for line in fh:
            f = line.split()
            if not f:
                continue
            try:
                code, v = float(f[0]), float(f[1])
            except (ValueError, IndexError):
                raise CompareError(f"{p}: unread line {line.strip()!r}") from None
            if len(f) != 2 or not math.isfinite(v):
                raise CompareError(f"{p}: unread line {line.strip()!r}")
            if round(code) == 35:
                found.append(v)
    if len(found) != 1:
        raise CompareError(f"{p}: {len(found)} lines for code 35, one expected")
    return found[0] * 1e3


def netlist(run_dir):
    """The zv_ofc subcircuit that the run simulated: (text, MOS count)."""
    p = os.path.join(run_dir, "cells.spice")
    if not os.path.isfile(p):
        raise CompareError(f"{p}: missing")
    body, inside, done = [], False, False
    with open(p, errors="replace") as fh:
        for line in fh:
            low = line.lower().split()
            if low[:2] == [".subckt", "zv_ofc"]:
                inside = True
            elif inside and low and low[0] == ".ends":
                done = True
                break
            elif inside:
                body.append(line.rstrip("\n"))
    if not done:
        raise CompareError(f"{p}: no whole zv_ofc subcircuit")
    n = sum(1 for ln in body if len(ln.split()) > 5 and ln.split()[5] in MOS)
    return "\n".join(body), n


def read_runs(spec, bench, corners):
    out = {}
    for c in corners:
        d = os.path.join(spec, bench, c)
        f = figures(d)
        if bench == "gain":
            f["w1_code35_mv"] = w1_code35_mv(d)
        missing = [n for n, _, _ in SHOWN[bench] if n not in f]
        if missing:
            raise CompareError(f"{d}: missing {', '.join(missing)}")
        try:
            minutes = run_minutes(d)
        except ProfileError as exc:
            raise CompareError(str(exc)) from None
        text, n = netlist(d)
        deck = os.path.join(d, "run.sp")
        if not os.path.isfile(deck):
            raise CompareError(f"{deck}: missing")
        with open(deck, errors="replace") as fh:
            out[c] = {"fig": f, "min": minutes, "net": text, "mos": n, "deck": fh.read()}
    return out


def compare(corners, merged, fingers, benches):
    """Reads both sides' runs; returns {bench: (merged runs, finger runs)} after the checks."""
    res = {}
    nets = {"merged": set(), "fingers": set()}
    for b in benches:
        m, f = read_runs(merged, b, corners), read_runs(fingers, b, corners)
        for c in corners:
            if m[c]["net"] == f[c]["net"] or m[c]["mos"] == f[c]["mos"]:
                raise CompareError(f"{b} at {c}: both runs simulated the same zv_ofc "
                                   f"({m[c]['mos']} and {f[c]['mos']} MOS)")
            if m[c]["deck"] != f[c]["deck"]:
                raise CompareError(f"{b} at {c}: the two runs ran different decks (run.sp)")
            nets["merged"].add(m[c]["net"])
            nets["fingers"].add(f[c]["net"])
        res[b] = (m, f)
    for side, s in nets.items():
        if len(s) != 1:
            raise CompareError(f"the {side} runs simulated {len(s)} different zv_ofc netlists")
    return res


def commit():
    """The tree the record is made from (runs/tree.py); a tree git cannot tell stops the record."""
    sys.path.insert(0, os.path.join(ROOT, "runs"))
    import tree
    return tree.describe(ROOT)


def table(corners, bench, m, f):
    lines = [f"### {bench}", "", "| figure | corner | merged | per finger | per finger - merged |",
             "|---|---|---|---|---|"]
    for name, unit, fmt in SHOWN[bench]:
        for c in corners:
            a, b = m[c]["fig"][name], f[c]["fig"][name]
            lines.append(f"| {name}{' (' + unit + ')' if unit else ''} | {c} | {a:{fmt}} | {b:{fmt}} | {b - a:+{fmt}} |")
    return lines + [""]


def times(corners, res):
    head = "| corner |" + "".join(f" {b} merged | {b} per finger |" for b in res)
    lines = ["### run time (minutes a run)", "", head, "|---|" + "---|" * (2 * len(res))]
    for c in corners:
        lines.append(f"| {c} |" + "".join(f" {m[c]['min']:.1f} | {f[c]['min']:.1f} |" for m, f in res.values()))
    return lines + [""]


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("corners")
    ap.add_argument("merged")
    ap.add_argument("fingers")
    ap.add_argument("--offset", nargs=2, metavar=("MERGED_SPEC", "FINGERS_SPEC"))
    ap.add_argument("--cmd", action="append", default=[])
    ap.add_argument("--note", action="append", default=[], help="a paragraph under the commands")
    a = ap.parse_args(argv[1:])
    corners = a.corners.split(",")
    try:
        res = compare(corners, a.merged, a.fingers, ("gain", "bw"))
        if a.offset:
            res.update(compare(corners, a.offset[0], a.offset[1], ("offset",)))
    except CompareError as exc:
        print(f"netlist_compare: {exc}", file=sys.stderr)
        return 1
    m0, f0 = res["gain"][0][corners[0]], res["gain"][1][corners[0]]
    lines = ["# The drawn OFC: finger-merged netlist against Magic's per-finger netlist", "",
             f"Generated by runs/netlist_compare.py ({commit()}, {time.strftime('%Y-%m-%d', time.gmtime())});"
             " do not edit by hand. Commands:", "", "```"] + a.cmd + ["```", "",
             "Both in the whole IP, from the drawn cell's extraction: merged, the IP's signed netlist"
             f" (each set of parallel fingers one instance of one finger with m and mult their count,"
             f" {m0['mos']} MOS instances in the simulated zv_ofc);"
             f" per finger, Magic's own ({f0['mos']} MOS). Each corner's two runs ran the same deck"
             " (run.sp) on these two different netlists (cells.spice), as this script checks.",
             "w1_code35_mv: W1 - vcm at code 35, signed (gain bench, w1_dc.txt); w1_dc_v: the gain"
             " bench's figure, the largest |W1 - vcm| over codes 30 to 35. Run time: one run's wall"
             " minutes (its command file to its newest file), two runs at a time on two cores.", ""]
    for note in a.note:
        lines += [note, ""]
    for b in res:
        lines += table(corners, b, *res[b])
    lines += times(corners, res)
    with open(a.out, "w") as fh:
        fh.write("\n".join(lines).rstrip() + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
