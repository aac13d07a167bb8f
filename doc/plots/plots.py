"""Generator of doc/plots/response.png, gain_error.png and pm_taps.png from a signoff run."""
# usage, from the project root: python3 doc/plots/plots.py [RUNDIR] (default build/signoff/vga,
# a finished `signoff run signoff/vga.toml`); needs matplotlib. The OFC is its extraction.

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches", "post"))
import zvmeas as m  # noqa: E402

RUNS = os.path.join(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "vga"), "spec")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
OUT = os.path.join("doc", "plots")


def load(path, cols):
    if not os.path.exists(path):
        sys.exit(f"plots.py: missing {path}: run `signoff run signoff/vga.toml` first")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != cols:
        sys.exit(f"plots.py: {path} is not a {cols}-column table")
    return data


def response():
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        for code, style in ((35, "-"), (0, "--")):
            d = load(os.path.join(RUNS, "bw", corner, f"bw_c{code}.txt"), 4)
            ax.semilogx(d[:, 0], d[:, 1], style, lw=1, label=f"{corner} code {code}")
    ax.set_xlim(1e3, 1e9)
    ax.set_ylim(-20, 50)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.set_title("Zarvia, codes 35 (41 dB) and 0 (6 dB), extracted OFC, CI run (bw bench)", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=5, ncol=2)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "response.png"))


def gain_error():
    fig, ax = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    for corner in CORNERS:
        d = load(os.path.join(RUNS, "gain", corner, "gain_codes.txt"), 3)
        ax.plot(d[:, 0], d[:, 1] - (6 + d[:, 0]), ".-", lw=0.8, label=corner)
    ax.set_xlabel("code (gain = 6 + code dB)")
    ax.set_ylabel("gain - nominal (dB) at 1 MHz")
    ax.set_title("Zarvia gain error on all 36 codes at 1 MHz, extracted OFC, CI run (gain bench)", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "gain_error.png"))


def _loop(corner, stage, code):
    d = os.path.join(RUNS, "loop", corner)
    tv = load(os.path.join(d, f"loop_s{stage}_tv_c{code}"), 4)
    ti = load(os.path.join(d, f"loop_s{stage}_ti_c{code}"), 4)
    pm, _ = m.phase_margin(tv[:, 0], m.middlebrook(tv[:, 1] + 1j * tv[:, 3], ti[:, 1] + 1j * ti[:, 3]))
    return pm


def pm_taps():
    # stage 1's tap k is code 6k; stage 2's tap j is code 30 + j (tap 0: code 0)
    taps = {1: [(k, 6 * k) for k in range(6)], 2: [(0, 0)] + [(j, 30 + j) for j in range(1, 6)]}
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=100, sharey=True)
    for ax, stage in zip(axes, (1, 2)):
        for corner in CORNERS:
            ax.plot([t for t, _ in taps[stage]], [_loop(corner, stage, c) for _, c in taps[stage]],
                    ".-", lw=0.8, label=corner)
        ax.axhline(45, color="k", lw=0.6, ls=":")
        ax.set_xlabel(f"ladder {stage} tap")
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel("phase margin (deg)")
    axes[1].legend(fontsize=6)
    fig.suptitle("Phase margin of each OFC loop on every tap, extracted OFC, CI run (loop bench)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "pm_taps.png"))


if __name__ == "__main__":
    response()
    gain_error()
    pm_taps()
