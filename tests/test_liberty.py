"""nequa.liberty: the one unit step, a written library read back, garbled and missing files, Qcrit against load."""
import json
from pathlib import Path

import pytest

from nequa import kit, liberty, nldm
from nequa.cells import KINDS
from nequa.liberty import LibertyError, QcritEntry, qcrit_at

from pin_records import uniform_pins

CASES = Path(__file__).parent / "cases"
CELL = "INVx1_ASAP7_75t_R"
LOADS_FF = [0.72, 2.88, 11.52]
QCRIT_C = {"s0": [2.549e-15, 3.756e-15, 7.669e-15], "s1": [3.104e-15, 4.371e-15, 8.422e-15]}


def test_coulomb_to_fc():
    assert liberty.coulomb_to_fc(3.2e-15) == pytest.approx(3.2, rel=1e-12)


def inv_result(qcrit_c=QCRIT_C, strikes=("n", "p")):
    """A characterisation result of INVx1 as nequa.cli keeps it (charges in coulombs)."""
    states = []
    for (name, when), strike in zip((("s0", "!A"), ("s1", "A")), strikes):
        states.append({"state": name, "when": when, "pin": "Y", "strike": strike, "tau_rise_ps": 2.0,
                       "tau_fall_ps": 20.0, "loads_ff": LOADS_FF[:len(qcrit_c[name])], "qcrit_c": qcrit_c[name],
                       "leakage_pw": 35.0})
    return {"states": states, "pins": uniform_pins(KINDS["INVx1"], 0.615, 0.614)}


def write_inv(path, result=None):
    hdr = kit.header("INVx1", "R", "tt")
    return liberty.write_library(path, "nequa_test_tt", "tt", hdr, [(CELL, result or inv_result(), True)], "pytest")


def test_written_library_reads_back_in_fc(tmp_path):
    entries = liberty.read_qcrit(write_inv(tmp_path / "inv.lib"))[CELL]
    assert [(e.name, e.when, e.pin, e.strike) for e in entries] == [("s0", "!A", "Y", "n"), ("s1", "A", "Y", "p")]
    for e in entries:
        assert e.loads_ff == pytest.approx(LOADS_FF, rel=1e-12)
        assert e.qcrit_fc == pytest.approx([q * 1e15 for q in QCRIT_C[e.name]], rel=1e-9)
        assert (e.tau_rise_ps, e.tau_fall_ps) == (2.0, 20.0)


def test_header_of_another_corner_is_refused(tmp_path):
    """The kit tt header (0.7 V, 25 C) under corner ss (0.63 V, 100 C) must not be written."""
    hdr = kit.header("INVx1", "R", "tt")
    with pytest.raises(LibertyError, match="corner ss"):
        liberty.write_library(tmp_path / "x.lib", "x", "ss", hdr, [(CELL, inv_result(), True)], "pytest")


def test_truncated_liberty_raises_naming_the_file():
    path = CASES / "nequa_tt_truncated.lib"
    for reader in (liberty.read_library, liberty.read_qcrit):
        with pytest.raises(LibertyError, match="garbled") as info:
            reader(path)
        assert str(path) in str(info.value)


def test_missing_liberty_raises_naming_the_file(tmp_path):
    path = tmp_path / "absent.lib"
    for reader in (liberty.read_library, liberty.read_qcrit):
        with pytest.raises(LibertyError, match="missing") as info:
            reader(path)
        assert str(path) in str(info.value)


@pytest.mark.parametrize("old, new", [
    ('      when : "!A";\n      pin', "      pin"),
    ('      when : "!A";\n      pin', '      when : "!A &";\n      pin'),
    ('      pin : "Y";\n      strike : "n";', '      strike : "n";'),
    ('strike : "n";', 'strike : "x";'),
    ('qcrit_fc : "2.549, 3.756, 7.669";', 'qcrit_fc : "2.549, 3.7.56, 7.669";'),
    ('qcrit_fc : "2.549, 3.756, 7.669";', 'qcrit_fc : "2.549, 3.756";'),
], ids=["no-when", "garbled-when", "no-pin", "strike-x", "garbled-number", "two-values-three-loads"])
def test_bad_entry_raises(tmp_path, old, new):
    path = write_inv(tmp_path / "inv.lib")
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(LibertyError, match="nequa_qcrit \\(s0\\)"):
        liberty.read_qcrit(path)


# --- Qcrit against load: linear between the written loads, nothing outside them ---------------------

ENTRY = QcritEntry(CELL, "s0", "!A", "Y", "n", 2.0, 20.0, (0.72, 2.88, 11.52), (2.0, 3.5, 8.0))


@pytest.mark.parametrize("load_ff, qcrit_fc", [
    (1.80, 2.75),     # first interval, 1.5 fC over 2.16 fF: 2.0 + 1.5 * 1.08 / 2.16
    (7.20, 5.75),     # last interval, 4.5 fC over 8.64 fF: 3.5 + 4.5 * 4.32 / 8.64
    (0.72, 2.0), (2.88, 3.5), (11.52, 8.0),
])
def test_qcrit_at(load_ff, qcrit_fc):
    assert qcrit_at(ENTRY, load_ff) == pytest.approx(qcrit_fc, rel=1e-12)


@pytest.mark.parametrize("load_ff", [0.72 - 1e-9, 11.52 + 1e-9, 0.0, 20.0])
def test_qcrit_at_outside_the_loads_raises(load_ff):
    with pytest.raises(ValueError, match="outside"):
        qcrit_at(ENTRY, load_ff)


@pytest.mark.parametrize("loads", ["0.72, 0.72, 11.52", "0.72, 11.52, 2.88", "11.52, 2.88, 0.72"],
                         ids=["equal", "decreasing", "reversed"])
def test_load_ff_not_increasing_raises_naming_the_file(tmp_path, loads):
    path = write_inv(tmp_path / "inv.lib")
    text = path.read_text()
    old = 'load_ff : "0.72, 2.88, 11.52";'
    assert text.count(old) == 2
    path.write_text(text.replace(old, f'load_ff : "{loads}";', 1))
    with pytest.raises(LibertyError, match="load_ff not strictly increasing") as info:
        liberty.read_qcrit(path)
    assert str(path) in str(info.value)


@pytest.mark.parametrize("old, new", [
    ('load_ff : "0.72, 2.88, 11.52";', 'load_ff : "nan, 2.88, 11.52";'),
    ('qcrit_fc : "2.549, 3.756, 7.669";', 'qcrit_fc : "2.549, inf, 7.669";'),
], ids=["load-nan", "qcrit-inf"])
def test_value_that_is_not_finite_raises_naming_the_file(tmp_path, old, new):
    path = write_inv(tmp_path / "inv.lib")
    text = path.read_text()
    assert text.count(old) >= 1
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LibertyError, match="not finite") as info:
        liberty.read_qcrit(path)
    assert str(path) in str(info.value)


# --- per-cell results as nequa qcrit writes them -----------------------------------------------------

def cli_result():
    """inv_result with the keys nequa qcrit adds to the record of each state and of the cell."""
    res = inv_result()
    for s in res["states"]:
        s.update(cell=CELL, corner="tt", lo_c=s["qcrit_c"], transients=20, runs_per_load=[7, 7, 6],
                 bracket="estimate", failure=None, level="high" if s["strike"] == "n" else "low")
    res.update(cell=CELL, corner="tt", kit="asap7", failures=[])
    return res


def write_result(folder, result, cell=CELL):
    path = folder / "qcrit" / "tt" / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(result if isinstance(result, str) else json.dumps(result))
    return path


def test_result_reads_back(tmp_path):
    assert liberty.read_result(write_result(tmp_path, cli_result())) == cli_result()


def test_failed_state_needs_no_qcrit(tmp_path):
    res = cli_result()
    res["states"][1] = {"state": "s1", "when": "A", "failure": "DC level: no DC operating point"}
    res["failures"] = ["state s1 (A): DC level: no DC operating point"]
    assert liberty.read_result(write_result(tmp_path, res))["states"][1]["failure"]


def _garble(change):
    res = cli_result()
    change(res)
    return res


@pytest.mark.parametrize("result, said", [
    ('{"cell": "INVx1_ASAP7_75t_R", "states": [{"state": "s0",', "garbled result"),
    ("[]", "not a JSON object"),
    (_garble(lambda r: r.pop("pins")), "has no pins"),
    (_garble(lambda r: r.update(cell="NAND2xp5_ASAP7_75t_R")), "not the cell and corner"),
    (_garble(lambda r: r.update(corner="ss")), "not the cell and corner"),
    (_garble(lambda r: r.update(states=[])), "wrong type"),
    (_garble(lambda r: r["states"][0].pop("qcrit_c")), "state s0 has no qcrit_c"),
    (_garble(lambda r: r["states"][0].update(leakage_pw=None)), "not a number"),
    (_garble(lambda r: r["states"][0].update(qcrit_c=[2.5e-15])), "one Qcrit per load"),
    (_garble(lambda r: r["pins"]["A"].pop("fall_capacitance_ff")), "pin A"),
], ids=["not-json", "not-an-object", "no-pins", "other-cell", "other-corner", "no-states", "no-qcrit",
        "leakage-null", "one-qcrit-three-loads", "pin-no-fall"])
def test_garbled_result_raises_naming_the_file(tmp_path, result, said):
    path = write_result(tmp_path, result)
    with pytest.raises(LibertyError, match=said) as info:
        liberty.read_result(path)
    assert str(path) in str(info.value)


def nand_result():
    """A NAND2xp5 result whose pin B is 0.515 fF switching (A = 1) and 0.282 / 0.297 fF held (A = 0)."""
    kind = KINDS["NAND2xp5"]
    states = [{"state": f"s{a}{b}", "when": f"{'A' if a else '!A'} & {'B' if b else '!B'}", "pin": "Y",
               "strike": "p" if a and b else "n", "tau_rise_ps": 2.0, "tau_fall_ps": 20.0, "loads_ff": [0.72],
               "qcrit_c": [2e-15], "leakage_pw": 40.0} for a in (0, 1) for b in (0, 1)]
    pins = uniform_pins(kind, 0.6, 0.6)
    held = {"side": {"A": 0}, "switching": False, "rise_capacitance_ff": 0.282, "fall_capacitance_ff": 0.297}
    switching = {"side": {"A": 1}, "switching": True, "rise_capacitance_ff": 0.515, "fall_capacitance_ff": 0.515}
    pins["B"] = nldm.pin_record([held, switching])
    return {"cell": "NAND2xp5_ASAP7_75t_R", "corner": "tt", "states": states, "pins": pins, "failures": []}


def test_pin_written_as_the_mean_of_its_side_states(tmp_path):
    res = nand_result()
    b = liberty.read_result(write_result(tmp_path, res, "NAND2xp5_ASAP7_75t_R"))["pins"]["B"]
    assert b["rise_capacitance_ff"] == pytest.approx((0.282 + 0.515) / 2, rel=1e-12)
    assert b["fall_capacitance_ff"] == pytest.approx((0.297 + 0.515) / 2, rel=1e-12)
    assert b["held"] == {"rise_capacitance_ff": 0.282, "fall_capacitance_ff": 0.297}
    assert b["switching"] == {"rise_capacitance_ff": 0.515, "fall_capacitance_ff": 0.515}


def _one_state_only(res):
    res["pins"]["B"] = nldm.pin_record(res["pins"]["B"]["states"][1:])


def _repeated_state(res):
    states = res["pins"]["B"]["states"]
    res["pins"]["B"] = nldm.pin_record([states[1], states[1]])


def _other_side(res):
    res["pins"]["B"]["states"][0]["side"] = {"B": 0}


def _not_the_mean(res):
    res["pins"]["B"]["rise_capacitance_ff"] *= 1.0001


def _no_states(res):
    res["pins"]["B"].pop("states")


@pytest.mark.parametrize("change, said", [
    (_one_state_only, "pin B is taken in side states"),
    (_repeated_state, "pin B is taken in side states"),
    (_other_side, "pin B is taken in side states"),
    (_not_the_mean, "pin B rise_capacitance_ff .* is not the mean"),
    (_no_states, "pin B has no capacitance per side state"),
], ids=["one-state-only", "repeated-state", "other-side", "not-the-mean", "no-states"])
def test_pin_taken_in_part_of_its_states_fails(tmp_path, change, said):
    res = nand_result()
    change(res)
    path = write_result(tmp_path, res, "NAND2xp5_ASAP7_75t_R")
    with pytest.raises(LibertyError, match=said):
        liberty.read_result(path)
