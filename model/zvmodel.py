"""The model's block runs, its fits and its tones: shared by modelbench.py, sweep.py and the plot."""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import zvmeas  # noqa: E402

F_REF = 1e6          # gain reference, as the bw bench takes it
CODE41 = 35          # 41 dB: stage-1 tap 5 (36 dB), stage-2 tap 5 (5 dB)
LAD2_UNITS = (48, 43, 38, 34, 30, 27)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    """A simulation, a reading or a fit that cannot give its figure."""


# ---- the string's ratios ----------------------------------------------------------------

def gain1(k):
    return 2.0 ** (k + 1)


def gain2(j):
    return 48.0 / LAD2_UNITS[j]


def taps(code):
    if not 0 <= code <= 35:
        raise BenchError(f"code {code} outside 0..35")
    return code // 6, code % 6


def zf0(g, rt, rx0, rs):
    """Zf(0) = Rt*(1 - 1/G) + G*(rx0 + Rs)."""
    return rt * (1.0 - 1.0 / g) + g * (rx0 + rs)


def stage_poly(g, rt, rs, zto, cp, rx0, lx):
    """Denominator c0 + c1*s + c2*s^2 of H = G/(...), as zv_vga_model.sv builds it."""
    z = zf0(g, rt, rx0, rs)
    return 1.0 + z / zto, cp * z + g * lx / zto, cp * g * lx


def stage_h(f, g, rt, rs, zto, cp, rx0, lx):
    c0, c1, c2 = stage_poly(g, rt, rs, zto, cp, rx0, lx)
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return g / (c0 + c1 * s + c2 * s * s)


def model_h(f, p, code):
    """The model's continuous-time response at code (its equations, for placing tones)."""
    k, j = taps(code)
    f = np.asarray(f, dtype=float)
    h1 = stage_h(f, gain1(k), p["rt1"], p[f"rs1_{k}"], p["zto1"], p["cp1"], p["rx01"], p["lx1"])
    h2 = stage_h(f, gain2(j), p["rt2"], p[f"rs2_{j}"], p["zto2"], p["cp2"], p["rx02"], p["lx2"])
    s = 2j * math.pi * f
    hp = s * p["rbcc"] / (1 + s * p["rbcc"])
    return h1 * hp * h2


# ---- second-order fit ---------------------------------------------------------------------

K3 = 10 ** 0.3      # -3 dB, as zvmeas.bandwidth takes it: |H|^2 falls by 10^0.3


def so_x3(q):
    """-3 dB point over the natural frequency of 1/(1 + s/(Q wn) + s^2/wn^2)."""
    b = 2.0 - 1.0 / (q * q)
    return math.sqrt((b + math.sqrt(b * b + 4.0 * (K3 - 1.0))) / 2.0)


def pole_tau(f3):
    """Time constant of a single pole 3 dB under its gain at F_REF at f3."""
    w3, wr = 2 * math.pi * f3, 2 * math.pi * F_REF
    return math.sqrt((K3 - 1.0) / (w3 * w3 - K3 * wr * wr))


def so_peak_db(q):
    if q <= 1 / math.sqrt(2):
        return 0.0
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


def so_h(f, q, wn):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return 1.0 / (1.0 + s / (q * wn) + (s / wn) ** 2)


def fit_q(f, mag_db, f3):
    """Q of 1/(1 + s/(Q wn) + s^2/wn^2) with its -3 dB point held at f3, by least squares on
    the magnitude (dB, relative to F_REF's) over F_REF to f3: the band and its peak. 0 when a
    single pole fits better than Q = 0.3."""
    f = np.asarray(f, dtype=float)
    sel = (f >= F_REF) & (f <= f3)
    if np.count_nonzero(sel) < 5:
        raise BenchError("fewer than 5 points from 1 MHz to the -3 dB point")
    fs, ms = f[sel], np.asarray(mag_db, dtype=float)[sel]

    def err(q):
        wn = 2 * math.pi * f3 / so_x3(q)
        m = 20 * np.log10(np.abs(so_h(fs, q, wn) / so_h(F_REF, q, wn)))
        return float(np.sum((m - ms) ** 2))

    def err_pole():
        wr = 2 * math.pi * F_REF
        tau = pole_tau(f3)
        m = 10 * np.log10((1 + (wr * tau) ** 2) / (1 + (2 * math.pi * fs * tau) ** 2))
        return float(np.sum((m - ms) ** 2))
    grid = np.linspace(0.3, 3.0, 271)
    errs = [err(q) for q in grid]
    i = int(np.argmin(errs))
    if i == 0 and err_pole() <= errs[0]:
        return 0.0
    if i in (0, len(grid) - 1):
        raise BenchError(f"no second order fits (Q at the search's edge, {grid[i]:.2f})")
    lo, hi = grid[i - 1], grid[i + 1]
    g = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a, b = hi - g * (hi - lo), lo + g * (hi - lo)
        if err(a) < err(b):
            hi = b
        else:
            lo = a
    return 0.5 * (lo + hi)


def fit_stage(f, h, g, zf, zto):
    """Cp and Lx of a stage H = G/(1 + Zf0/Zto + s(Cp Zf0 + G Lx/Zto) + s^2 Cp G Lx) from its
    response h at frequencies f: the -3 dB point above 1 MHz held, Q by least squares over
    the band (fit_q). Returns cp, lx, q, f3, the measured peak and the fit's (dB)."""
    f3, peak, ref = response_figures(f, h)
    q = fit_q(f, 20 * np.log10(np.abs(h)) - ref, f3)
    c0 = 1.0 + zf / zto
    if q == 0.0:
        c1 = c0 * pole_tau(f3)
        c2 = 0.0
    else:
        wn = 2 * math.pi * f3 / so_x3(q)
        c1 = c0 / (q * wn)
        c2 = c0 / (wn * wn)
    disc = c1 * c1 - 4.0 * zf * c2 / zto
    if disc < 0:
        raise BenchError("no real Cp fits this stage")
    cp = (c1 + math.sqrt(disc)) / (2.0 * zf)
    lx = c2 / (cp * g)
    if not (cp > 0 and lx >= 0):
        raise BenchError(f"unphysical fit: Cp {cp}, Lx {lx}")
    return cp, lx, q, f3, peak, so_peak_db(q) if q > 0 else 0.0


# ---- readings -------------------------------------------------------------------------------

def read_wrdata(path, nvec):
    """ngspice wrdata of nvec real vectors: f v1 f v2 ... Returns (f, [v1, v2, ...])."""
    tab = zvmeas.read_table(path, 2 * nvec)
    f = tab[:, 0]
    for i in range(1, nvec):
        if not np.allclose(tab[:, 2 * i], f, rtol=1e-9, atol=0):
            raise BenchError(f"{path}: scale columns differ")
    return f, [tab[:, 2 * i + 1] for i in range(nvec)]


def read_complex(path, nvec):
    """wrdata of re/im pairs: returns f and nvec complex arrays."""
    f, cols = read_wrdata(path, 2 * nvec)
    return f, [cols[2 * i] + 1j * cols[2 * i + 1] for i in range(nvec)]


def response_figures(f, h, f_ref=F_REF):
    """-3 dB point above f_ref (Hz), the peak above f_ref's gain up to it (dB), the gain at
    f_ref (dB)."""
    mag = 20 * np.log10(np.abs(h))
    try:
        f3 = zvmeas.bandwidth(f, mag, f_ref)
        ref = float(np.interp(math.log10(f_ref), np.log10(f), mag))
    except zvmeas.MeasureError as exc:
        raise BenchError(str(exc)) from None
    band = (f >= f_ref) & (f <= f3)
    peak = max(0.0, float(np.max(mag[band])) - ref) if np.any(band) else 0.0
    return f3, peak, ref


def lower_corner(f, h, f_ref=F_REF):
    mag = 20 * np.log10(np.abs(h))
    try:
        return zvmeas.lower_corner(f, mag, f_ref)
    except zvmeas.MeasureError as exc:
        raise BenchError(str(exc)) from None


def value_at(f, v, f0):
    """Complex value at f0 (a point of the sweep)."""
    i = int(np.argmin(np.abs(np.log(f / f0))))
    if abs(f[i] / f0 - 1) > 1e-6:
        raise BenchError(f"{f0} Hz is not a point of the sweep")
    return v[i]


# ---- ngspice ------------------------------------------------------------------------------

ERROR_RE = re.compile(r"^\s*(error|fatal)\b|\berror:|no such (vector|node)|simulation\(s\) aborted"
                      r"|cannot recover|singular matrix|timestep too small|unknown subckt"
                      r"|could not find", re.I)


def run_ngspice(rundir, name, body, outputs):
    """Writes name.sp in rundir and runs it; fails on a non-zero exit, an error in its log or a
    missing output."""
    deck = os.path.join(rundir, name + ".sp")
    log = os.path.join(rundir, name + ".log")
    with open(os.path.join(rundir, ".spiceinit"), "w") as fh:
        fh.write(SPICEINIT)
    with open(deck, "w") as fh:
        fh.write(body)
    for out in outputs:
        path = os.path.join(rundir, out)
        if os.path.exists(path):
            os.remove(path)
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=rundir, stdout=fh,
                              stderr=subprocess.STDOUT)
    text = open(log).read()
    if proc.returncode != 0:
        raise BenchError(f"ngspice {name}.sp exit {proc.returncode} (see {log})")
    for line in text.splitlines():
        if ERROR_RE.search(line):
            raise BenchError(f"ngspice {name}.sp: {line.strip()} (see {log})")
    for out in outputs:
        if not os.path.exists(os.path.join(rundir, out)):
            raise BenchError(f"ngspice {name}.sp wrote no {out} (see {log})")


def _head(env):
    return (f".include {env['header']}\n.include {env['netlist']}\n"
            f".include {ROOT}/ip/lad1.spice\n.include {ROOT}/ip/lad2.spice\n"
            f".include {ROOT}/ip/cc.spice\n")


def _supplies():
    return ("VDD   vdd   0  {vdd}\nVDDD  vddd  0  {vddd}\nVCM   vcm   0  {vdd/2}\n"
            f".param code=0\n.include {ROOT}/benches/inc/lines.inc\n")


def deck_blocks(env):
    """Each OFC with Y at vcm and its ladder's X pin behind 1 GH (the DC loop, open for AC):
    Zt = W/I(x), X's impedance; each ladder's sense paths with W and vcm at vcm; one string
    unit; the coupling alone."""
    return f"""* Zarvia model: block runs (OFC transimpedance and X, sense paths, string unit, coupling)
{_head(env)}{_supplies()}XBIAS ib1 ib2 vdd 0 zv_bias
* OFC1 on ladder 1, W1's wire estimate
XO1   vcm x1 w1 vdd vdd 0 ib1 vcm vcm 0 zv_ofc
XL1   w1 l1 vcm g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 vdd 0 vddd zv_lad1
LB1   l1 x1 1g
IX1   0 x1 dc 0 ac 0
CW1   w1 0 40f
* OFC2 on ladder 2 and the bench's load
XO2   vcm x2 w2 vdd vdd 0 ib2 vcm vcm 0 zv_ofc
XL2   w2 l2 vcm g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 vdd 0 vddd zv_lad2
LB2   l2 x2 1g
IX2   0 x2 dc 0 ac 0
RL    w2 vcm 10k
CL    w2 vcm 2p
* sense paths: each ladder with W at vcm, current into its X pin
XS1   vcm s1 vcm g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 vdd 0 vddd zv_lad1
IS1   0 s1 dc 0 ac 1
XS2   vcm s2 vcm g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 vdd 0 vddd zv_lad2
IS2   0 s2 dc 0 ac 1
* one string unit
XRU   ru vcm 0 sky130_fd_pr__res_high_po w=5.73 l=2.24
IRU   0 ru dc 0 ac 1
* the coupling, driven from an ideal W1, Y2's wire estimate
XCC   ca cb vcm fs vdd 0 vddd zv_cc
VCA   ca vcm dc 0 ac 1
CWY2  cb 0 40f
.control
set num_threads=1
shell rm -f blk_ofc1.txt blk_ofc2.txt blk_sense.txt blk_cc.txt
* sense paths: code 7k puts tap k on both ladders
foreach c 0 7 14 21 28 35
  alter vcode dc = $c
  ac lin 1 100k 100k
  let z1 = real(v(s1) - v(vcm))
  let z2 = real(v(s2) - v(vcm))
  let zu = real(v(ru) - v(vcm))
  echo "$c $&z1 $&z2 $&zu" >> blk_sense.txt
end
alter vcode dc = 35
alter ix1 acmag = 1
ac dec 20 100 1g
let zt1r = real(v(w1) - v(vcm))
let zt1i = imag(v(w1) - v(vcm))
let zx1r = real(v(x1) - v(vcm))
let zx1i = imag(v(x1) - v(vcm))
wrdata blk_ofc1.txt zt1r zt1i zx1r zx1i
alter ix1 acmag = 0
alter ix2 acmag = 1
ac dec 20 100 1g
let zt2r = real(v(w2) - v(vcm))
let zt2i = imag(v(w2) - v(vcm))
let zx2r = real(v(x2) - v(vcm))
let zx2i = imag(v(x2) - v(vcm))
wrdata blk_ofc2.txt zt2r zt2i zx2r zx2i
alter ix2 acmag = 0
ac dec 20 100 100meg
let hcr = real(v(cb) - v(vcm))
let hci = imag(v(cb) - v(vcm))
wrdata blk_cc.txt hcr hci
.endc
.end
"""


def deck_stages(env):
    """Stage 1 closed on ladder 1 at the 36 dB tap, driven from 200 ohm, loaded by its ladder
    and the coupling into stage 2 (whole); stage 2 alone on ladder 2 at the 5 dB tap, driven
    at Y2, loaded by its ladder and 10 kohm || 2 pF."""
    return f"""* Zarvia model: each OFC closed on its own ladder at its top tap, with its real load
{_head(env)}{_supplies()}* stage 1 and its load: the coupling into stage 2
VSRC  src vcm dc 0 ac 1
RSRC  src vin 200
XBIAS ib1 ib2 vdd 0 zv_bias
XOFC1 vin x1 w1 vdd vdd 0 ib1 vcm vcm 0 zv_ofc
XLAD1 w1 x1 vcm g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 vdd 0 vddd zv_lad1
XCC   w1 y2 vcm fs vdd 0 vddd zv_cc
XOFC2 y2 x2 vout vdd vdd 0 ib2 vcm vcm 0 zv_ofc
XLAD2 vout x2 vcm g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 vdd 0 vddd zv_lad2
CW1   w1 0 40f
CWY2  y2 0 40f
RL    vout vcm 10k
CL    vout vcm 2p
* stage 2 alone, Y driven
VY    y2b vcm dc 0 ac 1
XBIASB ib1b ib2b vdd 0 zv_bias
XOFC2B y2b x2b voutb vdd vdd 0 ib2b vcm vcm 0 zv_ofc
XLAD2B voutb x2b vcm g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 vdd 0 vddd zv_lad2
CWY2B y2b 0 40f
RLB   voutb vcm 10k
CLB   voutb vcm 2p
* the copy's unused stage-1 current, into 1 kohm
RB1   ib1b 0 1k
.control
set num_threads=1
shell rm -f stg.txt
alter vcode dc = {CODE41}
ac dec 100 100k 1g
let h1r = real(v(w1) - v(vcm))
let h1i = imag(v(w1) - v(vcm))
let hinr = real(v(vin) - v(vcm))
let hini = imag(v(vin) - v(vcm))
let h2r = real(v(voutb) - v(vcm))
let h2i = imag(v(voutb) - v(vcm))
wrdata stg.txt h1r h1i hinr hini h2r h2i
.endc
.end
"""


def deck_ip(codes):
    """The whole IP as benches/bw.sp builds it (its harness and zv_vga), at each code."""
    runs = ""
    for c in codes:
        runs += (f"alter vcode dc = {c}\nac dec 100 1k 1g\n"
                 f"let gr = real(v(vout) - v(vcm))\nlet gi = imag(v(vout) - v(vcm))\n"
                 f"wrdata ip_c{c}.txt gr gi\n")
    return runs


def deck_ip_full(env, codes):
    return f"""* Zarvia model: the transistors' response, the IP as the bw bench builds it
.include {env['header']}
.include {env['netlist']}
.param code={CODE41} vin_ac=1 vin_amp=0 fin=1meg rcm=10 tone_td=0
.include {ROOT}/benches/inc/dut.inc
.include {ROOT}/benches/inc/lines.inc
.include {ROOT}/ip/lad1.spice
.include {ROOT}/ip/lad2.spice
.include {ROOT}/ip/cc.spice
.include {ROOT}/ip/vga.spice
.control
set num_threads=1
shell rm -f {' '.join(f'ip_c{c}.txt' for c in codes)}
{deck_ip(codes)}.endc
.end
"""


# ---- the block runs' figures --------------------------------------------------------------

def read_sense(path):
    tab = zvmeas.read_table(path, 4)
    codes = [int(round(c)) for c in tab[:, 0]]
    if codes != [0, 7, 14, 21, 28, 35]:
        raise BenchError(f"{path}: codes {codes}, expected 0, 7, ..., 35")
    return tab[:, 1], tab[:, 2], float(np.mean(tab[:, 3]))


def ofc_figures(path):
    """Zto (ohm) and wo (rad/s) from Zt = W/I(x); rx0 (ohm) = Re Zx at 1 MHz, and X's own
    inductance Im Zx/w at 20 MHz (H), for comparison with the fit."""
    f, (zt, zx) = read_complex(path, 2)
    mag = np.abs(zt)
    zto = float(mag[0])
    if f[0] > 200:
        raise BenchError(f"{path}: Zt sweep starts at {f[0]} Hz")
    mdb = 20 * np.log10(mag)
    try:
        fo = zvmeas.bandwidth(f, mdb, f[0])
    except zvmeas.MeasureError as exc:
        raise BenchError(f"{path}: {exc}") from None
    rx0 = float(value_at(f, zx, 1e6).real)
    i = int(np.argmin(np.abs(np.log(f / 2e7))))
    lxx = float(zx[i].imag / (2 * math.pi * f[i]))
    if not (zto > 0 and rx0 > 0):
        raise BenchError(f"{path}: Zto {zto}, rx0 {rx0}")
    return zto, 2 * math.pi * fo, rx0, lxx


def block_params(rundir):
    """Every model parameter from the block runs' outputs in rundir."""
    p = {}
    z1, z2, r_unit = read_sense(os.path.join(rundir, "blk_sense.txt"))
    p["rt1"] = 8 * r_unit
    p["rt2"] = 48 * r_unit
    for k in range(6):
        g = gain1(k)
        p[f"rs1_{k}"] = float(z1[k] - (p["rt1"] / g) * (1 - 1 / g))
        g = gain2(k)
        p[f"rs2_{k}"] = float(z2[k] - (p["rt2"] / g) * (1 - 1 / g))
    for st in (1, 2):
        zto, wo, rx0, lxx = ofc_figures(os.path.join(rundir, f"blk_ofc{st}.txt"))
        p[f"zto{st}"], p[f"wo{st}"], p[f"rx0{st}"], p[f"lxx{st}"] = zto, wo, rx0, lxx
    f, (hc,) = read_complex(os.path.join(rundir, "blk_cc.txt"), 1)
    fhp = lower_corner(f, hc)
    p["rbcc"] = 1 / (2 * math.pi * fhp)
    f, (h1, hin, h2) = read_complex(os.path.join(rundir, "stg.txt"), 3)
    k, j = taps(CODE41)
    for st, h, g, rt, rs in ((1, h1 / hin, gain1(k), p["rt1"], p[f"rs1_{k}"]),
                             (2, h2, gain2(j), p["rt2"], p[f"rs2_{j}"])):
        zf = zf0(g, rt, p[f"rx0{st}"], rs)
        cp, lx, q, f3, peak, peak_fit = fit_stage(f, h, g, zf, p[f"zto{st}"])
        p[f"cp{st}"], p[f"lx{st}"] = cp, lx
        p[f"f3s{st}"], p[f"pk{st}"], p[f"q{st}"], p[f"pkfit{st}"] = f3, peak, q, peak_fit
    return p


MODEL_KEYS = ["zto1", "cp1", "rx01", "lx1", "zto2", "cp2", "rx02", "lx2", "rbcc", "rt1", "rt2"] + \
    [f"rs1_{k}" for k in range(6)] + [f"rs2_{k}" for k in range(6)]


def plusargs(p):
    return [f"+{k}={p[k]:.9e}" for k in MODEL_KEYS]


def block_runs(env, rundir, jobs=2):
    """Runs the two block decks (two at once) in rundir; returns the parameters."""
    decks = [("blocks", deck_blocks(env), ["blk_ofc1.txt", "blk_ofc2.txt", "blk_sense.txt",
                                           "blk_cc.txt"]),
             ("stages", deck_stages(env), ["stg.txt"])]
    run_parallel(rundir, decks, jobs)
    return block_params(rundir)


def run_parallel(rundir, decks, jobs):
    """Runs (name, body, outputs) decks, at most jobs at once; any failure fails."""
    import concurrent.futures as cf
    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [ex.submit(run_ngspice, rundir, n, b, o) for n, b, o in decks]
        errors = []
        for fut in futs:
            try:
                fut.result()
            except BenchError as exc:
                errors.append(str(exc))
    if errors:
        raise BenchError("; ".join(errors))


def ip_response(rundir, code):
    f, (h,) = read_complex(os.path.join(rundir, f"ip_c{code}.txt"), 1)
    return f, h


# ---- the model in Icarus ----------------------------------------------------------------

def compile_tones(rundir, n, tag):
    vvp = os.path.abspath(os.path.join(rundir, f"{tag}.vvp"))
    cmd = ["iverilog", "-g2012", "-s", "zv_tones_tb", f"-Pzv_tones_tb.N={n}", "-o", vvp,
           os.path.join(ROOT, "model", "tones_tb.sv"), os.path.join(ROOT, "model", "zv_vga_model.sv")]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0 or not os.path.exists(vvp):
        raise BenchError(f"iverilog failed: {proc.stderr.strip()[:500]}")
    return vvp


TONE_RE = re.compile(r"^tone (\d+) (\d+) (\S+) (\S+)$")


def parse_tones(text, tones):
    """The tone bench's lines: one "tone i code f gain" a tone, in order; anything missing,
    garbled or not finite fails."""
    got = {}
    for line in text.splitlines():
        m = TONE_RE.match(line.strip())
        if not m:
            if line.startswith("tone"):
                raise BenchError(f"garbled tone line: {line!r}")
            continue
        i, code = int(m.group(1)), int(m.group(2))
        try:
            f, g = float(m.group(3)), float(m.group(4))
        except ValueError:
            raise BenchError(f"garbled tone line: {line!r}") from None
        if not (math.isfinite(g) and g > 0):
            raise BenchError(f"tone {i}: gain {g}")
        if i >= len(tones) or tones[i][0] != code or abs(tones[i][1] / f - 1) > 1e-6:
            raise BenchError(f"tone line {i} does not match its request")
        got[i] = g
    missing = [i for i in range(len(tones)) if i not in got]
    if missing:
        raise BenchError(f"tones without a result: {missing[:10]}")
    return [got[i] for i in range(len(tones))]


def tone_window(f):
    """Start and stop (ns). Below 5 MHz the coupling's transient (about f_hp/f of the tone,
    3 us decay) is left 2 us, above it 0.3 us; then whole periods, at least 0.6 us."""
    t0 = 2000.0 if f < 5e6 else 300.0
    per = 1e9 / f
    n = max(2, math.ceil(600.0 / per))
    return t0, t0 + n * per


def _tone_run(rundir, p, tones, tag):
    path = os.path.abspath(os.path.join(rundir, f"{tag}.txt"))
    with open(path, "w") as fh:
        for code, f in tones:
            t0, t1 = tone_window(f)
            fh.write(f"{code} {f:.9e} {t0:.4f} {t1:.4f}\n")
    vvp = compile_tones(rundir, len(tones), tag)
    proc = subprocess.run(["vvp", "-n", vvp, f"+tones={path}"] + plusargs(p),
                          capture_output=True, text=True, cwd=rundir)
    with open(os.path.join(rundir, f"{tag}.log"), "w") as fh:
        fh.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"vvp exit {proc.returncode}: {proc.stderr.strip()[:300]}")
    if "ERROR" in proc.stdout or "error" in proc.stderr.lower():
        raise BenchError(f"the model flagged an error (see {tag}.log)")
    return parse_tones(proc.stdout, tones)


def run_tones(rundir, p, tones, tag="tones", jobs=2):
    """Gains (linear) of the model at (code, f) pairs, one model copy a tone, in Icarus: the
    tones below 5 MHz (long runs) and above it in separate runs, at most jobs at once."""
    import concurrent.futures as cf
    groups = [[i for i, t in enumerate(tones) if t[1] < 5e6],
              [i for i, t in enumerate(tones) if t[1] >= 5e6]]
    groups = [g for g in groups if g]
    gains = [None] * len(tones)
    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [ex.submit(_tone_run, rundir, p, [tones[i] for i in g], f"{tag}_{n}")
                for n, g in enumerate(groups)]
        for g, fut in zip(groups, futs):
            for i, val in zip(g, fut.result()):
                gains[i] = val
    return gains


GRID = (0.7, 0.8, 0.9, 0.95, 0.98, 1.0, 1.02, 1.05, 1.1, 1.2, 1.4)


def predicted_f3(p, code):
    f = np.logspace(6, 9.5, 1400)
    h = model_h(f, p, code)
    try:
        return response_figures(f, h)[0]
    except BenchError as exc:
        raise BenchError(f"code {code}: the model's equations give no -3 dB point: {exc}") from None


def tone_bandwidth(freqs, gains, f_ref=F_REF):
    """-3 dB point from tones: the first fall 3 dB below the gain at f_ref, walking up from
    f_ref (which must be the lowest tone), in log f."""
    order = np.argsort(freqs)
    f = np.asarray(freqs, dtype=float)[order]
    g = 20 * np.log10(np.asarray(gains, dtype=float)[order])
    if abs(f[0] / f_ref - 1) > 1e-9:
        raise BenchError("the reference tone must be the lowest")
    try:
        return zvmeas.bandwidth(f, g, f_ref)
    except zvmeas.MeasureError as exc:
        raise BenchError(f"tones: {exc}") from None


def model_sweep(rundir, p, codes):
    """Gain at 1 MHz (dB) and -3 dB point (Hz) of the model in Icarus at each code: a 1 MHz
    tone and tones around the equations' -3 dB point; the point must fall inside them."""
    tones = []
    for c in codes:
        tones.append((c, F_REF))
        f3 = predicted_f3(p, c)
        tones += [(c, f3 * x) for x in GRID]
    gains = run_tones(rundir, p, tones)
    out = {}
    per = 1 + len(GRID)
    for n, c in enumerate(codes):
        fs = [t[1] for t in tones[n * per:(n + 1) * per]]
        gs = gains[n * per:(n + 1) * per]
        ref = 20 * math.log10(gs[0])
        if not 20 * math.log10(gs[-1]) < ref - 3.0:
            raise BenchError(f"code {c}: the tones do not reach the -3 dB point")
        out[c] = (ref, tone_bandwidth(fs, gs))
    return out
