"""nequa_qcrit_surface groups: written by nequa liberty from the accepted surfaces, read back, evaluated."""
import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from test_liberty import CELL, cli_result, write_result

from nequa import cli, kit, liberty, surface
from nequa.liberty import LibertyError

CASE = Path(__file__).parent / "cases" / "liberty_surface_s0_n.json"
LIB = Path("lib") / "tt" / "nequa_asap7sc7p5t_RVT_tt.lib"


def case_record(**changes) -> dict:
    record = json.loads(CASE.read_text())
    record.update(changes)
    return record


def put_surface(out: Path, record: dict | str, name: str | None = None) -> Path:
    if isinstance(record, str):
        path = out / "surface" / CELL / name
    else:
        path = out / "surface" / record["cell"] / (name or f"{record['state']}_{record['strike']}.json")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    return path


def liberty_with_surface(out: Path, *records) -> Path:
    write_result(out, cli_result())
    for record in records or (case_record(),):
        put_surface(out, record)
    assert cli.main(["liberty", "--out", str(out)]) == 0
    return out / LIB


@pytest.fixture
def entry(tmp_path):
    (found,) = liberty.read_surfaces(liberty_with_surface(tmp_path))[CELL]
    return found


# READ BACK AND EVALUATION

def test_surface_reads_back_with_the_same_coefficients(entry):
    record = case_record()
    assert entry.coef_fc == tuple(record["coef_fc"])
    assert entry.terms == tuple(record["terms"])
    assert entry.input_low == tuple(i["low"] for i in record["inputs"])
    assert entry.input_high == tuple(i["high"] for i in record["inputs"])
    assert entry.input_parameters == ("xl", "tfin", "eot toxp", "phig", "vdd", "load_ff")
    assert entry.input_units == ("nm", "%", "%", "mV", "%", "fF")
    assert (entry.name, entry.when, entry.pin, entry.strike) == ("s0_n", "!A", "Y", "n")
    assert (entry.tau_rise_ps, entry.tau_fall_ps, entry.fresh_points) == (2.0, 20.0, 30)
    assert (entry.r2, entry.r2_press, entry.worst_unseen_ratio) == (record["r2"], record["r2_press"], 0.3276)
    assert (entry.worst_corner_ratio, entry.corner_points) == (0.4182, 64)
    assert entry.centre_bias_pct == record["centre_check"]["bias_pct"] == -0.079936


def test_surface_off_centre_equals_the_json_surface(entry):
    record = case_record()
    x = np.array([0.3, -0.7, 0.55, -0.2, 0.9, -0.45])
    expected = float(surface.predict(record["terms"], record["coef_fc"], x)[0])
    assert liberty.surface_at_normalised(entry, x) == pytest.approx(expected, rel=1e-9)


def test_surface_by_hand(entry):
    # only 1, x5, x6, x5^2, x6^2 and x5*x6 are nonzero at this point
    x5, x6 = 0.5, -0.25
    by_hand = 4.25 + 0.75 * x5 + 1.5 * x6 - 0.125 * x5**2 + 0.0625 * x6**2 + 0.25 * x5 * x6
    assert liberty.surface_at_normalised(entry, [0, 0, 0, 0, x5, x6]) == pytest.approx(by_hand, rel=1e-12)


def test_normalisation_from_physical_values_by_hand(entry):
    values = {"x1": 1.0, "x2": 0.0, "x3": 0.0, "x4": 0.0, "x5": 0.0, "x6": 2.88}
    # x1 over -2 to 2 nm, x6 over 0.72 to 5.76 fF: 2 * 2.16 / 5.04 - 1
    x = liberty.surface_x(entry, values)
    assert x == pytest.approx([0.5, 0, 0, 0, 0, -1 / 7], rel=1e-12, abs=1e-15)
    assert liberty.surface_at(entry, values) == pytest.approx(liberty.surface_at_normalised(entry, x), rel=1e-12)


@pytest.mark.parametrize("index, side", [(0, 1), (0, -1), (5, 1), (5, -1)])
def test_normalised_point_just_outside_raises(entry, index, side):
    x = np.zeros(6)
    x[index] = side
    at_edge = liberty.surface_at_normalised(entry, x)
    x[index] = side * (1 + 0.5e-9)
    assert liberty.surface_at_normalised(entry, x) == at_edge
    x[index] = side * (1 + 2e-9)
    with pytest.raises(ValueError, match="outside"):
        liberty.surface_at_normalised(entry, x)


@pytest.mark.parametrize("name, low, high, side", [("x1", -2.0, 2.0, 1), ("x1", -2.0, 2.0, -1),
                                                   ("x6", 0.72, 5.76, 1), ("x6", 0.72, 5.76, -1)])
def test_physical_point_just_outside_raises(entry, name, low, high, side):
    values = {"x1": 0.0, "x2": 0.0, "x3": 0.0, "x4": 0.0, "x5": 0.0, "x6": 2.88}

    def physical(x):
        return low + (x + 1) * (high - low) / 2
    at_edge = liberty.surface_at(entry, dict(values, **{name: physical(side)}))
    assert liberty.surface_at(entry, dict(values, **{name: physical(side * (1 + 0.5e-9))})) == at_edge
    with pytest.raises(ValueError, match="outside"):
        liberty.surface_at(entry, dict(values, **{name: physical(side * (1 + 2e-9))}))


def test_supply_at_the_top_of_its_range(entry):
    # 0.77 V over the library's 0.7 V comes to 10.000000000000009 %
    values = {"x1": 0.0, "x2": 0.0, "x3": 0.0, "x4": 0.0, "x5": (0.77 / 0.7 - 1) * 100, "x6": 2.88}
    x = liberty.surface_x(entry, values)
    assert x[4] == 1.0
    assert liberty.surface_at(entry, values) == liberty.surface_at_normalised(entry, x)


def test_physical_point_missing_an_input_raises(entry):
    with pytest.raises(ValueError, match="missing"):
        liberty.surface_at(entry, {"x1": 0.0, "x2": 0.0, "x3": 0.0, "x4": 0.0, "x5": 0.0})


# GARBLED GROUPS

LOW = '"-2.0, -10.0, -5.0, -50.0, -10.0, 0.72"'
HIGH = '"2.0, 10.0, 5.0, 50.0, 10.0, 5.76"'


@pytest.mark.parametrize("old, new, said", [
    ("      r2 : 0.9987316542097803;\n", "", "no r2"),
    ("      fresh_points : 30;\n", "", "no fresh_points"),
    ("r2_press : 0.9979021875310472;", "r2_press : high;", "not a number"),
    ("fresh_points : 30;", "fresh_points : 30.5;", "not a positive whole number"),
    ("fresh_points : 30;", "fresh_points : 0;", "not a positive whole number"),
    ("      corner_points : 64;\n", "", "no corner_points"),
    ("corner_points : 64;", "corner_points : 0;", "corner_points 0 is not a positive whole number"),
    ("worst_corner_ratio : 0.4182;", "worst_corner_ratio : low;", "worst_corner_ratio low is not a number"),
    ("      centre_bias_pct : -0.079936;\n", "", "no centre_bias_pct"),
    ("centre_bias_pct : -0.079936;", "centre_bias_pct : low;", "centre_bias_pct low is not a number"),
    ('coef_fc : "4.25,', 'coef_fc : "4.2.5,', "not a list of numbers"),
    ('coef_fc : "4.25,', 'coef_fc : "', "28 terms and 27 coef_fc"),
    ("x4*x6, x5*x6", "x4*x6, x5*x7", "unknown term"),
    ("x4*x6, x5*x6", "x4*x6, x5x6", "unknown term"),
    (f"input_low : {LOW}", f"input_low : {HIGH}", "input x1 has input_low 2 not below input_high 2"),
    (f"input_high : {HIGH}", f"input_high : {LOW}", "input x1 has input_low -2 not below input_high -2"),
    ('input_units : "nm, %,', 'input_units : "nm, ,', "empty item"),
    ('input_units : "nm, %,', 'input_units : "%,', "6 input_names but 6 parameters, 5 units"),
    ('input_names : "x1, x2,', 'input_names : "x2, x1,', "not x1 to x6 in order"),
    ("(value - input_low)", "(value - input_high)", "normalisation"),
    ('strike : "n";\n      tau_rise_ps : 2.0', 'strike : "x";\n      tau_rise_ps : 2.0', "neither n nor p"),
    ('when : "!A";\n      pin : "Y";\n      strike : "n";\n      tau_rise_ps : 2.0',
     'when : "!A &";\n      pin : "Y";\n      strike : "n";\n      tau_rise_ps : 2.0', "garbled"),
], ids=["no-r2", "no-fresh-points", "r2-press-word", "fresh-half", "fresh-zero", "no-corner-points",
        "corner-points-zero", "corner-ratio-word", "no-centre-bias", "centre-bias-word", "coef-garbled",
        "coef-short", "term-x7", "term-garbled", "low-is-high", "high-is-low", "unit-empty", "units-short",
        "names-swapped", "normalisation", "strike-x", "when-garbled"])
def test_garbled_surface_group_raises_naming_the_file(tmp_path, old, new, said):
    path = liberty_with_surface(tmp_path)
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(LibertyError, match=said) as info:
        liberty.read_surfaces(path)
    assert str(path) in str(info.value) and "nequa_qcrit_surface (s0_n)" in str(info.value)


def test_missing_liberty_raises_naming_the_file(tmp_path):
    with pytest.raises(LibertyError, match="missing") as info:
        liberty.read_surfaces(tmp_path / "absent.lib")
    assert str(tmp_path / "absent.lib") in str(info.value)


# WHICH SURFACES NEQUA LIBERTY WRITES

def test_rejected_surface_beside_an_accepted_one_is_not_written(tmp_path, capsys):
    rejected = case_record(state="s1", when="A", strike="p", accepted=False)
    put_surface(tmp_path, rejected, "s1_p.rejected.json")
    lib = liberty_with_surface(tmp_path)
    assert [e.name for e in liberty.read_surfaces(lib)[CELL]] == ["s0_n"]
    assert "(1 cells, 1 nequa_qcrit_surface groups; 0 cells with NLDM tables)" in capsys.readouterr().out


def test_surface_of_another_corner_is_not_written_into_tt(tmp_path, capsys):
    lib = liberty_with_surface(tmp_path, case_record(), case_record(state="s1", when="A", strike="p", corner="ss"))
    assert [e.name for e in liberty.read_surfaces(lib)[CELL]] == ["s0_n"]
    printed = capsys.readouterr().out
    assert f"{tmp_path / 'surface' / CELL / 's1_p.json'} not written: {CELL} is in no library at ss" in printed


@pytest.mark.parametrize("with_result", [False, True], ids=["no-result", "left-out"])
def test_surface_of_a_cell_left_out_is_skipped(tmp_path, capsys, with_result):
    other = "INVx1_ASAP7_75t_L"
    if with_result:
        result = dict(cli_result(), cell=other, pins={}, failures=["pin capacitance of A: no DC operating point"])
        (tmp_path / "qcrit" / "tt").mkdir(parents=True)
        (tmp_path / "qcrit" / "tt" / f"{other}.json").write_text(json.dumps(result))
    lib = liberty_with_surface(tmp_path, case_record(cell=other))
    assert liberty.read_surfaces(lib)[CELL] == []
    printed = capsys.readouterr().out
    assert f"surface {tmp_path / 'surface' / other / 's0_n.json'} not written" in printed
    assert "(1 cells, 0 nequa_qcrit_surface groups; 0 cells with NLDM tables)" in printed


def test_no_surface_folder_writes_no_surface_group(tmp_path, capsys):
    write_result(tmp_path, cli_result())
    assert cli.main(["liberty", "--out", str(tmp_path)]) == 0
    assert "(1 cells, 0 nequa_qcrit_surface groups; 0 cells with NLDM tables)" in capsys.readouterr().out
    assert liberty.read_surfaces(tmp_path / LIB)[CELL] == []
    assert "nequa_qcrit_surface" not in (tmp_path / LIB).read_text()


def _without(key):
    record = case_record()
    record.pop(key)
    return record


def _input(**changes):
    record = case_record()
    record["inputs"][0].update(changes)
    return record


@pytest.mark.parametrize("record, said", [
    ('{"cell": "INVx1_ASAP7_75t_R", "corner": ', "unreadable surface"),
    (_without("coef_fc"), "coef_fc"),
    (_without("pin"), "pin None"),
    (_without("tau_fall_ps"), "tau_fall_ps"),
    (_without("inputs"), "inputs"),
    (_input(low=2.0), "needs numeric low < high"),
    (_input(name="x2"), "named x2"),
    (_input(unit="nm, um"), "without commas"),
    (case_record(terms=case_record()["terms"][:-1] + ["x5*x7"]), "unknown term"),
    (case_record(strike="x"), "neither n nor p"),
    (case_record(when="!A &"), "garbled"),
    (case_record(corner="xx"), "unknown corner"),
    (case_record(fresh=[]), "no fresh points"),
    (case_record(worst_unseen={"index": 0}), "ratio"),
    (case_record(corners=[]), "no corners"),
    (case_record(worst_corner={"index": 0}), "worst_corner has no numeric ratio"),
    (_without("centre_check"), "centre_check has no numeric bias_pct"),
    (case_record(centre_check={"bias_pct": "low"}), "centre_check has no numeric bias_pct"),
], ids=["not-json", "no-coef", "no-pin", "no-tau-fall", "no-inputs", "low-is-high", "input-misnamed",
        "unit-with-comma", "term-x7", "strike-x", "when-garbled", "corner-xx", "no-fresh", "no-ratio", "no-corners",
        "no-corner-ratio", "no-centre-check", "centre-bias-word"])
def test_garbled_surface_file_stops_nequa_liberty(tmp_path, capsys, record, said):
    write_result(tmp_path, cli_result())
    path = put_surface(tmp_path, record, "s0_n.json")
    assert cli.main(["liberty", "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith("nequa liberty: ") and str(path) in err and said in err
    assert not (tmp_path / "lib").exists()


def test_surface_in_a_file_of_another_name_stops_nequa_liberty(tmp_path, capsys):
    write_result(tmp_path, cli_result())
    path = put_surface(tmp_path, case_record(), "s1_p.json")
    assert cli.main(["liberty", "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert str(path) in err and "not the cell and surface of its folder and name" in err


@pytest.mark.parametrize("changes", [{"when": "A"}, {"state": "s2", "when": "!A"}], ids=["when", "state"])
def test_surface_of_a_state_the_result_lacks_stops_nequa_liberty(tmp_path, capsys, changes):
    write_result(tmp_path, cli_result())
    record = case_record(**changes)
    path = put_surface(tmp_path, record)
    assert cli.main(["liberty", "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert str(path) in err and "is not a state of" in err
    assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("cell, record", [(CELL, case_record(corner="ss")),
                                          ("INVx1_ASAP7_75t_L", case_record(cell="INVx1_ASAP7_75t_L"))],
                         ids=["other-corner", "cell-not-in-library"])
def test_write_library_refuses_a_surface_it_has_no_cell_for(tmp_path, cell, record):
    hdr = kit.header("INVx1", "R", "tt")
    with pytest.raises(LibertyError, match="does not belong to a cell of this library at tt"):
        liberty.write_library(tmp_path / "x.lib", "x", "tt", hdr, [(CELL, cli_result(), True)], "pytest",
                              {cell: [record]})
    assert not (tmp_path / "x.lib").exists()


# OPENSTA AND YOSYS

def test_opensta_and_yosys_read_a_library_with_a_surface(tmp_path):
    lib = liberty_with_surface(tmp_path)
    text = lib.read_text()
    assert text.count("nequa_qcrit_surface (s0_n)") == 1
    assert text.count("define_group (nequa_qcrit_surface, cell);") == 1
    for tool in ("sta", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the library cannot be checked")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    said = [line for line in (sta.stdout + sta.stderr).splitlines()
            if line.strip().lower().startswith(("warning", "error"))]
    assert sta.returncode == 0 and not said, sta.stdout + sta.stderr
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True)
    assert yosys.returncode == 0 and not (yosys.stdout + yosys.stderr).strip(), yosys.stdout + yosys.stderr
