import re
import shlex
import tomllib
from pathlib import Path

import pytest

from nequa import cli, sta
from nequa.confirm import paths as bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SAMPLE_TT = ROOT / "liberty" / "nequa_asap7sc7p5t_RVT_tt.lib"
NAMES = ["adder8", "mux8", "gatesel8"]


def _report(name: str) -> str:
    """Report of sta/time_design.tcl on the design mapped onto the tt sample (command in its first line)."""
    return (CASES / f"sta_{name}_tt.txt").read_text()


def _declared(name: str, tmp_path: Path, cases: Path | None = None) -> list[sta.Case]:
    return sta.declared_cases(cases or sta.DESIGNS[name].cases, tmp_path / f"{name}_declared.log")


# DESIGN TABLE

def test_every_design_has_its_rtl_and_cases():
    assert list(sta.DESIGNS)[:3] == NAMES
    for design in sta.DESIGNS.values():
        assert design.rtl.read_text().startswith("// NEQUA test case:")
        assert f"module {design.name} (" in design.rtl.read_text()
        assert "path_case" in design.cases.read_text()
    assert sta.DESIGNS["gatesel8"].fanout == 4
    assert sta.DESIGNS["mux8"].fanout is None and sta.DESIGNS["adder8"].fanout is None


def test_unknown_design_is_named(capsys):
    assert [d.name for d in sta.design_list("mux8, adder8")] == ["mux8", "adder8"]
    with pytest.raises(sta.StaError, match="unknown design adder9"):
        sta.design_list("adder8,adder9")
    with pytest.raises(sta.StaError, match="none given"):
        sta.design_list(" , ")
    with pytest.raises(SystemExit, match="nequa map: unknown design adder9"):
        cli.main(["map", "--designs", "adder9"])


# DECLARED CASES

EXPECTED = {
    "adder8": [("a[0]", ["cout", "s[7]"], {"b[0]": 1, "cin": 0, "a[7]": 1, "b[7]": 0}),
               ("cin", ["s[0]"], {"a[0]": 0, "b[0]": 0, "a[7]": 0})],
    "mux8": [("s[0]", ["y"], {"s[1]": 0, "s[2]": 0, "d[0]": 1, "d[6]": 0}),
             ("s[2]", ["y"], {"s[0]": 0, "s[1]": 0, "d[0]": 1, "d[4]": 0})],
    "gatesel8": [("s[0]", ["y[0]"], {"s[1]": 1, "t": 0, "a[0]": 1, "b[0]": 0, "a[5]": 0}),
                 ("t", ["y[7]"], {"s[0]": 0, "s[1]": 0, "b[7]": 1, "a[7]": 0, "b[6]": 0})],
}


@pytest.mark.parametrize("name", NAMES)
def test_declared_cases_of_each_design_come_from_their_own_run(tmp_path, name):
    declared = _declared(name, tmp_path)
    assert [(c.moving, c.ends) for c in declared] == [(m, e) for m, e, _ in EXPECTED[name]]
    for case, (_, _, side) in zip(declared, EXPECTED[name]):
        assert {p: case.side[p] for p in side} == side
    # every input but the moving one has a level
    module = bench.read_verilog((CASES / f"{name}_mapped_tt.v").read_text(), name, name)
    for case in declared:
        bench.check_inputs(module, case.moving, case.side)
    assert (tmp_path / f"{name}_declared.log").read_text().startswith("nequa_declared ")


@pytest.mark.parametrize("text, said", [
    ("path_case a {y} {b 0 c}\n", "missing value to go with key|exited 1"),
    ("puts hello\npath_case a {y} {b 0}\n", "unread line 'hello'"),
    ("path_case a {y} {b 2}\n", "garbled case value 'b=2'"),
    ("path_case a {} {b 0}\n", "a case without a moving input and an end"),
    ("path_case a {y} {b 0}\npath_case a {z} {b 0}\n", "declared twice"),
    ("set side {}\n", "no case declared"),
    ("path_case a {y} {b 0\n", "exited 1"),
    ("path_case a {y} [list [get_ports b] 0]\n", "exited 1"),
])
def test_garbled_case_file_fails(tmp_path, text, said):
    cases = tmp_path / "cases.tcl"
    cases.write_text(text)
    with pytest.raises(sta.StaError, match=said):
        sta.declared_cases(cases, tmp_path / "declared.log")


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(sta.StaError, match="missing file"):
        sta.declared_cases(tmp_path / "none.tcl", tmp_path / "declared.log")


def _cut_case(text: str, moving: str) -> str:
    """The report without the case of MOVING: its case line and every path under it."""
    return re.sub(rf"^nequa_case {re.escape(moving)} .*?(?=^nequa_case |\Z)", "", text, flags=re.M | re.S)


def _cut_path(text: str, moving: str, end: str, edge: str) -> str:
    """The report without one path: its nequa_path line and its report_checks."""
    return re.sub(rf"^nequa_path {re.escape(moving)} {re.escape(end)} {edge} .*?(?=^nequa_(?:path|case) |\Z)", "",
                  text, flags=re.M | re.S)


def _cut_end(text: str, moving: str, end: str) -> str:
    """The report without one end of a case: both its paths, and the end on the case line."""
    for edge in ("rise", "fall"):
        text = _cut_path(text, moving, end, edge)
    return re.sub(rf"^(nequa_case {re.escape(moving)} .*?) {re.escape(end)}(?= )", r"\1", text, flags=re.M)


@pytest.mark.parametrize("name", NAMES)
def test_report_with_a_case_an_end_or_an_edge_cut_fails(tmp_path, name):
    declared = _declared(name, tmp_path)
    text = _report(name)
    cases, limits = sta.read_report(text, declared, name)
    assert len(cases) == len(declared) and limits == {}
    cuts = []
    for case in declared:
        cuts.append((f"case {case.moving}", _cut_case(text, case.moving)))
        for end in case.ends:
            cuts.append((f"end {case.moving} -> {end}", _cut_end(text, case.moving, end)))
            for edge in ("rise", "fall"):
                cuts.append((f"{case.moving} -> {end} {edge}", _cut_path(text, case.moving, end, edge)))
    for what, cut in cuts:
        assert len(cut) < len(text) - 200, what
        with pytest.raises(sta.StaError, match="not reported|no path reported|a case without"):
            sta.read_report(cut, declared, what)


def test_end_cut_from_a_case_line_with_its_paths_fails_on_the_declaration(tmp_path):
    declared = _declared("adder8", tmp_path)
    cut = _cut_end(_report("adder8"), "a[0]", "s[7]")
    assert "nequa_case a[0] cout : " in cut
    # the report alone reads as whole: only the declaration finds the end missing
    sta.parse_report(cut, "cut")
    with pytest.raises(sta.StaError, match=r"declared path a\[0\] -> s\[7\] \(rise\) is not reported"):
        sta.read_report(cut, declared, "cut")


@pytest.mark.parametrize("name, extra, said", [
    ("adder8", "path_case b\\[3\\] {s[3]} {a[3] 0}\n", r"declared case of b\[3\] \(a\[3\]=0\) is not reported"),
    ("mux8", "path_case d\\[3\\] {y} {s\\[0\\] 1 s\\[1\\] 1 s\\[2\\] 0}\n", r"declared case of d\[3\]"),
])
def test_declared_case_that_opensta_does_not_report_fails(tmp_path, name, extra, said):
    cases = tmp_path / f"{name}.tcl"
    cases.write_text(sta.DESIGNS[name].cases.read_text() + extra)
    with pytest.raises(sta.StaError, match=said):
        sta.read_report(_report(name), _declared(name, tmp_path, cases), name)


def test_declared_end_that_opensta_does_not_report_fails(tmp_path):
    cases = tmp_path / "gatesel8.tcl"
    cases.write_text(sta.DESIGNS["gatesel8"].cases.read_text().replace("path_case s\\[0\\] {y[0]}",
                                                                       "path_case s\\[0\\] {y[0] y[1]}"))
    declared = _declared("gatesel8", tmp_path, cases)
    assert declared[0].ends == ["y[0]", "y[1]"]
    with pytest.raises(sta.StaError, match=r"declared path s\[0\] -> y\[1\] \(rise\) is not reported"):
        sta.read_report(_report("gatesel8"), declared, "gatesel8")
    # and OpenSTA itself finds no such path: y[1] is held by the case
    with pytest.raises(sta.StaError, match=r"0 paths from s\[0\] \(rise\) to y\[1\]"):
        sta.run([str(SAMPLE_TT)], CASES / "gatesel8_mapped_tt.v", "gatesel8", cases, sta.INPUT_SLEW_PS,
                sta.OUTPUT_LOAD_FF, tmp_path / "sta.log")


def test_report_beyond_the_declared_cases_fails(tmp_path):
    cases = tmp_path / "mux8.tcl"
    text = sta.DESIGNS["mux8"].cases.read_text()
    cases.write_text(text[:text.index("# SELECT s[2]")])
    with pytest.raises(sta.StaError, match=r"the case of s\[2\] .* is reported but not declared"):
        sta.read_report(_report("mux8"), _declared("mux8", tmp_path, cases), "mux8")


def test_report_with_another_side_than_declared_fails(tmp_path):
    declared = _declared("mux8", tmp_path)
    text = _report("mux8").replace("nequa_case s[0] y : s[1]=0 s[2]=0 d[0]=1", "nequa_case s[0] y : s[1]=0 s[2]=0 "
                                   "d[0]=0", 1)
    with pytest.raises(sta.StaError, match=r"declared case of s\[0\] .*d\[0\]=1.* is not reported"):
        sta.read_report(text, declared, "mux8")


# LIMITS

def _with_limits(name: str) -> str:
    """The mux8 report with the limit section of tests/cases/sta_limits_NAME.txt in place of its empty one."""
    section = (CASES / f"sta_limits_{name}.txt").read_text().split("\n", 1)[1]
    empty = "nequa_limits violators\nnequa_limits worst\nnequa_limits end\n"
    text = _report("mux8")
    assert text.count(empty) == 1
    return text.replace(empty, section)


def test_violator_line_fails_and_a_clean_section_passes(tmp_path):
    declared = _declared("mux8", tmp_path)
    with pytest.raises(sta.StaError, match=r"max slew violated at _46_/Y: 24.3218 against a limit of 22.0000"):
        sta.read_report(_with_limits("violated"), declared, "mux8")
    _, limits = sta.read_report(_with_limits("met"), declared, "mux8")
    assert limits == {"max slew": pytest.approx(5.6782), "max capacitance": pytest.approx(0.56)}
    assert sta.check_limits(_report("mux8"), "mux8") == {}


def test_violation_left_out_of_the_violator_list_fails():
    # OpenSTA 3.1.0 lists the slew violator only; the capacitance one (0.44 fF over) stands in the worst rows
    text = (CASES / "sta_limits_violated.txt").read_text()
    violators = text[text.index("nequa_limits violators"):text.index("nequa_limits worst")]
    assert "max capacitance" not in violators
    text = text.replace(violators, "nequa_limits violators\n").replace(
        "_46_/Y                                 22.0000   24.3218   -2.3218 (VIOLATED)",
        "_46_/Y                                 30.0000   24.3218    5.6782 (MET)")
    with pytest.raises(sta.StaError, match="max capacitance violated at _46_/Y: 1.4400 against a limit of 1.0000"):
        sta.check_limits(text, "limits")


@pytest.mark.parametrize("edit, said", [
    (lambda t: t.replace("nequa_limits violators\n", ""), "no limit section"),
    (lambda t: t.replace("nequa_limits end\n", ""), "no limit section"),
    (lambda t: t.replace("nequa_limits worst\n", "nequa_limits worst\nmax fanout\n"), "unread line .*max fanout"),
    (lambda t: t.replace("(MET)", "(met)", 1), "unread line"),
    (lambda t: t.replace("max capacitance\n", ""), "unread line .*Cap"),
    (lambda t: t.replace("nequa_limits end\n", "nequa_limits end\nnequa_limits end\n"), "no limit section"),
])
def test_missing_or_garbled_limit_section_fails(edit, said):
    text = edit((CASES / "sta_limits_met.txt").read_text())
    with pytest.raises(sta.StaError, match=said):
        sta.check_limits(text, "limits")
    with pytest.raises(sta.StaError, match="no limit section"):
        sta.check_limits(_report("mux8").replace("nequa_limits", "limits"), "mux8")


def _limited_liberty(path: Path, transition_ps: float, capacitance_ff: float) -> Path:
    """The tt sample with its default_max_transition and NAND2xp5's max_capacitance set to the given values."""
    text = SAMPLE_TT.read_text()
    text, n = re.subn(r"(?m)^  default_max_transition : [\d.]+;", f"  default_max_transition : {transition_ps:g};",
                      text)
    assert n == 1
    cell = text.index("cell (NAND2xp5_ASAP7_75t_R)")
    start = text.index("max_capacitance : ", cell)
    end = text.index(";", start)
    path.write_text(text[:start] + f"max_capacitance : {capacitance_ff:g}" + text[end:])
    return path


def test_opensta_limits_on_the_mux(tmp_path):
    declared = _declared("mux8", tmp_path)
    netlist = CASES / "mux8_mapped_tt.v"

    def read(lib):
        text = sta.run([str(lib)], netlist, "mux8", sta.DESIGNS["mux8"].cases, sta.INPUT_SLEW_PS,
                       sta.OUTPUT_LOAD_FF, tmp_path / "sta.log")
        return sta.read_report(text, declared, "mux8")

    _, limits = read(_limited_liberty(tmp_path / "met.lib", 30, 2))
    assert limits["max capacitance"] == pytest.approx(2 - sta.OUTPUT_LOAD_FF)
    # 0.44 fF over the limit, which OpenSTA leaves out of its violator list
    with pytest.raises(sta.StaError, match="max capacitance violated at _46_/Y"):
        read(_limited_liberty(tmp_path / "cap.lib", 30, 1))
    with pytest.raises(sta.StaError, match="max slew violated"):
        read(_limited_liberty(tmp_path / "slew.lib", 22, 2))


# MAPPING

def _cells(netlist: Path) -> dict[str, int]:
    found = re.findall(r"^\s*(\w+_ASAP7_75t_\w+)\s", netlist.read_text(), re.M)
    return {c: found.count(c) for c in sorted(set(found))}


@pytest.mark.parametrize("name, cells", [
    ("adder8", {"INVx1_ASAP7_75t_R": 8, "MAJIxp5_ASAP7_75t_R": 8, "XOR2xp5_ASAP7_75t_R": 16}),
    ("mux8", {"INVx1_ASAP7_75t_R": 3, "NAND2xp5_ASAP7_75t_R": 21}),
    ("gatesel8", {"AOI22xp33_ASAP7_75t_R": 8, "INVx1_ASAP7_75t_R": 1, "NAND2xp5_ASAP7_75t_R": 1}),
])
def test_each_design_maps_on_the_tt_sample(tmp_path, name, cells):
    res = sta.map_design(sta.DESIGNS[name], SAMPLE_TT, tmp_path)
    assert res["fanout"] is None
    assert res["linked"] == f"{name} linked: {sum(cells.values())} instances"
    netlist = tmp_path / f"{name}.v"
    assert _cells(netlist) == cells
    assert "SAT proof finished - no model found: SUCCESS!" in (tmp_path / f"{name}_yosys.log").read_text()
    library = set(re.findall(r"^\s*cell \((\w+)\)", SAMPLE_TT.read_text(), re.M))
    assert set(cells) <= library


def test_mux_select_inverter_drives_four_nand_gates(tmp_path):
    module = bench.read_verilog((CASES / "mux8_mapped_tt.v").read_text(), "mux8", "mux8")
    inverter = next(i for i in module.instances if i.cell.startswith("INVx1") and i.pins["A"] == "s[0]")
    loads = [i for i in module.instances if inverter.pins["Y"] in i.pins.values() and i is not inverter]
    assert len(loads) == 4 and all(i.cell.startswith("NAND2xp5") for i in loads)
    data = sorted(v for i in loads for v in i.pins.values() if v.startswith("d["))
    assert data == ["d[0]", "d[2]", "d[4]", "d[6]"]


def _buffered_liberty(path: Path) -> Path:
    """The tt sample with a buffer cell made of INVx1's group (function A, positive unate): enough for ABC to
    buffer with and for the SAT proof, never for timing."""
    text = SAMPLE_TT.read_text()
    start = text.index("  cell (INVx1_ASAP7_75t_R) {")
    end = text.index("\n  cell (", start)
    buffer = text[start:end].replace("INVx1_ASAP7_75t_R", "BUFx4_ASAP7_75t_R").replace(
        'function : "!A"', 'function : "A"').replace("negative_unate", "positive_unate")
    path.write_text(text[:end] + "\n" + buffer + text[end:])
    return path


def test_buffer_cells_of_a_liberty(tmp_path):
    assert sta.buffer_cells(SAMPLE_TT) == []
    assert sta.buffer_cells(_buffered_liberty(tmp_path / "buf.lib")) == ["BUFx4_ASAP7_75t_R"]
    lib = tmp_path / "pg.lib"
    lib.write_text('library (x) {\n  cell (INVx1) {\n    pin (Y) {\n      function : "!A";\n'
                   '      power_down_function : "VDD";\n    }\n  }\n  cell (BUF) {\n    pin (Y) {\n'
                   '      function : "(A)";\n    }\n  }\n}\n')
    assert sta.buffer_cells(lib) == ["BUF"]


def test_only_gatesel8_is_buffered_and_only_with_a_buffer_cell(tmp_path):
    lib = _buffered_liberty(tmp_path / "buf.lib")
    res = sta.map_design(sta.DESIGNS["gatesel8"], lib, tmp_path / "buf")
    assert res["fanout"] == 4
    netlist = tmp_path / "buf" / "gatesel8.v"
    assert _cells(netlist)["BUFx4_ASAP7_75t_R"] == 2
    module = bench.read_verilog(netlist.read_text(), "gatesel8", "gatesel8")
    inverter = next(i for i in module.instances if i.cell.startswith("INVx1"))
    fed = [i for i in module.instances if inverter.pins["Y"] in i.pins.values() and i is not inverter]
    assert [i.cell for i in fed] == ["BUFx4_ASAP7_75t_R"] * 2
    for buffer in fed:
        assert sum(buffer.pins["Y"] in i.pins.values() for i in module.instances if i is not buffer) <= 4
    assert sta.map_design(sta.DESIGNS["mux8"], lib, tmp_path / "buf")["fanout"] is None
    assert "BUFx4" not in (tmp_path / "buf" / "mux8.v").read_text()


def test_map_command_without_one_liberty_fails(tmp_path):
    with pytest.raises(SystemExit, match="nequa map, tt: 0 Liberty files match"):
        cli.main(["map", "--out", str(tmp_path), "--corners", "tt"])


def _design_with_rtl(name: str, rtl: Path):
    class Broken(sta.Design):
        @property
        def rtl(self) -> Path:
            return rtl
    return Broken(name)


def test_map_of_a_broken_rtl_fails(tmp_path):
    rtl = tmp_path / "mux8.v"
    rtl.write_text("module mux8 (input wire a, output wire y);\n  assign y = b;\nendmodule\n")
    with pytest.raises(sta.StaError, match="Yosys on mux8"):
        sta.map_design(_design_with_rtl("mux8", rtl), SAMPLE_TT, tmp_path / "map")


# BENCH

def test_bench_judges_every_design_and_names_each_that_fails(tmp_path):
    setting = bench.Setting(tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, 20.0, 1.44, None)
    lines = []
    with pytest.raises(bench.BenchError, match=r"adder8: missing netlist .*adder8.v .*\(and 1 more designs failed\)"):
        bench.judge_designs([sta.DESIGNS["adder8"], sta.DESIGNS["mux8"]], [str(SAMPLE_TT)],
                            str(tmp_path / "{design}.v"), setting, tmp_path / "runs", None, sta.SCRIPT, lines.append)
    assert lines[0] == "# adder8" and "# mux8" in lines
    assert [line.split(":")[0] for line in lines if line.startswith("ERROR")] == ["ERROR adder8", "ERROR mux8"]


def test_bench_without_a_design_in_its_netlist_pattern_fails(tmp_path, monkeypatch, capsys):
    for key, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_HEADER", str(tmp_path / "h")),
                       ("SIGNOFF_NETLIST", str(tmp_path / "n")), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(key, value)
    rc = bench.main(["--lib", str(SAMPLE_TT), "--designs", "adder8,mux8", "--netlist", str(tmp_path / "adder8.v")])
    assert rc == 1
    assert "has no {design}" in capsys.readouterr().err
    assert "ERROR" in (tmp_path / "paths_bench.txt").read_text()
    assert not (tmp_path / "paths.json").exists()


@pytest.mark.parametrize("config, libs", [("nequa.toml", "build/ci/lib/{corner}/*.lib"),
                                          ("library.toml", "build/library/lib/{corner}/*_RVT_*.lib")])
def test_paths_bench_of_each_configuration_times_every_design(config, libs):
    conf = tomllib.loads((ROOT / "signoff" / config).read_text())
    command = next(b["command"] for b in conf["bench"] if b["name"] == "paths")
    args = shlex.split(command)
    assert args[:3] == ["python3", "-m", "nequa.confirm.paths"]
    options = dict(zip(args[3::2], args[4::2]))
    assert options["--designs"] == ",".join(sta.DESIGNS)
    assert options["--netlist"].endswith("/map/{corner}/{design}.v")
    assert options["--lib"] == libs


def test_liberty_without_limits_is_not_timed(tmp_path):
    """report_check_types finds nothing to report on a Liberty with no limits, so such a Liberty fails."""
    text = SAMPLE_TT.read_text()
    lib = tmp_path / "nolimit.lib"
    lib.write_text("".join(line for line in text.splitlines(keepends=True) if "max_capacitance" not in line))
    with pytest.raises(sta.StaError, match="no limits to check: .*no max_capacitance"):
        sta.run([str(lib)], CASES / "mux8_mapped_tt.v", "mux8", sta.DESIGNS["mux8"].cases, sta.INPUT_SLEW_PS,
                sta.OUTPUT_LOAD_FF, tmp_path / "sta.log")
