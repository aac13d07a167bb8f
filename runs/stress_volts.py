"""Device stress: the largest gate and junction voltages of every g5v0d10v5 device in a bench run.

Each bench deck is run from a scratch copy of the project with `save all` added (every
node saved) and each transient written as a binary raw file (stress_tranN); the IP is flattened from the run's
own deck and cells (signoff's run.sp and cells.spice), and for every device of the 5 V kind
the largest |Vgs|, |Vgd|, |Vgb| (gate oxide), |Vdb|, |Vsb| (junctions) and |Vds| over the whole
transient are compared with the kit's ratings for g5v0d10v5 (SkyWater's device details for
the 5.0 V/10.5 V FETs: VGS 0 to 5.5 V, VDS 0 to 11.0 V, VBS 0 to -5.5 V).

Usage: python3 runs/stress_volts.py --corner ff_hot --benches startup,function,sw --out DIR
       [--record doc/runs/stress_volts.md] [--top 12]
Exit status 0 when every run gave its figures (whether or not a rating is exceeded), 1 otherwise.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys

import numpy as np

RATING_GATE = 5.5     # |Vgs|, |Vgd|, |Vgb|: the kit's VGS range
RATING_DS = 11.0      # |Vds|
RATING_BODY = 5.5     # |Vbs|, |Vbd|: the kit's VBS range
TOL = 1e-3            # a device across the 5.5 V rail itself reads 5.5 V to solver precision
KIND = "g5v0d10v5"


class StressError(Exception):
    """A run, a netlist or a raw file cannot give the figures."""


# ---- the netlist, flattened as ngspice names it ------------------------------------------------

def spice_lines(text):
    """Logical lines: comments and blank lines dropped, '+' continuations joined, lowercased."""
    out = []
    for raw in text.splitlines():
        st = raw.strip()
        if not st or st.startswith("*"):
            continue
        if st.startswith("+"):
            if not out:
                raise StressError("a continuation line before any line")
            out[-1] += " " + st[1:]
        else:
            out.append(st)
    return [l.lower() for l in out]


def positional(tokens):
    """The words of an instance line that are not parameters (name=value)."""
    if any(t.startswith("=") or t.endswith("=") for t in tokens):
        raise StressError(f"a parameter written with spaces: {' '.join(tokens)!r}")
    return [t for t in tokens if "=" not in t]


def parse_netlist(text):
    """(top-level X lines, {subckt: (ports, [X lines])}); only X instances matter here."""
    subckts, top, stack = {}, [], []
    for line in spice_lines(text):
        tok = line.split()
        if tok[0] == ".subckt":
            pos = positional(tok[1:])
            if not pos:
                raise StressError(f"a .subckt without a name: {line!r}")
            stack.append(pos[0])
            subckts[pos[0]] = (pos[1:], [])
        elif tok[0] == ".ends":
            if not stack:
                raise StressError("an .ends without its .subckt")
            stack.pop()
        elif tok[0].startswith("x"):
            (subckts[stack[-1]][1] if stack else top).append(tok)
    if stack:
        raise StressError(f"subcircuit {stack[-1]} has no .ends")
    return top, subckts


def flatten(text, kind=KIND):
    """[(instance path, model, d, g, s, b)] for every instance of a model whose name holds KIND.

    Node and instance names follow ngspice: a subcircuit's own node n inside instance path
    p is 'p.n'; its ports take the parent's nets; ground stays '0'.
    """
    top, subckts = parse_netlist(text)
    found = []

    def walk(lines, prefix, netmap):
        for tok in lines:
            pos = positional(tok)
            if len(pos) < 2:
                raise StressError(f"an instance line too short: {' '.join(tok)!r}")
            name, model, nets = pos[0], pos[-1], pos[1:-1]
            path = f"{prefix}.{name}" if prefix else name
            mapped = [netmap(n) for n in nets]
            if kind in model and model not in subckts:
                if len(mapped) != 4:
                    raise StressError(f"{path}: a {model} with {len(mapped)} terminals")
                found.append((path, model, *mapped))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(mapped):
                    raise StressError(f"{path}: {len(mapped)} nets for {model}'s {len(ports)} ports")
                pm = dict(zip(ports, mapped))
                walk(body, path, lambda n, pm=pm, path=path: "0" if n in ("0", "gnd") else pm.get(n, f"{path}.{n}"))

    walk(top, "", lambda n: "0" if n in ("0", "gnd") else n)
    return found


def run_netlist(run_dir):
    """The text of a run folder's deck with its local includes (cells.spice) read in."""
    deck = os.path.join(run_dir, "run.sp")
    try:
        with open(deck) as fh:
            text = fh.read()
    except OSError as exc:
        raise StressError(f"cannot read {deck}: {exc}") from None
    parts = [text]
    for inc in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I):
        p = inc.strip("'\"")
        if not os.path.isabs(p):
            path = os.path.join(run_dir, p)
            try:
                with open(path) as fh:
                    parts.append(fh.read())
            except OSError as exc:
                raise StressError(f"cannot read {path}: {exc}") from None
    return "\n".join(parts)


# ---- ngspice's binary raw file ---------------------------------------------------------------------

def read_raw(path):
    """{vector name: array} of a real binary raw file (one plot)."""
    try:
        with open(path, "rb") as fh:
            data = fh.read()
    except OSError as exc:
        raise StressError(f"cannot read {path}: {exc}") from None
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise StressError(f"{path} is not a binary raw file")
    head = data[:mark].decode("latin-1")
    try:
        nvar = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
        npts = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
    except AttributeError:
        raise StressError(f"{path}: no variable or point count") from None
    if "complex" in re.search(r"Flags:\s*(.*)", head).group(1):
        raise StressError(f"{path}: a complex plot")
    names = []
    for line in head.split("Variables:", 1)[1].splitlines():
        f = line.split()
        if len(f) >= 3 and f[0].isdigit():
            names.append(f[1].lower())
    if len(names) != nvar:
        raise StressError(f"{path}: {len(names)} variable names for {nvar} variables")
    body = np.frombuffer(data, dtype="<f8", offset=mark + len(b"Binary:\n"))
    if body.size < nvar * npts:
        raise StressError(f"{path}: {body.size} numbers for {nvar} x {npts}")
    arr = body[: nvar * npts].reshape(npts, nvar)
    return {n: arr[:, i] for i, n in enumerate(names)}


def node_wave(vecs, node, npts):
    if node == "0":
        return np.zeros(npts)
    v = vecs.get(f"v({node})")
    if v is None:
        v = vecs.get(node)
    if v is None:
        raise StressError(f"node {node} is not in the raw file")
    return v


def stresses(devices, vecs):
    """{path: {figure: largest magnitude}} over one raw file's time points."""
    npts = len(next(iter(vecs.values())))
    res = {}
    for path, _model, d, g, s, b in devices:
        vd, vg, vs, vb = (node_wave(vecs, n, npts) for n in (d, g, s, b))
        res[path] = {
            "gs": float(np.max(np.abs(vg - vs))), "gd": float(np.max(np.abs(vg - vd))),
            "gb": float(np.max(np.abs(vg - vb))), "ds": float(np.max(np.abs(vd - vs))),
            "db": float(np.max(np.abs(vd - vb))), "sb": float(np.max(np.abs(vs - vb))),
        }
    return res


def merge(a, b):
    for k, v in b.items():
        if k in a:
            a[k] = {f: max(a[k][f], v[f]) for f in v}
        else:
            a[k] = dict(v)
    return a


def over(fig):
    """The ratings that a device's figures exceed, as 'name value > rating' strings."""
    out = []
    for f, lim in (("gs", RATING_GATE), ("gd", RATING_GATE), ("gb", RATING_GATE),
                   ("ds", RATING_DS), ("db", RATING_DS), ("sb", RATING_BODY)):
        if fig[f] > lim + TOL:
            out.append(f"V{f} {fig[f]:.3f} > {lim:g}")
    return out


# ---- the bench variant, run in a copy ----------------------------------------------------------------

def variant_deck(text):
    """The deck with every node saved too ('save all' beside its own saves) and each transient
    written to stress_tranN (binary raw)."""
    out, seen_ctl = [], False
    for line in text.splitlines():
        s = line.strip().lower()
        out.append(line)
        if s == ".control" and not seen_ctl:
            seen_ctl = True
            out += ["set filetype=binary", "save all", "let stress_k = 0"]
        if seen_ctl and re.match(r"^tran\s", s):
            out += ["let stress_k = stress_k + 1", 'set stress_ks = "$&stress_k"',
                    "write stress_tran$stress_ks"]
    if not seen_ctl:
        raise StressError("the deck has no .control section")
    return "\n".join(out) + "\n"


def copy_project(root, dest):
    if os.path.exists(dest):
        shutil.rmtree(dest)
    files = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, check=True).stdout
    for f in files.decode().split("\0"):
        if f and os.path.isfile(os.path.join(root, f)):
            os.makedirs(os.path.join(dest, os.path.dirname(f)), exist_ok=True)
            shutil.copy2(os.path.join(root, f), os.path.join(dest, f))
    for b in ("rtl", "layout", "extracted"):
        src = os.path.join(root, "build", b)
        if not os.path.isdir(src):
            raise StressError(f"build/{b} is missing: run make extract first")
        shutil.copytree(src, os.path.join(dest, "build", b))


def run_bench(root, copy, bench, corner, out):
    with open(os.path.join(root, "benches", f"{bench}.sp")) as fh:
        text = fh.read()
    deck = os.path.join(copy, "benches", f"{bench}.sp")
    with open(deck, "w") as fh:
        fh.write(variant_deck(text))
    p = subprocess.run(["signoff", "sim", "signoff/vga.toml", bench, "--corner", corner, "--out", out],
                       cwd=copy, capture_output=True, text=True)
    if p.returncode != 0:
        raise StressError(f"signoff sim {bench} at {corner} failed:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    runs = [os.path.join(dp) for dp, _dn, fn in os.walk(out) if "run.sp" in fn]
    if not runs:
        raise StressError(f"no run folder under {out}")
    return runs


def bench_stress(run_dirs):
    total, nraw, ndev = {}, 0, 0
    for rd in run_dirs:
        devices = flatten(run_netlist(rd))
        if not devices:
            raise StressError(f"{rd}: no {KIND} device in the netlist")
        ndev = max(ndev, len(devices))
        raws = sorted(f for f in os.listdir(rd) if re.match(r"stress_tran\d+$", f))
        if not raws:
            raise StressError(f"{rd}: no stress_tranN written")
        for r in raws:
            merge(total, stresses(devices, read_raw(os.path.join(rd, r))))
            nraw += 1
            os.remove(os.path.join(rd, r))  # hundreds of MB each; the figures are kept
    return total, nraw, ndev


def report(results, corner, top):
    lines = [f"Ratings (the kit's device details for g5v0d10v5): |Vgs|, |Vgd|, |Vgb| <= {RATING_GATE:g} V; "
             f"|Vds|, |Vdb| <= {RATING_DS:g} V; |Vsb| <= {RATING_BODY:g} V.", ""]
    for bench, (total, nraw, ndev) in results.items():
        lines += [f"## {bench} at {corner}: {ndev} devices, {nraw} transients", ""]
        gate = sorted(total.items(), key=lambda kv: -max(kv[1]["gs"], kv[1]["gd"], kv[1]["gb"]))
        lines += ["| device | Vgs | Vgd | Vgb | Vds | Vdb | Vsb | over its rating |", "|---|---|---|---|---|---|---|---|"]
        for path, f in gate[:top]:
            lines.append(f"| {path} | {f['gs']:.3f} | {f['gd']:.3f} | {f['gb']:.3f} | {f['ds']:.3f} | "
                         f"{f['db']:.3f} | {f['sb']:.3f} | {'; '.join(over(f)) or '-'} |")
        bad = [(p, over(f)) for p, f in total.items() if over(f)]
        at = [p for p, f in total.items() if not over(f) and max(f["gs"], f["gd"], f["gb"]) > RATING_GATE - TOL]
        lines += ["", f"Devices with a gate voltage at its rating (within {TOL * 1e3:g} mV, the supply "
                  f"rail to rail): {len(at)} of {len(total)}.", "",
                  f"Devices over a rating by more than {TOL * 1e3:g} mV: {len(bad)} of {len(total)}."]
        for p, o in sorted(bad):
            lines.append(f"- {p}: {'; '.join(o)}")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="ff_hot")
    ap.add_argument("--benches", default="startup,function,sw")
    ap.add_argument("--out", default="build/stress_volts")
    ap.add_argument("--record")
    ap.add_argument("--top", type=int, default=12)
    ap.add_argument("--reuse", action="store_true",
                    help="take a bench's figures from OUT/BENCH.json of an earlier run of this script")
    a = ap.parse_args(argv)
    root = os.getcwd()
    out = os.path.abspath(a.out)
    copy = os.path.join(out, "copy")
    results = {}
    try:
        if not (a.reuse and os.path.isdir(copy)):
            copy_project(root, copy)
        for bench in [b for b in a.benches.split(",") if b]:
            saved = os.path.join(out, f"{bench}.json")
            if a.reuse and os.path.isfile(saved):
                with open(saved) as fh:
                    j = json.load(fh)
                results[bench] = (j["figures"], j["transients"], j["devices"])
                continue
            runs = run_bench(root, copy, bench, a.corner, os.path.join(out, bench))
            results[bench] = bench_stress(runs)
            with open(saved, "w") as fh:
                json.dump({"figures": results[bench][0], "transients": results[bench][1],
                           "devices": results[bench][2]}, fh)
    except (StressError, OSError, subprocess.CalledProcessError) as exc:
        print(f"stress_volts: FAIL: {exc}")
        return 1
    text = report(results, a.corner, a.top)
    print(text)
    if a.record:
        sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
        import tree
        rev = tree.describe()           # runs/tree.py: a tree git cannot tell stops the record
        with open(a.record, "w") as fh:
            fh.write(f"# Device stress at {a.corner}: gate and junction voltages of every g5v0d10v5 device\n\n"
                     f"Generated by runs/stress_volts.py ({rev}); do not "
                     f"edit by hand. Command: `python3 runs/stress_volts.py --corner {a.corner} --benches "
                     f"{a.benches} --record {a.record}{' --reuse' if a.reuse else ''}`"
                     f"{' (figures of benches run before kept from OUT/BENCH.json)' if a.reuse else ''}. Each bench deck ran from a copy with every node saved; "
                     f"the IP as in CI (the OFC cell extracted, the other blocks schematic). The largest "
                     f"magnitude over each whole transient, the {a.top} highest gate voltages of each bench "
                     f"listed, then every device over a rating.\n\n{text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
