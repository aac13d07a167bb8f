"""Known-answer tests of the power-off path split (runs/poweroff_paths.py) on a made-up case."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "runs"))
import poweroff_paths as pp  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "poweroff")


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def split(net="net.txt", raw="op_raw.txt", mos="mos.txt"):
    elems = pp.parse_listing(case(net))
    return pp.paths(elems, pp.parse_raw(case(raw)), pp.parse_prints(case(mos))), elems


def by_device(found):
    return {(g["device"], g["kind"]): g for g in found}


def test_the_known_split():
    # 10 mA from vcm: mp1's source junction 6 mA into vdd, r2 2 mA to ground (mp1's channel
    # into n1, less mp2's drain junction 1 mA into vdd), r1 1 mA to ground
    (ipin, vpin, found, total), _ = split()
    assert ipin == pytest.approx(10e-3, abs=1e-12)
    assert vpin == pytest.approx(2.4, abs=1e-12)
    assert total == pytest.approx(10e-3, abs=1e-12)
    d = by_device(found)
    assert d[("xa.mp1", "nwell")]["current"] == pytest.approx(6e-3, abs=1e-12)
    assert d[("xa.mp1", "nwell")]["share"] == pytest.approx(0.6, abs=1e-12)
    assert d[("x.r2", "resistor")]["current"] == pytest.approx(2e-3, abs=1e-12)
    assert d[("xa.mp2", "nwell")]["current"] == pytest.approx(1e-3, abs=1e-12)
    assert d[("x.r1", "resistor")]["current"] == pytest.approx(1e-3, abs=1e-12)
    assert d[("xa.mp1", "nwell")]["nets"] == ["vdd"]
    # the junction is fed from vcm (the source) and n1 (the drain)
    assert ("s", "vcm", pytest.approx(2.4)) in d[("xa.mp1", "nwell")]["from"]


def test_largest_first_in_either_order():
    for net in ("net.txt", "net_reversed.txt"):
        (_i, _v, found, _t), _ = split(net=net)
        listed = [(g["device"], round(g["current"] * 1e3, 9)) for g in found if abs(g["current"]) > 0]
        assert listed[:2] == [("xa.mp1", 6.0), ("x.r2", 2.0)], net
        assert {d for d, _c in listed[2:4]} == {"xa.mp2", "x.r1"}, net


def test_kind_totals_and_islands():
    (_i, _v, found, _t), elems = split()
    tot = {k: c for k, c, _n in pp.kind_totals(found)}
    assert tot["nwell"] == pytest.approx(7e-3, abs=1e-12)
    assert tot["resistor"] == pytest.approx(3e-3, abs=1e-12)
    assert pp.kind_totals(found)[0][0] == "nwell"
    raw = pp.parse_raw(case("op_raw.txt"))
    assert pp.pwell_islands(elems, raw) == [("n1", pytest.approx(1.0), 1)]


def test_the_pmos_terminals_in_both_modes():
    q = dict.fromkeys(pp.MOS_QUANT, 0.0)
    q.update(id=3e-3, ibd=1e-3, ibs=6e-3)
    # a PMOS with its drain below its source: the channel carries 3 mA from source to drain
    cur = pp.mos_terminals("m", -1, q, -1.4)
    assert cur["s"] == pytest.approx(3e-3 + 6e-3)
    assert cur["d"] == pytest.approx(-3e-3 + 1e-3)
    assert cur["b"] == pytest.approx(-7e-3)
    # with its drain above its source, the model's drain is the source terminal
    cur = pp.mos_terminals("m", -1, q, +0.2)
    assert cur["d"] == pytest.approx(3e-3 + 1e-3)
    assert cur["s"] == pytest.approx(-3e-3 + 6e-3)
    # an NMOS: the channel into the drain, forward junctions out of drain and source
    cur = pp.mos_terminals("m", 1, q, 1.0)
    assert cur["d"] == pytest.approx(3e-3 - 1e-3)
    assert cur["s"] == pytest.approx(-3e-3 - 6e-3)
    assert cur["b"] == pytest.approx(7e-3)


def test_a_sign_or_a_factor_off_breaks_kirchhoff():
    elems = pp.parse_listing(case("net.txt"))
    raw = pp.parse_raw(case("op_raw.txt"))
    prints = pp.parse_prints(case("mos.txt"))
    key = "@m.xa.mp1.msky130_fd_pr__pfet_g5v0d10v5[ibs]"
    for bad in (-prints[key], 2 * prints[key]):
        with pytest.raises(pp.PathError):
            pp.paths(elems, raw, dict(prints, **{key: bad}))
    with pytest.raises(pp.PathError):
        pp.paths(elems, dict(raw, **{"i(vcms)": -2e-2}), prints)


def test_the_report_lists_paths_largest_first():
    (ipin, vpin, found, total), elems = split(net="net_reversed.txt")
    islands = pp.pwell_islands(elems, pp.parse_raw(case("op_raw.txt")))
    text = pp.report({"tt": (ipin, vpin, found, total, islands)})
    assert "Pin current 10.00 mA, vcm 2.400 V" in text
    # grouped by where it goes, the larger group first, each group largest first
    assert text.index("| xa.mp1") < text.index("| xa.mp2") < text.index("| x.r2") < text.index("| x.r1")
    assert "| 6.000 | 60.0% |" in text


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(pp.PathError):
        pp.parse_raw(case("op_garbled_raw.txt"))
    with pytest.raises(pp.PathError, match="ibs"):
        split(mos="mos_missing.txt")
    with pytest.raises(pp.PathError):
        pp.read(os.path.join(CASES, "no_such_file.raw"))
    with pytest.raises(pp.PathError):
        pp.parse_listing("")
    with pytest.raises(pp.PathError):
        pp.parse_prints("no figures here\n")
    with pytest.raises(pp.PathError):
        pp.parse_raw(case("op_raw.txt").replace("No. Points: 1", "No. Points: 2"))


def test_the_deck_islands_must_be_the_drawn_ones():
    deck = ("* d\n.model a d is={1.4693e-17*642.0+7.41e-18*101.5} n=1\n"
            ".model b d is={1.4693e-17*172.8+7.41e-18*53.6} n=1\n")
    drawn = [(172.8, 53.6), (642.0, 101.5)]
    assert pp.check_islands(deck, drawn) == drawn
    with pytest.raises(pp.PathError):
        pp.check_islands(deck, [(172.8, 53.6), (642.0, 110.0)])
    with pytest.raises(pp.PathError):
        pp.check_islands(deck, drawn + [(117.3, 43.3)])
    with pytest.raises(pp.PathError):
        pp.check_islands("* no diode\n", drawn)


def test_a_diode_on_a_net_of_its_own_fails():
    elems = pp.parse_listing(case("net.txt") + "  12 : dw1 xdut.w9 vdd pwdnw_w\n")
    with pytest.raises(pp.PathError, match="dw1"):
        pp.check_anodes(elems)
    pp.check_anodes(pp.parse_listing(case("net.txt") + "  12 : dw1 n1 vdd pwdnw_w\n"))


def test_islands_without_a_layout_fail():
    with pytest.raises(pp.PathError):
        pp.gds_islands(os.path.join(CASES, "no_such_layout.gds"))
