"""The X-port current of both OFC stages at code 0, broken down by branch, at the operating point.

usage: python3 runs/xport_dc.py            a command bench (runs/extra.toml, xport_dc): one
                                           corner, run by signoff with SIGNOFF_* set
       python3 runs/xport_dc.py record RUN_SPEC OUT.md CORNERS "COMMAND"
                                           the record from the spec/ folder of such a run

At each corner the whole IP (benches/inc/dut.inc, code 0) is solved three times, with the OFC
cell as the IP's runs simulate it (its extraction with parallel fingers merged, as signoff
hands it over), as Magic extracted it (one device a finger, build/extracted/zv_ofc.spice) and
as its schematic (ip/ofc.spice and its three blocks). In a copy of each netlist, written in
the run folder, every MOS terminal on the nodes x, dn, dp, zc (zv_ccii's z, zv_tia's input)
and g gets a 0 V source in series, so that every node's currents are read exactly, junctions
included, and each node's sum is checked (x's is the port's current into the ladder).

With a, b the currents of the P z-mirror's diode cascode (into dn, which MNx carries to x,
through its cascode MNxc where the cell has one) and its output cascode (into zc: MPC2, or
MPC3 where MPC2 is cascoded again), c, d those of the N z-mirror (out of dp, from MPx, and out
of zc), e the transimpedance stage's sink (out of zc) and f its common-gate device (into zc,
carrying the g node's source current h):

    I_X = a - c = (a - b) - (c - d) + (e - f),   since b - d = e - f at zc;

the three terms are the P mirror's copy error, the N mirror's, and the current that the
transimpedance stage's input asks of z (e - h, its sink less its source, and h - f, the g
node's other currents). What they leave (rest: body currents of MNx, its cascode and MPx, and
junctions on MNx's cascode node dx) is printed, and more than 10 nA fails the run. No other
branch reaches x at DC; the output stage's z replica and its mirrors drive the cell's z pin,
which both stages tie to vdd, and are off with ze on vss.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=12
set ngbehavior=hsa
"""

ERROR_RE = re.compile(r"^\s*(error|fatal)\b|\berror:|no such (vector|node)|simulation\(s\) aborted"
                      r"|cannot recover|singular matrix|unknown subckt|could not find|not available|"
                      r"is not a valid", re.I)

STAGES = ("xofc1", "xofc2")
VARIANTS = ("merged", "fingers", "schematic")
VARIANT_WORDS = {"merged": "extracted, fingers merged (the IP's runs)",
                 "fingers": "extracted, one device a finger (Magic's netlist)",
                 "schematic": "schematic (ip/ofc.spice)"}

# the nodes read, by their names in the flat (extracted) cell; in the schematic, the blocks'
# own nets and the names they take in the cell
NODES = ("x", "xcc_dn", "xcc_dp", "zc", "g")
SCHEMATIC_NETS = {"zv_ccii": {"x": "x", "dn": "xcc_dn", "dp": "xcc_dp", "z": "zc"},
                  "zv_tia": {"in": "zc", "g": "g"},
                  "zv_cfol": {"g": "g"}}
SCHEMATIC_PREFIX = {"zv_ccii": "xcc", "zv_tia": "xtia", "zv_cfol": "xfol"}

# branches by device type and the (flat) nets of drain and source
# (a cell with MNx cascoded by MNxc and MPC2 by MPC3 has MNx on x and dx, MPC3 on zc and zq)
ROLES = (("MNx", "n", {"x", "xcc_dn"}), ("MNx", "n", {"x", "xcc_dx"}), ("MNxc", "n", {"xcc_dn", "xcc_dx"}),
         ("MPx", "p", {"x", "xcc_dp"}),
         ("MPC1", "p", {"xcc_dn", "xcc_sp1"}), ("MPC2", "p", {"zc", "xcc_sp2"}), ("MPC3", "p", {"zc", "xcc_zq"}),
         ("MNC1", "n", {"xcc_dp", "xcc_sn1"}), ("MNC2", "n", {"zc", "xcc_sn2"}),
         ("MNS", "n", {"zc", "vss"}), ("MNG", "n", {"g", "zc"}), ("MPSc", "p", {"g", "xtia_gs"}))

MOS_RE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__([np])fet_\S+)(.*)$", re.I)


# the largest current that the three terms may leave unexplained (A): 10 nA moves the output
# by about 0.06 mV at code 0 (some 5.5 kohm from I_X2 to vout - vcm)
REST_MAX = 10e-9


class XportError(RuntimeError):
    pass


# ---- netlists -------------------------------------------------------------------------------

def subckt_blocks(text):
    """{name: (start, end)} line spans of each .subckt ... .ends in text (continuations joined
    first)."""
    lines = join_continuations(text)
    spans, name, start = {}, None, 0
    for i, line in enumerate(lines):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            name, start = low.split()[1], i
        elif low.startswith(".ends") and name:
            spans[name] = (start, i)
            name = None
    return lines, spans


def join_continuations(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def instrument(lines, span, nets, flat, devices):
    """Puts a 0 V source in series with every MOS terminal of the block (lines[span]) that lies
    on one of nets {local: flat name}. Appends (device, type, flat nets d g s b, terminal,
    flat node, source name) to devices; returns the block's new lines."""
    start, end = span
    block, extra = [], []
    for line in lines[start:end + 1]:
        mt = MOS_RE.match(line.strip())
        if not mt:
            block.append(line)
            continue
        name, term, model, kind, rest = mt.group(1), list(mt.groups()[1:5]), mt.group(6), mt.group(7).lower(), mt.group(8)
        flat_nets = [flat(t) for t in term]
        for k, t in enumerate(term):
            if t.lower() in nets:
                src = f"vam{len(devices)}"
                new = f"{t}__am{len(devices)}"
                extra.append(f"{src} {t} {new} 0")
                devices.append((name, kind, flat_nets, "dgsb"[k], nets[t.lower()], src))
                term[k] = new
        block.append(" ".join([name] + term + [model]) + rest)
    return block[:-1] + extra + block[-1:]


def variant_netlist(variant, given):
    """The cells' netlist with zv_ofc as the variant has it, instrumented. Returns (text,
    devices, prefix) where prefix maps a source to its path below the OFC instance."""
    lines, spans = subckt_blocks(given)
    if "zv_ofc" not in spans:
        raise XportError("the cells' netlist has no zv_ofc")
    s, e = spans["zv_ofc"]
    given_ofc = lines[s:e + 1]
    if any(ln.strip().lower().startswith("xcc ") for ln in given_ofc):
        raise XportError("signoff handed over the schematic cell: run without --schematic")
    others = lines[:s] + lines[e + 1:]
    devices = []
    if variant == "merged":
        ofc = given_ofc
    elif variant == "fingers":
        path = os.path.join(ROOT, "build", "extracted", "zv_ofc.spice")
        if not os.path.isfile(path):
            raise XportError(f"missing {path} (make extract)")
        fl, fs = subckt_blocks(open(path).read())
        if "zv_ofc" not in fs:
            raise XportError(f"{path} has no zv_ofc")
        ofc = fl[fs["zv_ofc"][0]:fs["zv_ofc"][1] + 1]
    if variant in ("merged", "fingers"):
        nets = {n: n for n in NODES}
        new = instrument(ofc, (0, len(ofc) - 1), nets, lambda t: t.lower(), devices)
        paths = {d[5]: d[5] for d in devices}
        return "\n".join(others + new) + "\n", devices, paths
    text = "".join(open(os.path.join(ROOT, "ip", f)).read() + "\n"
                   for f in ("ofc.spice", "ccii.spice", "tia.spice", "cfol.spice"))
    sl, ss = subckt_blocks(text)
    out, paths = [], {}
    if "zv_ofc" not in ss:
        raise XportError("the schematic has no zv_ofc")
    top = sl[ss["zv_ofc"][0]:ss["zv_ofc"][1] + 1]
    out += top
    # each block's ports take the names of the cell's nets on its instance line
    inst = {}
    for line in top:
        f = line.split()
        if f and f[0].lower() in ("xcc", "xtia", "xfol"):
            inst[f[-1].lower()] = [n.lower() for n in f[1:-1]]
    for sub in ("zv_ccii", "zv_tia", "zv_cfol"):
        if sub not in ss or sub not in inst:
            raise XportError(f"the schematic has no {sub} in zv_ofc")
        pre = SCHEMATIC_PREFIX[sub]
        ports = [n.lower() for n in sl[ss[sub][0]].split()[2:]]
        if len(ports) != len(inst[sub]):
            raise XportError(f"{sub}: {len(ports)} ports against {len(inst[sub])} nets on its instance")
        port_net = dict(zip(ports, inst[sub]))

        def flat(t, pre=pre, port_net=port_net):
            t = t.lower()
            return port_net.get(t, f"{pre}_{t}")
        n0 = len(devices)
        out += instrument(sl, ss[sub], SCHEMATIC_NETS[sub], flat, devices)
        for dev in devices[n0:]:
            paths[dev[5]] = f"{pre}.{dev[5]}"
    return "\n".join(others + out) + "\n", devices, paths


# ---- the runs ---------------------------------------------------------------------------------

# nodes whose voltages explain the mirrors' copy errors (flat names)
VNODES = ("xcc_dn", "xcc_dp", "zc", "g", "xcc_sp1", "xcc_sp2", "xcc_sn1", "xcc_sn2")


def node_path(variant, net):
    """A flat net's name below the OFC instance in the variant's netlist."""
    if variant == "schematic":
        for pre in SCHEMATIC_PREFIX.values():
            if net.startswith(pre + "_"):
                return pre + "." + net[len(pre) + 1:]
    return net


def deck(env, cells, devices, paths, variant):
    reads = []
    for stage in STAGES:
        vs = " ".join(f"v(xdut.{stage}.{node_path(variant, n)})" for n in VNODES)
        reads.append(f"print {vs} >> xport_read.txt")
    for stage in STAGES:
        for dev in devices:
            reads.append(f"print v.xdut.{stage}.{paths[dev[5]]}#branch >> xport_read.txt")
    nodes = " ".join(f"v(xdut.{n})" for n in ("x1", "x2", "y2", "w1")) + " v(vdd)"
    return f"""* Zarvia: the X-port current by branch at code 0, the whole IP at its operating point
.include {env['header']}
.include {cells}
.param code=0 vin_ac=0 vin_amp=0 fin=1meg rcm=10 tone_td=0
.include {ROOT}/benches/inc/dut.inc
.include {ROOT}/benches/inc/lines.inc
.include {ROOT}/ip/lad1.spice
.include {ROOT}/ip/lad2.spice
.include {ROOT}/ip/cc.spice
.include {ROOT}/ip/vga.spice
.control
set num_threads=1
shell rm -f xport_read.txt
op
print v(vout) v(vcm) {nodes} >> xport_read.txt
{chr(10).join(reads)}
.endc
.end
"""


def run(rundir, name, text):
    path = os.path.join(rundir, name + ".sp")
    log = os.path.join(rundir, name + ".log")
    with open(os.path.join(rundir, ".spiceinit"), "w") as fh:
        fh.write(SPICEINIT)
    with open(path, "w") as fh:
        fh.write(text)
    out = os.path.join(rundir, "xport_read.txt")
    if os.path.exists(out):
        os.remove(out)
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", path], cwd=rundir, stdout=fh, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        raise XportError(f"ngspice {name}.sp exit {proc.returncode} (see {log})")
    for line in open(log):
        if ERROR_RE.search(line):
            raise XportError(f"ngspice {name}.sp: {line.strip()} (see {log})")
    if not os.path.exists(out):
        raise XportError(f"ngspice {name}.sp wrote no xport_read.txt (see {log})")
    vals = {}
    for line in open(out):
        mt = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if mt:
            vals[mt.group(1).lower()] = float(mt.group(2))
    return vals


def role(kind, nets):
    ds = {nets[0], nets[2]}
    for name, k, want in ROLES:
        if k == kind and ds == want:
            return name
    return None


def breakdown(vals, devices, paths, stage):
    """{node: {label: current into the node (A)}} and the stage's terms."""
    nodes = {n: {} for n in NODES}
    for dev in devices:
        name, kind, nets, term, node, src = dev
        key = f"v.xdut.{stage}.{paths[src]}#branch"
        if key not in vals:
            raise XportError(f"no reading of {key}")
        cur = -vals[key]                              # into the node, out of the device
        r = role(kind, nets)
        if term in "gb" or r is None:
            label = f"{'gates' if term == 'g' else 'bodies' if term == 'b' else 'other'}"
            if term in "ds" and r is None:
                label = f"other {kind}fet ({nets[0]}, {nets[2]})"
        else:
            label = r
        nodes[node][label] = nodes[node].get(label, 0.0) + cur
    for n in ("xcc_dn", "xcc_dp", "zc", "g"):
        if abs(sum(nodes[n].values())) > 1e-9:
            raise XportError(f"{stage}: the currents at {n} sum to {sum(nodes[n].values()):.3g} A")
    ix = sum(nodes["x"].values())
    pout = [r for r in ("MPC2", "MPC3") if r in nodes["zc"]]
    if len(pout) != 1:
        raise XportError(f"{stage}: P z-mirror outputs on zc: {pout or 'none'}")
    for r, n in (("MPC1", "xcc_dn"), ("MNC1", "xcc_dp"), (pout[0], "zc"), ("MNC2", "zc"),
                 ("MNS", "zc"), ("MNG", "zc"), ("MPSc", "g")):
        if r not in nodes[n]:
            raise XportError(f"{stage}: no {r} on {n}")
    a, c = nodes["xcc_dn"]["MPC1"], -nodes["xcc_dp"]["MNC1"]
    b, d = nodes["zc"][pout[0]], -nodes["zc"]["MNC2"]
    e, f = -nodes["zc"]["MNS"], nodes["zc"]["MNG"]
    h = nodes["g"]["MPSc"]
    terms = {"ix": ix, "pmirror": a - b, "nmirror": -(c - d), "tia": e - f, "tia_src": e - h,
             "tia_g": h - f, "a": a, "b": b, "c": c, "d": d, "e": e, "f": f, "h": h}
    # what the three terms leave: junction and body currents off the read nodes' branches (MNx's
    # cascode node dx and the devices' bodies), printed; more than REST_MAX is not a breakdown
    terms["rest"] = ix - (terms["pmirror"] + terms["nmirror"] + terms["tia"])
    if abs(terms["rest"]) > REST_MAX:
        raise XportError(f"{stage}: the terms do not add up to the port's current "
                         f"({terms['rest'] * 1e9:.3g} nA left, over {REST_MAX * 1e9:.0f} nA)")
    return nodes, terms


def bench():
    env = {}
    for key in ("HEADER", "NETLIST", "DIR", "CORNER"):
        val = os.environ.get("SIGNOFF_" + key)
        if not val:
            raise XportError(f"SIGNOFF_{key} is not set: run through signoff")
        env[key.lower()] = val
    rundir = env["dir"]
    os.makedirs(rundir, exist_ok=True)
    given = open(env["netlist"]).read()
    table = []
    for variant in VARIANTS:
        text, devices, paths = variant_netlist(variant, given)
        cells = os.path.join(rundir, f"cells_{variant}.spice")
        with open(cells, "w") as fh:
            fh.write(text)
        vals = run(rundir, f"xport_{variant}", deck(env, cells, devices, paths, variant))
        for k in ("v(vout)", "v(vcm)", "v(xdut.x2)", "v(xdut.y2)", "v(xdut.w1)", "v(xdut.x1)"):
            if k not in vals:
                raise XportError(f"{variant}: no reading of {k}")
        vo = vals["v(vout)"] - vals["v(vcm)"]
        print(f"{variant}_vout_mv = {vo * 1e3:.6g}")
        print(f"{variant}_w1_mv = {(vals['v(xdut.w1)'] - vals['v(vcm)']) * 1e3:.6g}")
        print(f"{variant}_x2y2_mv = {(vals['v(xdut.x2)'] - vals['v(xdut.y2)']) * 1e3:.6g}")
        for st, stage in enumerate(STAGES, 1):
            nodes, t = breakdown(vals, devices, paths, stage)
            for k in ("ix", "pmirror", "nmirror", "tia", "tia_src", "tia_g", "rest"):
                print(f"{variant}_s{st}_{k}_ua = {t[k] * 1e6:.6g}")
            for k in "abcdefh":
                print(f"{variant}_s{st}_{k}_ua = {t[k] * 1e6:.8g}")
            if st == 2:
                print(f"{variant}_rsense_kohm = {vo / t['ix'] / 1e3:.6g}")
            for n in VNODES:
                key = f"v(xdut.{stage}.{node_path(variant, n)})"
                if key not in vals:
                    raise XportError(f"{variant}: no reading of {key}")
                print(f"{variant}_s{st}_v_{n} = {vals[key]:.8g}")
            vdd = vals["v(vdd)"]
            for k, n in (("mpm1", "xcc_sp1"), ("mpm2", "xcc_sp2")):
                vsd = vdd - vals[f"v(xdut.{stage}.{node_path(variant, n)})"]
                print(f"{variant}_s{st}_vsd_{k} = {vsd:.8g}")
            for node, parts in nodes.items():
                for label, cur in sorted(parts.items()):
                    table.append(f"{variant} s{st} {node} {label.replace(' ', '_')} {cur:.9e}")
    with open(os.path.join(rundir, "xport_nodes.txt"), "w") as fh:
        fh.write("# variant stage node branch current_into_node_A\n" + "\n".join(table) + "\n")
    return 0


# ---- the record -----------------------------------------------------------------------------

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(folder):
    vals = {}
    for name in ("command.log", "run.log", "post.log"):
        p = os.path.join(folder, name)
        if os.path.isfile(p):
            for line in open(p, errors="replace"):
                mt = LINE.match(line)
                if mt:
                    vals[mt.group(1)] = float(mt.group(2))
    return vals


def record(spec, out, corners, command):
    sys.path.insert(0, os.path.join(ROOT, "runs"))
    import tree as tree_state
    tree = tree_state.describe(ROOT)     # runs/tree.py: a tree git cannot tell stops the record
    figs = {}
    for c in corners:
        folder = os.path.join(spec, "xport_dc", c)
        f = figures(folder)
        need = [f"{v}_s{s}_{k}_ua" for v in VARIANTS for s in (1, 2)
                for k in ("ix", "pmirror", "nmirror", "tia", "tia_src", "rest") + tuple("abcdefh")]
        need += [f"{v}_{k}" for v in VARIANTS for k in ("vout_mv", "w1_mv", "x2y2_mv", "rsense_kohm",
                                                      "s2_vsd_mpm1", "s2_vsd_mpm2")]
        need += [f"{v}_s2_v_{n}" for v in VARIANTS for n in VNODES]
        missing = [n for n in need if n not in f]
        if missing:
            raise XportError(f"{folder}: missing {', '.join(missing[:4])}")
        figs[c] = f
    L = ["# The X-port current by branch at code 0 (output DC)", "",
         f"Generated by runs/xport_dc.py from the run of {tree}; do not edit by hand. Command:", "",
         "```", command, "```", "",
         "The whole IP at its operating point, code 0, fs low; benches/inc/dut.inc. The OFC cell in",
         "three forms: " + "; ".join(f"{v}: {w}" for v, w in VARIANT_WORDS.items()) + ".",
         "Currents in uA; I_X is the current out of the cell's x pin into the ladder's sense path",
         "(negative: into the cell, which raises W above vcm by |I_X| times Zf).",
         "I_X = P mirror + N mirror + TIA input, with P mirror = a - b (the P z-mirror's diode-side",
         "cascode current less its output's), N mirror = d - c (the N z-mirror's output less its",
         "diode side), TIA input = e - f (the transimpedance stage's sink less its common-gate",
         "current), e - h its sink less its own source; rest is what the three terms leave (junction",
         "and body currents, at most 10 nA or the run fails); runs/xport_dc.py says how each is read.", ""]
    L += ["## The output's DC and the X-port currents", "",
          "| corner | cell | vout - vcm (mV) | X2 - Y2 (mV) | (vout - vcm)/I_X2 (kohm) | I_X2 | I_X1 | W1 - vcm (mV) |",
          "|---|---|---|---|---|---|---|---|"]
    for c in corners:
        f = figs[c]
        for v in VARIANTS:
            L.append(f"| {c} | {v} | {f[v + '_vout_mv']:.2f} | {f[v + '_x2y2_mv']:.3f} | "
                     f"{f[v + '_rsense_kohm']:.3f} | {f[v + '_s2_ix_ua']:.3f} | {f[v + '_s1_ix_ua']:.3f} | "
                     f"{f[v + '_w1_mv']:.2f} |")
    for st in (2, 1):
        L += ["", f"## Stage {st}: the branches", "",
              "| corner | cell | I_X | P mirror | N mirror | TIA input | of it: sink - source | rest | a (MPC1) | b (MPC2 or MPC3) | c (MNC1) | d (MNC2) | e (MNS) | f (MNG) | h (MPSc) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for c in corners:
            f = figs[c]
            for v in VARIANTS:
                p = f"{v}_s{st}_"
                L.append(f"| {c} | {v} | " + " | ".join(f"{f[p + k + '_ua']:.3f}" for k in
                         ("ix", "pmirror", "nmirror", "tia", "tia_src", "rest", "a", "b", "c", "d", "e", "f", "h")) + " |")
    L += ["", "## Stage 2's z mirrors and the transimpedance input: where they sit", "",
          "The P z-mirror's devices MPM1 (diode side, under MPC1 and dn) and MPM2 (output, under "
          "MPC2 (and MPC3) and zc); the N mirror's MNM1 and MNM2 at sn1 and sn2 (V).", "",
          "| corner | cell | Vsd MPM1 | Vsd MPM2 | V(dn) | V(zc) | V(sn1) | V(sn2) | V(dp) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        f = figs[c]
        for v in VARIANTS:
            p = f"{v}_s2_"
            L.append(f"| {c} | {v} | " + " | ".join(f"{f[p + k]:.4f}" for k in
                     ("vsd_mpm1", "vsd_mpm2", "v_xcc_dn", "v_zc", "v_xcc_sn1", "v_xcc_sn2", "v_xcc_dp")) + " |")
    L += ["", "## The largest branch term", ""]
    for c in corners:
        for st in (2, 1):
            f = figs[c]
            v = "merged"
            p = f"{v}_s{st}_"
            terms = {"P mirror": f[p + "pmirror_ua"], "N mirror": f[p + "nmirror_ua"], "TIA input": f[p + "tia_ua"]}
            big = max(terms, key=lambda k: abs(terms[k]))
            L.append(f"- {c}, stage {st}, {VARIANT_WORDS[v]}: I_X {f[p + 'ix_ua']:.2f} uA, the largest "
                     f"term {big} at {terms[big]:.2f} uA.")
    with open(out, "w") as fh:
        fh.write("\n".join(L) + "\n")


def main(argv):
    try:
        if len(argv) == 1:
            return bench()
        if len(argv) == 6 and argv[1] == "record":
            record(argv[2], argv[3], argv[4].split(","), argv[5])
            return 0
    except (XportError, OSError) as exc:
        print(f"xport_dc: {exc}", file=sys.stderr)
        return 1
    print(__doc__.strip().splitlines()[2], file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
