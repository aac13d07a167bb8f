"""Offset sigma at the corners that CI's sign-off leaves out of the offset row (see signoff/pending).

Reads a finished `signoff sim ... offset --corner C1,C2,... --samples N` folder: each run folder
CORNER_sample_K holds post.log with a line 'vos_mv = X'. For each corner it prints the sample
sigma (n - 1, as the row's statistic), and fails when a corner has fewer samples than asked,
a sample without its figure, or a sigma above the locked row's max.

Usage: python3 benches/post/offset_corners.py OUT_DIR CORNERS SAMPLES [LIMITS_TOML]
"""

import glob
import math
import os
import re
import sys

try:
    import tomllib
except ImportError:  # Python 3.10
    tomllib = None


class OffsetError(ValueError):
    """The folder cannot give every corner's sigma."""


def sigma(values):
    n = len(values)
    if n < 2:
        raise OffsetError("fewer than two samples")
    mean = sum(values) / n
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))


def sample_figures(out_dir, corner, name="vos_mv"):
    runs = glob.glob(os.path.join(out_dir, "**", f"{corner}_sample_*"), recursive=True)
    runs = [r for r in runs if os.path.isdir(r) and re.search(rf"{re.escape(corner)}_sample_\d+$", r)]
    vals = []
    for r in sorted(runs):
        path = os.path.join(r, "post.log")
        try:
            with open(path) as fh:
                found = re.findall(rf"^{name} = (\S+)\s*$", fh.read(), re.M)
        except OSError:
            raise OffsetError(f"{path} is missing") from None
        if len(found) != 1:
            raise OffsetError(f"{path} gives {len(found)} '{name}' lines, not one")
        try:
            v = float(found[0])
        except ValueError:
            raise OffsetError(f"{path}: '{found[0]}' is not a number") from None
        if not math.isfinite(v):
            raise OffsetError(f"{path}: {v}")
        vals.append(v)
    return vals


def row_max(limits, row="offset_sigma"):
    if tomllib is None:
        raise OffsetError("no TOML reader")
    with open(limits, "rb") as fh:
        data = tomllib.load(fh)
    for s in data.get("spec", []):
        if s.get("name") == row:
            return float(s["max"])
    raise OffsetError(f"{limits} has no row {row}")


def judge(out_dir, corners, samples):
    """[(corner, sigma)], worst last; raises OffsetError if a corner cannot be judged."""
    got = []
    for c in corners:
        vals = sample_figures(out_dir, c)
        if len(vals) != samples:
            raise OffsetError(f"{c}: {len(vals)} samples, not {samples}")
        got.append((c, sigma(vals)))
    return sorted(got, key=lambda cs: cs[1])


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    out_dir, corners, samples = argv[1], [c for c in argv[2].split(",") if c], int(argv[3])
    limits = argv[4] if len(argv) == 5 else "signoff/vga.limits.toml"
    try:
        limit = row_max(limits)
        got = judge(out_dir, corners, samples)
    except (OffsetError, OSError, KeyError, ValueError) as exc:
        print(f"offset_corners: FAIL (cannot judge): {exc}")
        return 1
    for c, s in got:
        print(f"offset sigma {c} = {s:.4g} mV ({samples} samples, limit {limit:g})")
    worst_c, worst = got[-1]
    ok = worst <= limit
    print(f"offset_corners: {'PASS' if ok else 'FAIL'}: worst {worst:.4g} mV at {worst_c}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
