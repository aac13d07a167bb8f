"""Generator of doc/plots/psrr.png: supply rejection of the IP from the psrr bench's data files."""
# usage, from the project root: python3 doc/plots/psrr.py [RUNDIR] (default build/signoff/vga,
# a finished `signoff run signoff/vga.toml`, or a `signoff sim signoff/vga.toml psrr` folder
# with every corner); needs matplotlib. The OFC is its extraction, the other blocks schematic.

import os
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches", "post"))
import zvmeas as m  # noqa: E402

RUN = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "vga")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
OUT = os.path.join("doc", "plots", "psrr.png")


def sweep(corner, code):
    d = os.path.join(RUN, "spec", "psrr", corner)
    try:
        v = m.read_table(os.path.join(d, f"psrr_vdd_c{code}"), 4)
        s = m.read_table(os.path.join(d, f"psrr_sig_c{code}"), 4)
    except m.MeasureError as exc:
        sys.exit(f"psrr.py: {exc}: run the psrr bench at every corner first")
    if v.shape != s.shape or np.any(v[:, 0] != s[:, 0]):
        sys.exit(f"psrr.py: {d}: the supply and signal sweeps differ")
    hv, hs = v[:, 1] + 1j * v[:, 3], s[:, 1] + 1j * s[:, 3]
    return v[:, 0], m.rejection_db(hs, hv), 20 * np.log10(np.abs(hv))


def main():
    data = {(c, k): sweep(c, k) for c in CORNERS for k in (35, 0)}
    # the worst corner: the least rejection at 10 MHz on either code
    at10 = {c: min(m.value_at_db(data[(c, k)][0], data[(c, k)][1], 1e7) for k in (35, 0)) for c in CORNERS}
    worst = min((c for c in CORNERS if c != "tt"), key=lambda c: at10[c])
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    tree = f"{head or 'no commit'}" + (" plus the working tree" if dirty else ", a clean tree")
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 2.9), dpi=100)
    for corner, color in (("tt", "C0"), (worst, "C3")):
        for code, style in ((35, "-"), (0, "--")):
            f, rej, vdb = data[(corner, code)]
            axes[0].semilogx(f, rej, style, color=color, lw=1, label=f"{corner} code {code}")
            axes[1].semilogx(f, vdb, style, color=color, lw=1, label=f"{corner} code {code}")
    axes[0].axhline(40, color="k", lw=0.6, ls=":")
    axes[0].set_ylabel("input-referred rejection (dB)")
    axes[1].set_ylabel("vdd to vout (dB)")
    for ax in axes:
        ax.set_xlim(1e4, 5e7)
        ax.axvline(1e7, color="k", lw=0.4, ls=":")
        ax.set_xlabel("frequency (Hz)")
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=5)
    name = os.path.basename(os.path.normpath(RUN))
    run = "CI run" if name == "vga" else f"signoff sim signoff/vga.toml psrr, five corners ({name})"
    fig.suptitle(f"Zarvia supply rejection, codes 35 (41 dB) and 0 (6 dB), tt and {worst} (the least at "
                 f"10 MHz), OFC extracted\n{run}, {tree}", fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT)
    print(f"psrr.py: {OUT} from {RUN} (tt and {worst})")


if __name__ == "__main__":
    main()
