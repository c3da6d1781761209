"""The refinement's verdict through characterise, with each arc run faked: a last centre just inside and just past
the bound, a third added slew, and a second arc that misses where the first does not."""
import json

import pytest

from nequa import cli, liberty, nldm, nldm_report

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


def test_second_arc_missing_where_the_first_does_not_is_found_and_named(tmp_path, monkeypatch):
    fake_arcs(monkeypatch, {"A_1": first_height_at(0.3), "B_1": first_height_at(0.8)})
    record = characterise(tmp_path, NAND)
    assert record["failures"] == []
    assert record["refinement"]["worst_centre_after"]["ratio"] == pytest.approx(0.3, rel=0.02)
    assert record["worst_centre"]["arc"] == "B_1"
    assert record["worst_centre"]["ratio"] == pytest.approx(0.8, rel=0.02)
    assert record["other_arc_centres"]["B_1"]["slew_ps"] == 15.0
    row = nldm_report.records_table([record])[0]
    assert "(B_1)" in row and "0.80" in row


def test_second_arc_beyond_the_bound_fails_naming_it(tmp_path, monkeypatch):
    fake_arcs(monkeypatch, {"A_1": first_height_at(0.3), "B_1": first_height_at(1.01)})
    record = characterise(tmp_path, NAND)
    assert len(record["failures"]) == 1
    assert "worst centre 1.01 of max(5 %, 2 ps), arc B_1 " in record["failures"][0]
    assert " at 15 ps" in record["failures"][0]
