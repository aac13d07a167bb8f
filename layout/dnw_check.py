"""Deep n-well ties of a drawn cell, which neither LVS nor extraction can see.

No device of the kit has the deep n-well as a terminal, so a floating or mis-tied well
passes DRC, LVS and extraction alike. This check reads the cell's GDS with Magic and fails
when
  - the GDS holds no deep n-well (this check is for cells that have one), or Magic's
    output lacks a part that it asks for;
  - any deep n-well lies on a net other than the supply named by --well-net (vdd);
  - any net of the flat extraction is touched by capacitors alone (a cut tie leaves the
    well as such a net), ports excepted.

Usage: python3 layout/dnw_check.py GDS TOP [--well-net vdd] [--keep DIR]
Exit status 0 when every check holds, 1 when one fails or cannot be made.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic",
                       "sky130A.magicrc")

TCL = """crashbackups stop
drc off
gds read {gds}
if {{[cellname list exists {top}] eq 0}} {{ puts "DNW_ERROR no cell {top}"; quit -noprompt }}
load {top}
select top cell
flatten dnwflat
load dnwflat
select top cell
select clear
select area dnwell
set layers [lindex [what -list] 0]
set nodes {{}}
set has [expr {{[lsearch -exact $layers dnwell] >= 0}}]
if {{$has}} {{ catch {{set nodes [getnode]}} }}
puts "DNW_NODES $has {{$nodes}}"
select clear
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o dnwflat.spice
puts "DNW_DONE"
quit -noprompt
"""


class CheckError(Exception):
    """The check cannot be made: missing input, Magic failed, or its output is garbled."""


def nets_of_capacitors_only(text):
    """Nets of the first .subckt in TEXT that only capacitors touch (its ports excepted).

    Elements are C (two nets and a value), X (nets, then the model, then key=value
    parameters), R, M, D, Q. Any other line in the subcircuit, or a short one, is an error.
    """
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise CheckError("a continuation line before any element")
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    ports = None
    touch = {}  # net -> set of element kinds
    for s in lines:
        tok = s.split()
        head = tok[0].lower()
        if head == ".subckt":
            if ports is not None:
                break
            if len(tok) < 2:
                raise CheckError(f"a .subckt line without a name: {s!r}")
            ports = set(tok[2:])
            continue
        if ports is None:
            continue
        if head == ".ends":
            break
        kind = head[0]
        if kind == "c":
            if len(tok) < 4:
                raise CheckError(f"a capacitor line too short: {s!r}")
            nets = tok[1:3]
        elif kind in "xrmdq":
            pos = [t for t in tok[1:] if "=" not in t]
            if len(pos) < 2:
                raise CheckError(f"an element line too short: {s!r}")
            nets = pos[:-1]  # the last word before the parameters is the model
        else:
            raise CheckError(f"an element this check does not know: {s!r}")
        for n in nets:
            touch.setdefault(n, set()).add("c" if kind == "c" else "d")
    if ports is None:
        raise CheckError("no .subckt in the netlist")
    if not touch:
        raise CheckError("the subcircuit has no elements")
    return sorted(n for n, k in touch.items() if k == {"c"} and n not in ports)


def well_nodes(magic_out):
    """(1 if any deep n-well was selected, else 0; its nets) from Magic's DNW_NODES line."""
    m = re.search(r"^DNW_NODES (\d+) \{(.*)\}\s*$", magic_out, re.M)
    if not m:
        raise CheckError("Magic's output lacks the DNW_NODES line")
    nodes = m.group(2).replace("{", " ").replace("}", " ").split()
    return int(m.group(1)), sorted(set(nodes))


def run_magic(gds, top, work):
    if not os.path.isfile(gds):
        raise CheckError(f"no GDS at {gds}")
    tcl = os.path.join(work, "dnw.tcl")
    with open(tcl, "w") as fh:
        fh.write(TCL.format(gds=os.path.abspath(gds), top=top))
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, tcl], cwd=work,
                           stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise CheckError(f"Magic did not run: {exc}") from None
    out = p.stdout + p.stderr
    with open(os.path.join(work, "magic.log"), "w") as fh:
        fh.write(out)
    if "DNW_ERROR" in out:
        raise CheckError(out[out.index("DNW_ERROR"):].splitlines()[0])
    if p.returncode != 0 or "DNW_DONE" not in out:
        raise CheckError(f"Magic failed (exit {p.returncode}); its output: {work}/magic.log")
    spice = os.path.join(work, "dnwflat.spice")
    if not os.path.isfile(spice):
        raise CheckError("Magic wrote no netlist")
    with open(spice) as fh:
        return out, fh.read()


def check(gds, top, well_net, work):
    """The findings (empty when every check holds); raises CheckError if it cannot check."""
    out, spice = run_magic(gds, top, work)
    tiles, nodes = well_nodes(out)
    bad = []
    if tiles == 0:
        bad.append("no deep n-well in the layout")
    elif not nodes:
        bad.append("Magic named no net for the deep n-well")
    for n in nodes:
        if n != well_net:
            bad.append(f"a deep n-well is on net {n}, not {well_net}")
    for n in nets_of_capacitors_only(spice):
        bad.append(f"net {n} is touched only by capacitors")
    print(f"deep n-well: {'found' if tiles else 'none'}, on nets {' '.join(nodes) or '(none)'}")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("top")
    ap.add_argument("--well-net", default="vdd")
    ap.add_argument("--keep", help="a folder for Magic's files (default: a temporary one)")
    a = ap.parse_args(argv)
    try:
        if a.keep:
            os.makedirs(a.keep, exist_ok=True)
            bad = check(a.gds, a.top, a.well_net, a.keep)
        else:
            with tempfile.TemporaryDirectory() as work:
                bad = check(a.gds, a.top, a.well_net, work)
    except CheckError as exc:
        print(f"dnw_check: FAIL (cannot check): {exc}")
        return 1
    for b in bad:
        print(f"dnw_check: {b}")
    print("dnw_check: FAIL" if bad else "dnw_check: PASS")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
