"""Generator of doc/plots/model_response.png: the model on all 36 codes at tt, the transistors' 0 and 35 over it."""
# Takes the parameters and the transistors' AC run from `make sweep`'s tt run
# (build/model/sweep/spec/model_sweep/tt) and runs the model's tones in Icarus (build/model/plot);
# run from the project root: python3 doc/plots/model_response.py. Needs matplotlib.

import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, "model")
import zvmodel as zm  # noqa: E402

RUN = os.path.join("build", "model", "sweep", "spec", "model_sweep", "tt")
WORK = os.path.join("build", "model", "plot")
OUT = os.path.join("doc", "plots", "model_response.png")
FREQS = [1e6, 2e6, 3.5e6] + [5e6 * 10 ** (k / 15) for k in range(31)]   # 1 to 500 MHz


def main():
    if not os.path.isdir(RUN):
        sys.exit(f"model_response.py: missing {RUN}: run `make sweep` first")
    os.makedirs(WORK, exist_ok=True)
    try:
        p = zm.block_params(RUN)
        tones = [(c, f) for c in range(36) for f in FREQS]
        gains = zm.run_tones(WORK, p, tones, tag="plot")
        tr = {c: zm.ip_response(RUN, c) for c in (35, 0)}
    except (zm.BenchError, zm.zvmeas.MeasureError) as exc:
        sys.exit(f"model_response.py: {exc}")
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    n = len(FREQS)
    for c in range(36):
        g = [20 * math.log10(x) for x in gains[c * n:(c + 1) * n]]
        ax.semilogx(FREQS, g, "-", color="0.55", lw=0.6,
                    label="model, codes 0 to 35 (tones in Icarus)" if c == 0 else None)
    for c, color in ((35, "C3"), (0, "C0")):
        f, h = tr[c]
        sel = f >= 1e6
        ax.semilogx(f[sel], 20 * np.log10(np.abs(h[sel])), "--", color=color, lw=1.0,
                    label=f"transistors, code {c} (AC)")
    ax.set_xlim(1e6, 5e8)
    ax.set_ylim(-10, 45)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.set_title("Zarvia real-number model and the IP (extracted OFC cell), tt, make sweep's block runs",
                 fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, loc="lower left")
    fig.tight_layout()
    fig.savefig(OUT)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
