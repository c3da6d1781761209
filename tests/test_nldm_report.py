"""nequa.reports.nldm on a small synthetic build and signoff run: kit errors and signoff ratios by hand, the
worst picked in either order, the build identity, garbled and missing inputs."""
import hashlib
import json

import pytest

from nequa.reports import ReportError
from nequa.reports import nldm as nldm_report
from nequa.cells import KINDS

from pin_records import uniform_pins

CELL = "INVx1_ASAP7_75t_R"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
ROWS = [f"{CELL},A-Y,combinational,cell_rise,0 0,10,8\n",        # 25 %
        f"{CELL},A-Y,combinational,cell_fall,0 1,9,10\n",        # 10 %
        f"{CELL},A-Y,combinational,rise_transition,1 1,100,100\n"]  # 0 %


def _reference(tmp_path, rows, name="reference.tt.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(rows))
    return nldm_report.read_reference(path)


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_kit_errors_by_hand_in_both_orders(tmp_path, rows):
    errors = nldm_report.kit_errors(_reference(tmp_path, rows))
    assert errors[CELL]["median_pct"] == pytest.approx(10.0)
    assert errors[CELL]["worst_pct"] == pytest.approx(25.0)
    assert errors[CELL]["worst"]["table"] == "cell_rise"
    assert errors["all"]["entries"] == 3


@pytest.mark.parametrize("text, said", [
    ("cell,arc,table,own_ps,kit_ps\n" + f"{CELL},A-Y,cell_rise,1,1\n", "columns"),
    (HEADER + f"{CELL},A-Y,combinational,cell_rise,0 0,ten,8\n", "not a number"),
    (HEADER + f"{CELL},A-Y,combinational,cell_rise,0 0,10,0\n", "not a finite, nonzero time"),
    (HEADER, "holds no entry"),
])
def test_garbled_reference_fails_naming_the_file(tmp_path, text, said):
    path = tmp_path / "reference.tt.csv"
    path.write_text(text)
    with pytest.raises(ReportError, match=said) as info:
        nldm_report.read_reference(path)
    assert str(path) in str(info.value)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(ReportError, match="missing reference table"):
        nldm_report.read_reference(tmp_path / "reference.ss.csv")


def _item(name, table, runs, status="pass"):
    return {"name": name, "status": status, "table_ps": table, "ngspice_ps": runs}


ITEMS = [_item("MAJ/tt/delay/B-Y@!A&C/rise/between", 18.6, [19.9, 19.9]),
         _item("XOR/ff/slew/B-Y/fall", 126.92, [61.58, 127.4]),
         {"name": "INV/tt/capacitance/A", "status": "pass", "text": "no times"}]


@pytest.mark.parametrize("items", [ITEMS, ITEMS[::-1]])
def test_signoff_ratio_against_the_slowest_side_state(items):
    ratios = nldm_report.arc_ratios({"checks": {"arcs": {"items": items}}})
    assert [r["name"] for r in ratios] == ["MAJ/tt/delay/B-Y@!A&C/rise/between", "XOR/ff/slew/B-Y/fall"]
    assert ratios[0]["ratio"] == pytest.approx(1.3 / 2.0)
    assert ratios[1]["ngspice_ps"] == 127.4
    assert ratios[1]["ratio"] == pytest.approx((127.4 - 126.92) / (0.05 * 127.4))


def test_signoff_report_without_times_fails():
    with pytest.raises(ReportError, match="no delay or slew item"):
        nldm_report.arc_ratios({"checks": {"arcs": {"items": [ITEMS[2]]}}})
    with pytest.raises(ReportError, match="no arcs items"):
        nldm_report.arc_ratios({"checks": {}})
    with pytest.raises(ReportError, match="no ngspice_ps"):
        nldm_report.arc_ratios({"checks": {"arcs": {"items": [_item("X", 1.0, [])]}}})


# A WHOLE REPORT

def _build(tmp_path):
    out, signoff = tmp_path / "build", tmp_path / "signoff"
    lib = out / "lib" / "tt" / "nequa_asap7sc7p5t_RVT_tt.lib"
    lib.parent.mkdir(parents=True)
    lib.write_text("library (x) { }\n")
    (out / "nldm" / "tt").mkdir(parents=True)
    (out / "nldm" / "run.json").write_text(json.dumps({
        "command": "nequa nldm --cells INVx1_ASAP7_75t_R", "commit": "abc1234", "jobs": 2, "wall_s": 10.0,
        "transients": 111, "ngspice_cpu_s": 60.0, "failures": []}))
    centre = {"slew_ps": 200.0, "load_ff": 4.32, "ratio": 0.39, "table": "cell_rise", "arc": "A"}
    (out / "nldm" / "tt" / f"{CELL}.json").write_text(json.dumps({
        "cell": CELL, "corner": "tt", "failures": [], "transients": 111, "ngspice_cpu_s": 13.7,
        "kit_grid": {"slews_ps": [5, 320], "loads_ff": [0.72, 46.08]},
        "grid": {"slews_ps": [5, 120, 240, 320], "loads_ff": [0.72, 46.08]},
        "refinement": {"slews_added_ps": [], "loads_added_ff": [], "worst_centre_before": centre,
                       "worst_centre_after": centre},
        "worst_centre": centre,
        "arcs": [{"pin": "A"}]}))
    (out / "qcrit" / "tt").mkdir(parents=True)
    (out / "qcrit" / "tt" / f"{CELL}.json").write_text(json.dumps({
        "pins": uniform_pins(KINDS["INVx1"], 0.615, 0.614)}))
    (signoff / "models").mkdir(parents=True)
    (signoff / "models" / "reference.tt.csv").write_text(HEADER + "".join(ROWS))
    report = {"version": "1.6c", "verdict": "PARTIAL",
              "inputs": {f"build/ci/lib/tt/{lib.name}": hashlib.sha256(lib.read_bytes()).hexdigest()},
              "figures": {"kit_median_error_tt_plain_pct": 10.0},
              "checks": {"arcs": {"items": ITEMS}}}
    (signoff / "report.json").write_text(json.dumps(report))
    (signoff / "spec" / "paths" / "tt").mkdir(parents=True)
    (signoff / "spec" / "paths" / "tt" / "paths.json").write_text(json.dumps(PATHS))
    return out, signoff, lib


def _stage(pin, edge, sta_at, sta_slew, spice_at, spice_slew, cell="MAJIxp5_ASAP7_75t_R"):
    return {"pin": pin, "cell": cell, "edge": edge, "sta_arrival_ps": sta_at, "sta_slew_ps": sta_slew,
            "spice_arrival_ps": spice_at, "spice_slew_ps": spice_slew}


PATHS = {"corner": "tt", "slew_ps": 20.0, "load_ff": 1.44, "worst_err_pct": 4.0, "judged": 2, "paths": [
    {"design": "adder8", "start": "a[0]", "end": "cout", "edge": "rise", "end_edge": "fall", "sta_ps": 52.0,
     "spice_ps": 50.0,
     "err_pct": 4.0, "stages": [_stage("a[0]", "rise", 0.0, 20.0, 0.0, 20.0, "in"),
                                _stage("_25_/Y", "fall", 20.0, 27.5, 18.0, 27.0),
                                _stage("_28_/Y", "rise", 52.0, 35.5, 50.0, 40.0)]},
    {"design": "adder8", "start": "cin", "end": "s[0]", "edge": "rise", "end_edge": "rise", "sta_ps": 32.3,
     "spice_ps": 32.1, "err_pct": 0.623, "stages": []},
    {"design": "mux8", "start": "s[0]", "end": "y", "edge": "fall", "end_edge": "rise", "sta_ps": 84.87,
     "spice_ps": 76.25, "err_pct": 11.3, "stages": [_stage("s[0]", "fall", 0.0, 20.0, 0.0, 20.0, "in"),
                                                    _stage("_24_/Y", "rise", 17.01, 21.89, 13.82, 16.29,
                                                           "INVx1_ASAP7_75t_R")]}]}


def test_report_of_a_small_build(tmp_path):
    out, signoff, _ = _build(tmp_path)
    text = nldm_report.write_markdown(out, signoff, tmp_path / "nldm.md", "pytest").read_text()
    assert "| tt | all | 3 | 10.00 (signoff 10.00) | | |" in text
    assert (f"| {CELL} | tt | 4: 5 to 320 | 2: 0.72 to 46.08 | none | 0.39 (A cell_rise, 200 ps, 4.32 fF) | "
            "0.39 (A cell_rise, 200 ps, 4.32 fF) | 1 | 111 | 14 |") in text
    assert "0.65 of max(5 %, 2 ps). 0 items failed." in text
    assert f"| {CELL} | tt | A | 0.615 / 0.614 | none | 0.615 / 0.614 |" in text
    assert "| commit | `abc1234` |" in text
    assert "| tt | 20 | 1.44 | adder8 | a[0] to cout | rise | 52.00 | 50.00 | +4.00 |" in text
    assert "| tt | 20 | 1.44 | mux8 | s[0] to y | fall | 84.87 | 76.25 | +11.30 |" in text
    # stage _28_: 52 - 20 = 32 ps against 50 - 18 = 32 ps, from a fall of 27.5 ps (OpenSTA) and 27 ps (ngspice)
    assert "| _25_/Y | MAJIxp5_ASAP7_75t_R | rise to fall | 20.0 | 20.0 | 20.00 | 18.00 | +2.00 |" in text
    assert "| _28_/Y | MAJIxp5_ASAP7_75t_R | fall to rise | 27.5 | 27.0 | 32.00 | 32.00 | +0.00 |" in text
    assert "cin to s[0]" in text and "cin to s[0], input" not in text
    # the select of mux8 stage by stage, after the carry chain
    assert "### Select s[0] of mux8" in text and text.index("### Carry chain") < text.index("### Select s[0]")
    assert "| _24_/Y | INVx1_ASAP7_75t_R | fall to rise | 20.0 | 20.0 | 17.01 | 13.82 | +3.19 |" in text


def test_report_of_paths_without_their_design_fails(tmp_path):
    out, signoff, _ = _build(tmp_path)
    old = json.loads(json.dumps(PATHS))
    for p in old["paths"]:
        del p["design"]
    (signoff / "spec" / "paths" / "tt" / "paths.json").write_text(json.dumps(old))
    with pytest.raises(ReportError, match="no 'design'"):
        nldm_report.write_markdown(out, signoff, tmp_path / "nldm.md", "pytest")


@pytest.mark.parametrize("design, start", [("mux8", "s[0]"), ("adder8", "a[0]")])
def test_report_without_a_stage_by_stage_path_fails(tmp_path, design, start):
    out, signoff, _ = _build(tmp_path)
    cut = json.loads(json.dumps(PATHS))
    cut["paths"] = [p for p in cut["paths"] if (p["design"], p["start"]) != (design, start)]
    (signoff / "spec" / "paths" / "tt" / "paths.json").write_text(json.dumps(cut))
    with pytest.raises(ReportError, match=f"no {design} path"):
        nldm_report.write_markdown(out, signoff, tmp_path / "nldm.md", "pytest")


def test_report_without_the_paths_bench_fails(tmp_path):
    out, signoff, _ = _build(tmp_path)
    (signoff / "spec" / "paths" / "tt" / "paths.json").unlink()
    with pytest.raises(ReportError, match="paths.json"):
        nldm_report.write_markdown(out, signoff, tmp_path / "nldm.md", "pytest")


def test_report_of_another_build_is_refused(tmp_path):
    out, signoff, lib = _build(tmp_path)
    lib.write_text("library (y) { }\n")
    with pytest.raises(ReportError, match="not of .*nequa_asap7sc7p5t_RVT_tt.lib"):
        nldm_report.write_markdown(out, signoff, tmp_path / "nldm.md", "pytest")


def test_report_without_run_summary_fails(tmp_path):
    out, signoff, _ = _build(tmp_path)
    (out / "nldm" / "run.json").unlink()
    with pytest.raises(ReportError, match="run.json"):
        nldm_report.write_markdown(out, signoff, tmp_path / "nldm.md", "pytest")
