"""The function bench stops its clock between loads: hold every load of its schedule inside a
clock window long enough for the load and fs's 32 periods, on the 10 ns grid of a free clock."""

import os
import re

ROOT = os.path.join(os.path.dirname(__file__), "..")
PERIOD = 10e-9
UNIT = {"": 1.0, "n": 1e-9, "u": 1e-6}


def value(text):
    mt = re.fullmatch(r"([-+0-9.eE]+)([nu]?)", text)
    assert mt, text
    return float(mt.group(1)) * UNIT[mt.group(2)]


def deck():
    with open(os.path.join(ROOT, "benches", "function.sp")) as fh:
        text = fh.read()
    return text.replace("\n+", " ")


def clock_windows(text):
    wins, nodes = [], []
    for mt in re.finditer(r"^VCK\d+\s+(\S+)\s+(\S+)\s+PULSE\(0 \{vddd\} (\S+) 0\.1n 0\.1n 4\.9n 10n (\d+)\)",
                          text, re.M):
        td, n = value(mt.group(3)), int(mt.group(4))
        wins.append((td, td + n * PERIOD))
        nodes.append((mt.group(1), mt.group(2)))
    return wins, nodes


def schedule(text):
    return [float(t) for t in re.findall(r'^echo "\d+ (\S+) [01]" >>? func_sched\.txt', text, re.M)]


def test_every_load_is_clocked_through_fs():
    text = deck()
    wins, nodes = clock_windows(text)
    loads = schedule(text)
    assert len(loads) == 11 and len(wins) == 11
    for t in loads:
        # the load is taken on a clock edge while it is high (20 ns), and fs falls 32 periods
        # after the change: the window must reach past both with a margin
        assert any(a <= t - 2 * PERIOD and b >= t + 40 * PERIOD for a, b in wins), t
    # windows apart, edges on one 10 ns grid, the first from before reset ends
    wins.sort()
    assert all(b < a2 for (_, b), (a2, _) in zip(wins, wins[1:]))
    assert all(abs(((a - 2.5e-9) / PERIOD) - round((a - 2.5e-9) / PERIOD)) < 1e-6 for a, _ in wins)
    assert wins[0][0] < 0.1e-6
    # one chain from ground to clk
    assert nodes[0][1] == "0" and nodes[-1][0] == "clk"
    assert all(n2[1] == n1[0] for n1, n2 in zip(nodes, nodes[1:]))


def test_load_pulses_match_the_schedule():
    text = deck()
    mt = re.search(r"^VLOAD lds 0 PWL\(([^)]*)\)", text, re.M)
    pts = [value(w) for w in mt.group(1).replace("{vddd}", "1").split()]
    times, levels = pts[0::2], pts[1::2]
    rises = [times[k] for k in range(1, len(times)) if levels[k - 1] == 0 and levels[k] == 1]
    assert [round(r * 1e9) for r in rises] == [round(t * 1e9) for t in schedule(text)]


def test_a_load_outside_every_window_is_seen():
    text = deck().replace('echo "17 35.5e-6 1"', 'echo "17 37.5e-6 1"')
    wins, _ = clock_windows(text)
    t = schedule(text)[-1]
    assert not any(a <= t - 2 * PERIOD and b >= t + 40 * PERIOD for a, b in wins)
