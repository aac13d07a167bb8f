"""Reads the stock flow's final reports and metrics of the gain logic; prints its four figures."""

import json
import os
import re
import sys

DESIGN = os.path.join("sky130hd", "gain_ctrl", "base")
CORNERS = ("slow", "fast")
AGREE_NS = 0.0015  # the metrics' six digits against the reports' four

_GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)\s*$")
_ROW = re.compile(r"\s(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)\s*$")
_PERIOD = re.compile(r"^create_clock\b.*\s-period\s+(\S+)")


class FlowError(Exception):
    pass


def corner_slacks(text):
    """Worst (setup, hold) slack in ns of one corner's report_checks -format end."""
    worst = {"max_delay/setup": None, "min_delay/hold": None}
    kind = None
    for line in text.splitlines():
        m = _GROUP.match(line)
        if m:
            kind = m.group(1)
            continue
        m = _ROW.search(line)
        if m:
            if kind is None:
                raise FlowError("slack row outside a path group: %r" % line)
            req, act, slack = (float(m.group(i)) for i in (1, 2, 3))
            sign = 1 if kind == "max_delay/setup" else -1
            if abs(sign * (req - act) - slack) > 0.0002:
                raise FlowError("slack is not required minus arrival: %r" % line)
            if (slack < 0) != (m.group(4) == "VIOLATED"):
                raise FlowError("slack sign and verdict disagree: %r" % line)
            if worst[kind] is None or slack < worst[kind]:
                worst[kind] = slack
    for kind, value in worst.items():
        if value is None:
            raise FlowError("no %s path in the report" % kind)
    return worst["max_delay/setup"], worst["min_delay/hold"]


def worst_over(per_corner):
    """Worst setup and hold over {corner: (setup, hold)}; every corner must be there."""
    missing = [c for c in CORNERS if c not in per_corner]
    if missing:
        raise FlowError("no report for corner(s) %s" % ", ".join(missing))
    return (min(per_corner[c][0] for c in CORNERS),
            min(per_corner[c][1] for c in CORNERS))


def drc_count(text):
    """Violations in detailed_route's -output_drc report (empty when clean)."""
    n = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            n += 1
        elif line.strip() and not line.startswith(("\t", "#")):
            raise FlowError("unread line in the DRC report: %r" % line)
    return n


def metric(metrics, key):
    if key not in metrics:
        raise FlowError("metric %s is missing" % key)
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError("metric %s is not a number: %r" % (key, value))
    return value


def period_ns(sdc_text):
    periods = []
    for line in sdc_text.splitlines():
        m = _PERIOD.match(line)
        if m:
            periods.append(float(m.group(1)))
    if len(periods) != 1:
        raise FlowError("expected one create_clock in the final SDC, found %d" % len(periods))
    return periods[0]


def _read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise FlowError("can't read %s: %s" % (path, e.strerror))


def _json(path):
    try:
        return json.loads(_read(path))
    except ValueError as e:
        raise FlowError("can't parse %s: %s" % (path, e))


def figures(work):
    """The four figures from a finished flow under WORK_HOME work."""
    reports = os.path.join(work, "reports", DESIGN)
    logs = os.path.join(work, "logs", DESIGN)
    results = os.path.join(work, "results", DESIGN)

    per_corner = {c: corner_slacks(_read(os.path.join(reports, "6_corner_%s.rpt" % c)))
                  for c in CORNERS}
    setup, hold = worst_over(per_corner)

    final = _json(os.path.join(logs, "6_report.json"))
    for name, ours, key in (("setup", setup, "finish__timing__setup__ws"),
                            ("hold", hold, "finish__timing__hold__ws")):
        theirs = metric(final, key)
        if abs(theirs - ours) > AGREE_NS:
            raise FlowError("%s slack %.4f from the corner reports, %.4f in %s"
                            % (name, ours, theirs, key))

    route = _json(os.path.join(logs, "5_2_route.json"))
    drc = drc_count(_read(os.path.join(reports, "5_route_drc.rpt")))
    if drc != metric(route, "detailedroute__route__drc_errors"):
        raise FlowError("the DRC report has %d violations, the route metrics %r"
                        % (drc, route["detailedroute__route__drc_errors"]))
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    if antenna < 0 or antenna != int(antenna):
        raise FlowError("antenna count %r" % antenna)

    return {
        "period_ns": period_ns(_read(os.path.join(results, "6_final.sdc"))),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": drc + int(antenna),
        "corners": per_corner,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        f = figures(argv[1])
    except FlowError as e:
        print("figures: %s" % e, file=sys.stderr)
        return 1
    for c, (s, h) in f["corners"].items():
        print("corner %s: setup %.4f ns, hold %.4f ns" % (c, s, h), file=sys.stderr)
    print("period_ns = %g" % f["period_ns"])
    print("setup_slack_ns = %.4f" % f["setup_slack_ns"])
    print("hold_slack_ns = %.4f" % f["hold_slack_ns"])
    print("route_violations = %d" % f["route_violations"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
