"""Minutes of each bench run of finished `signoff run` folders, for doc/runs/ci_profile.md.

usage: python3 runs/ci_profile.py OUT.md "TITLE" [log:LABEL=CI_LOG ...] LABEL=FOLDER [sim:LABEL=FOLDER ...]

A log:LABEL=CI_LOG argument reads the closing line of a `.ci/run` log ("== ci wall time: N s
on C cores, commit X") into the record's list of wall times; a log without it fails. A
note:TEXT argument adds TEXT as a paragraph, for what was measured another way.

Each FOLDER is the out folder of one finished `signoff run` (build/signoff/NAME): its
report.json gives each check's seconds; each run folder below spec/BENCH/ (and each
fault's run/spec/BENCH/) gives one run's wall minutes, from its command file (written
when the run starts) to the newest file in it (written when it ends). A run is a corner,
or a corner and sample. A sim:LABEL=FOLDER argument reads the out folder of a `signoff sim`
(such as make offsetcorners' build/signoff/offset_corners), which has bench runs and no
report.json. A folder without report.json (unless named by sim:), a run folder without a
command file, or no run at all fails: nothing is guessed.
"""

import json
import os
import re
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


class ProfileError(Exception):
    pass


def run_minutes(run_dir):
    """Wall minutes of one run folder: first command file to the newest file."""
    starts, newest = [], None
    for base, _dirs, files in os.walk(run_dir):
        for f in files:
            t = os.stat(os.path.join(base, f)).st_mtime
            if base == run_dir and f.endswith(".log.cmd"):
                starts.append(t)
            newest = t if newest is None else max(newest, t)
    if not starts:
        raise ProfileError(f"{run_dir}: no command file (*.log.cmd), so no start time")
    return (newest - min(starts)) / 60.0


def spec_runs(spec_dir):
    """{bench: {run: minutes}} below one spec/ folder."""
    out = {}
    if not os.path.isdir(spec_dir):
        return out
    for bench in sorted(os.listdir(spec_dir)):
        bdir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bdir):
            continue
        runs = {}
        for run in sorted(os.listdir(bdir)):
            rdir = os.path.join(bdir, run)
            if os.path.isdir(rdir):
                runs[run] = run_minutes(rdir)
        if runs:
            out[bench] = runs
    return out


def read_folder(folder):
    """checks (name -> seconds), benches (spec_runs), faults (name -> spec_runs), verdict."""
    rep = os.path.join(folder, "report.json")
    if not os.path.isfile(rep):
        raise ProfileError(f"{folder}: no report.json (not a finished signoff run)")
    try:
        with open(rep) as fh:
            report = json.load(fh)
        checks = {name: float(c["seconds"]) for name, c in report["checks"].items()
                  if c.get("seconds") is not None}
        verdict = report["verdict"]
    except (ValueError, KeyError, TypeError, AttributeError) as exc:
        raise ProfileError(f"{rep}: not a signoff report ({exc})") from exc
    benches = spec_runs(os.path.join(folder, "spec"))
    faults = {}
    fdir = os.path.join(folder, "faults")
    if os.path.isdir(fdir):
        for name in sorted(os.listdir(fdir)):
            if os.path.isdir(os.path.join(fdir, name)):
                faults[name] = spec_runs(os.path.join(fdir, name, "run", "spec"))
    if not benches and not faults:
        raise ProfileError(f"{folder}: no bench run folders")
    return {"name": report.get("name", os.path.basename(folder)), "verdict": verdict,
            "checks": checks, "benches": benches, "faults": faults}


def sim_section(label, folder):
    """The bench table of a `signoff sim` out folder (spec/BENCH/RUN, no report.json)."""
    benches = spec_runs(os.path.join(folder, "spec"))
    if not benches:
        raise ProfileError(f"{folder}: no bench run folders")
    rows, total = bench_table(benches)
    return ([f"### {label}: signoff sim", "", "Bench runs (wall minutes a run; a run has one core):", ""]
            + rows + ["", f"Core-minutes: {total:.1f}.", ""])


def corner_of(run):
    for c in CORNERS:
        if run == c or run.startswith(c + "_sample_"):
            return c
    return run


def bench_table(benches):
    """Rows of a bench x corner table of minutes (samples summed), and the core-minutes."""
    corners = []
    for runs in benches.values():
        for r in runs:
            c = corner_of(r)
            if c not in corners:
                corners.append(c)
    corners.sort(key=lambda c: CORNERS.index(c) if c in CORNERS else len(CORNERS))
    lines = ["| bench | " + " | ".join(corners) + " | runs | core-minutes | longest run |",
             "|---|" + "---|" * (len(corners) + 3)]
    total = 0.0
    for bench, runs in sorted(benches.items(), key=lambda kv: -sum(kv[1].values())):
        cells = []
        for c in corners:
            v = [m for r, m in runs.items() if corner_of(r) == c]
            cells.append(f"{sum(v):.1f}" + (f" ({len(v)} samples)" if len(v) > 1 else "") if v else "-")
        s = sum(runs.values())
        total += s
        lines.append(f"| {bench} | " + " | ".join(cells)
                     + f" | {len(runs)} | {s:.1f} | {max(runs.values()):.1f} |")
    return lines, total


def section(label, folder):
    d = read_folder(folder)
    lines = [f"### {label}: {d['name']}, {d['verdict']}", ""]
    lines.append("Checks (seconds of wall time, from report.json): "
                 + ", ".join(f"{k} {v:.0f}" for k, v in d["checks"].items()) + ".")
    lines.append("")
    if d["benches"]:
        rows, total = bench_table(d["benches"])
        lines += ["Bench runs of the rows (wall minutes a run; a run has one core):", ""] + rows
        lines += ["", f"Core-minutes of the rows' runs: {total:.1f}.", ""]
    for name, benches in d["faults"].items():
        if not benches:
            lines += [f"Fault {name}: no simulation (its check runs no bench).", ""]
            continue
        rows, total = bench_table(benches)
        lines += [f"Fault {name}, its row rerun:", ""] + rows
        lines += ["", f"Core-minutes: {total:.1f}.", ""]
    return lines


WALL = re.compile(r"^== ci wall time: (\d+) s on (\d+) cores, commit (\S+)$")


def ci_wall(path):
    """(seconds, cores, commit) from a .ci/run log's closing line."""
    try:
        with open(path, errors="replace") as fh:
            hits = [WALL.match(line.rstrip("\n")) for line in fh]
    except OSError as exc:
        raise ProfileError(f"{path}: {exc}") from exc
    hits = [h for h in hits if h]
    if len(hits) != 1:
        raise ProfileError(f"{path}: {len(hits)} closing wall-time lines, not one")
    h = hits[0]
    return int(h.group(1)), int(h.group(2)), h.group(3)


def main(argv):
    if len(argv) < 4 or any("=" not in a for a in argv[3:] if not a.startswith("note:")):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    out, title = argv[1], argv[2]
    lines = [f"# {title}", "",
             "Generated by runs/ci_profile.py from the named signoff out folders; do not edit by hand.",
             ""]
    try:
        walls = [a for a in argv[3:] if a.startswith("log:")]
        if walls:
            lines += ["Wall times of `.ci/run` on a clean clone (its closing line):", ""]
            for arg in walls:
                label, path = arg[4:].split("=", 1)
                secs, cores, commit = ci_wall(path)
                lines.append(f"- {label}: {secs} s ({secs / 60:.1f} min) on {cores} cores, commit {commit}")
            lines.append("")
        for arg in argv[3:]:
            if arg.startswith("note:"):
                lines += [arg[5:], ""]
        for arg in argv[3:]:
            if arg.startswith(("log:", "note:")):
                continue
            if arg.startswith("sim:"):
                label, folder = arg[4:].split("=", 1)
                lines += sim_section(label, folder)
                continue
            label, folder = arg.split("=", 1)
            lines += section(label, folder)
    except ProfileError as exc:
        print(f"profile: {exc}", file=sys.stderr)
        return 1
    with open(out, "w") as fh:
        fh.write("\n".join(lines).rstrip() + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
