"""Draws the README's plots from a finished `signoff run signoff/vga.toml` (its run folders
under build/signoff/vga/spec). Generator of doc/plots/*.png; run from the project root:
    python3 doc/plots/plots.py
Needs matplotlib. The figures are the schematic's (no layout yet)."""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUNS = os.path.join("build", "signoff", "vga", "spec")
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
    ax.set_title("Zarvia, codes 35 (41 dB) and 0 (6 dB), schematic, signoff run (bw bench)", fontsize=8)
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
    ax.set_title("Zarvia gain error on all 36 codes, schematic, signoff run (gain bench)", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "gain_error.png"))


if __name__ == "__main__":
    response()
    gain_error()
