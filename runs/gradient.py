"""A linear current-factor gradient across the drawn OFC cell, each MOS at its drawn place.

usage: gradient.py [--corner tt,ss_hot] [--netlist merged,fingers] [--out DIR] [--record MD]

Each MOS of Magic's per-finger extraction (build/extracted/zv_ofc.spice) is placed at its gate's
centre: the gate's lower-left corner and its w and l come from Magic's own .ext of the same
extraction (build/signoff/ofc.extract.zv_ofc/cells/zv_ofc/flat.ext, with flat.spice beside it
naming the nets as Magic did), and every gate must be a poly-over-diffusion rectangle of the
drawn GDS (build/layout/zv_ofc.gds, read with klayout). A gradient G across the cell's width
(or height) gives a device at x the current factor m = 1 + G (x - xmid) / width: the cell's
centre keeps its nominal and its two edges are G apart. m
multiplies the device's current at any bias and moves neither the model's bin nor its width
terms, as a gradient of mobility or oxide capacitance across the die does. A set of merged
fingers (build/extracted/zv_ofc_m.spice, the IP's signed netlist) gets the W-weighted mean of
its fingers' factors (its m, the finger count, times that mean), which for a linear gradient
is the sum of its fingers' currents. The
"sources alone" cases give only XMPSC and XMNSC the gradient, measured from the W-weighted
centroid of their references (XMPSA with XMPR, XMNSA with XMNRa); two more give XMPSC, then
XMNSC, +1% alone. Each case's netlist and
configuration go to OUT/NETLIST/CASE/, and `signoff sim` runs runs/gradient.sp on it, which
prints stage 1's x - y and W1 - vcm at code 35 at the nominal (no mismatch). Any missing file,
unmatched device, failed run or missing figure ends it with exit status 1.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from merge_fingers import number  # noqa: E402  (a SPICE number: 1.48102k, 3meg)
FINGERS = "build/extracted/zv_ofc.spice"
MERGED = "build/extracted/zv_ofc_m.spice"
EXT_DIR = "build/signoff/ofc.extract.zv_ofc/cells/zv_ofc"
GDS = "build/layout/zv_ofc.gds"
DECK = "runs/gradient.sp"
MOS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
NFET, PFET = MOS
FIGURES = ("xy1_mv", "w1_mv", "xy2_mv")

# the translinear loop's current sources and their references, by model, gate and channel nets
GROUPS = {
    "XMPSC": (PFET, "xcc_vbp", ("vdd", "xcc_ncs")),
    "XMPSA": (PFET, "xcc_vbp", ("vdd", "xcc_pas")),
    "XMPR": (PFET, "xcc_vbp", ("vdd", "xcc_prs")),
    "XMNSC": (NFET, "xcc_ibf", ("vss", "xcc_pcs")),
    "XMNSA": (NFET, "xcc_ibf", ("vss", "xcc_nas")),
    "XMNRa": (NFET, "xcc_ibf", ("vss", "xcc_nra")),
}
SOURCES = {"XMPSC": ("XMPSA", "XMPR"), "XMNSC": ("XMNSA", "XMNRa")}

# name, axis, gradient across the cell, devices (None: every MOS; "sources": XMPSC and XMNSC
# from their references' centroid; a group name: that group alone, uniformly)
CASES = [
    ("none", "x", 0.0, None),
    ("x_plus_1pct", "x", 0.01, None),
    ("x_minus_1pct", "x", -0.01, None),
    ("y_plus_1pct", "y", 0.01, None),
    ("y_minus_1pct", "y", -0.01, None),
    ("x_plus_0p3pct", "x", 0.003, None),
    ("y_plus_0p3pct", "y", 0.003, None),
    ("x_plus_1pct_sources", "x", 0.01, "sources"),
    ("x_minus_1pct_sources", "x", -0.01, "sources"),
    ("y_plus_1pct_sources", "y", 0.01, "sources"),
    ("y_minus_1pct_sources", "y", -0.01, "sources"),
    ("XMPSC_plus_1pct", None, 0.01, "XMPSC"),
    ("XMNSC_plus_1pct", None, 0.01, "XMNSC"),
]


class GradientError(Exception):
    pass


def _read(path):
    if not os.path.isfile(path):
        raise GradientError(f"{path}: no such file")
    with open(path, errors="replace") as fh:
        return fh.read().splitlines()


def spice_devices(lines):
    """X lines of a flat netlist: [(line index, words)]; a continuation line is refused."""
    out = []
    for i, ln in enumerate(lines):
        if ln.startswith("+"):
            raise GradientError(f"continuation lines are not read: {ln}")
        w = ln.split()
        if w and w[0][0] in "Xx":
            out.append((i, w))
    return out


def params(words):
    p = {}
    for t in words:
        if "=" not in t:
            raise GradientError(f"not a parameter: {t!r}")
        k, v = t.split("=", 1)
        try:
            p[k.lower()] = number(v)
        except ValueError as exc:
            raise GradientError(f"not a number: {t!r}") from exc
    return p


def mos(words):
    return len(words) > 5 and words[5] in MOS


EXT_DEV = re.compile(r'^device msubckt (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ l=(\d+) w=(\d+) '
                     r'"([^"]+)" "([^"]+)" \S+ \S+ "([^"]+)" \S+ \S+ "([^"]+)" \S+ \S+$')


def ext_devices(lines):
    """Magic's .ext MOS records: (model, llx, lly, l, w, body, gate, t1, t2) in its units."""
    out = []
    for ln in lines:
        if ln.startswith("device msubckt"):
            mt = EXT_DEV.match(ln)
            if not mt:
                raise GradientError(f"unread .ext device: {ln}")
            g = mt.groups()
            if g[0] in MOS:
                out.append((g[0], int(g[1]), int(g[2]), int(g[3]), int(g[4])) + g[5:])
    if not out:
        raise GradientError("the .ext holds no MOS")
    return out


def positions(ext, flat_lines, extr_lines):
    """Gate centre (um), w and l of each MOS of the extracted netlist, by its line index.

    flat_lines: Magic's netlist in its own net names; extr_lines: the same devices in the
    same order with the schematic's names (what signoff extract writes)."""
    flat, extr = spice_devices(flat_lines), spice_devices(extr_lines)
    if len(flat) != len(extr):
        raise GradientError(f"{len(flat)} devices in Magic's netlist, {len(extr)} in the extracted one")
    rename = {}
    for (_, a), (_, b) in zip(flat, extr):
        if a[0] != b[0] or a[5:] != b[5:]:
            raise GradientError(f"the two netlists differ at {a[0]} / {b[0]}")
        if mos(a):
            for ma, mb in zip(a[1:5], b[1:5]):
                if rename.setdefault(ma, mb) != mb:
                    raise GradientError(f"Magic's net {ma} has two names: {rename[ma]}, {mb}")
    # the unit of .ext lengths: one ratio for every device
    pool, units = {}, None
    for i, w in extr:
        if mos(w):
            p = params(w[6:])
            key = (w[5], w[2], frozenset((w[1], w[3])), w[4], round(p["w"], 4), round(p["l"], 4))
            pool.setdefault(key, []).append(i)
    def candidates(dev):
        model, x, y, lx, wx, body, gate, t1, t2 = dev
        try:
            names = [rename[n] for n in (gate, t1, t2, body)]
        except KeyError as exc:
            raise GradientError(f"the .ext's net {exc} is not in Magic's netlist") from exc
        return [k for k in pool if k[0] == model and k[1] == names[0] and
                k[2] == frozenset(names[1:3]) and k[3] == names[3]]

    # the unit of .ext lengths: the one that gives every device its w and l
    for dev in ext:
        lx, wx = dev[3], dev[4]
        u = {round(k[4] / wx, 9) for k in candidates(dev) if math.isclose(k[5] / lx, k[4] / wx, rel_tol=1e-6)}
        units = u if units is None else units & u
        if not units:
            raise GradientError(f"no extracted MOS for the .ext device at {dev[1]} {dev[2]} ({dev[0]})")
    if units is None or len(units) != 1:
        raise GradientError(f"the .ext's lengths fit {sorted(units or [])}: not one unit")
    unit = units.pop()
    out = {}
    for dev in ext:
        model, x, y, lx, wx = dev[:5]
        hit = [k for k in candidates(dev) if pool[k] and math.isclose(k[4], wx * unit, rel_tol=1e-6)
               and math.isclose(k[5], lx * unit, rel_tol=1e-6)]
        if not hit:
            raise GradientError(f"no extracted MOS left for the .ext device at {x} {y} ({model})")
        i = pool[hit[0]].pop(0)
        out[i] = ((x + lx / 2.0) * unit, (y + wx / 2.0) * unit, hit[0][4], hit[0][5], (x * unit, y * unit))
    left = sum(len(v) for v in pool.values())
    if left:
        raise GradientError(f"{left} extracted MOS have no .ext device")
    return out


def gds_gates(gds):
    """Gate rectangles (poly over diffusion) of the drawn cell, in um, and its box."""
    try:
        import klayout.db as kdb
    except ImportError as exc:
        raise GradientError("klayout's Python module is needed to read the GDS ($PYTHON_EXE)") from exc
    if not os.path.isfile(gds):
        raise GradientError(f"{gds}: no such file")
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.top_cell()
    poly = kdb.Region(top.begin_shapes_rec(ly.layer(66, 20)))
    diff = kdb.Region(top.begin_shapes_rec(ly.layer(65, 20)))
    gates = set()
    for pg in (poly & diff).merged().each():
        b = pg.bbox()
        if pg.num_points() != 4 or pg.area() != b.area():
            continue                     # not a rectangle: matches no device below
        gates.add((b.left, b.bottom, b.width(), b.height()))
    box = top.dbbox()
    return gates, ly.dbu, (box.left, box.bottom, box.right, box.top)


def check_gates(pos, gates, dbu):
    """Every device's gate is a drawn rectangle: lower-left corner, l along x, w along y."""
    for i, (_, _, w, l, (x0, y0)) in pos.items():
        key = (round(x0 / dbu), round(y0 / dbu), round(l / dbu), round(w / dbu))
        if key not in gates:
            raise GradientError(f"no drawn gate {l} x {w} um at ({x0:.3f}, {y0:.3f}) um")


def group_of(words):
    if not mos(words):
        return None
    for name, (model, gate, chan) in GROUPS.items():
        if words[5] == model and words[2] == gate and sorted((words[1], words[3])) == list(chan):
            return name
    return None


def centroid(pos, lines, names, axis):
    """W-weighted centroid, along axis (0: x, 1: y), of the fingers of the named groups."""
    s = sw = 0.0
    for i, (x, y, w, _, _) in pos.items():
        if group_of(lines[i].split()) in names:
            s += w * (x, y)[axis]
            sw += w
    if sw == 0:
        raise GradientError(f"no finger of {', '.join(names)} in the extracted netlist")
    return s / sw


def factors(pos, lines, box, case):
    """Current factor of each MOS (by line index of the per-finger netlist) for one case."""
    _, ax, g, which = case
    x0, y0, x1, y1 = box
    if which in GROUPS:
        return {i: (1.0 + g if group_of(lines[i].split()) == which else 1.0) for i in pos}
    a = 0 if ax == "x" else 1
    span = (x1 - x0, y1 - y0)[a]
    mid = ((x0 + x1) / 2.0, (y0 + y1) / 2.0)[a]
    if which is None:
        return {i: 1.0 + g * ((p[0], p[1])[a] - mid) / span for i, p in pos.items()}
    out = {i: 1.0 for i in pos}
    for src, refs in SOURCES.items():
        ref = centroid(pos, lines, refs, a)
        for i, p in pos.items():
            if group_of(lines[i].split()) == src:
                out[i] = 1.0 + g * ((p[0], p[1])[a] - ref) / span
    return out


def with_m(line, m):
    return line if m == 1.0 else f"{line} m={m:.8f}"


def graded_fingers(lines, fac):
    return [with_m(ln, fac[i]) if i in fac else ln for i, ln in enumerate(lines)]


def merge_key(words):
    d, g, s, b, model = words[1:6]
    p = params(words[6:])
    if s < d:
        d, s = s, d
    return (model, g, b, d, s, round(p["l"], 6), round(p["w"], 6))


def graded_merged(merged_lines, finger_lines, fac):
    """The merged netlist, each merged device (one finger's w, m = the count) at its fingers'
    mean factor: m becomes the count times that mean."""
    acc = {}
    for i, m in fac.items():
        w = finger_lines[i].split()
        k = merge_key(w)
        a = acc.setdefault(k, [0.0, 0.0])
        wf = params(w[6:])["w"]
        a[0] += wf * m
        a[1] += wf
    out, seen = [], set()
    for ln in merged_lines:
        w = ln.split()
        if w and w[0][0] in "Xx" and mos(w):
            k = merge_key(w)
            if k not in acc or k in seen:
                raise GradientError(f"merged device without its own fingers: {ln}")
            seen.add(k)
            pm = params(w[6:])
            n = pm.get("m", 1.0)
            if not math.isclose(acc[k][1], pm["w"] * n, rel_tol=1e-5):
                raise GradientError(f"fingers' width {acc[k][1]} is not the merged one: {ln}")
            kept = " ".join(t for t in w if not t.lower().startswith("m="))
            out.append(f"{kept} m={n * acc[k][0] / acc[k][1]:.8f}")
        else:
            out.append(ln)
    if seen != set(acc):
        raise GradientError("fingers without a merged device")
    return out


CONFIG = """# generated by runs/gradient.py: the IP's cells with the drawn OFC as this case's netlist
include = "signoff/vga.limits.toml"

[[cell]]
name = "zv_ofc"
layout = "build/layout/zv_ofc.gds"
schematic = ["ip/ofc.spice", "ip/ccii.spice", "ip/tia.spice", "ip/cfol.spice"]
extracted = "{netlist}"

[[cell]]
name = "zv_bias"
schematic = "ip/bias.spice"

[[cell]]
name = "zv_sw"
schematic = "ip/sw.spice"

[[cell]]
name = "zv_sw0"
schematic = "ip/sw.spice"

[[bench]]
name = "gradient"
deck = "{deck}"
"""

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(run_dir):
    """The deck's figures from one run folder; its run must be nominal and complete."""
    log = os.path.join(run_dir, "run.log")
    deck = os.path.join(run_dir, "run.sp")
    vals = {}
    for ln in _read(log):
        mt = LINE.match(ln)
        if mt:
            try:
                vals[mt.group(1)] = float(mt.group(2))
            except ValueError:
                raise GradientError(f"{log}: unread figure: {ln}")
    missing = [f for f in FIGURES if f not in vals or not math.isfinite(vals[f])]
    if missing:
        raise GradientError(f"{log}: missing {', '.join(missing)}")
    if ".param MC_MM_SWITCH=0" not in _read(deck):
        raise GradientError(f"{deck}: not the nominal (mismatch on)")
    return vals


def simulated_m(run_dir):
    """How many m= the simulated cell's subcircuit carries (the run used this netlist)."""
    n, inside = 0, False
    for ln in _read(os.path.join(run_dir, "cells.spice")):
        low = ln.lower()
        if low.startswith(".subckt zv_ofc "):
            inside = True
        elif low.startswith(".ends") and inside:
            break
        elif inside and " m=" in ln:
            n += 1
    return n


def run_case(netlist_path, case_dir, corners):
    cfg = os.path.join(case_dir, "config.toml")
    with open(cfg, "w") as fh:
        fh.write(CONFIG.format(netlist=os.path.relpath(netlist_path, ROOT), deck=DECK))
    out = os.path.join(case_dir, "sim")
    cmd = ["signoff", "sim", os.path.relpath(cfg, ROOT), "gradient", "--corner", ",".join(corners),
           "-j", "2", "--out", os.path.relpath(out, ROOT)]
    t0 = time.time()
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(case_dir, "sim.log"), "w") as fh:
        fh.write(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0:
        raise GradientError(f"{' '.join(cmd)}: exit {r.returncode} (see {case_dir}/sim.log)")
    return out, time.time() - t0


def commit():
    """The tree the record is made from (runs/tree.py); a tree git cannot tell stops the record."""
    sys.path.insert(0, os.path.join(ROOT, "runs"))
    import tree
    return tree.describe(ROOT)


def describe(case):
    name, ax, g, which = case
    if which in GROUPS:
        return f"{which} alone, +{100 * g:g}% uniform"
    if g == 0:
        return "no gradient"
    where = "every MOS" if which is None else "XMPSC and XMNSC alone, from their references"
    return f"{100 * g:+g}% across the cell's {'width' if ax == 'x' else 'height'}, {where}"


def record(path, argv, netlists, corners, box, offsets, results, times):
    cores = ", ".join(str(c) for c in sorted(os.sched_getaffinity(0)))
    lines = ["# Current-factor gradient across the drawn OFC cell", "",
             f"Generated by runs/gradient.py ({commit()}, {time.strftime('%Y-%m-%d', time.gmtime())});"
             f" do not edit by hand. Command (run on cores {cores}):", "", "```",
             " ".join([sys.executable] + argv), "```", "",
             "The drawn cell's extraction in the whole IP (runs/gradient.sp: operating point at code 35,"
             " nominal, no mismatch). Each MOS's current factor is m = 1 + G (position - centre) / span,"
             " at its gate's centre as drawn, G across the cell's box: x"
             f" {box[0]:.1f} to {box[2]:.1f} um (width {box[2] - box[0]:.1f}), y {box[1]:.1f} to"
             f" {box[3]:.1f} um (height {box[3] - box[1]:.1f}). Both OFC instances carry the same"
             " gradient. In the merged netlist (the IP's signed one) a merged device has its fingers'"
             " W-weighted mean factor; in Magic's per-finger netlist each finger has its own.", "",
             "Sources and their references (W-weighted centroids of their fingers' gates, um):", "",
             "| source | its centroid x, y | references | their centroid x, y | offset x, y | distance |",
             "|---|---|---|---|---|---|"]
    for src, (sc, refs, rc) in offsets.items():
        dx, dy = sc[0] - rc[0], sc[1] - rc[1]
        lines.append(f"| {src} | {sc[0]:.1f}, {sc[1]:.1f} | {' + '.join(refs)} | {rc[0]:.1f}, {rc[1]:.1f}"
                     f" | {dx:+.1f}, {dy:+.1f} | {math.hypot(dx, dy):.1f} |")
    for net in netlists:
        label = ("merged fingers, " + MERGED) if net == "merged" else ("Magic's per-finger netlist, " + FINGERS)
        for c in corners:
            base = results[net]["none"][c]
            lines += ["", f"### {label}, {c}", "",
                      "| case | x - y (mV) | move (mV) | W1 - vcm (mV) | move (mV) | stage 2 x - y (mV) |",
                      "|---|---|---|---|---|---|"]
            for case in CASES:
                f = results[net][case[0]][c]
                lines.append(f"| {describe(case)} | {f['xy1_mv']:.4f} | {f['xy1_mv'] - base['xy1_mv']:+.4f}"
                             f" | {f['w1_mv']:.2f} | {f['w1_mv'] - base['w1_mv']:+.2f} | {f['xy2_mv']:.4f} |")
    lines += ["", "x - y: stage 1's OFC, v(x1) - v(vin); W1 - vcm: stage 1's output; moves against no"
              f" gradient on the same netlist and corner. Each case's `signoff sim` ({len(corners)}"
              f" corner{'s' if len(corners) > 1 else ''}, -j 2) took {min(times):.0f} to {max(times):.0f} s."]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt,ss_hot")
    ap.add_argument("--netlist", default="merged,fingers", help="merged, fingers or both (commas)")
    ap.add_argument("--out", default="build/gradient")
    ap.add_argument("--record", default="doc/runs/gradient.md")
    a = ap.parse_args(argv[1:])
    corners = a.corner.split(",")
    netlists = a.netlist.split(",")
    if not netlists or any(n not in ("merged", "fingers") for n in netlists):
        print(f"gradient: --netlist takes merged and/or fingers, not {a.netlist}", file=sys.stderr)
        return 2
    try:
        fingers = _read(os.path.join(ROOT, FINGERS))
        pos = positions(ext_devices(_read(os.path.join(ROOT, EXT_DIR, "flat.ext"))),
                        _read(os.path.join(ROOT, EXT_DIR, "flat.spice")), fingers)
        gates, dbu, box = gds_gates(os.path.join(ROOT, GDS))
        check_gates(pos, gates, dbu)
        offsets = {}
        for src, refs in SOURCES.items():
            sc = tuple(centroid(pos, fingers, (src,), k) for k in (0, 1))
            rc = tuple(centroid(pos, fingers, refs, k) for k in (0, 1))
            offsets[src] = (sc, refs, rc)
        results, times = {}, []
        for net in netlists:
            merged = _read(os.path.join(ROOT, MERGED)) if net == "merged" else None
            results[net] = {}
            for case in CASES:
                fac = factors(pos, fingers, box, case)
                text = graded_fingers(fingers, fac) if merged is None else graded_merged(merged, fingers, fac)
                case_dir = os.path.join(ROOT, a.out, net, case[0])
                os.makedirs(case_dir, exist_ok=True)
                path = os.path.join(case_dir, "zv_ofc.spice")
                with open(path, "w") as fh:
                    fh.write(f"* generated by runs/gradient.py: {describe(case)}\n" + "\n".join(text) + "\n")
                want = sum(1 for ln in text if " m=" in ln)
                out, dt = run_case(path, case_dir, corners)
                times.append(dt)
                results[net][case[0]] = {}
                for c in corners:
                    run_dir = os.path.join(out, "spec", "gradient", c)
                    got = simulated_m(run_dir)
                    if got != want:
                        raise GradientError(f"{run_dir}: {got} devices with m simulated, {want} written")
                    f = read_figures(run_dir)
                    results[net][case[0]][c] = f
                    print(f"{net} {case[0]} {c}: " + ", ".join(f"{k} = {f[k]:.4f}" for k in FIGURES), flush=True)
    except GradientError as exc:
        print(f"gradient: {exc}", file=sys.stderr)
        return 1
    record(os.path.join(ROOT, a.record), argv, netlists, corners, box, offsets, results, times)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
