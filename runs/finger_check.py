"""One device's drain current: drawn fingers apart against the forms that merge them.

usage: python3 runs/finger_check.py --record doc/runs/finger_check.md

For each finger set (a count N of one drawn w/l), each device type (the kit's 5 V NMOS and
PMOS) and three corners (tt at 27 C, ss at 125 C, ff at -40 C), the drain current at five
operating points in four forms:

    (a) the drawn fingers apart: N instances of one finger's w and l in parallel, each with
        its own junctions (ad = as = 0.29 w, pd = ps = 2 (w + 0.29), in um and um2);
    (b) one instance with w the fingers' sum and nf = N, junctions the fingers' sums;
    (c) one instance with w the fingers' sum and no nf, junctions the fingers' sums;
    (d) the merge's form: layout/merge_fingers.py's own output for the lines of (a), one
        finger's w and l with m = N and mult = N, junctions the fingers' means;

and each form's relative error against (a), (x - a) / a. Each form of a set is one deck
(build/finger_check/, the kit included as the project's benches include it, mismatch off),
whose five copies of the form each sit at one point with a 0 V source in the drain; one
`ngspice -b` a deck, at most two at once. A BSIM4 fatal error Pclm < 0 in its parameter check
ends a deck's operating point: that form is recorded as the error, for each point, and counts
as no agreement. Any other failure (PDK_ROOT unset, a kit file or ngspice missing, a non-zero
exit, an error line in the log, a time-out, a missing or unreadable current, (a) itself
ending in error) is stated in the record, which is written with what there is, and the run
ends with exit status 1.
"""

import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers  # noqa: E402  (the merge the product's netlists go through)

RUNDIR = os.path.join("build", "finger_check")     # below ROOT
JOBS = 2                                           # ngspice processes at once
TIMEOUT = 300                                      # s a deck; each takes well under 1 s
VDD = 5.0                                          # the PMOS's source and body (a bias level)

TYPES = (("nfet", "sky130_fd_pr__nfet_g5v0d10v5"), ("pfet", "sky130_fd_pr__pfet_g5v0d10v5"))
# corner, temperature (C), the kit's resistor and capacitor files at that corner (as signoff
# pairs them: ss with high, ff with low)
CORNERS = (("tt", 27, "res_typical__cap_typical"), ("ss", 125, "res_high__cap_high"),
           ("ff", -40, "res_low__cap_low"))
# fingers: count, one finger's w and l (um)
SETS = ((6, 20.0, 1.0), (4, 5.0, 0.5), (8, 25.0, 4.0), (2, 12.5, 0.5), (2, 6.5, 0.5),
        (4, 15.63, 1.0))
# |Vgs|, |Vds| (V); the last near threshold
POINTS = ((1.5, 2.0), (3.0, 5.0), (5.0, 5.0), (1.0, 0.1), (0.9, 2.0))
FORMS = ("a", "b", "c", "d")
DIFF = 0.29                                        # um of source/drain diffusion a finger

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"

# the one failure the record keeps as a result: BSIM4's parameter check ends the operating
# point on a negative channel-length-modulation coefficient of the size the instance asks for
PCLM_RE = re.compile(r"^\s*Fatal:\s*Pclm\s*=\s*(\S+)\s+is not positive", re.I | re.M)
FATAL_RE = re.compile(r"^\s*Fatal:", re.I | re.M)
ERROR_RE = re.compile(r"^\s*(error|fatal)\b|\berror:|no such (vector|node)|simulation\(s\) aborted"
                      r"|cannot recover|singular matrix|unknown subckt|could not find|not available|"
                      r"is not a valid|timestep too small|too many iterations", re.I)
CURRENT_RE = re.compile(r"^\s*i\(vi(\d+)\)\s*=\s*(\S+)\s*$", re.I)


class FingerError(Exception):
    """A deck that could not be built, run or read."""


# a printed current: its value (A, into the drain) and its text as ngspice printed it
Reading = namedtuple("Reading", "value text")


# ---- the decks ------------------------------------------------------------------------------

def kit_block(pdk_root, corner):
    """The kit's .param and .include lines at a corner, as the project's benches have them;
    every included file must exist."""
    if not pdk_root:
        raise FingerError("PDK_ROOT is not set")
    names = [c for c in CORNERS if c[0] == corner]
    if not names:
        raise FingerError(f"no corner {corner!r}")
    rescap = names[0][2]
    base = os.path.join(pdk_root, "sky130A", "libs.tech", "combined")
    files = [f"continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{corner}.spice",
             f"corners/{corner}/specialized_cells.spice", f"rescap/{rescap}.spice",
             f"rescap/{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in files:
        path = os.path.join(base, f)
        if not os.path.isfile(path):
            raise FingerError(f"missing kit file {path}")
        lines.append(f".include {path}")
    return lines


def junctions(w):
    """One finger's ad, as, pd, ps (um2, um) for a drawn w (um)."""
    a = w * DIFF
    p = 2 * (w + DIFF)
    return {"ad": a, "as": a, "pd": p, "ps": p}


def geometry(params):
    return " ".join(f"{k}={params[k]:.8g}" for k in ("ad", "as", "pd", "ps"))


def fingers_lines(model, n, w, l, points):
    """Form (a): N instances of one finger at each point k (drain dk, gate gk, source and body s;
    dk sorts before s, so layout/merge_fingers.py keeps them the way round they are drawn)."""
    j = geometry(junctions(w))
    return [f"XF{k}_{i} d{k} g{k} s s {model} w={w:.8g} l={l:.8g} {j}"
            for k in range(1, points + 1) for i in range(1, n + 1)]


def form_lines(form, model, n, w, l, points):
    """The instance lines of a form at each of the points."""
    if form == "a":
        return fingers_lines(model, n, w, l, points)
    if form == "d":
        try:
            return merge_fingers.merge(fingers_lines(model, n, w, l, points))
        except merge_fingers.MergeError as exc:
            raise FingerError(f"layout/merge_fingers.py: {exc}") from exc
    if form not in ("b", "c"):
        raise FingerError(f"no form {form!r}")
    one = junctions(w)
    j = geometry({k: n * v for k, v in one.items()})
    nf = f" nf={n}" if form == "b" else ""
    return [f"XS{k} d{k} g{k} s s {model} w={n * w:.8g} l={l:.8g}{nf} {j}"
            for k in range(1, points + 1)]


def bias(kind, vgs, vds):
    """Source, gate and drain voltages for magnitudes |Vgs|, |Vds|."""
    if kind == "nfet":
        return 0.0, vgs, vds
    if kind == "pfet":
        return VDD, VDD - vgs, VDD - vds
    raise FingerError(f"no device type {kind!r}")


def deck_name(kind, corner, fset, form):
    n, w, l = fset
    return f"{kind}_{corner}_{n}x{w:g}-{l:g}_{form}"


def deck(kind, corner, fset, form, kit, points=POINTS):
    """A deck: the kit, the temperature, each point's sources and a 0 V source in each drain,
    the form's instances, and the currents printed to NAME.out."""
    models = dict(TYPES)
    if kind not in models:
        raise FingerError(f"no device type {kind!r}")
    temps = {c[0]: c[1] for c in CORNERS}
    n, w, l = fset
    name = deck_name(kind, corner, fset, form)
    vs = bias(kind, 0.0, 0.0)[0]
    lines = [f"* Zarvia finger check: {kind} at {corner}, {temps[corner]} C; "
             f"{n} x {w:g}/{l:g} um, form ({form})"] + kit + [
        f".temp {temps[corner]}",
        f"VS s 0 {vs:g}"]
    for k, (vgs, vds) in enumerate(points, 1):
        _, vg, vd = bias(kind, vgs, vds)
        lines += [f"VG{k} g{k} 0 {vg:.6g}", f"VD{k} dd{k} 0 {vd:.6g}", f"VI{k} dd{k} d{k} 0"]
    lines += form_lines(form, models[kind], n, w, l, len(points))
    reads = " ".join(f"i(vi{k})" for k in range(1, len(points) + 1))
    lines += [".control", "set numdgt=12", "op", f"print {reads} > {name}.out", ".endc", ".end"]
    return name, "\n".join(lines) + "\n"


# ---- reading ----------------------------------------------------------------------------------

def parse_currents(text, points):
    """The drain currents i(vi1) .. i(viN) (Readings) from a deck's printed lines; a missing,
    repeated, unreadable or non-finite value, or any other line, raises."""
    vals = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        mt = CURRENT_RE.match(line)
        if not mt:
            raise FingerError(f"unread line: {line.strip()!r}")
        k = int(mt.group(1))
        if k in vals:
            raise FingerError(f"i(vi{k}) printed twice")
        try:
            v = float(mt.group(2))
        except ValueError:
            raise FingerError(f"not a number: {line.strip()!r}") from None
        if not math.isfinite(v):
            raise FingerError(f"not a finite current: {line.strip()!r}")
        vals[k] = Reading(v, mt.group(2))
    missing = [k for k in range(1, points + 1) if k not in vals]
    if missing:
        raise FingerError("no value of " + ", ".join(f"i(vi{k})" for k in missing))
    extra = sorted(k for k in vals if k > points)
    if extra:
        raise FingerError("unexpected " + ", ".join(f"i(vi{k})" for k in extra))
    return [vals[k] for k in range(1, points + 1)]


def outcome(rc, log, out, points):
    """(currents, None) of a deck's run, or (None, message) where BSIM4's Pclm check ended it.
    Any other failure raises: a non-zero exit, another fatal or error line, a missing value."""
    pclm = PCLM_RE.findall(log)
    if pclm:
        others = [ln.strip() for ln in log.splitlines() if FATAL_RE.match(ln) and not PCLM_RE.match(ln)]
        if others:
            raise FingerError(f"Pclm < 0 and another fatal error: {others[0]}")
        return None, f"BSIM4 fatal error: Pclm = {pclm[0]} is not positive"
    if rc != 0:
        raise FingerError(f"ngspice exit {rc}")
    for line in log.splitlines():
        if ERROR_RE.search(line):
            raise FingerError(f"ngspice: {line.strip()}")
    if out is None:
        raise FingerError("no printed currents")
    return parse_currents(out, points), None


def last_digit(text):
    """The weight of a printed number's last digit: 1e-15 for 1.234567890123e-03."""
    mt = re.match(r"^[-+]?\d*(?:\.(\d*))?(?:[eE]([-+]?\d+))?$", text)
    if not mt:
        raise FingerError(f"not a printed number: {text!r}")
    return 10.0 ** (int(mt.group(2) or 0) - len(mt.group(1) or ""))


def rel_error(x, ref):
    """(x - ref) / ref; a zero reference raises."""
    if ref == 0:
        raise FingerError("a zero reference current")
    return (x - ref) / ref


def largest(errors):
    """(key, error) of the largest |error| among (key, error) pairs, the first on a tie;
    None when there are none."""
    best = None
    for key, e in errors:
        if best is None or abs(e) > abs(best[1]):
            best = (key, e)
    return best


# ---- running ----------------------------------------------------------------------------------

def run_deck(rundir, name, text, points):
    """Runs one deck in rundir; returns outcome()'s pair."""
    sp, log_path, out_path = (os.path.join(rundir, name + ext) for ext in (".sp", ".log", ".out"))
    with open(sp, "w") as fh:
        fh.write(text)
    if os.path.exists(out_path):
        os.remove(out_path)
    try:
        with open(log_path, "w") as fh:
            proc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=rundir, stdout=fh,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise FingerError(f"no answer in {TIMEOUT} s") from None
    with open(log_path, errors="replace") as fh:
        log = fh.read()
    out = None
    if os.path.exists(out_path):
        with open(out_path, errors="replace") as fh:
            out = fh.read()
    return outcome(proc.returncode, log, out, points)


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired):
        return None
    mt = re.search(r"(ngspice-\S+)", text)
    return mt.group(1) if mt else None


def run_all(pdk_root):
    """{(kind, corner, set index, form): (currents, model error, failure)} and the failures
    that hold the whole run back."""
    results, general = {}, []
    if not pdk_root:
        general.append("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        general.append("ngspice is not on the PATH")
    if general:
        return results, general
    rundir = os.path.join(ROOT, RUNDIR)
    os.makedirs(rundir, exist_ok=True)
    with open(os.path.join(rundir, ".spiceinit"), "w") as fh:
        fh.write(SPICEINIT)
    jobs = []
    for corner, _, _ in CORNERS:
        try:
            kit = kit_block(pdk_root, corner)
        except FingerError as exc:
            general.append(f"{corner}: {exc}")
            continue
        for kind, _ in TYPES:
            for si, fset in enumerate(SETS):
                for form in FORMS:
                    name, text = deck(kind, corner, fset, form, kit)
                    jobs.append(((kind, corner, si, form), name, text))

    def one(job):
        key, name, text = job
        try:
            cur, err = run_deck(rundir, name, text, len(POINTS))
            return key, (cur, err, None)
        except (FingerError, OSError) as exc:
            return key, (None, None, f"{name}: {exc} (see {RUNDIR}/{name}.log)")

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for key, res in pool.map(one, jobs):
            results[key] = res
    return results, general


# ---- the record -------------------------------------------------------------------------------

def set_text(fset):
    n, w, l = fset
    return f"{n} x {w:g}/{l:g}"


def point_text(p):
    return f"{p[0]:g}, {p[1]:g}"


def err_text(e):
    return "0" if e == 0 else f"{e:+.2e}"


def analyse(results):
    """Each case's errors, the failures and the (d) disagreements.

    cases: [(kind, corner, si, pi, (a)'s Reading or None, {form: error or message})];
    nod: [(kind, corner, si, pi, words, |(d) - (a)| in A or None)] where (d) ran (or ended in
    a model error) and is not (a) to the last printed digit."""
    cases, failures, nod = [], [], []
    for kind, _ in TYPES:
        for corner, _, _ in CORNERS:
            for si in range(len(SETS)):
                got = {f: results.get((kind, corner, si, f)) for f in FORMS}
                for f, r in got.items():
                    if r is not None and r[2]:
                        failures.append(r[2])
                a = got["a"]
                if a is not None and a[1]:
                    failures.append(f"{kind} {corner} {set_text(SETS[si])}: the drawn fingers "
                                    f"themselves end in error ({a[1]}): no reference")
                for pi in range(len(POINTS)):
                    ref = a[0][pi] if a is not None and a[0] else None
                    row = {"a": a[1] if a is not None and a[1] else "run failed"}
                    for f in FORMS[1:]:
                        r = got[f]
                        if r is None or r[2]:
                            row[f] = "run failed"
                        elif r[1]:
                            row[f] = r[1]
                        elif ref is None:
                            row[f] = "no reference"
                        else:
                            try:
                                row[f] = rel_error(r[0][pi].value, ref.value)
                            except FingerError as exc:
                                failures.append(f"{kind} {corner} {set_text(SETS[si])} "
                                                f"({point_text(POINTS[pi])}): {exc}")
                                row[f] = "no reference"
                    cases.append((kind, corner, si, pi, ref, row))
                    d = row["d"]
                    if d in ("run failed", "no reference"):
                        continue                       # stated among the failures
                    if isinstance(d, str):
                        nod.append((kind, corner, si, pi, d, None))
                    elif d != 0:
                        x = got["d"][0][pi]
                        units = abs(x.value - ref.value) / last_digit(ref.text)
                        nod.append((kind, corner, si, pi,
                                    f"(a) {ref.text}, (d) {x.text} A: {err_text(d)}, "
                                    f"{units:.0f} unit{'s' if round(units) != 1 else ''} "
                                    f"of (a)'s last printed digit",
                                    abs(x.value - ref.value)))
    return cases, failures, nod


def tree_words():
    """The tree the record is made from (runs/tree.py); a tree git cannot tell stops the record."""
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import tree
    return tree.describe(ROOT)


def where(kind, corner, si, pi):
    return f"{kind} {corner}, {set_text(SETS[si])}, ({point_text(POINTS[pi])})"


def record(path, command, results, general, version, pdk_root):
    cases, failures, nod = analyse(results)
    failures = general + failures
    tree = tree_words()
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    temps = {c[0]: c[1] for c in CORNERS}
    L = ["# One device's current: drawn fingers against the forms that merge them", "",
         f"Generated by runs/finger_check.py ({tree}, {day}); do not edit by hand.", "",
         "Command:", "", "```", command, "```", "",
         "Drain current of the kit's 5 V devices (sky130_fd_pr__nfet_g5v0d10v5 and "
         "sky130_fd_pr__pfet_g5v0d10v5, the models of $PDK_ROOT/sky130A, mismatch off) "
         f"with {version or 'ngspice (version not read)'}, one `.op` a deck. Each finger set is "
         "N fingers of one drawn w/l (um); each finger's junctions are ad = as = 0.29 w (um2) "
         "and pd = ps = 2 (w + 0.29) (um). The four forms:", "",
         "- (a) the drawn fingers apart: N instances of one finger's w and l, in parallel, "
         "each with its own junctions (as Magic extracts them);",
         "- (b) one instance with w the fingers' sum and nf = N, junctions the fingers' sums;",
         "- (c) one instance with w the fingers' sum and no nf, junctions the fingers' sums;",
         "- (d) the merge's form, layout/merge_fingers.py's own output for the lines of (a): "
         "one finger's w and l with m = N and mult = N, junctions the fingers' means.", "",
         "Point: |Vgs|, |Vds| (V); the NMOS's source and body at 0 V, the PMOS's at 5 V; the "
         "last point is near threshold. (a) is the current into the drain (A, as ngspice prints "
         "it: 13 significant digits, 12 when negative); the other columns are each form's "
         "relative error against it, (x - a) / a, 0 where the printed values are the same, or "
         "the error that ended the form's operating point.", ""]
    for kind, _ in TYPES:
        for corner, _, _ in CORNERS:
            L += [f"## {kind}, {corner} at {temps[corner]} C", "",
                  "| fingers | point | (a) I_D (A) | (b) nf | (c) summed w | (d) m, mult |",
                  "|---|---|---|---|---|---|"]
            for c in cases:
                if c[0] != kind or c[1] != corner:
                    continue
                _, _, si, pi, ref, row = c
                cells = [err_text(row[f]) if isinstance(row[f], float) else row[f]
                         for f in FORMS[1:]]
                a = ref.text if ref is not None else row["a"]
                L.append(f"| {set_text(SETS[si])} | {point_text(POINTS[pi])} | {a} | "
                         + " | ".join(cells) + " |")
            L.append("")
    L += ["## Summary", ""]
    n_cases = len(TYPES) * len(CORNERS) * len(SETS) * len(POINTS)
    for f, words in (("b", "(b) nf"), ("c", "(c) summed w"), ("d", "(d) m, mult")):
        errs = [((c[0], c[1], c[2], c[3]), c[5][f]) for c in cases if isinstance(c[5][f], float)]
        stopped = [c for c in cases if isinstance(c[5][f], str) and c[5][f] not in
                   ("run failed", "no reference")]
        big = largest(errs)
        line = f"- {words}: "
        if big is None:
            line += "no case ran"
        else:
            line += (f"largest |error| {abs(big[1]):.3g} ({err_text(big[1])}, {where(*big[0])}) "
                     f"over {len(errs)} of {n_cases} cases")
        if stopped:
            sets = sorted({(c[0], c[1], c[2]) for c in stopped},
                          key=lambda k: ([t[0] for t in TYPES].index(k[0]),
                                         [t[0] for t in CORNERS].index(k[1]), k[2]))
            line += (f"; {len(stopped)} cases end in a model error ("
                     + "; ".join(f"{k} {co}, {set_text(SETS[si])}" for k, co, si in sets)
                     + f": {stopped[0][5][f]})")
        elif big is not None:
            line += "; none ends in a model error"
        L.append(line + ".")
    L.append("")
    compared = sum(1 for c in cases if c[5]["d"] not in ("run failed", "no reference"))
    if compared < n_cases:
        L += [f"(d) is compared with (a) in {compared} of {n_cases} cases; the others did not run "
              "(see the failures).", ""]
    if nod:
        L.append(f"(d) and (a) differ in their printed digits in {len(nod)} of {compared} cases "
                 f"(the same to the last printed digit in {compared - len(nod)}):")
        L.append("")
        for kind, corner, si, pi, words, _ in nod:
            L.append(f"- {where(kind, corner, si, pi)}: {words}")
        big = largest([(n[:4], n[5]) for n in nod if n[5] is not None])
        if big is not None:
            L += ["", f"The largest |(d) - (a)| of these is {big[1]:.3g} A ({where(*big[0])})."]
    elif compared:
        L.append(f"(d) gives the drawn fingers' current to the last printed digit in all "
                 f"{compared} cases.")
    if L[-1]:
        L.append("")
    if failures:
        L += ["## Failures", "", "The run is incomplete (exit status 1):", ""]
        L += [f"- {f}" for f in failures]
        L.append("")
    text = "\n".join(L).replace(ROOT + os.sep, "")
    if pdk_root:
        text = text.replace(pdk_root, "$PDK_ROOT")
    with open(path, "w") as fh:
        fh.write(text)
    return not failures


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("--record", required=True, help="the record to write (markdown)")
    args = ap.parse_args(argv[1:])
    pdk_root = os.environ.get("PDK_ROOT", "")
    command = "python3 runs/finger_check.py " + " ".join(argv[1:])
    results, general = run_all(pdk_root)
    version = ngspice_version() if shutil.which("ngspice") else None
    try:
        ok = record(args.record, command, results, general, version, pdk_root)
    except OSError as exc:
        print(f"finger_check: {exc}", file=sys.stderr)
        return 1
    if not ok:
        print(f"finger_check: the run is incomplete; see {args.record}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
