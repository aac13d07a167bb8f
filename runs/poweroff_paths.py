"""The IP's power-off paths: where the vcm pin's current goes with vdd and vddd at 0.

usage: python3 runs/poweroff_paths.py [--corner tt,ff_hot] [--out build/signoff/poweroff]
                                      [--gds build/layout/zv_ofc.gds] [--record doc/runs/poweroff_paths.md]

At each corner, runs/poweroff.sp (runs/extra.toml, bench poweroff: the whole IP, the OFC cell
extracted with its fingers merged as in every IP run, vcm driven first) and runs/poweroff_dnw.sp
(the same with a diode from each drawn p-well island to its deep n-well on vdd, which no
extraction carries; the islands' areas and perimeters are measured from the GDS and must be
those the deck holds) are run through signoff sim, and each writes the flattened netlist
(ngspice's expanded listing) and its operating point.
A second pass in the same run folder solves the same deck again and prints every MOS device's
drain current, junction currents (drain and source to body), substrate and GIDL currents and
gate currents, from which each MOS terminal's current follows:

    the model's drain (the drain where T Vds >= 0, else the source):   T (cd + isub)
    the model's source:                                                -T cd
    the drain:   -T cbd + T igidl - igd          the source:   -T cbs + T igisl - igs
    the body:    T (cbd + cbs - isub - igidl - igisl) - igb
    the gate:    igs + igd + igb                                 T = +1 NMOS, -1 PMOS

(ngspice's BSIM4 gives cd and isub from the model's drain, the junction currents cbd and cbs
forward positive, all in the NMOS sense and for the device's whole m; the gate currents as
leaving the gate). Kirchhoff at every node of the run checks these signs.

Every current that reaches a supply net (vdd, vddd, ground) from a device terminal is one path
end, named by the junction or element it crosses: a PMOS's source/drain junctions to its n-well
(its body terminal on a supply), an NMOS's to the substrate, a p-well to deep n-well diode, a
device channel, a resistor. Every node's currents must add to zero (within 0.01% of the pin's
current) and the paths to the pin's current (within 0.1%); a run that breaks either fails, as
does a missing or unreadable file, a diode on a net that no device reaches, or a deck whose
islands are not the drawn ones.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLIES = ("vdd", "vddd", "0")   # nets held by the bench's sources: every path ends on one
SOURCES = ("vdd", "vddd", "vcms")  # the bench's supply and pin sources themselves
PIN_SOURCE = "vcms"
PIN_NODE = "vcm"
MIN_PATH = 1e-4                    # paths listed: over 0.1 mA
KCL_REL = 1e-3                     # the paths' sum against the pin current
KCL_ABS = 1e-8
NODE_REL = 1e-4                    # every node's currents, against the pin current
MOS_QUANT = ("id", "ibd", "ibs", "isub", "igidl", "igisl", "igs", "igd", "igb")
ERROR_RE = re.compile(r"^\s*(error|fatal)\b|\berror:|no such (vector|node)|simulation\(s\) aborted"
                      r"|cannot recover|singular matrix|unknown subckt|could not find|not available|"
                      r"is not a valid|timestep too small", re.I)

KIND_WORDS = {
    "nwell": "PMOS source/drain junctions to its n-well",
    "psub": "NMOS source/drain junctions to the p-substrate",
    "pwdnw": "p-well to deep n-well diode",
    "diode": "diode",
    "channel": "device channel",
    "gate": "gate",
    "resistor": "resistor",
}


class PathError(Exception):
    """An input that cannot give the figures."""


# ---- reading ----------------------------------------------------------------------------------

def parse_listing(text):
    """[(name, kind letter, [nets], {param: value})] of ngspice's expanded listing.

    Lines read 'LINENO : name net ... [model] [key=value ...]'; models, comments and control
    lines are skipped. MOS devices have four nets and a model; R, C, D, V two nets.
    """
    elems = []
    for raw in text.splitlines():
        mt = re.match(r"^\s*\d+\s*:\s*(.*)$", raw)
        body = (mt.group(1) if mt else raw).strip()
        if not body or body[0] in ".*+":
            continue
        body = re.sub(r"\s*=\s*", "=", body).lower()
        tok = body.split()
        kind = tok[0][0]
        if kind not in "mrcdv":
            continue
        params = {}
        for t in tok[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                params[k] = v
        words = [t for t in tok[1:] if "=" not in t]
        nnet = 4 if kind == "m" else 2
        if len(words) < nnet:
            raise PathError(f"listing: {tok[0]} has {len(words)} nets, needs {nnet}")
        if kind in "md" and len(words) < nnet + 1:
            raise PathError(f"listing: {tok[0]} has no model")
        elems.append((tok[0], kind, words[:nnet], dict(params, model=words[nnet] if len(words) > nnet else "")))
    if not elems:
        raise PathError("listing: no device lines")
    if not any(e[1] == "m" for e in elems):
        raise PathError("listing: no MOS device")
    return elems


def parse_raw(text):
    """{vector name: value} of an ascii raw file with one point (an operating point)."""
    if "Values:" not in text or "Variables:" not in text:
        raise PathError("raw: not an ascii raw file")
    try:
        nvar = int(re.search(r"No\. Variables:\s*(\d+)", text).group(1))
        npts = int(re.search(r"No\. Points:\s*(\d+)", text).group(1))
    except AttributeError:
        raise PathError("raw: no variable or point count") from None
    if npts != 1:
        raise PathError(f"raw: {npts} points, an operating point has one")
    head, vals = text.split("Values:", 1)
    names = []
    for line in head.split("Variables:", 1)[1].splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].isdigit():
            names.append(f[1].lower())
    nums = []
    for line in vals.split("\n"):
        f = line.split()
        if f:
            try:
                nums.append(float(f[-1]))
            except ValueError:
                raise PathError(f"raw: {line.strip()!r} is not a number") from None
    if len(names) != nvar or len(nums) != nvar:
        raise PathError(f"raw: {len(names)} names and {len(nums)} values for {nvar} variables")
    return dict(zip(names, nums))


def parse_prints(text):
    """{name: value} of ngspice 'print' lines ('name = value')."""
    vals = {}
    for line in text.splitlines():
        mt = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if mt:
            try:
                vals[mt.group(1).lower()] = float(mt.group(2))
            except ValueError:
                raise PathError(f"prints: {line.strip()!r} is not a number") from None
    if not vals:
        raise PathError("prints: no 'name = value' line")
    return vals


# ---- currents ---------------------------------------------------------------------------------

def mos_type(name, params):
    """+1 NMOS, -1 PMOS, from the kit's device name in the instance path or model."""
    text = name + " " + params.get("model", "")
    if "pfet" in text or "pmos" in text or "phv" in text:
        return -1
    if "nfet" in text or "nmos" in text or "nhv" in text:
        return 1
    raise PathError(f"{name}: neither an NMOS nor a PMOS")


def mos_terminals(name, t, q, vds):
    """{terminal: current into it} of one MOS from its printed quantities q and its drain to
    source voltage (see the module's docstring)."""
    try:
        cd, cbd, cbs, isub, igidl, igisl, igs, igd, igb = (q[k] for k in MOS_QUANT)
    except KeyError as exc:
        raise PathError(f"{name}: no {exc.args[0]} printed") from None
    md, ms = ("d", "s") if t * vds >= 0 else ("s", "d")   # the model's drain and source
    cur = {"d": -t * cbd + t * igidl - igd,
           "s": -t * cbs + t * igisl - igs,
           "b": t * (cbd + cbs - igidl - igisl) - igb,
           "g": igs + igd + igb}
    cur[md] += t * (cd + isub)
    cur[ms] -= t * cd
    cur["b"] -= t * isub
    return cur


def mos_quantities(prints, name):
    """The printed quantities of one device ('@name[q] = value' lines)."""
    return {k: prints[f"@{name}[{k}]"] for k in MOS_QUANT if f"@{name}[{k}]" in prints}


def terminal_currents(elems, raw, prints):
    """[(element, kind, terminal, net, current into the element there)] for every R, D, V, MOS."""
    out = []
    for name, kind, nets, params in elems:
        if kind == "m":
            vds = voltage(raw, nets[0]) - voltage(raw, nets[2])
            cur = mos_terminals(name, mos_type(name, params), mos_quantities(prints, name), vds)
            for term, net in zip("dgsb", nets):
                out.append((name, kind, term, net, cur[term], params))
        elif kind in "rdv":
            if kind == "v":
                key = f"i({name})"
            elif kind == "r":
                key = f"i(@{name}[i])"
            else:
                key = f"i(@{name}[id])"
            if key not in raw:
                raise PathError(f"no current of {name} ({key}) in the operating point")
            i = raw[key]
            out.append((name, kind, "p", nets[0], i, params))
            out.append((name, kind, "n", nets[1], -i, params))
    return out


def path_kind(kind, term, params, mtype):
    if kind == "m":
        if term == "b":
            return "nwell" if mtype < 0 else "psub"
        return "gate" if term == "g" else "channel"
    if kind == "d":
        return "pwdnw" if re.search(r"pwdnw|pw2dn", params.get("model", "")) else "diode"
    return "resistor"


def voltage(raw, net):
    if net == "0":
        return 0.0
    v = raw.get(f"v({net})")
    if v is None:
        raise PathError(f"no voltage of {net} in the operating point")
    return v


def device_label(name):
    """The instance path as the netlists write it: kit wrappers' inner device dropped."""
    return re.sub(r"\.[mrd]sky130_fd_pr__\w+$", "", name[2:] if name[1:2] == "." else name)


def paths(elems, raw, prints):
    """(pin current A, pin voltage V, [path dicts] largest first, sum of all path currents).

    A path: one element's current into the supply nets (its terminals on them summed), with
    its kind, the supply net, where its other terminals sit, and its share of the pin current.
    """
    if f"i({PIN_SOURCE})" not in raw:
        raise PathError(f"no current of the pin's source {PIN_SOURCE}")
    ipin = -raw[f"i({PIN_SOURCE})"]
    vpin = voltage(raw, PIN_NODE)
    byname = {e[0]: e for e in elems}
    groups = {}
    terms = terminal_currents(elems, raw, prints)
    node = {}
    for _name, _kind, _term, net, cur, _params in terms:
        node[net] = node.get(net, 0.0) + cur
    worst = max(node, key=lambda n: abs(node[n]))
    if abs(node[worst]) > NODE_REL * abs(ipin) + KCL_ABS:
        raise PathError(f"the currents into node {worst} add to {node[worst]:.3e} A, not 0")
    for name, kind, term, net, cur, params in terms:
        if net not in SUPPLIES or name in SOURCES:
            continue
        mtype = mos_type(name, params) if kind == "m" else 0
        pk = path_kind(kind, term, params, mtype)
        key = (name, pk)
        g = groups.setdefault(key, {"element": name, "kind": pk, "current": 0.0, "nets": set(),
                                    "terms": []})
        g["current"] -= cur          # into the supply net = out of the element
        g["nets"].add(net)
        g["terms"].append(term)
    total = sum(g["current"] for g in groups.values())
    if abs(total - ipin) > KCL_REL * abs(ipin) + KCL_ABS:
        raise PathError(f"the paths add to {total * 1e3:.6g} mA, the pin draws {ipin * 1e3:.6g} mA")
    out = []
    for g in groups.values():
        name, kind, nets, params = byname[g["element"]]
        others = [(t, n) for t, n in zip("dgsb" if kind == "m" else "pn", nets) if n not in SUPPLIES]
        g["from"] = [(t, n, voltage(raw, n)) for t, n in others]
        g["device"] = device_label(name)
        g["size"] = ({k: params[k] for k in ("w", "l", "m", "mult") if k in params} if kind == "m" else {})
        g["share"] = g["current"] / ipin if ipin else float("nan")
        g["nets"] = sorted(g["nets"])
        out.append(g)
    out.sort(key=lambda g: -abs(g["current"]))
    return ipin, vpin, out, total


def pwell_islands(elems, raw):
    """[(net, voltage, NMOS count)] of every NMOS body that is not on a supply: the isolated
    p-wells, each over a deep n-well at vdd, highest voltage first."""
    isl = {}
    for name, kind, nets, params in elems:
        if kind == "m" and mos_type(name, params) > 0 and nets[3] not in SUPPLIES:
            isl[nets[3]] = isl.get(nets[3], 0) + 1
    return sorted(((n, voltage(raw, n), c) for n, c in isl.items()), key=lambda r: -r[1])


def kind_totals(found):
    """[(kind, current, count)] over every path, largest first."""
    tot = {}
    for g in found:
        c, n = tot.get(g["kind"], (0.0, 0))
        tot[g["kind"]] = (c + g["current"], n + 1)
    return sorted(((k, c, n) for k, (c, n) in tot.items()), key=lambda r: -abs(r[1]))


# ---- running ----------------------------------------------------------------------------------

def second_deck(run_sp, mos_names):
    """run.sp with its control section replaced: the operating point written again (ascii raw,
    every current) and every MOS device's quantities printed."""
    i, j = run_sp.lower().find("\n.control"), run_sp.lower().find("\n.endc")
    if i < 0 or j < i:
        raise PathError("run.sp has no .control section")
    lines = [".control", "set num_threads=1", "set filetype=ascii", "shell rm -f poweroff_mos.txt",
             "op", "write poweroff_op2.raw"]
    for n in mos_names:
        lines.append("print " + " ".join(f"@{n}[{k}]" for k in MOS_QUANT) + " >> poweroff_mos.txt")
    return run_sp[:i + 1] + "\n".join(lines) + run_sp[j:]


def ngspice(folder, deck_name):
    log = os.path.join(folder, deck_name + ".log")
    with open(log, "w") as fh:
        p = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
    if p.returncode != 0:
        raise PathError(f"ngspice {deck_name} exit {p.returncode} (see {log})")
    for line in open(log, errors="replace"):
        if ERROR_RE.search(line):
            raise PathError(f"ngspice {deck_name}: {line.strip()} (see {log})")


def read(path):
    try:
        with open(path, errors="replace") as fh:
            return fh.read()
    except OSError as exc:
        raise PathError(f"cannot read {path}: {exc}") from None


def check_anodes(elems):
    """Every diode's nets must be nets that a MOS touches: a mistyped hierarchical name would
    leave a diode on a net of its own, carrying nothing."""
    mosnets = {n for _name, kind, nets, _p in elems if kind == "m" for n in nets}
    for name, kind, nets, _p in elems:
        if kind == "d" and not all(n in mosnets or n in SUPPLIES for n in nets):
            raise PathError(f"diode {name}: net {nets[0]} reaches no device")


def run_corner(bench, corner, out):
    cmd = ["signoff", "sim", "runs/extra.toml", bench, "--corner", corner, "--out", out]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0:
        raise PathError(f"{' '.join(cmd)} exit {p.returncode}:\n{p.stdout[-1500:]}{p.stderr[-1500:]}")
    folder = os.path.join(out, "spec", bench, corner)
    elems = parse_listing(read(os.path.join(folder, "poweroff_net.txt")))
    check_anodes(elems)
    deck = second_deck(read(os.path.join(folder, "run.sp")), [e[0] for e in elems if e[1] == "m"])
    with open(os.path.join(folder, "poweroff_pass2.sp"), "w") as fh:
        fh.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:   # signoff's own settings
        fh.write(read(os.path.join(out, "spice", ".spiceinit")))
    ngspice(folder, "poweroff_pass2.sp")
    raw = parse_raw(read(os.path.join(folder, "poweroff_op2.raw")))
    prints = parse_prints(read(os.path.join(folder, "poweroff_mos.txt")))
    return paths(elems, raw, prints) + (pwell_islands(elems, raw),)


# ---- the drawn islands against the deck's diodes ------------------------------------------------

ISLAND_RE = re.compile(r"is=\{1\.4693e-17\*([0-9.]+)\+7\.41e-18\*([0-9.]+)\}")


def deck_islands(text):
    """Sorted [(area um2, perimeter um)] of the p-well to deep n-well models in a deck."""
    found = sorted((float(a), float(p)) for a, p in ISLAND_RE.findall(text))
    if not found:
        raise PathError("the deck has no p-well to deep n-well junction model")
    return found


def gds_islands(gds, top="zv_ofc"):
    """Sorted [(area um2, perimeter um)] of the drawn p-well islands: deep n-well less n-well."""
    try:
        import klayout.db as kdb
    except ImportError:
        raise PathError("klayout's Python module is missing: the islands cannot be measured") from None
    if not os.path.isfile(gds):
        raise PathError(f"{gds} is missing: run make layout")
    ly = kdb.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        raise PathError(f"{gds} has no cell {top}")
    def region(layer, datatype):
        li = ly.find_layer(layer, datatype)
        if li is None:
            raise PathError(f"{gds} has no layer {layer}/{datatype}")
        return kdb.Region(cell.begin_shapes_rec(li)).merged()
    isl = (region(64, 18) - region(64, 20)).merged()
    return sorted((round(p.area() * ly.dbu ** 2, 1), round(p.perimeter() * ly.dbu, 1)) for p in isl.each())


def check_islands(deck_text, drawn, tol=0.06):
    """The deck's islands must be the drawn ones (area and perimeter, to the 0.1 um they are
    written to)."""
    written = deck_islands(deck_text)
    distinct = sorted(set(written))
    if len(distinct) != len(drawn) or any(abs(a - b) > tol or abs(p - q) > tol
                                          for (a, p), (b, q) in zip(distinct, drawn)):
        raise PathError(f"the deck's p-well islands {distinct} are not the drawn {drawn}")
    return distinct


# ---- the record -------------------------------------------------------------------------------

BENCHES = {"poweroff": "as the IP's runs simulate it (no well diode: none is extracted)",
           "poweroff_dnw": "with the p-well to deep n-well diodes added"}
ISLAND_WORDS = "zv_ccii's na and xr, zv_cfol's na and w"


def fmt_from(g):
    return ", ".join(f"{t} on {n} ({v:.3f} V)".replace("(-0.000 V)", "(0.000 V)")
                     for t, n, v in g["from"]) or "-"


def fmt_size(g):
    s = g["size"]
    if not s:
        return ""
    return " (" + ", ".join(f"{k}={float(s[k]):g}" for k in ("w", "l", "m") if k in s) + ")"


def ma(x):
    """mA to three places, without a minus on a value that rounds to zero."""
    return f"{x * 1e3:.3f}" if abs(x) >= 5e-7 else "0.000"


def pct(x):
    return f"{100 * x:.1f}%" if abs(x) >= 5e-4 else "0.0%"


def report(results):
    """Markdown of {title: (ipin, vpin, paths, total, islands)}."""
    L = []
    for title, (ipin, vpin, found, total, islands) in results.items():
        listed = [g for g in found if abs(g["current"]) > MIN_PATH]
        rest = total - sum(g["current"] for g in listed)
        L += [f"## {title}", "",
              f"Pin current {ipin * 1e3:.2f} mA, vcm {vpin:.3f} V; the paths add to {total * 1e3:.2f} mA, "
              f"{len(listed)} of {len(found)} carry over {MIN_PATH * 1e3:g} mA, the rest "
              f"{ma(rest)} mA.", "",
              "| where it goes | paths | mA | share |", "|---|---|---|---|"]
        for k, c, n in kind_totals(found):
            L.append(f"| {KIND_WORDS[k]} | {n} | {ma(c)} | {pct(c / ipin)} |")
        L += ["", "| where it goes | device | into | its other terminals | mA | share |",
              "|---|---|---|---|---|---|"]
        for k, _c, _n in kind_totals(found):
            for g in listed:
                if g["kind"] == k:
                    L.append(f"| {KIND_WORDS[k]} | {g['device']}{fmt_size(g)} | {', '.join(g['nets'])} | "
                             f"{fmt_from(g)} | {ma(g['current'])} | {pct(g['share'])} |")
        L += ["", "The NMOS bodies off the supplies, each an isolated p-well (over a deep n-well on vdd, "
              "at 0 V here, in the drawn OFC cell):", "", "| p-well net | V | NMOS on it |", "|---|---|---|"]
        L += [f"| {n} | {v + 0.0:.3f} | {c} |".replace("| -0.000 |", "| 0.000 |") for n, v, c in islands]
        L.append("")
    return "\n".join(L)


def provenance():
    """The tree the record is made from (runs/tree.py); a tree git cannot tell stops the record."""
    sys.path.insert(0, os.path.join(ROOT, "runs"))
    import tree
    return tree.describe(ROOT)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt,ff_hot")
    ap.add_argument("--out", default="build/signoff/poweroff")
    ap.add_argument("--gds", default="build/layout/zv_ofc.gds")
    ap.add_argument("--record")
    a = ap.parse_args(argv)
    corners = [c for c in a.corner.split(",") if c]
    results = {}
    try:
        drawn = gds_islands(os.path.join(ROOT, a.gds))
        islands = check_islands(read(os.path.join(ROOT, "runs", "poweroff_dnw.sp")), drawn)
        for c in corners:
            for bench, words in BENCHES.items():
                out = os.path.abspath(os.path.join(a.out, f"{bench}_{c}"))
                results[f"{c}, {words}"] = run_corner(bench, c, out)
    except PathError as exc:
        print(f"poweroff_paths: FAIL: {exc}", file=sys.stderr)
        return 1
    text = report(results)
    print(text)
    if a.record:
        tree = provenance()
        cmd = f"python3 runs/poweroff_paths.py --corner {a.corner} --out {a.out} --record {a.record}"
        isl = ", ".join(f"{ar:g} um2 / {pe:g} um" for ar, pe in islands)
        head = ["# Power-off paths: where vcm's current goes with vdd and vddd at 0", "",
                f"Generated by runs/poweroff_paths.py (`make poweroff`) from {tree}; do not edit by hand. "
                f"Command: `{cmd}`.", "",
                "The whole IP with vdd = vddd = 0, vcm driven at 2.5 V behind 10 ohm, vin at vcm through "
                "the 200 ohm source, every tap and fs line low through 1 kohm (the start-up bench's "
                "vcm-first case held as an operating point); the OFC cell in both stages as its extracted "
                "layout with parallel fingers merged, the other blocks as schematics. Each corner is run "
                "twice: as every IP run simulates it (runs/poweroff.sp), where no device stands for the "
                "p-well to deep n-well junctions, and with them added (runs/poweroff_dnw.sp): a diode "
                f"from each drawn p-well island (four: {ISLAND_WORDS}; area and perimeter, smallest "
                f"first: {isl}; measured from the drawn GDS, deep n-well less n-well, and checked "
                "against the deck at each run) "
                "to vdd, with the kit's junction saturation currents per area and perimeter and its "
                "emission coefficient (DC only).", "",
                "Each path is one element's current into a supply net (vdd, vddd or ground), named by "
                "what it crosses; share is of the pin's current; 'its other terminals' are the nets that "
                "feed it and their voltages. The paths add to the pin current and every node's currents "
                "to zero, or the run fails.", ""]
        with open(a.record, "w") as fh:
            fh.write("\n".join(head) + "\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
