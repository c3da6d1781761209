"""Run records kept across runs into one build folder (nequa.run_records): a narrow nequa qcrit, nequa nldm or
nequa surface replaces the lines and run entries of what it ran and keeps every other cell's, and the readers
(the reports, the pending check) read the kept records; a garbled record stops the run before it starts."""
import json
import sys

import numpy as np
import pytest

from nequa import cli, experiment, kit, nldm, params, pending, run_records, surface
from nequa.reports import ReportError
from nequa.reports import nldm as nldm_report
from nequa.reports import qcrit as qcrit_report
from nequa.reports import surface as surface_report

INV, NAND = "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"
LOADS_FF = [0.72, 2.88, 11.52]


# QCRIT

@pytest.fixture
def qcrit_build(tmp_path, monkeypatch):
    """nequa qcrit with each state faked: a state of FAILING fails after 3 transients, any other is confirmed
    at the three loads in 3 transients each. Returns run(args, failing)."""
    calls = []

    def run(args, failing=()):
        def state(cell, corner, state, *rest, **options):
            calls.append((cell, corner, state.name))
            if (cell, corner, state.name) in failing:
                return {"state": state.name, "when": state.when, "failure": "no flip up to 64 fC", "transients": 3,
                        "ngspice_cpu_s": 0.2, "runs_per_load": []}
            return {"state": state.name, "when": state.when, "failure": None, "strike": "n",
                    "qcrit_c": [1e-15, 2e-15, 4e-15], "loads_ff": LOADS_FF, "transients": 9, "ngspice_cpu_s": 0.3,
                    "runs_per_load": [3, 3, 3]}
        monkeypatch.setattr(cli.qcrit, "characterise_state", state)
        monkeypatch.setattr(cli.nldm, "pin_capacitance", lambda *rest, **options: {"rise_capacitance_ff": 0.6})
        argv = ["qcrit", *args, "--out", str(tmp_path), "--no-cache", "-j", "2"]
        monkeypatch.setattr(sys, "argv", ["nequa", *argv])
        return cli.main(argv)
    run.calls = calls
    return run


def qcrit_files(out):
    return (out / "qcrit" / "failures.txt").read_text(), json.loads((out / "qcrit" / "run.json").read_text())


FIRST_LINES = [f"{INV}/tt state s0 (!A): no flip up to 64 fC", f"{NAND}/tt state s00 (!A & !B): no flip up to 64 fC"]


def full_build(qcrit_build):
    assert qcrit_build(["--cells", f"{INV},{NAND}", "--corners", "tt"],
                       failing={(INV, "tt", "s0"), (NAND, "tt", "s00")}) == 0


def test_full_build_has_one_run_and_the_single_run_figures(qcrit_build, tmp_path):
    full_build(qcrit_build)
    listed, run = qcrit_files(tmp_path)
    assert listed.splitlines() == FIRST_LINES
    assert len(run["runs"]) == 1 and list(run["runs"][0]["covers"]) == [f"{INV}/tt", f"{NAND}/tt"]
    command = f"nequa qcrit --cells {INV},{NAND} --corners tt --out {tmp_path} --no-cache -j 2"
    # 2 + 4 states, 2 failed after 3 transients, 4 confirmed in 9; 12 Qcrit values of 3 transients
    assert {k: v for k, v in run.items() if k not in ("commit", "wall_s", "efficiency", "runs")} == {
        "command": command, "jobs": 2, "states": 6, "failures": 2, "strike_transients": 42, "qcrit_values": 12,
        "transients_per_qcrit_mean": 3.0, "transients_per_qcrit_worst": 3, "state_ngspice_cpu_s": 1.6}
    assert run["efficiency"] == run["runs"][0]["efficiency"] and run["wall_s"] == run["runs"][0]["wall_s"]
    assert not list((tmp_path / "qcrit").glob("*.tmp"))


def test_narrow_qcrit_keeps_the_other_cells_lines_and_run(qcrit_build, tmp_path):
    """The fault build's narrow run: INVx1 again, with no failure now, then NAND2xp5 at ss."""
    full_build(qcrit_build)
    _, first = qcrit_files(tmp_path)
    assert qcrit_build(["--cells", INV, "--corners", "tt"]) == 0
    listed, run = qcrit_files(tmp_path)
    assert listed.splitlines() == [FIRST_LINES[1]]
    assert [list(r["covers"]) for r in run["runs"]] == [[f"{NAND}/tt"], [f"{INV}/tt"]]
    assert run["runs"][0]["covers"][f"{NAND}/tt"] == first["runs"][0]["covers"][f"{NAND}/tt"]
    assert run["runs"][0]["command"] == first["command"]
    # NAND2xp5 as built (4 states, 30 transients, 9 values) and INVx1 afresh (2 states, 18 transients, 6 values)
    assert (run["states"], run["failures"], run["strike_transients"], run["qcrit_values"]) == (6, 1, 48, 15)
    assert run["command"] == f"{first['command']} && nequa qcrit --cells {INV} --corners tt --out {tmp_path} " \
                             "--no-cache -j 2"

    assert qcrit_build(["--cells", NAND, "--corners", "ss"], failing={(NAND, "ss", "s11")}) == 0
    listed, run = qcrit_files(tmp_path)
    assert listed.splitlines() == [FIRST_LINES[1], f"{NAND}/ss state s11 (A & B): no flip up to 64 fC"]
    assert [list(r["covers"]) for r in run["runs"]] == [[f"{NAND}/tt"], [f"{INV}/tt"], [f"{NAND}/ss"]]
    assert (run["states"], run["failures"]) == (10, 2)

    # the readers
    assert pending.read_failures(tmp_path / "qcrit" / "failures.txt") == {
        f"{NAND}/tt": ["state s00 (!A & !B)"], f"{NAND}/ss": ["state s11 (A & B)"]}
    text = qcrit_report.write_markdown(tmp_path, tmp_path / "qcrit.md", "nequa report (test)").read_text()
    assert "| states | 10 |" in text and "| state failures | 2 |" in text
    assert f"- {NAND}/tt: state s00 (!A & !B): no flip up to 64 fC" in text


def test_run_over_every_cell_again_leaves_one_run(qcrit_build, tmp_path):
    full_build(qcrit_build)
    assert qcrit_build(["--cells", NAND, "--corners", "tt"]) == 0
    full_build(qcrit_build)
    listed, run = qcrit_files(tmp_path)
    assert listed.splitlines() == FIRST_LINES and len(run["runs"]) == 1 and run["states"] == 6


def _drop_runs(path):
    data = json.loads(path.read_text())
    del data["runs"]
    path.write_text(json.dumps(data))


def _drop_field(path):
    data = json.loads(path.read_text())
    del data["runs"][0]["covers"][f"{NAND}/tt"]["states"]
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("name, spoil, said", [
    ("run.json", lambda p: p.write_text('{"command": "nequa qcrit",'), "garbled {run}"),
    ("run.json", lambda p: p.write_text("[]"), "garbled {run}: not a JSON object"),
    ("run.json", _drop_runs, "{run} has no list of runs"),
    ("run.json", _drop_field, f"garbled {{run}}: run 1, {NAND}/tt: no readable states"),
    ("run.json", lambda p: p.unlink(), "{failures} has no run.json beside it"),
    ("failures.txt", lambda p: p.write_text(p.read_text() + "state s1 (A): no flip\n"),
     "{failures}:3: a line without its leading CELL/NAME"),
    ("failures.txt", lambda p: p.write_text(p.read_text().splitlines()[0] + "\n"),
     f"{{failures}} and {{run}} differ at {NAND}/tt"),
    ("failures.txt", lambda p: p.unlink(), "{run} has no failures.txt beside it"),
], ids=["not-json", "not-an-object", "single-run-layout", "no-field", "no-run-json", "unkeyed-line",
        "line-missing", "no-failures-txt"])
def test_garbled_records_stop_the_run_before_it_starts(qcrit_build, tmp_path, capsys, name, spoil, said):
    full_build(qcrit_build)
    folder = tmp_path / "qcrit"
    spoil(folder / name)
    before = {p.name: p.read_bytes() for p in folder.glob("*.*")}
    ran = len(qcrit_build.calls)
    assert qcrit_build(["--cells", INV, "--corners", "tt"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("nequa qcrit: ")
    assert said.format(run=folder / "run.json", failures=folder / "failures.txt") in err
    assert f"a run into {folder} would lose the records of what it does not run" in err
    assert len(qcrit_build.calls) == ran
    assert {p.name: p.read_bytes() for p in folder.glob("*.*")} == before


def test_records_of_a_run_over_a_changed_file_are_refused_at_the_end(tmp_path):
    """The check runs again when the records are written, so a file garbled during the run is not replaced."""
    folder = tmp_path / "qcrit"
    run = {"command": "nequa qcrit", "commit": "abc1234", "jobs": 1, "wall_s": 1.0, "state_ngspice_cpu_s": 0.5,
           "efficiency": 0.5, "covers": {f"{INV}/tt": run_records.qcrit_record([], [f"{INV}/tt pin A: failed"])}}
    run_records.add(folder, "qcrit", run)
    (folder / "failures.txt").write_text("garbled\n")
    with pytest.raises(run_records.RecordError, match="failures.txt:1: a line without"):
        run_records.add(folder, "qcrit", {**run, "covers": {f"{NAND}/tt": run_records.qcrit_record([], [])}})
    assert (folder / "failures.txt").read_text() == "garbled\n"


# RECORDS

def test_merge_drops_a_run_left_covering_nothing():
    old = [{"command": "a", "covers": {"X/tt": 1, "Y/tt": 2}}, {"command": "b", "covers": {"Z/tt": 3}}]
    new = {"command": "c", "covers": {"Z/tt": 4, "X/tt": 5}}
    assert run_records.merge(old, new) == [{"command": "a", "covers": {"Y/tt": 2}}, new]
    assert old[0]["covers"] == {"X/tt": 1, "Y/tt": 2}


def test_common_fields_of_one_run_and_of_several():
    one = {"command": "nequa qcrit --cells A", "commit": "abc1234", "jobs": 3, "wall_s": 10.25}
    two = {"command": "nequa qcrit --cells B", "commit": "abc1234", "jobs": 2, "wall_s": 4.0}
    three = {"command": "nequa qcrit --cells C", "commit": "def5678", "jobs": 4, "wall_s": 1.0}
    assert run_records.common_fields([one]) == one
    assert run_records.common_fields([one, two, three]) == {
        "command": "nequa qcrit --cells A && nequa qcrit --cells B && nequa qcrit --cells C",
        "commit": "abc1234, def5678", "jobs": 4, "wall_s": 15.2}
    assert run_records.common_fields([three, one])["jobs"] == 4


def test_a_failure_of_several_lines_is_listed_on_one():
    assert run_records.one_line("arc A: ngspice says:\n  singular matrix\n") == "arc A: ngspice says: | singular matrix"


def test_same_surface_is_its_cell_and_strike():
    assert run_records.surface_identity(f"{INV}/s0_n") == run_records.surface_identity(f"{INV}/s1_n") == (INV, "n")
    assert run_records.surface_identity(f"{INV}/s0_p") != run_records.surface_identity(f"{INV}/s0_n")


# NLDM

def test_narrow_nldm_keeps_the_other_cells_lines_and_run(tmp_path, monkeypatch):
    from test_liberty_nldm import _pins_of_library

    def fake(failing):
        def run(cell, kind, arc, slew, load, *args, **kwargs):
            if cell in failing and (slew, load) == (40.0, 2.88):
                raise nldm.spice.SpiceError("measure delay_in_rise failed")
            values = {name: 5.0 + slew / 4 + 10 * load for name in nldm.TABLES + nldm.POWER_TABLES}
            return {**values, "supply_rise_fj": 1.0, "supply_fall_fj": 0.1, "window_ps": 100.0, "transients": 1}
        return run
    for cell in (INV, NAND):
        _pins_of_library(tmp_path, cell, "tt", 0.30)
    monkeypatch.setattr(nldm, "run_point", fake({INV, NAND}))
    nldm.characterise([INV, NAND], ["tt"], tmp_path, 2, None, "nequa nldm (first)")
    # both arcs of NAND2xp5 run the failing row at once where two workers are free, so it has one or two lines
    listed = (tmp_path / "nldm" / "failures.txt").read_text().splitlines()
    assert sorted({line.split(" arc ")[0] for line in listed}) == [f"{INV}/tt", f"{NAND}/tt"]
    inverter = [line for line in listed if line.startswith(f"{INV}/tt arc A at 40 ps, 2.88 fF: ")]
    assert len(inverter) == 1

    monkeypatch.setattr(nldm, "run_point", fake(set()))
    summary = nldm.characterise([NAND], ["tt"], tmp_path, 2, None, "nequa nldm (narrow)")
    assert summary["failures"] == [] and summary["cell_corners"] == 1
    assert (tmp_path / "nldm" / "failures.txt").read_text().splitlines() == inverter
    run, records = nldm_report.load_records(tmp_path)
    assert [list(r["covers"]) for r in run["runs"]] == [[f"{INV}/tt"], [f"{NAND}/tt"]]
    assert run["failures"] == inverter and run["cell_corners"] == 2
    assert run["command"] == "nequa nldm (first) && nequa nldm (narrow)"
    assert run["transients"] == sum(r["transients"] for r in records)


# SURFACES

TRUE = {"1": 3.9, "x1": -0.09, "x4": -0.28, "x5": 0.68, "x6": 1.28}


def fake_point(failing):
    """run_point stand-in: a plane in fC plus the sum of the non-critical draws; every run of a surface of
    FAILING (cell, strike) fails."""
    def run(target, x, deviations, predicted_fc, folder, netlist, cache=None, **options):
        q = float(surface.predict(list(TRUE), list(TRUE.values()), np.asarray(x, float))[0])
        if deviations is not None:
            q += float(np.sum(deviations))
        out = {"x": list(map(float, x)), "vdd_v": params.vdd_v(x, target.corner), "load_ff": params.load_ff(x),
               "predicted_start_fc": predicted_fc, "transients": 7, "ngspice_cpu_s": 0.1, "failure": None,
               "supply_a": 2e-10, "lo_fc": q - 0.01, "hi_fc": q + 0.01, "qcrit_fc": q, "bracket": "predicted"}
        if (target.cell, target.strike) in failing:
            out["failure"] = "no flip up to 64 fC"
        return out
    return run


def surface_build(monkeypatch, out, targets, failing=()):
    monkeypatch.setattr(kit, "write_netlist", lambda cell, folder: folder / "R" / f"{cell}.sp")
    monkeypatch.setattr(experiment, "run_point", fake_point(set(failing)))
    return experiment.build(targets, out, 2, None, f"nequa surface ({len(targets)})", lambda line: None)


INV_N = experiment.Target(INV, "tt", "s0", "!A", "n", "Y", 2.0, 20.0)
NAND_P = experiment.Target(NAND, "tt", "s11", "A & B", "p", "Y", 2.0, 20.0)
INV_P = experiment.Target(INV, "tt", "s1", "A", "p", "Y", 2.0, 20.0)


def test_narrow_surface_keeps_the_other_left_out_lines_and_run(tmp_path, monkeypatch):
    surface_build(monkeypatch, tmp_path, [INV_N, NAND_P], failing={(INV, "n")})
    folder = tmp_path / "surface"
    first = (folder / "left_out.txt").read_text().splitlines()
    assert len(first) == 1 and first[0].startswith(f"{INV}/s0_n (!A, n-strike): 1")

    summary = surface_build(monkeypatch, tmp_path, [NAND_P], failing={(NAND, "p")})
    assert [e["surface"] for e in summary["left_out"]] == [f"{NAND}/s11_p"]
    listed = (folder / "left_out.txt").read_text().splitlines()
    assert listed[0] == first[0] and listed[1].startswith(f"{NAND}/s11_p (A & B, p-strike): 1")
    run = json.loads((folder / "run.json").read_text())
    assert [list(r["covers"]) for r in run["runs"]] == [[f"{INV}/s0_n"], [f"{NAND}/s11_p"]]
    assert [e["surface"] for e in run["left_out"]] == [f"{INV}/s0_n", f"{NAND}/s11_p"]
    assert run["surfaces"] == [] and run["command"] == "nequa surface (2) && nequa surface (1)"

    # the surface the first build wrote and the second left out is gone with it
    assert not list(folder.glob(f"{NAND}/*.json"))

    # the readers
    assert set(pending.read_surface_left_out(folder / "left_out.txt")) == {f"{INV}/s0_n", f"{NAND}/s11_p"}
    with pytest.raises(ReportError, match="no surface in"):
        surface_report.load_surfaces(tmp_path)
    surface_build(monkeypatch, tmp_path, [INV_P])
    assert surface_report.load_surfaces(tmp_path)[0]["left_out"] == run["left_out"]


def test_surface_of_the_same_cell_and_strike_at_another_state_replaces_it(tmp_path, monkeypatch):
    surface_build(monkeypatch, tmp_path, [INV_N, NAND_P], failing={(INV, "n")})
    surface_build(monkeypatch, tmp_path, [experiment.Target(INV, "tt", "s1", "A", "n", "Y", 2.0, 20.0)])
    run = json.loads((tmp_path / "surface" / "run.json").read_text())
    assert (tmp_path / "surface" / "left_out.txt").read_text() == ""
    assert [list(r["covers"]) for r in run["runs"]] == [[f"{NAND}/s11_p"], [f"{INV}/s1_n"]]
    assert run["left_out"] == [] and [e["surface"] for e in run["surfaces"]] == [f"{NAND}/s11_p", f"{INV}/s1_n"]


def test_surface_build_over_garbled_records_stops_before_it_runs(tmp_path, monkeypatch):
    surface_build(monkeypatch, tmp_path, [INV_N], failing={(INV, "n")})
    listed = tmp_path / "surface" / "left_out.txt"
    listed.write_text(listed.read_text().replace(f"{INV}/s0_n ", f"{INV}/s0_n\t"))
    monkeypatch.setattr(experiment, "run_point", lambda *args, **kwargs: pytest.fail("a point was run"))
    with pytest.raises(run_records.RecordError, match="left_out.txt:1: a line without its leading CELL/NAME"):
        experiment.build([NAND_P], tmp_path, 2, None, "nequa surface (test)", lambda line: None)
