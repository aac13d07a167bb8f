"""Known-answer tests of the finger check's decks, reading and summary (runs/finger_check.py)."""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "runs"))
import finger_check as fc  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
NFET, PFET = (m for _, m in fc.TYPES)


def read(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def instances(text):
    return [ln.split() for ln in text.splitlines() if ln[:1] in "Xx"]


def params(words):
    return dict(w.split("=", 1) for w in words[6:])


# ---- the decks --------------------------------------------------------------------------------

def test_drawn_fingers_are_n_instances_of_one_finger_at_each_point():
    _, text = fc.deck("nfet", "tt", (4, 5.0, 0.5), "a", [])
    inst = instances(text)
    assert len(inst) == 4 * 5
    for k in range(1, 6):
        on = [w for w in inst if w[1] == f"d{k}"]
        assert len(on) == 4
        assert all(w[2] == f"g{k}" and w[3:6] == ["s", "s", NFET] for w in on)
    for w in inst:
        assert params(w) == {"w": "5", "l": "0.5", "ad": "1.45", "as": "1.45", "pd": "10.58",
                             "ps": "10.58"}


def test_nf_form_is_the_summed_w_with_nf_and_the_summed_junctions():
    _, text = fc.deck("nfet", "tt", (4, 5.0, 0.5), "b", [])
    inst = instances(text)
    assert [w[1] for w in inst] == ["d1", "d2", "d3", "d4", "d5"]
    for w in inst:
        assert params(w) == {"w": "20", "l": "0.5", "nf": "4", "ad": "5.8", "as": "5.8",
                             "pd": "42.32", "ps": "42.32"}


def test_summed_form_has_the_summed_w_and_no_nf():
    _, text = fc.deck("nfet", "tt", (6, 20.0, 1.0), "c", [])
    inst = instances(text)
    assert len(inst) == 5
    for w in inst:
        p = params(w)
        assert p["w"] == "120" and p["l"] == "1" and "nf" not in p and "m" not in p
        assert p["ad"] == "34.8" and p["pd"] == "243.48"


def test_merged_form_is_one_finger_with_m_and_mult_the_count():
    _, text = fc.deck("pfet", "ss", (4, 15.63, 1.0), "d", [])
    inst = instances(text)
    assert len(inst) == 5
    assert sorted(w[1] for w in inst) == ["d1", "d2", "d3", "d4", "d5"]
    for w in inst:
        assert w[2] == "g" + w[1][1:] and w[3:6] == ["s", "s", PFET]
        assert params(w) == {"w": "15.63", "l": "1", "m": "4", "mult": "4", "ad": "4.5327",
                             "as": "4.5327", "pd": "31.84", "ps": "31.84"}


def test_each_drain_has_its_zero_volt_source_and_is_printed():
    name, text = fc.deck("nfet", "ff", (2, 6.5, 0.5), "a", [])
    assert name == "nfet_ff_2x6.5-0.5_a"
    for k in range(1, 6):
        assert f"VI{k} dd{k} d{k} 0" in text
    assert "print i(vi1) i(vi2) i(vi3) i(vi4) i(vi5) > nfet_ff_2x6.5-0.5_a.out" in text
    assert ".temp -40" in text and "set numdgt=12" in text


def test_nmos_bias_from_ground_pmos_from_five_volts():
    _, n = fc.deck("nfet", "tt", (2, 12.5, 0.5), "a", [])
    assert "VS s 0 0\n" in n and "VG1 g1 0 1.5\n" in n and "VD1 dd1 0 2\n" in n
    assert "VG4 g4 0 1\n" in n and "VD4 dd4 0 0.1\n" in n
    _, p = fc.deck("pfet", "tt", (2, 12.5, 0.5), "a", [])
    assert "VS s 0 5\n" in p and "VG1 g1 0 3.5\n" in p and "VD1 dd1 0 3\n" in p
    assert "VG4 g4 0 4\n" in p and "VD4 dd4 0 4.9\n" in p and "VG5 g5 0 4.1\n" in p


def fake_kit(tmp_path, corner, rescap, drop=None):
    base = tmp_path / "sky130A" / "libs.tech" / "combined"
    names = [f"continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{corner}.spice",
             f"corners/{corner}/specialized_cells.spice", f"rescap/{rescap}.spice",
             f"rescap/{rescap}__lin.spice"]
    for n in names:
        if n != drop:
            (base / n).parent.mkdir(parents=True, exist_ok=True)
            (base / n).write_text("* kit\n")
    return str(tmp_path), str(base)


def test_kit_block_switches_the_corner_files(tmp_path):
    root, base = fake_kit(tmp_path, "ss", "res_high__cap_high")
    lines = fc.kit_block(root, "ss")
    assert ".param MC_MM_SWITCH=0" in lines
    inc = [ln.split()[1] for ln in lines if ln.startswith(".include")]
    assert inc[0] == f"{base}/continuous/parameters_fet_ss.spice"
    assert f"{base}/corners/ss.spice" in inc and f"{base}/corners/ss/specialized_cells.spice" in inc
    assert f"{base}/rescap/res_high__cap_high.spice" in inc
    assert not any("_tt" in p or "/tt" in p for p in inc)


def test_kit_block_fails_without_pdk_root_or_a_file(tmp_path):
    with pytest.raises(fc.FingerError, match="PDK_ROOT"):
        fc.kit_block("", "tt")
    root, _ = fake_kit(tmp_path, "ff", "res_low__cap_low", drop="corners/ff.spice")
    with pytest.raises(fc.FingerError, match="corners/ff.spice"):
        fc.kit_block(root, "ff")


# ---- reading ----------------------------------------------------------------------------------

def test_known_currents_as_ngspice_printed_them():
    # tests/cases/finger_check_known.sp: V/R through each 0 V source
    got = fc.parse_currents(read("finger_check_known.out"), 5)
    want = [1.5e-3, -2.25e-3, 5 / 3e3, 0.1e-6, 2 / 7e3]
    assert [g.value for g in got] == pytest.approx(want, rel=1e-12)
    assert got[1].text == "-2.25000000000e-03"
    assert fc.last_digit(got[0].text) == pytest.approx(1e-15)
    assert fc.last_digit(got[1].text) == pytest.approx(1e-14)


@pytest.mark.parametrize("bad, match", [
    (lambda t: t.replace("i(vi3) = 1.666666666667e-03", "i(vi3) = 1.6666.66667e-03"), "not a number"),
    (lambda t: t.replace("i(vi4) = 1.000000000000e-07\n", ""), "i\\(vi4\\)"),
    (lambda t: t + "i(vi2) = -2.25000000000e-03\n", "twice"),
    (lambda t: t.replace("2.857142857143e-04", "nan"), "finite"),
    (lambda t: t + "Warning: something else\n", "unread line"),
    (lambda t: "", "no value"),
])
def test_missing_or_garbled_currents_raise(bad, match):
    with pytest.raises(fc.FingerError, match=match):
        fc.parse_currents(bad(read("finger_check_known.out")), 5)


def test_the_pclm_fatal_error_is_a_result_not_a_crash():
    log = read("finger_check_pclm_out.txt")
    cur, err = fc.outcome(1, log, "", 5)
    assert cur is None and err == "BSIM4 fatal error: Pclm = -0.5 is not positive"


def test_a_clean_run_gives_its_currents():
    cur, err = fc.outcome(0, "Using SPARSE 1.3 as Direct Linear Solver\n",
                          read("finger_check_known.out"), 5)
    assert err is None and cur[0].value == 1.5e-3


@pytest.mark.parametrize("rc, log, out, match", [
    (1, "Using SPARSE 1.3\n", read("finger_check_known.out"), "exit 1"),
    (0, "Error: unknown subckt: x1 d1 g1 s s foo\n", read("finger_check_known.out"), "unknown subckt"),
    (0, "op simulation(s) aborted\n", read("finger_check_known.out"), "aborted"),
    (0, "", None, "no printed currents"),
    (1, read("finger_check_pclm_out.txt") + "Fatal: Toxe = 0 is not positive.\n", "", "another fatal"),
])
def test_other_failures_raise(rc, log, out, match):
    with pytest.raises(fc.FingerError, match=match):
        fc.outcome(rc, log, out, 5)


# ---- errors and the worst case ----------------------------------------------------------------

def test_relative_error_both_signs_and_a_factor_of_two():
    assert fc.rel_error(1.1e-3, 1e-3) == pytest.approx(0.1)
    assert fc.rel_error(0.9e-3, 1e-3) == pytest.approx(-0.1)
    assert fc.rel_error(-1.1e-3, -1e-3) == pytest.approx(0.1)     # a PMOS giving more current
    assert fc.rel_error(2e-3, 1e-3) == pytest.approx(1.0)
    assert fc.rel_error(1e-3, 1e-3) == 0
    with pytest.raises(fc.FingerError):
        fc.rel_error(1e-3, 0.0)


def test_largest_error_in_both_orders():
    pairs = [("x", 0.1), ("y", -0.3), ("z", 0.2)]
    assert fc.largest(pairs) == ("y", -0.3)
    assert fc.largest(pairs[::-1]) == ("y", -0.3)
    assert fc.largest([("x", 0.2), ("y", 0.1)]) == ("x", 0.2)
    assert fc.largest([("y", 0.1), ("x", 0.2)]) == ("x", 0.2)
    assert fc.largest([]) is None


def results(b_error=None, d_factor=1.0, fail=None, error_at=None):
    """Every deck's outcome: (a) 1 mA at each point, (b) +1%, (c) -2%, (d) (a) times d_factor;
    b_error replaces (b) of the second set at every corner, fail fails one deck, error_at
    gives one deck a model error."""
    out = {}
    for kind, _ in fc.TYPES:
        for corner, _, _ in fc.CORNERS:
            for si in range(len(fc.SETS)):
                for f, k in (("a", 1.0), ("b", 1.01), ("c", 0.98), ("d", d_factor)):
                    cur = [fc.Reading(1e-3 * k, f"{1e-3 * k:.12e}")] * len(fc.POINTS)
                    out[(kind, corner, si, f)] = (cur, None, None)
                if b_error:
                    out[(kind, corner, 1, "b")] = (None, b_error, None)
    if fail:
        out[fail] = (None, None, "nfet_tt_6x20-1_c: ngspice exit 1")
    if error_at:
        out[error_at] = (None, "BSIM4 fatal error: Pclm = -1 is not positive", None)
    return out


def test_record_keeps_a_model_error_as_no_agreement(tmp_path):
    path = tmp_path / "r.md"
    msg = "BSIM4 fatal error: Pclm = -0.0123 is not positive"
    ok = fc.record(str(path), "python3 runs/finger_check.py --record r.md", results(b_error=msg),
                   [], "ngspice-45", "")
    text = path.read_text()
    assert ok
    assert f"| 4 x 5/0.5 | 1.5, 2 | 1.000000000000e-03 | {msg} | -2.00e-02 | 0 |" in text
    assert "| 6 x 20/1 | 1.5, 2 | 1.000000000000e-03 | +1.00e-02 | -2.00e-02 | 0 |" in text
    summary = text.split("## Summary")[1]
    assert "(b) nf: largest |error| 0.01 (+1.00e-02" in summary
    assert "over 150 of 180 cases; 30 cases end in a model error" in summary
    assert "(c) summed w: largest |error| 0.02 (-2.00e-02" in summary
    assert "(d) gives the drawn fingers' current to the last printed digit in all 180 cases" in summary
    assert "## Failures" not in text


def test_record_lists_d_off_the_drawn_fingers_and_states_a_failed_deck(tmp_path):
    path = tmp_path / "r.md"
    ok = fc.record(str(path), "cmd", results(d_factor=1.000001, fail=("nfet", "tt", 0, "c")),
                   [], "ngspice-45", "")
    text = path.read_text()
    assert not ok
    assert "(d) and (a) differ in their printed digits in 180 of 180 cases" in text
    assert "| 6 x 20/1 | 1.5, 2 | 1.000000000000e-03 | +1.00e-02 | run failed | +1.00e-06 |" in text
    assert "## Failures" in text and "nfet_tt_6x20-1_c: ngspice exit 1" in text


def test_record_without_ngspice_states_it(tmp_path):
    path = tmp_path / "r.md"
    assert not fc.record(str(path), "cmd", {}, ["ngspice is not on the PATH"], None, "")
    text = path.read_text()
    assert "- ngspice is not on the PATH" in text and "no case ran" in text


def test_a_model_error_of_the_merged_form_is_a_disagreement(tmp_path):
    path = tmp_path / "r.md"
    assert fc.record(str(path), "cmd", results(error_at=("pfet", "ff", 5, "d")), [], "ngspice-45", "")
    text = path.read_text()
    assert "(d) and (a) differ in their printed digits in 5 of 180 cases" in text
    assert "- pfet ff, 4 x 15.63/1, (0.9, 2): BSIM4 fatal error: Pclm = -1 is not positive" in text


def test_a_failed_merged_deck_is_not_compared_and_fails_the_run(tmp_path):
    path = tmp_path / "r.md"
    assert not fc.record(str(path), "cmd", results(fail=("nfet", "ss", 2, "d")), [], "ngspice-45", "")
    text = path.read_text()
    assert "(d) is compared with (a) in 175 of 180 cases" in text
    assert "to the last printed digit in all 175 cases" in text
    assert "| 8 x 25/4 | 5, 5 | 1.000000000000e-03 | +1.00e-02 | -2.00e-02 | run failed |" in text


def test_the_drawn_fingers_ending_in_error_fail_the_run(tmp_path):
    path = tmp_path / "r.md"
    assert not fc.record(str(path), "cmd", results(error_at=("nfet", "tt", 1, "a")), [],
                         "ngspice-45", "")
    text = path.read_text()
    assert ("| 4 x 5/0.5 | 1.5, 2 | BSIM4 fatal error: Pclm = -1 is not positive | no reference | "
            "no reference | no reference |") in text
    assert "nfet tt 4 x 5/0.5: the drawn fingers themselves end in error" in text.split("## Failures")[1]
