"""The loop and ofc benches build the IP from its blocks to reach the injection points: hold
their netlists equal to zv_vga's (ip/vga.spice), so that the margins they print are the IP's."""

import os
import re

ROOT = os.path.join(os.path.dirname(__file__), "..")


def body(text, start, end):
    lines, keep = [], False
    for raw in text.splitlines():
        line = raw.split("*", 1)[0] if raw.startswith("*") else raw
        if re.match(start, raw, re.I):
            keep = True
            continue
        if keep and re.match(end, raw, re.I):
            break
        if keep and line.strip():
            lines.append(line)
    joined = []
    for line in lines:                       # fold '+' continuations
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def elements(lines, rename):
    out = set()
    for line in lines:
        words = [rename.get(w.lower(), w.lower()) for w in line.split()]
        if words and words[0][0] in "xc":
            out.add(" ".join(words))
    return out


def test_loop_bench_is_the_ip():
    vga = open(os.path.join(ROOT, "ip", "vga.spice")).read()
    loop = open(os.path.join(ROOT, "benches", "loop.sp")).read()
    ip = elements(body(vga, r"^\.subckt\s+zv_vga", r"^\.ends"), {"vss": "0"})
    bench_lines = body(loop, r"^\* ---- zv_vga's body", r"^\.control")
    bench = elements(bench_lines, {"w1o": "w1", "w2o": "vout"})
    assert ip == bench
    # the only other elements there are the four injection sources
    others = {ln.split()[0].lower() for ln in bench_lines if ln.split()[0][0] in "vViI"}
    assert others == {"vi1", "ii1", "vi2", "ii2"}


def test_ofc_bench_is_the_ip():
    vga = open(os.path.join(ROOT, "ip", "vga.spice")).read()
    deck = open(os.path.join(ROOT, "benches", "ofc.sp")).read()
    ip = elements(body(vga, r"^\.subckt\s+zv_vga", r"^\.ends"), {"vss": "0"})
    bench_lines = body(deck, r"^\* ---- the IP from its blocks", r"^\.control")
    assert elements(bench_lines, {"w1o": "w1", "w2o": "vout"}) == ip
