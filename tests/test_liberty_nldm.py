"""NLDM tables in the written Liberty: timing and internal_power groups, conditions, default arcs, templates;
NLDM records read back, garbled ones named; a cell whose NLDM run failed left out of its corner's library."""
import json

import numpy as np
import pytest

from nequa import cli, kit, liberty, nldm, spice
from nequa.cells import KINDS, static_states, output_high, strike_for

from pin_records import uniform_pins

GRID = {"slews_ps": [5.0, 20.0, 80.0], "loads_ff": [0.36, 1.44, 5.76]}


def qcrit_result(cell, corner="tt"):
    """A use-case-1 result with every state characterised at one load (charges in coulombs)."""
    kind = KINDS[kit.split_cell_name(cell)[0]]
    states = []
    for s in static_states(kind.inputs):
        states.append({"state": s.name, "when": s.when, "pin": kind.output,
                       "strike": strike_for(output_high(kind, s)), "tau_rise_ps": 2.0, "tau_fall_ps": 20.0,
                       "loads_ff": [0.72], "qcrit_c": [2e-15], "leakage_pw": 40.0, "failure": None})
    pins = uniform_pins(kind, 0.5, 0.48)
    return {"cell": cell, "corner": corner, "kit": "asap7", "states": states, "pins": pins, "failures": []}


def nldm_record(cell, corner="tt"):
    """An NLDM record as nequa nldm writes it; arc k's tables are the base table times (1 + k / 10)."""
    kind = KINDS[kit.split_cell_name(cell)[0]]
    base = np.add.outer(np.array(GRID["slews_ps"]) / 4, 10 * np.array(GRID["loads_ff"])) + 3.0
    arcs = []
    for k, arc in enumerate(nldm.arcs_of(kind)):
        tables = {name: (base * (1 + k / 10) * (1 + n / 100)).tolist()
                  for n, name in enumerate(nldm.TABLES + nldm.POWER_TABLES)}
        arcs.append({"pin": arc.pin, "side": dict(arc.side), "name": arc.name, "when": arc.when,
                     "sdf_cond": arc.sdf_cond, "sense": arc.sense, "tables": tables})
    grid = {key: list(values) for key, values in GRID.items()}
    return {"cell": cell, "corner": corner, "kit": "asap7", "failures": [], "grid": grid, "arcs": arcs,
            "kit_grid": grid, "refinement": {}}


def write(tmp_path, cells):
    hdr = kit.header("INVx1", "R", "tt")
    return liberty.write_library(tmp_path / "t.lib", "nequa_test_tt", "tt", hdr,
                                 [(c, qcrit_result(c), True) for c in cells], "pytest",
                                 tables={c: nldm_record(c) for c in cells})


def _timing(lib, cell):
    group = next(c for c in lib.get_groups("cell") if str(c.args[0]) == cell)
    out = next(p for p in group.get_groups("pin") if str(p.args[0]) == "Y")
    return out.get_groups("timing"), out.get_groups("internal_power")


def _values(group, name):
    table = group.get_groups(name)[0]
    return np.array(table.get_array("values"))


def test_inverter_arc_reads_back(tmp_path):
    lib = liberty.read_library(write(tmp_path, ["INVx1_ASAP7_75t_R"]))
    timing, power = _timing(lib, "INVx1_ASAP7_75t_R")
    assert len(timing) == 1 and len(power) == 1
    arc = timing[0]
    assert str(arc["related_pin"]).strip('"') == "A" and str(arc["timing_sense"]) == "negative_unate"
    assert arc.get("when") is None and arc.get("sdf_cond") is None
    record = nldm_record("INVx1_ASAP7_75t_R")["arcs"][0]
    for name in nldm.TABLES:
        assert _values(arc, name) == pytest.approx(np.array(record["tables"][name]), rel=1e-5)
    rise = arc.get_groups("cell_rise")[0]
    assert [float(v) for v in rise.get_array("index_1")[0]] == GRID["slews_ps"]
    assert [float(v) for v in rise.get_array("index_2")[0]] == GRID["loads_ff"]
    assert _values(power[0], "rise_power") == pytest.approx(np.array(record["tables"]["rise_power"]), rel=1e-5)


def test_limits_are_the_largest_slew_and_load_of_the_tables(tmp_path):
    """default_max_transition and each input's max_transition the largest slew, each output's max_capacitance its
    cell's largest load; two cells whose grids end at other loads keep their own."""
    cells = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
    tables = {c: nldm_record(c) for c in cells}
    tables["NAND2xp5_ASAP7_75t_R"]["grid"]["loads_ff"][-1] = 23.04
    hdr = kit.header("INVx1", "R", "tt")
    path = liberty.write_library(tmp_path / "t.lib", "nequa_test_tt", "tt", hdr,
                                 [(c, qcrit_result(c), True) for c in cells], "pytest", tables=tables)
    limits = liberty.read_limits(path)
    assert limits.default_max_transition_ps == GRID["slews_ps"][-1]
    assert limits.max_capacitance_ff == {"INVx1_ASAP7_75t_R": GRID["loads_ff"][-1], "NAND2xp5_ASAP7_75t_R": 23.04}
    assert limits.max_transition_ps == {"INVx1_ASAP7_75t_R": {"A": GRID["slews_ps"][-1]},
                                        "NAND2xp5_ASAP7_75t_R": {"A": GRID["slews_ps"][-1],
                                                                 "B": GRID["slews_ps"][-1]}}


@pytest.mark.parametrize("cut, said", [
    ("  default_max_transition : ", "no default_max_transition"),
    ("      max_capacitance : ", "pin Y: no max_capacitance"),
    ("      max_transition : ", "pin A: no max_transition"),
])
def test_liberty_without_a_limit_fails_the_reader(tmp_path, cut, said):
    path = write(tmp_path, ["INVx1_ASAP7_75t_R"])
    lines = path.read_text().splitlines(keepends=True)
    assert sum(line.startswith(cut) for line in lines) == 1
    path.write_text("".join(line for line in lines if not line.startswith(cut)))
    with pytest.raises(liberty.LibertyError, match=said):
        liberty.read_limits(path)


def test_liberty_with_a_garbled_limit_fails_the_reader(tmp_path):
    path = write(tmp_path, ["INVx1_ASAP7_75t_R"])
    text = path.read_text()
    path.write_text(text.replace(f"max_capacitance : {GRID['loads_ff'][-1]:g};", "max_capacitance : 0;"))
    with pytest.raises(liberty.LibertyError, match="max_capacitance 0.* not positive"):
        liberty.read_limits(path)
    with pytest.raises(liberty.LibertyError, match="missing Liberty file"):
        liberty.read_limits(tmp_path / "none.lib")
    path.write_text(text.replace("  default_max_transition :", "  default_max_transition : 100;\n"
                                                               "  default_max_transition :"))
    with pytest.raises(liberty.LibertyError, match="default_max_transition is given more than once"):
        liberty.read_limits(path)


def test_tables_that_start_above_the_smallest_pin_are_refused(tmp_path):
    """A library whose smallest pin lies just under a table's first load would time a cell driving that pin
    outside its table; at the first load exactly it is written."""
    cells = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
    first = GRID["loads_ff"][0]
    hdr = kit.header("INVx1", "R", "tt")
    results = {c: qcrit_result(c) for c in cells}
    results["NAND2xp5_ASAP7_75t_R"]["pins"] = uniform_pins(KINDS["NAND2xp5"], first + 0.1, first)
    liberty.write_library(tmp_path / "a.lib", "nequa_test_tt", "tt", hdr, [(c, results[c], True) for c in cells],
                          "pytest", tables={c: nldm_record(c) for c in cells})
    results["NAND2xp5_ASAP7_75t_R"]["pins"] = uniform_pins(KINDS["NAND2xp5"], first + 0.1, first * 0.999)
    with pytest.raises(liberty.LibertyError, match="tables of INVx1_ASAP7_75t_R start at .* above the smallest pin"):
        liberty.write_library(tmp_path / "b.lib", "nequa_test_tt", "tt", hdr,
                              [(c, results[c], True) for c in cells], "pytest",
                              tables={c: nldm_record(c) for c in cells})


def test_templates_named_for_their_index_and_no_driver_waveform(tmp_path):
    path = write(tmp_path, ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"])
    text = path.read_text()
    lib = liberty.read_library(path)
    delay = [str(g.args[0]) for g in lib.get_groups("lu_table_template")]
    power = [str(g.args[0]) for g in lib.get_groups("power_lut_template")]
    assert delay == [liberty.template_name("delay", GRID)] and delay[0].startswith("delay_3x3_")
    assert power == [liberty.template_name("power", GRID)]
    assert liberty.template_name("delay", {**GRID, "loads_ff": [0.36, 1.44, 5.0]}) != delay[0]
    assert "normalized_driver_waveform" not in text and "driver_waveform" not in text


def test_xor_has_conditional_arcs_and_non_unate_defaults(tmp_path):
    lib = liberty.read_library(write(tmp_path, ["XOR2xp5_ASAP7_75t_R"]))
    timing, power = _timing(lib, "XOR2xp5_ASAP7_75t_R")
    seen = [(str(g["related_pin"]).strip('"'), str(g.get("when") or "").strip('"'),
             str(g.get("sdf_cond") or "").strip('"'), str(g["timing_sense"])) for g in timing]
    assert seen == [("A", "!B", "~B", "positive_unate"), ("A", "B", "B", "negative_unate"),
                    ("A", "", "", "non_unate"),
                    ("B", "!A", "~A", "positive_unate"), ("B", "A", "A", "negative_unate"),
                    ("B", "", "", "non_unate")]
    assert len(power) == 4 and all(g.get("when") is not None for g in power)
    # the default arc of B is the slower of arcs 2 and 3, i.e. arc 3 (scale 1.3)
    records = nldm_record("XOR2xp5_ASAP7_75t_R")["arcs"]
    assert _values(timing[5], "cell_fall") == pytest.approx(np.array(records[3]["tables"]["cell_fall"]), rel=1e-5)


def test_nand_pins_have_one_conditional_arc_and_no_default(tmp_path):
    lib = liberty.read_library(write(tmp_path, ["NAND2xp5_ASAP7_75t_R"]))
    timing, _ = _timing(lib, "NAND2xp5_ASAP7_75t_R")
    assert [(str(g["related_pin"]).strip('"'), str(g["when"]).strip('"')) for g in timing] == [("A", "B"),
                                                                                                 ("B", "A")]


def test_majority_sdf_cond_has_no_outer_parentheses(tmp_path):
    text = write(tmp_path, ["MAJIxp5_ASAP7_75t_R"]).read_text()
    assert 'sdf_cond : "~B & C";' in text
    assert 'sdf_cond : "(' not in text


# RECORDS

def write_record(folder, record):
    path = folder / "nldm" / record["corner"] / f"{record['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


def test_record_reads_back(tmp_path):
    record = nldm_record("XOR2xp5_ASAP7_75t_R")
    assert liberty.read_nldm(write_record(tmp_path, record)) == record


def test_record_with_a_negative_delay_reads_back_and_is_written(tmp_path):
    record = nldm_record("XOR2xp5_ASAP7_75t_R")
    record["arcs"][0]["tables"]["cell_fall"][-1][0] = -3.25
    assert liberty.read_nldm(write_record(tmp_path, record))["arcs"][0]["tables"]["cell_fall"][-1][0] == -3.25
    lines = liberty.timing_lines(KINDS["XOR2xp5"], record)
    assert any(line.strip().startswith('"-3.25,') for line in lines)


def _garble(change):
    record = nldm_record("XOR2xp5_ASAP7_75t_R")
    change(record)
    return record


@pytest.mark.parametrize("record, said", [
    (_garble(lambda r: r["arcs"].pop()), "are not the arcs"),
    (_garble(lambda r: r["arcs"][0]["tables"]["cell_rise"].pop()), "cell_rise is not 3 x 3"),
    (_garble(lambda r: r["arcs"][0]["tables"]["fall_transition"][0].__setitem__(0, -1.0)), "not positive"),
    (_garble(lambda r: r["arcs"][1]["tables"].pop("rise_power")), "has no 'rise_power'"),
    (_garble(lambda r: r["grid"].__setitem__("loads_ff", [1.44, 0.36, 5.76])), "not positive and increasing"),
    (_garble(lambda r: r.pop("failures")), "no cell, corner or failures"),
    (_garble(lambda r: r.__setitem__("cell", "NAND2xp5_ASAP7_75t_R")), "not the cell and corner"),
])
def test_garbled_record_raises_naming_the_file(tmp_path, record, said):
    path = tmp_path / "nldm" / "tt" / "XOR2xp5_ASAP7_75t_R.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))
    with pytest.raises(liberty.LibertyError, match=said) as info:
        liberty.read_nldm(path)
    assert str(path) in str(info.value)


def _swap_sdf_cond(record, pin):
    first, second = [a for a in record["arcs"] if a["pin"] == pin]
    first["sdf_cond"], second["sdf_cond"] = second["sdf_cond"], first["sdf_cond"]


def test_record_of_the_kind_reads_back_and_each_arc_is_checked(tmp_path):
    record = nldm_record("XOR2xp5_ASAP7_75t_R")
    assert [(a["pin"], a["when"], a["sdf_cond"]) for a in record["arcs"]] == [
        (a.pin, a.when, a.sdf_cond) for a in nldm.arcs_of(KINDS["XOR2xp5"])]
    assert liberty.read_nldm(write_record(tmp_path, record)) == record


@pytest.mark.parametrize("change, said", [
    (lambda r: _swap_sdf_cond(r, "A"), r"arc A \(!B\) has sdf_cond \"B\", not \"~B\" of XOR2xp5_ASAP7_75t_R"),
    (lambda r: _swap_sdf_cond(r, "B"), r"arc B \(!A\) has sdf_cond \"A\", not \"~A\""),
    (lambda r: r["arcs"][2].__setitem__("sdf_cond", "A "), r"arc B \(!A\) has sdf_cond \"A \", not \"~A\""),
    (lambda r: r["arcs"].pop(1), r"has no arc A \(B\): arcs .* are not the arcs"),
    (lambda r: r["arcs"].append(dict(r["arcs"][0])), r"arc A \(!B\) is repeated"),
    (lambda r: r["arcs"].__setitem__(1, dict(r["arcs"][0])), r"arc A \(!B\) is repeated"),
    (lambda r: r["arcs"][3].__setitem__("when", "!A"), r"arc B \(!A\) is repeated"),
    (lambda r: r["arcs"][0].__setitem__("when", "!B & A"), r"arc A \(!B & A\) is not an arc of XOR2xp5"),
    (lambda r: r["arcs"][0].__setitem__("pin", "C"), r"arc C \(!B\) is not an arc of XOR2xp5"),
    (lambda r: r["arcs"][0].__setitem__("when", ""), r"arc A \(\) is not an arc of XOR2xp5"),
    (lambda r: r["arcs"][0].__setitem__("sdf_cond", None), "pin, when or sdf_cond is not text"),
    (lambda r: r["arcs"][0].__setitem__("when", ["!B"]), "pin, when or sdf_cond is not text"),
    (lambda r: r["arcs"][0].pop("sdf_cond"), "an arc has no 'sdf_cond'"),
])
def test_record_whose_arcs_differ_from_the_kind_is_refused(tmp_path, change, said):
    path = write_record(tmp_path, _garble(change))
    with pytest.raises(liberty.LibertyError, match=said) as info:
        liberty.read_nldm(path)
    assert str(path) in str(info.value)


def test_inverter_record_with_a_condition_is_refused(tmp_path):
    record = nldm_record("INVx1_ASAP7_75t_R")
    assert liberty.read_nldm(write_record(tmp_path, record)) == record
    record["arcs"][0]["sdf_cond"] = "A"
    with pytest.raises(liberty.LibertyError, match=r"arc A \(\) has sdf_cond \"A\", not \"\""):
        liberty.read_nldm(write_record(tmp_path, record))


def test_unreadable_record_raises(tmp_path):
    path = tmp_path / "nldm" / "tt" / "INVx1_ASAP7_75t_R.json"
    path.parent.mkdir(parents=True)
    path.write_text("{ not json")
    with pytest.raises(liberty.LibertyError, match="garbled NLDM record"):
        liberty.read_nldm(path)


# LEFT OUT

def write_results(folder, cells):
    for cell in cells:
        path = folder / "qcrit" / "tt" / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(qcrit_result(cell)))


def test_failed_nldm_cell_is_left_out_and_named(tmp_path, capsys):
    cells = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
    write_results(tmp_path, cells)
    write_record(tmp_path, nldm_record(cells[0]))
    failed = {"cell": cells[1], "corner": "tt", "kit": "asap7",
              "failures": ["arc A_1 at 20 ps, 1.44 fF: measure delay_in_rise failed"]}
    write_record(tmp_path, failed)
    assert cli.main(["liberty", "--out", str(tmp_path)]) == 0
    said = capsys.readouterr().out
    assert f"{cells[1]}/tt left out: arc A_1 at 20 ps" in said
    assert f"NAME:liberty:{cells[1]}/tt/present" in said
    lib = liberty.read_library(tmp_path / "lib" / "tt" / "nequa_asap7sc7p5t_RVT_tt.lib")
    assert [str(c.args[0]) for c in lib.get_groups("cell")] == [cells[0]]


def test_cell_without_nldm_record_is_left_out_once_nldm_has_run(tmp_path, capsys):
    cells = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
    write_results(tmp_path, cells)
    write_record(tmp_path, nldm_record(cells[0]))
    assert cli.main(["liberty", "--out", str(tmp_path)]) == 0
    assert f"{cells[1]}/tt left out: no NLDM record" in capsys.readouterr().out


def test_failed_point_is_recorded_with_no_tables(tmp_path, monkeypatch):
    """characterise with each arc run faked (a plane) except one point that fails: the record names the point
    and holds no table."""
    def fake(cell, kind, arc, slew, load, *args, **kwargs):
        if (slew, load) == (40.0, 2.88):
            raise spice.SpiceError("measure delay_in_rise failed")
        values = {name: 5.0 + slew / 4 + 10 * load for name in nldm.TABLES + nldm.POWER_TABLES}
        return {**values, "supply_rise_fj": 1.0, "supply_fall_fj": 0.1, "window_ps": 100.0, "transients": 1}
    monkeypatch.setattr(nldm, "run_point", fake)
    _pins_of_library(tmp_path, "INVx1_ASAP7_75t_R", "tt", 0.30)
    summary = nldm.characterise(["INVx1_ASAP7_75t_R"], ["tt"], tmp_path, 2, None, "pytest")
    record = json.loads((tmp_path / "nldm" / "tt" / "INVx1_ASAP7_75t_R.json").read_text())
    assert record["failures"] == ["arc A at 40 ps, 2.88 fF: measure delay_in_rise failed"]
    assert "arcs" not in record and "grid" not in record
    assert summary["failures"] == ["INVx1_ASAP7_75t_R/tt arc A at 40 ps, 2.88 fF: measure delay_in_rise failed"]
    assert (tmp_path / "nldm" / "failures.txt").read_text().startswith("INVx1_ASAP7_75t_R/tt arc A at 40 ps")


def test_plane_is_characterised_without_refinement(tmp_path, monkeypatch):
    def fake(cell, kind, arc, slew, load, *args, **kwargs):
        values = {name: 5.0 + slew / 4 + 10 * load for name in nldm.TABLES + nldm.POWER_TABLES}
        return {**values, "supply_rise_fj": 1.0, "supply_fall_fj": 0.1, "window_ps": 100.0, "transients": 1}
    monkeypatch.setattr(nldm, "run_point", fake)
    _pins_of_library(tmp_path, "NAND2xp5_ASAP7_75t_R", "ff", 0.30)
    nldm.characterise(["NAND2xp5_ASAP7_75t_R"], ["ff"], tmp_path, 2, None, "pytest")
    record = liberty.read_nldm(tmp_path / "nldm" / "ff" / "NAND2xp5_ASAP7_75t_R.json")
    assert record["grid"]["slews_ps"] == [5, 10, 20, 40, 80, 120, 160, 240, 320]
    assert record["grid"]["loads_ff"] == [0.18, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
    assert record["kit_grid"]["loads_ff"][0] == 0.36 and record["smallest_pin_ff"] == 0.30
    # the centres of the added interval 0.18 to 0.36 fF are run too
    assert record["refinement"]["rounds"] == 0 and record["refinement"]["centre_runs"] == 8 * 7
    # both arcs at every point and centre
    assert record["transients"] == 2 * 9 * 8 + 2 * 8 * 7
    assert record["worst_centre"]["ratio"] == pytest.approx(0.0, abs=1e-9)


def _pins_of_library(out, cell, corner, smallest_ff):
    """A qcrit result of CELL holding only its pins, the smallest at SMALLEST_FF."""
    folder = out / "qcrit" / corner
    folder.mkdir(parents=True, exist_ok=True)
    pins = uniform_pins(KINDS[kit.split_cell_name(cell)[0]], smallest_ff + 0.1, smallest_ff)
    (folder / f"{cell}.json").write_text(json.dumps({"cell": cell, "corner": corner, "pins": pins}))


def test_characterisation_needs_the_pin_capacitance_of_its_library(tmp_path):
    with pytest.raises(nldm.NldmError, match="no pin capacitance of a _R cell at tt"):
        nldm.characterise(["INVx1_ASAP7_75t_R"], ["tt"], tmp_path, 1, None, "pytest")
    _pins_of_library(tmp_path, "INVx1_ASAP7_75t_L", "tt", 0.30)
    with pytest.raises(nldm.NldmError, match="no pin capacitance of a _R cell at tt"):
        nldm.characterise(["INVx1_ASAP7_75t_R"], ["tt"], tmp_path, 1, None, "pytest")
    (tmp_path / "qcrit" / "tt" / "NAND2xp5_ASAP7_75t_R.json").write_text('{"pins": {"A": {}}}')
    with pytest.raises(nldm.NldmError, match="garbled pin capacitance"):
        nldm.characterise(["INVx1_ASAP7_75t_R"], ["tt"], tmp_path, 1, None, "pytest")


def test_smallest_pin_of_the_flavour_and_corner_in_either_order(tmp_path):
    _pins_of_library(tmp_path, "INVx1_ASAP7_75t_R", "tt", 0.40)
    _pins_of_library(tmp_path, "NAND2xp5_ASAP7_75t_R", "tt", 0.29)
    _pins_of_library(tmp_path, "AOI22xp33_ASAP7_75t_L", "tt", 0.10)
    _pins_of_library(tmp_path, "XOR2xp5_ASAP7_75t_R", "ss", 0.05)
    assert nldm.smallest_pin_ff(tmp_path, "tt", "R") == pytest.approx(0.29)
    _pins_of_library(tmp_path, "INVx1_ASAP7_75t_R", "tt", 0.20)
    _pins_of_library(tmp_path, "NAND2xp5_ASAP7_75t_R", "tt", 0.45)
    assert nldm.smallest_pin_ff(tmp_path, "tt", "R") == pytest.approx(0.20)


def test_unknown_corner_or_cell_is_refused():
    assert cli.main(["nldm", "--cells", "INVx1_ASAP7_75t_R", "--corners", "nocorner", "--out", "/nonexistent"]) == 2
    assert cli.main(["nldm", "--cells", "INVx1_nokit", "--out", "/nonexistent"]) == 2
