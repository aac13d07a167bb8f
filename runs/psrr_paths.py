"""Supply rejection broken down by path: every block of the IP on its own vdd source.

usage (a command bench, runs/psrr_paths.toml):  python3 runs/psrr_paths.py
       the record:  python3 runs/psrr_paths.py record RUN_FOLDER OUT.md STATUS COMMAND...

At signoff's corner it copies the cells that signoff gives ($SIGNOFF_NETLIST: the extracted
OFC with its fingers merged, zv_bias, zv_sw, zv_sw0) and ip/lad1, lad2, cc and vga into split
copies in the run folder, in which each path's vdd terminals go to a node of their own (PATHS
below); the copies are made for each code, since the ladders' on and off switches differ.
The bench holds each node at vdd with its own source and puts 1 V AC on one at a time, all
others AC 0, on one operating point; by superposition the paths' contributions at vout sum
to the whole. Two checks must hold, or the run fails: the sum equals a run with every source
at 1 V AC, and that run equals the unsplit IP's (the psrr bench's circuit). Prints each path's
share of vdd to vout at 10 MHz and writes paths_cCODE.csv for the record.
"""

import cmath
import datetime
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import zvmodel as zm  # noqa: E402

CODES = (35, 0)
SPOTS = (1e5, 1e6, 1e7)
AC = "ac dec 10 10k 100meg"      # a decade's end: ngspice keeps each decade on a point
SUM_TOL = 1e-6          # sum of the paths against all sources together, relative
WHOLE_TOL = 1e-3        # split netlist against the unsplit IP, relative

# ---- the paths ------------------------------------------------------------------------------
# in each OFC (extracted, flat: devices are renumbered, nets keep the blocks' prefixes xcc_,
# xtia_, xfol_), a device's vdd terminals follow the block of its other nets, a capacitor to
# vdd the block of its other net
OFC_PATHS = [
    ("ccnc", "zv_ccii nc: the devices on nc with a vdd terminal (MNfc and MNxr drains, MPSCc's well), nc's wire to vdd"),
    ("cczm", "zv_ccii z mirrors, PMOS, whole: MPM1/2, MPC1/2 and their cascode-gate diode MPCB (dn, "
             "the mirror's diode, carries Cgd of MNx onto nc; MPC2 drives zc), where the cell has them MPC3 "
             "and its gate line vcq (MPQ1, MPQ2, XCDQ), their nets' wires"),
    ("ccpc", "zv_ccii pc: pc's wire to vdd (no device on pc has a vdd terminal but the P trim pair, "
             "which is counted with the pairs)"),
    ("ccwl", "zv_ccii islands: the xr and na wells' capacitance to vdd"),
    ("cctrim", "zv_ccii x - y trim pairs (MT2's drain; the P pair's well under MT3, MT4, MT6c), tp and tn wires"),
    ("ccrest", "zv_ccii rest: every PMOS with its source on vdd and its gate on the vbp, vcp1 or vbpu "
               "line (the current sources MPSC, MPSA, MT6, the ibt and ibo copies, MPR2, MPK1, and "
               "the references MPR/MPRc, MPRu, MPK2), every other zv_ccii element on vdd (cascodes' "
               "wells, dummies), x and y wires"),
    ("tia", "zv_tia: every device with a vdd terminal, g's and its own nets' wires"),
    ("fol", "zv_cfol: every device with a vdd terminal, its own nets' wires"),
    ("folw", "zv_cfol islands: the w and na wells' capacitance to vdd"),
    ("wir", "wires of the nets between blocks (zc, ibt, ibo) to vdd; the shorted dummies"),
    ("z", "the z pin, returned to vdd (zv_cfol's z mirror drains)"),
]
SW_PATHS = [
    ("tg", "the transmission gates' PMOS n-wells"),
    ("drvon", "the final gate drivers of the code's on switch (its NMOS gate level)"),
    ("drvoff", "the final gate drivers of the off switches (their PMOS gate level)"),
    ("logic", "the rest of the switch cells: latch, level shift, earlier driver stages, MIM returns"),
]
CC_PATHS = [("tg", "the fast-settle switch's PMOS n-well"),
            ("drv", "its final gate drivers (off: its PMOS gate level)"),
            ("logic", "the rest of its cell")]


def path_list():
    """(node, label, words) for every path, in the record's order."""
    out = []
    for st in (1, 2):
        out += [(f"vdd_s{st}_{k}", f"stage {st} {k}", w) for k, w in OFC_PATHS]
    out.append(("vdd_bias", "bias", "zv_bias, the whole block"))
    for lad in (1, 2):
        out += [(f"vdd_l{lad}_{k}", f"ladder {lad} {k}", w) for k, w in SW_PATHS]
    out += [(f"vdd_cc_{k}", f"coupling {k}", w) for k, w in CC_PATHS]
    return out


class SplitError(Exception):
    pass


# ---- netlist text -----------------------------------------------------------------------------

def fold(text):
    """Lines without comments, '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SplitError("a continuation line opens the text")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckts(text):
    """name -> (ports, params text, body lines); a name defined twice must be the same."""
    out = {}
    cur = None
    for line in fold(text):
        w = line.split()
        if w[0].lower() == ".subckt":
            if cur is not None:
                raise SplitError(f"{w[1]} opens inside {cur[0]}")
            ports = [t for t in w[2:] if "=" not in t]
            params = " ".join(t for t in w[2:] if "=" in t)
            cur = (w[1].lower(), ports, params, [])
        elif w[0].lower() == ".ends":
            if cur is None:
                raise SplitError(".ends outside a subcircuit")
            name, ports, params, body = cur
            if name in out and out[name] != (ports, params, body):
                raise SplitError(f"{name} is defined twice, differently")
            out[name] = (ports, params, body)
            cur = None
        elif cur is not None:
            cur[3].append(line)
    if cur is not None:
        raise SplitError(f"{cur[0]} is not closed")
    return out


def instance(line, cells):
    """(name, nodes, cell, params) of an X line whose cell is in cells."""
    w = line.split()
    params = [t for t in w[1:] if "=" in t]
    rest = [t for t in w[1:] if "=" not in t]
    cell = rest[-1].lower()
    if cell not in cells:
        raise SplitError(f"{w[0]}: unknown cell {cell}")
    nodes = rest[:-1]
    if len(nodes) != len(cells[cell][0]):
        raise SplitError(f"{w[0]}: {len(nodes)} nodes for {cell}'s {len(cells[cell][0])} ports")
    return w[0], nodes, cell, params


P_BIAS = {"xcc_vbp", "xcc_vcp1", "xcc_vbpu"}     # zv_ccii's PMOS bias lines, referred to vdd


def ofc_group(tokens):
    """The path of a device (d g s b) or capacitor of the extracted OFC from its nets (vdd
    excluded). A PMOS whose source sits on vdd goes with the bias line on its gate, so that a
    current source and its reference move together."""
    nets = [t for t in tokens if t not in ("vdd", "vss")]
    if len(tokens) == 4 and tokens[1] in P_BIAS and "vdd" in (tokens[0], tokens[2]):
        return "ccrest"
    if not nets:
        return "wir"                                   # shorted dummy: all on vdd
    blocks = {n.split("_", 1)[0] for n in nets if re.match(r"x(cc|tia|fol)_", n)}
    if len(blocks) > 1:
        raise SplitError(f"nets of two blocks on one element: {tokens}")
    if blocks == {"xcc"} or (not blocks and set(nets) <= {"x", "y", "tp", "tn"}):
        if set(nets) & {"tp", "tn", "xcc_tcn", "xcc_tcp", "xcc_tps", "xcc_tcs"}:
            return "cctrim"                            # a pair and its tail share one well
        if "xcc_nc" in nets:
            return "ccnc"
        if "xcc_pc" in nets:
            return "ccpc"
        if set(nets) & {"xcc_dn", "xcc_sp1", "xcc_sp2", "xcc_vcp", "xcc_zq", "xcc_vcq", "xcc_q1"}:
            return "cczm"
        if set(nets) <= {"xcc_xr", "xcc_na"}:
            return "ccwl"
        return "ccrest"
    if blocks == {"xtia"} or (not blocks and nets == ["g"]):
        return "tia"
    if blocks == {"xfol"} or (not blocks and nets in (["w"], ["ze"])):   # ze: zv_cfol's enable pin
        if set(nets) <= {"w", "xfol_na"} and len(tokens) == 2:
            return "folw"
        return "fol"
    if not blocks and set(nets) <= {"zc", "ibt", "ibo", "z"}:
        return "wir"
    raise SplitError(f"no block for an element on {tokens}")


def split_ofc(cells):
    """zv_ofc_s: the extracted OFC with its vdd terminals on the paths' ports. Returns the text
    and, for the record, each path's elements."""
    ports, params, body = cells["zv_ofc"]
    if ports not in (["y", "x", "w", "z", "vdd", "vss", "ib", "tp", "tn"],
                     ["y", "x", "w", "z", "vdd", "vss", "ib", "tp", "tn", "ze"]):
        raise SplitError(f"zv_ofc's ports changed: {ports}")
    members = {k: [] for k, _ in OFC_PATHS}
    out = []
    for line in body:
        w = line.split()
        kind = w[0][0].lower()
        if "vdd" not in w:
            out.append(line)
            continue
        if kind == "x" and len(w) > 5 and "fet" in w[5]:
            terms = w[1:5]
            grp = ofc_group(terms)
            w[1:5] = [f"v{grp}" if t == "vdd" else t for t in terms]
        elif kind == "c" and len(w) == 4:
            grp = ofc_group(w[1:3])
            w[1:3] = [f"v{grp}" if t == "vdd" else t for t in w[1:3]]
        else:
            raise SplitError(f"an element on vdd of no known kind: {line}")
        members[grp].append(w[0])
        out.append(" ".join(w))
    head = ".subckt zv_ofc_s y x w z " + " ".join(f"v{k}" for k, _ in OFC_PATHS if k != "z") + \
        " vss ib tp tn" + (" ze" if "ze" in ports else "")
    # the z pin keeps its port: the bench's zv_vga_s puts it on its own node
    return "\n".join([head] + out + [".ends zv_ofc_s"]), members


SW_DRIVERS = ("xgnp", "xgpp")           # the final stages that set gn's and gp's levels
SW_TG = ("xtp",)


def split_sw(cells):
    """zv_sw_core_s, zv_sw_s, zv_sw0_s with two more ports, vtg and vdrv (after vddd)."""
    ports, params, body = cells["zv_sw_core"]
    if ports != ["a", "b", "on", "off", "vdd", "vss", "rq", "rqb", "kq", "kqb"]:
        raise SplitError(f"zv_sw_core's ports changed: {ports}")
    seen = set()
    out = []
    for line in body:
        w = line.split()
        name = w[0].lower()
        if name in SW_TG + SW_DRIVERS:
            node = "vtg" if name in SW_TG else "vdrv"
            if "vdd" not in w[1:5]:
                raise SplitError(f"zv_sw_core {name} has no vdd terminal")
            w[1:5] = [node if t == "vdd" else t for t in w[1:5]]
            seen.add(name)
        out.append(" ".join(w))
    if seen != set(SW_TG + SW_DRIVERS):
        raise SplitError(f"zv_sw_core lacks {set(SW_TG + SW_DRIVERS) - seen}")
    text = [f".subckt zv_sw_core_s {' '.join(ports)} vtg vdrv {params}"] + out + [".ends zv_sw_core_s"]
    for cell in ("zv_sw", "zv_sw0"):
        ports, params, body = cells[cell]
        if ports[-3:] != ["vdd", "vss", "vddd"]:
            raise SplitError(f"{cell}'s ports changed: {ports}")
        text.append(f".subckt {cell}_s {' '.join(ports)} vtg vdrv {params}")
        cores = 0
        for line in body:
            w = line.split()
            if "zv_sw_core" in [t.lower() for t in w]:
                name, nodes, _, prm = instance(line, cells)
                line = " ".join([name] + nodes + ["vtg", "vdrv", "zv_sw_core_s"] + prm)
                cores += 1
            text.append(line)
        if cores != 1:
            raise SplitError(f"{cell} holds {cores} switch cores")
        text.append(f".ends {cell}_s")
    return "\n".join(text)


def split_ladder(cells, cell, on_tap, prefix):
    """A ladder (or zv_cc) whose switches' vdd, vtg and vdrv go to the paths' ports."""
    ports, params, body = cells[cell]
    if "vdd" not in ports:
        raise SplitError(f"{cell} has no vdd port")
    if prefix == "cc":
        new = ["vcc_tg", "vcc_drv", "vcc_logic"]
    else:
        new = [f"v{k}" for k, _ in SW_PATHS]
    i = ports.index("vdd")
    head_ports = ports[:i] + new + ports[i + 1:]
    out = [f".subckt {cell}_s {' '.join(head_ports)} {params}".rstrip()]
    switches = 0
    for line in body:
        w = line.split()
        if not any(t == "vdd" for t in w):
            out.append(line)
            continue
        name, nodes, sub, prm = instance(line, cells)
        if sub not in ("zv_sw", "zv_sw0"):
            raise SplitError(f"{cell} {name}: vdd on {sub}, not a switch")
        tap = int(re.search(r"(\d+)$", name).group(1)) if prefix != "cc" else None
        if prefix == "cc":
            tg, drv, logic = new
        else:
            tg, logic = "vtg", "vlogic"
            drv = "vdrvon" if tap == on_tap else "vdrvoff"
        nodes = [logic if t == "vdd" else t for t in nodes]
        out.append(" ".join([name] + nodes + [tg, drv, sub + "_s"] + prm))
        switches += 1
    out.append(f".ends {cell}_s")
    return "\n".join(out), switches


def split_vga(cells):
    """zv_vga_s: every path on a port of its own; the OFCs' z pins (on vdd) on theirs."""
    ports, params, body = cells["zv_vga"]
    i = ports.index("vdd")
    nodes_all = [p for p, _, _ in path_list()]
    out = [f".subckt zv_vga_s {' '.join(ports[:i] + nodes_all + ports[i + 1:])}"]
    stage = 0
    for line in body:
        w = line.split()
        if not w[0].lower().startswith("x") or "vdd" not in w:
            out.append(line)
            continue
        name, nodes, sub, prm = instance(line, cells)
        sports = cells[sub][0]
        bound = dict(zip(sports, nodes))
        if sub == "zv_bias":
            nodes = ["vdd_bias" if t == "vdd" else t for t in nodes]
            out.append(" ".join([name] + nodes + [sub] + prm))
        elif sub == "zv_ofc":
            stage += 1
            if bound["vdd"] != "vdd" or bound["z"] != "vdd":
                raise SplitError(f"{name}: vdd or z not on vdd")
            sup = [f"vdd_s{stage}_{k}" for k, _ in OFC_PATHS if k != "z"]
            new = [bound[p] for p in ("y", "x", "w")] + [f"vdd_s{stage}_z"] + sup + \
                [bound[p] for p in ("vss", "ib", "tp", "tn", "ze") if p in bound]
            if any(t == "vdd" for t in new):
                raise SplitError(f"{name}: vdd on a port other than vdd and z")
            out.append(" ".join([name] + new + ["zv_ofc_s"] + prm))
        elif sub in ("zv_lad1", "zv_lad2", "zv_cc"):
            tag = {"zv_lad1": "l1", "zv_lad2": "l2", "zv_cc": "cc"}[sub]
            keys = [k for k, _ in (CC_PATHS if tag == "cc" else SW_PATHS)]
            j = sports.index("vdd")
            nodes = nodes[:j] + [f"vdd_{tag}_{k}" for k in keys] + nodes[j + 1:]
            out.append(" ".join([name] + nodes + [sub + "_s"] + prm))
        else:
            raise SplitError(f"zv_vga {name}: vdd on {sub}")
    if stage != 2:
        raise SplitError(f"zv_vga holds {stage} OFCs, not 2")
    out.append(".ends zv_vga_s")
    return "\n".join(out)


def split_netlist(netlist_text, code):
    """The split copies for one code, and the OFC paths' members."""
    cells = subckts(netlist_text)
    for f in ("lad1", "lad2", "cc", "vga"):
        cells.update(subckts(open(os.path.join(ROOT, "ip", f + ".spice")).read()))
    for need in ("zv_ofc", "zv_bias", "zv_sw_core", "zv_sw", "zv_sw0", "zv_vga"):
        if need not in cells:
            raise SplitError(f"no {need} in the netlists")
    ofc, members = split_ofc(cells)
    parts = [ofc, split_sw(cells)]
    counts = {}
    for cell, on_tap, prefix in (("zv_lad1", code // 6, "l1"), ("zv_lad2", code % 6, "l2"),
                                 ("zv_cc", None, "cc")):
        text, n = split_ladder(cells, cell, on_tap, prefix)
        parts.append(text)
        counts[cell] = n
    if counts != {"zv_lad1": 6, "zv_lad2": 6, "zv_cc": 1}:
        raise SplitError(f"switch counts {counts}, expected 6, 6, 1")
    parts.append(split_vga(cells))
    return "\n\n".join(parts) + "\n", members


# ---- decks ----------------------------------------------------------------------------------------

def harness(split):
    """benches/inc/dut.inc, with the IP split and a source for each path when split."""
    lines = []
    found = {"vdd": 0, "xdut": 0}
    for line in fold(open(os.path.join(ROOT, "benches", "inc", "dut.inc")).read()):
        w = line.split()
        if w[0].lower() == "vdd":
            found["vdd"] += 1
            if split:
                lines += [f"vp_{n[4:]} {n} 0 {{vdd}}" for n, _, _ in path_list()]
                continue
        if w[0].lower() == "xdut":
            found["xdut"] += 1
            if split:
                if w[-1].lower() != "zv_vga" or w.count("vdd") != 1:
                    raise SplitError("dut.inc's XDUT line changed")
                i = w.index("vdd")
                w = w[:i] + [n for n, _, _ in path_list()] + w[i + 1:-1] + ["zv_vga_s"]
                line = " ".join(w)
        lines.append(line)
    if found != {"vdd": 1, "xdut": 1}:
        raise SplitError(f"dut.inc: VDD and XDUT lines {found}, expected one each")
    return "\n".join(lines) + "\n"


def deck_split(env, code, split_file):
    runs = ["shell rm -f pp_* all_* sig_*", "save vout vcm", "alter vsrc acmag = 0"]
    srcs = [f"vp_{n[4:]}" for n, _, _ in path_list()]
    for s in srcs:
        runs += [f"alter {s} acmag = 1", AC, "let hr = real(v(vout) - v(vcm))",
                 "let hi = imag(v(vout) - v(vcm))", f"wrdata pp_{s[3:]} hr hi", f"alter {s} acmag = 0"]
    runs += [f"alter {s} acmag = 1" for s in srcs]
    runs += [AC, "let hr = real(v(vout) - v(vcm))", "let hi = imag(v(vout) - v(vcm))", "wrdata all_vdd hr hi"]
    runs += [f"alter {s} acmag = 0" for s in srcs]
    runs += ["alter vsrc acmag = 1", AC, "let hr = real(v(vout) - v(vcm))",
             "let hi = imag(v(vout) - v(vcm))", "wrdata sig hr hi"]
    return (f"* supply paths, code {code}: the IP split, one vdd source a path\n"
            f".include {env['header']}\n.include {env['netlist']}\n.include {split_file}\n"
            f".param code={code} vin_ac=0 vin_amp=0 fin=1meg rcm=10 tone_td=0\n"
            + harness(True) + f".include {ROOT}/benches/inc/lines.inc\n"
            ".control\nset num_threads=1\n" + "\n".join(runs) + "\n.endc\n.end\n")


def deck_whole(env):
    runs = ["shell rm -f whole_c*", "save vout vcm", "alter vsrc acmag = 0", "alter vdd acmag = 1"]
    for c in CODES:
        runs += [f"alter vcode dc = {c}", AC, "let hr = real(v(vout) - v(vcm))",
                 "let hi = imag(v(vout) - v(vcm))", f"wrdata whole_c{c} hr hi"]
    return ("* supply paths: the unsplit IP, vdd to vout, as the psrr bench builds it\n"
            f".include {env['header']}\n.include {env['netlist']}\n"
            ".param code=35 vin_ac=0 vin_amp=0 fin=1meg rcm=10 tone_td=0\n"
            + harness(False) + f".include {ROOT}/benches/inc/lines.inc\n"
            + "".join(f".include {ROOT}/ip/{f}.spice\n" for f in ("lad1", "lad2", "cc", "vga"))
            + ".control\nset num_threads=1\n" + "\n".join(runs) + "\n.endc\n.end\n")


# ---- figures --------------------------------------------------------------------------------------

def read_c(path):
    try:
        f, (h,) = zm.read_complex(path, 1)
    except (zm.BenchError, zm.zvmeas.MeasureError) as exc:
        raise SplitError(str(exc)) from None
    return f, h


def shares(code_dir):
    """Per path: complex contributions over f; the sum; the all-sources run; the signal."""
    contrib = {}
    f0 = None
    for node, _, _ in path_list():
        f, h = read_c(os.path.join(code_dir, f"pp_{node[4:]}"))
        if f0 is not None and (f.shape != f0.shape or np.any(f != f0)):
            raise SplitError(f"pp_{node[4:]}: another frequency grid")
        f0 = f
        contrib[node] = h
    fa, total = read_c(os.path.join(code_dir, "all_vdd"))
    fs, sig = read_c(os.path.join(code_dir, "sig"))
    if np.any(fa != f0) or np.any(fs != f0):
        raise SplitError("the all-sources or signal run has another grid")
    return f0, contrib, total, sig


def at(f, h, f0):
    i = int(np.argmin(np.abs(np.log(f / f0))))
    if abs(f[i] / f0 - 1) > 1e-6:
        raise SplitError(f"{f0} Hz is not a point of the sweep")
    return h[i]


def analyse(rundir):
    """Checks superposition and the split against the whole; writes paths_cCODE.csv; returns
    the figures to print."""
    figs = []
    for code in CODES:
        d = os.path.join(rundir, f"c{code}")
        f, contrib, total, sig = shares(d)
        fw, whole = read_c(os.path.join(rundir, f"whole_c{code}"))
        if np.any(fw != f):
            raise SplitError("the unsplit run has another grid")
        ssum = sum(contrib.values())
        err_sum = float(np.max(np.abs(ssum - total) / np.abs(total)))
        err_whole = float(np.max(np.abs(total - whole) / np.abs(whole)))
        if not err_sum <= SUM_TOL:
            raise SplitError(f"code {code}: the paths sum to the whole within {err_sum:.3g}, not {SUM_TOL}")
        if not err_whole <= WHOLE_TOL:
            raise SplitError(f"code {code}: the split IP differs from the unsplit by {err_whole:.3g}")
        figs += [(f"c{code}_sum_err", err_sum), (f"c{code}_split_err", err_whole)]
        rows = ["path,f_hz,re,im,mag_mv_per_v,phase_deg,share_pct,ratio_pct"]
        for fx in SPOTS:
            tot = at(f, total, fx)
            g = abs(at(f, sig, fx))
            for node, _, _ in path_list() + [("total", None, None)]:
                c = tot if node == "total" else at(f, contrib[node], fx)
                share = 100 * (c * tot.conjugate()).real / abs(tot) ** 2
                rows.append(f"{node},{fx:.6g},{c.real:.9e},{c.imag:.9e},{1e3 * abs(c):.6g},"
                            f"{math.degrees(cmath.phase(c)):.4g},{share:.5g},{100 * abs(c) / abs(tot):.5g}")
            rows.append(f"signal,{fx:.6g},{at(f, sig, fx).real:.9e},{at(f, sig, fx).imag:.9e},"
                        f"{1e3 * g:.6g},{math.degrees(cmath.phase(at(f, sig, fx))):.4g},,")
        with open(os.path.join(rundir, f"paths_c{code}.csv"), "w") as fh:
            fh.write("\n".join(rows) + "\n")
        tot = at(f, total, 1e7)
        g = abs(at(f, sig, 1e7))
        figs += [(f"c{code}_10m_vdd_vout_db", 20 * math.log10(abs(tot))),
                 (f"c{code}_10m_psrr_db", 20 * math.log10(g / abs(tot)))]
        for node, _, _ in path_list():
            c = at(f, contrib[node], 1e7)
            figs.append((f"c{code}_10m_{node[4:]}_pct", 100 * (c * tot.conjugate()).real / abs(tot) ** 2))
    return figs


# ---- the bench --------------------------------------------------------------------------------------

def bench():
    env = zm_env()
    rundir = env["dir"]
    text = open(env["netlist"]).read()
    decks = [("whole", deck_whole(env), [f"whole_c{c}" for c in CODES])]
    members = None
    for code in CODES:
        d = os.path.join(rundir, f"c{code}")
        os.makedirs(d, exist_ok=True)
        split, members = split_netlist(text, code)
        sfile = os.path.join(d, "split.spice")
        with open(sfile, "w") as fh:
            fh.write(f"* generated by runs/psrr_paths.py from {env['netlist']}, code {code}\n" + split)
        decks.append((os.path.join(f"c{code}", "paths"), deck_split(env, code, sfile),
                      [os.path.join(f"c{code}", f"pp_{n[4:]}") for n, _, _ in path_list()]
                      + [os.path.join(f"c{code}", o) for o in ("all_vdd", "sig")]))
    with open(os.path.join(rundir, "ofc_members.txt"), "w") as fh:
        for k, v in members.items():
            fh.write(f"{k} {' '.join(v)}\n")
    for name, body, outs in decks:
        sub = os.path.dirname(name)
        zm.run_ngspice(os.path.join(rundir, sub), os.path.basename(name), body,
                       [os.path.relpath(os.path.join(rundir, o), os.path.join(rundir, sub)) for o in outs])
    return analyse(rundir)


def zm_env():
    env = {}
    for key in ("HEADER", "NETLIST", "DIR", "CORNER"):
        val = os.environ.get("SIGNOFF_" + key)
        if not val:
            raise SplitError(f"SIGNOFF_{key} is not set: run through signoff")
        env[key.lower()] = val
    for key in ("header", "netlist"):
        if not os.path.isfile(env[key]):
            raise SplitError(f"missing {env[key]}")
    os.makedirs(env["dir"], exist_ok=True)
    return env


# ---- the record -----------------------------------------------------------------------------------

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
GROUPS = [
    ("zv_ccii nc (its devices and wire)", ["ccnc"]),
    ("zv_ccii z mirrors (dn, zc)", ["cczm"]),
    ("zv_ccii pc", ["ccpc"]),
    ("zv_ccii islands (xr, na wells)", ["ccwl"]),
    ("zv_ccii trim pairs", ["cctrim"]),
    ("zv_ccii current sources and references", ["ccrest"]),
    ("zv_tia", ["tia"]),
    ("zv_cfol (devices)", ["fol"]),
    ("zv_cfol islands (w, na wells)", ["folw"]),
    ("wires between blocks", ["wir"]),
    ("z pin", ["z"]),
]


def read_csv(path):
    rows = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as exc:
        raise SplitError(f"cannot read {path}: {exc}") from None
    if not lines or not lines[0].startswith("path,f_hz"):
        raise SplitError(f"{path}: no header")
    for line in lines[1:]:
        w = line.split(",")
        if len(w) != 8:
            raise SplitError(f"{path}: garbled line {line!r}")
        rows[(w[0], float(w[1]))] = complex(float(w[2]), float(w[3]))
    return rows


def record(folder, out_md, status, command):
    spec = os.path.join(folder, "spec", "psrr_paths")
    done = [c for c in CORNERS if os.path.isfile(os.path.join(spec, c, "paths_c0.csv"))
            and os.path.isfile(os.path.join(spec, c, "paths_c35.csv"))]
    sys.path.insert(0, os.path.join(ROOT, "runs"))
    import tree
    head = tree.describe(ROOT)          # runs/tree.py: a tree git cannot tell stops the record
    L = ["# Supply rejection by path", "",
         f"Generated by runs/psrr_paths.py ({head}, "
         f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}); do not edit by hand. Command:", "",
         "```", command, "```", "",
         f"Exit status {status}" + ("" if str(status) == "0" else ": a failed run or corner, recorded as failed")
         + f". Corners with results: {', '.join(done) or 'none'}"
         + (f"; without: {', '.join(c for c in CORNERS if c not in done)}." if len(done) < len(CORNERS) else "."),
         "",
         "The IP as the psrr bench builds it (extracted OFC with merged fingers, the other blocks "
         "schematic, the standard harness, vcm's source DC only, the input at rest), with the vdd "
         "terminals of each path below on a source of its own, all at vdd; 1 V AC on one source at a "
         "time. The split copies are generated in the run folder (c35/split.spice, c0/split.spice); "
         "ip/ and layout/ are unchanged. In each OFC, whose extraction is flat, a device's vdd "
         "terminals follow the block prefix of its other nets (xcc_, xtia_, xfol_) and a "
         "capacitor to vdd the block of its other net; the list of elements of each path is "
         "ofc_members.txt in the run folder. Each corner's run checks that the paths sum to a run "
         f"with every source at 1 V AC (within {SUM_TOL:g} relative) and that run to the unsplit "
         f"IP (within {WHOLE_TOL:g}), and fails otherwise.", "",
         "Paths (each in both stages where it is an OFC's):", ""]
    for node, label, words in path_list():
        if node.startswith("vdd_s2_"):
            continue
        L.append(f"- {label.replace('stage 1 ', '')}: {words}")
    L += ["", "Share: the path's contribution projected on the total, Re(c·conj(T))/|T|², in "
          "percent; the shares sum to 100 and a path that cancels others is negative. |c|: its "
          "magnitude at vout per volt on vdd.", ""]
    if not done:
        L.append("No corner finished: nothing to tabulate.")
    summary = []
    for corner in done:
        for code in CODES:
            rows = read_csv(os.path.join(spec, corner, f"paths_c{code}.csv"))
            for fx in (1e7, 1e5):
                tot = rows[("total", fx)]
                sig = rows[("signal", fx)]
                L += [f"## {corner}, code {code}, {fx / 1e6:g} MHz", "",
                      f"vdd to vout {1e3 * abs(tot):.1f} mV/V ({20 * math.log10(abs(tot)):.1f} dB), "
                      f"phase {math.degrees(cmath.phase(tot)):.0f} deg; signal gain "
                      f"{20 * math.log10(abs(sig)):.2f} dB; input-referred rejection "
                      f"{20 * math.log10(abs(sig) / abs(tot)):.1f} dB.", "",
                      "| path | stage 1 share % | stage 1 \\|c\\| mV/V, phase | stage 2 share % | stage 2 \\|c\\| mV/V, phase |",
                      "|---|---|---|---|---|"]
                for label, keys in GROUPS:
                    cells_ = []
                    for st in (1, 2):
                        c = sum(rows[(f"vdd_s{st}_{k}", fx)] for k in keys)
                        cells_ += [f"{100 * (c * tot.conjugate()).real / abs(tot) ** 2:.1f}",
                                   f"{1e3 * abs(c):.2f}, {math.degrees(cmath.phase(c)):.0f}"]
                    L.append(f"| {label} | " + " | ".join(cells_) + " |")
                L += ["", "| path | share % | \\|c\\| mV/V, phase |", "|---|---|---|"]
                for node, label, _ in path_list():
                    if node.startswith("vdd_s"):
                        continue
                    c = rows[(node, fx)]
                    L.append(f"| {label} | {100 * (c * tot.conjugate()).real / abs(tot) ** 2:.1f} | "
                             f"{1e3 * abs(c):.2f}, {math.degrees(cmath.phase(c)):.0f} |")
                L.append("")
                if fx == 1e7:
                    def share(keys, rows=rows, tot=tot):
                        c = sum(rows[(k, fx)] for k in keys)
                        return 100 * (c * tot.conjugate()).real / abs(tot) ** 2
                    nodes = [n for n, _, _ in path_list()]
                    cols = [share([f"vdd_s{s}_{k}" for s in (1, 2)]) for k in ("ccnc", "cczm")]
                    cols.append(share([n for n in nodes if n.startswith("vdd_s") and n[7:] in
                                       ("ccpc", "ccwl", "cctrim", "ccrest")]))
                    cols.append(share([f"vdd_s{s}_tia" for s in (1, 2)]))
                    cols.append(share([n for n in nodes if n.startswith("vdd_s") and n[7:] in
                                       ("fol", "folw", "z", "wir")]))
                    cols.append(share([n for n in nodes if n.startswith(("vdd_l", "vdd_cc"))]))
                    cols.append(share(["vdd_bias"]))
                    top = max((share([n]), lab) for n, lab, _ in path_list())
                    summary.append((corner, code, 20 * math.log10(abs(sig) / abs(tot)), cols, top))
    if summary:
        L += ["## Summary at 10 MHz", "",
              "Shares of vdd to vout in percent, both stages together: nc, zv_ccii's nc paths; z "
              "mirrors, zv_ccii's PMOS z mirrors (dn, and the current they drive into zc); zv_ccii "
              "other, its pc, islands, trim pairs, current sources and references; zv_cfol with its "
              "islands, the z pins and the wires between blocks; switches, every path of both "
              "ladders and the fast-settle switch.", "",
              "| corner | code | rejection dB | nc | z mirrors | zv_ccii other | zv_tia | zv_cfol, z, wires | switches | bias | largest path |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        for corner, code, rej, cols, (top, lab) in summary:
            L.append(f"| {corner} | {code} | {rej:.1f} | " + " | ".join(f"{c:.0f}" for c in cols)
                     + f" | {lab} ({top:.0f}) |")
        L.append("")

        def span(code, i):
            vals = [cols[i] for _, c, _, cols, _ in summary if c == code]
            return f"{min(vals):.0f} to {max(vals):.0f}%"
        L += [f"Over the corners with results, at 10 MHz: on code 0, zv_ccii's nc paths carry "
              f"{span(0, 0)} of vdd to vout and its z mirrors {span(0, 1)}, zv_tia {span(0, 3)}, "
              f"the rest of zv_ccii {span(0, 2)}, the switches {span(0, 5)}; on code 35, nc "
              f"{span(35, 0)}, the z mirrors {span(35, 1)}, the rest of zv_ccii (stage 1's current "
              f"sources and references above all) {span(35, 2)}.", ""]
    if done:
        L += ["## Stage 1's paths referred to the input at 10 MHz", "",
              "|c| over the signal gain, mV/V, at codes 35 and 0, and their ratio. A coupling that "
              "reaches zv_ccii's x as a voltage (an x - y error) gives the same figure at both codes "
              "(ratio 1); a current into X1 or zc gives i·Zf1/G1, Zf1 nearly the same on every tap, "
              "so 32 times more at code 0 (G1 = 64 at code 35, 2 at code 0).", "",
              "| corner | path | code 35 | code 0 | ratio |", "|---|---|---|---|---|"]
        for corner in done:
            r35 = read_csv(os.path.join(spec, corner, "paths_c35.csv"))
            r0 = read_csv(os.path.join(spec, corner, "paths_c0.csv"))
            g35, g0 = abs(r35[("signal", 1e7)]), abs(r0[("signal", 1e7)])
            for label, keys in GROUPS:
                c35 = abs(sum(r35[(f"vdd_s1_{k}", 1e7)] for k in keys)) / g35
                c0 = abs(sum(r0[(f"vdd_s1_{k}", 1e7)] for k in keys)) / g0
                if max(c35, c0) < 1e-3:
                    continue
                L.append(f"| {corner} | {label} | {1e3 * c35:.2f} | {1e3 * c0:.2f} | {c0 / c35:.1f} |")
            L.append(f"| {corner} | the whole (both stages, every path) | {1e3 * abs(r35[('total', 1e7)]) / g35:.2f} | "
                     f"{1e3 * abs(r0[('total', 1e7)]) / g0:.2f} | "
                     f"{(abs(r0[('total', 1e7)]) / g0) / (abs(r35[('total', 1e7)]) / g35):.1f} |")
        L += ["", "Paths under 1 mV/V input-referred at both codes are left out of this table.", ""]
    with open(out_md, "w") as fh:
        fh.write("\n".join(L))


def main(argv):
    if len(argv) >= 2 and argv[1] == "record":
        if len(argv) < 6:
            print("usage: psrr_paths.py record RUN_FOLDER OUT.md STATUS COMMAND...", file=sys.stderr)
            return 2
        try:
            record(argv[2], argv[3], argv[4], " ".join(argv[5:]))
        except (SplitError, KeyError) as exc:
            print(f"psrr_paths record: {exc}", file=sys.stderr)
            return 1
        return 0 if argv[4] == "0" else 1
    try:
        figs = bench()
    except (SplitError, zm.BenchError) as exc:
        print(f"psrr_paths: {exc}", file=sys.stderr)
        return 1
    for name, val in figs:
        if not math.isfinite(val):
            print(f"psrr_paths: {name} is {val}", file=sys.stderr)
            return 1
        print(f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
