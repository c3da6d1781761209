"""The refinement's verdict through characterise, with each arc run faked: a last centre just inside and just past
the bound, a third added slew, a second arc that misses where the first does not, and a default arc that misses
where its arcs do not."""
import json

import numpy as np
import pytest

from nequa import cli, liberty, nldm
from nequa.reports import nldm as nldm_report

from test_liberty_nldm import write_results
from test_nldm import first_height_at, height_at

INV = "INVx1_ASAP7_75t_R"
NAND = "NAND2xp5_ASAP7_75t_R"


def fake_arcs(monkeypatch, height_of_arc):
    """Every table of arc NAME flat to 16 ps and rising by HEIGHT_OF_ARC[NAME] every 4 ps after it."""
    def fake(cell, kind, arc, slew, load, *args, **kwargs):
        value = 100.0 + height_of_arc[arc.name] * max(0.0, slew - 16.0) / 4.0
        values = {name: value for name in nldm.TABLES + nldm.POWER_TABLES}
        return {**values, "supply_rise_fj": 1.0, "supply_fall_fj": 0.1, "window_ps": 100.0, "transients": 1}
    monkeypatch.setattr(nldm, "run_point", fake)


def characterise(tmp_path, cell):
    write_results(tmp_path, [cell])
    nldm.characterise([cell], ["tt"], tmp_path, 2, None, "pytest")
    return json.loads((tmp_path / "nldm" / "tt" / f"{cell}.json").read_text())


def library_cells(tmp_path):
    lib = liberty.read_library(tmp_path / "lib" / "tt" / "nequa_asap7sc7p5t_RVT_tt.lib")
    return [str(c.args[0]) for c in lib.get_groups("cell")]


def test_last_centre_at_099_of_the_bound_is_written(tmp_path, monkeypatch, capsys):
    fake_arcs(monkeypatch, {"A": height_at(0.99)})
    record = characterise(tmp_path, INV)
    assert record["failures"] == []
    assert record["refinement"]["slews_added_ps"] == [15.0, 17.5]
    assert record["worst_centre"]["ratio"] == pytest.approx(0.99, rel=1e-3)
    assert cli.main(["liberty", "--out", str(tmp_path)]) == 0
    assert library_cells(tmp_path) == [INV]


def test_last_centre_at_101_of_the_bound_is_left_out_and_listed(tmp_path, monkeypatch, capsys):
    fake_arcs(monkeypatch, {"A": height_at(1.01)})
    record = characterise(tmp_path, INV)
    assert len(record["failures"]) == 1
    assert record["failures"][0].startswith("refinement: after 2 rounds the worst centre 1.01 of max(5 %, 2 ps), "
                                            "arc A ")
    assert "arcs" not in record and record["worst_centre"]["slew_ps"] == 16.25
    listed = (tmp_path / "nldm" / "failures.txt").read_text()
    assert listed.startswith(f"{INV}/tt refinement: after 2 rounds the worst centre 1.01")
    with pytest.raises(SystemExit, match="nothing to write"):
        cli.main(["liberty", "--out", str(tmp_path)])
    said = capsys.readouterr().out
    assert f"{INV}/tt left out: refinement: after 2 rounds" in said


def test_a_third_added_slew_fails_the_cell_corner(tmp_path, monkeypatch):
    def bumpy(cell, kind, arc, slew, load, *args, **kwargs):
        value = 200.0 + 100.0 * (1.0 if int(slew) % 7 == 3 else 0.0) + load
        return {**{name: value for name in nldm.TABLES + nldm.POWER_TABLES}, "supply_rise_fj": 1.0,
                "supply_fall_fj": 0.1, "window_ps": 100.0, "transients": 1}
    monkeypatch.setattr(nldm, "run_point", bumpy)
    record = characterise(tmp_path, INV)
    assert record["failures"] and record["failures"][0].startswith("refinement refused: round ")
    assert "added slews" in record["failures"][0] and "arcs" not in record


def test_second_arc_missing_where_the_first_does_not_is_refined_and_named(tmp_path, monkeypatch):
    fake_arcs(monkeypatch, {"A_1": first_height_at(0.3), "B_1": height_at(0.8)})
    record = characterise(tmp_path, NAND)
    assert record["failures"] == []
    assert record["refinement"]["slews_added_ps"] == [15.0, 17.5]
    assert record["refinement"]["worst_centre_before"]["arc"] == "B_1"
    assert record["worst_centre"]["arc"] == "B_1" and record["worst_centre"]["slew_ps"] == 16.25
    assert record["worst_centre"]["ratio"] == pytest.approx(0.8, rel=1e-3)
    row = nldm_report.records_table([record])[0]
    assert "| 0.80 (B_1 rise_transition, 16.25 ps, 0.54 fF) |" in row


def test_second_arc_beyond_the_bound_fails_naming_it(tmp_path, monkeypatch):
    fake_arcs(monkeypatch, {"A_1": first_height_at(0.3), "B_1": height_at(1.01)})
    record = characterise(tmp_path, NAND)
    assert len(record["failures"]) == 1
    assert "worst centre 1.01 of max(5 %, 2 ps), arc B_1 " in record["failures"][0]
    assert " at 16.25 ps" in record["failures"][0]


def test_second_arc_missing_far_from_the_first_arcs_misses_is_found(tmp_path, monkeypatch):
    """The first arc is a plane, so every centre of it ties at 0; B_1 bends at 201 ps, which misses the centre
    at 200 ps by 39/8 of the bend's height, 0.45 of 5 % of 100 + 20 + 0.54 fF there."""
    height = 0.45 * 0.05 * 120.54 * 8 / 39

    def fake(cell, kind, arc, slew, load, *args, **kwargs):
        bend = height * max(0.0, slew - 201.0) / 4.0 if arc.name == "B_1" else 0.0
        values = {name: 100.0 + slew / 10.0 + load + bend for name in nldm.TABLES + nldm.POWER_TABLES}
        return {**values, "supply_rise_fj": 1.0, "supply_fall_fj": 0.1, "window_ps": 100.0, "transients": 1}
    monkeypatch.setattr(nldm, "run_point", fake)
    record = characterise(tmp_path, NAND)
    assert record["failures"] == [] and record["refinement"]["rounds"] == 0
    worst = record["worst_centre"]
    assert (worst["arc"], worst["slew_ps"], worst["load_ff"]) == ("B_1", 200.0, 0.54)
    assert worst["ratio"] == pytest.approx(0.45, rel=1e-6)


XOR = "XOR2xp5_ASAP7_75t_R"
XOR_SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 120.0, 160.0, 240.0, 320.0]


def alternating_arcs(monkeypatch, height, slews):
    """XOR2xp5's B arcs at 100 + load, plus and minus HEIGHT times a zigzag through +1 and -1 at SLEWS (flat
    beyond them): each is exact between grid points, they cross at every centre between SLEWS, and there the
    default table gives HEIGHT more than their slowest."""
    signs = [(-1.0) ** k for k in range(len(slews))]

    def fake(cell, kind, arc, slew, load, *args, **kwargs):
        sign = {"B_0": 1.0, "B_1": -1.0}.get(arc.name, 0.0)
        value = 100.0 + load + sign * height * float(np.interp(slew, slews, signs))
        values = {name: value for name in nldm.TABLES + nldm.POWER_TABLES}
        return {**values, "supply_rise_fj": 1.0, "supply_fall_fj": 0.1, "window_ps": 100.0, "transients": 1}
    monkeypatch.setattr(nldm, "run_point", fake)


@pytest.mark.parametrize("zigzag, fails", [(XOR_SLEWS[-3:], False), (XOR_SLEWS, True)])
def test_default_arc_missing_where_its_arcs_do_not_is_refined_or_fails(tmp_path, monkeypatch, zigzag, fails):
    """Crossing at the centres 200 and 280 ps adds those two slews, after which nothing misses; crossing at all
    eight slew centres would add eight slews, which is refused, naming the default arc. The miss is 3 ps on
    100.54 ps at the first load centre."""
    alternating_arcs(monkeypatch, 3.0, zigzag)
    record = characterise(tmp_path, XOR)
    before = record["refinement"]["worst_centre_before"]
    assert before["arc"] == "B_default" and before["ratio"] == pytest.approx(3.0 / (0.05 * 100.54), rel=1e-6)
    if fails:
        assert len(record["failures"]) == 1 and record["failures"][0].startswith("refinement refused: round 1 ")
        assert "arc B_default " in record["failures"][0] and "arcs" not in record
    else:
        assert record["failures"] == []
        assert record["refinement"]["slews_added_ps"] == [200.0, 280.0]
        assert record["worst_centre"]["ratio"] == pytest.approx(0.0, abs=1e-9)


def test_results_do_not_depend_on_the_number_of_workers(tmp_path, monkeypatch):
    """Each point's value carries the load it followed, and a bend adds a slew: one worker and three give the
    same record, since rows of one arc and slew run in order whatever else is in flight."""
    def fake(cell, kind, arc, slew, load, *args, previous=None, **kwargs):
        after = previous["load_ff"] if previous else 0.0
        value = 100.0 + first_height_at(0.9 if arc.name == "A_1" else 0.2) * 3 * max(0.0, slew - 16.0) / 4.0
        values = {name: value + 1e-3 * after for name in nldm.TABLES + nldm.POWER_TABLES}
        return {**values, "supply_rise_fj": 1.0, "supply_fall_fj": 0.1, "window_ps": 100.0, "transients": 1}
    monkeypatch.setattr(nldm, "run_point", fake)
    records = []
    for workers in (1, 3):
        folder = tmp_path / f"j{workers}"
        write_results(folder, [NAND])
        nldm.characterise([NAND], ["tt"], folder, workers, None, "pytest")
        record = json.loads((folder / "nldm" / "tt" / f"{NAND}.json").read_text())
        records.append({k: v for k, v in record.items() if k != "ngspice_cpu_s"})
    assert records[0]["refinement"]["slews_added_ps"] != []
    assert records[0] == records[1]


def test_every_arc_runs_each_rounds_points_once(tmp_path, monkeypatch):
    """With a bend of A_1 alone that takes two rounds, B_1 runs the second round's slew too, and no point of
    either arc runs twice."""
    runs = tmp_path / "runs.txt"

    def fake(cell, kind, arc, slew, load, *args, **kwargs):
        with open(runs, "a") as fh:
            fh.write(f"{arc.name} {slew:g} {load:g}\n")
        value = 100.0 + (height_at(0.9) * max(0.0, slew - 16.0) / 4.0 if arc.name == "A_1" else 0.0)
        values = {name: value for name in nldm.TABLES + nldm.POWER_TABLES}
        return {**values, "supply_rise_fj": 1.0, "supply_fall_fj": 0.1, "window_ps": 100.0, "transients": 1}
    monkeypatch.setattr(nldm, "run_point", fake)
    write_results(tmp_path, [NAND])
    nldm.characterise([NAND], ["tt"], tmp_path, 2, None, "pytest")
    record = json.loads((tmp_path / "nldm" / "tt" / f"{NAND}.json").read_text())
    assert record["refinement"]["rounds"] == 2 and record["failures"] == []
    order = runs.read_text().splitlines()
    assert len(order) == len(set(order)) == record["transients"]
    assert {line.split()[0] for line in order if line.split()[1] == "17.5"} == {"A_1", "B_1"}
