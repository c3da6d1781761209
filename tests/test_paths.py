"""The paths bench's reading of Yosys netlists and OpenSTA reports, its transistor netlist, its error and worst,
and the SDF round trip's comparison. No simulator runs here."""
import re
from pathlib import Path

import pytest

from nequa import sta
from nequa.confirm import paths as bench

ROOT = Path(__file__).resolve().parents[1]

TWO_CELLS = r"""/* two cells, an alias, a bus and a net named _00_ */
module pair(a, y, z);
  input [1:0] a;
  wire [1:0] a;
  output y;
  output [1:0] z;
  wire _00_;
  wire \u0.out ;
  INVx1_ASAP7_75t_R _01_ (
    .A(a[1]),
    .Y(_00_)
  );
  NAND2xp5_ASAP7_75t_R \u0 (
    .A(_00_),
    .B(a[0]),
    .Y(\u0.out )
  );
  assign y = \u0.out ;
  assign z = { _00_, 1'h0 };
endmodule
"""

PORTS = {"INVx1_ASAP7_75t_R": ["VSS", "VDD", "A", "Y"], "NAND2xp5_ASAP7_75t_R": ["VSS", "VDD", "A", "B", "Y"]}


def test_two_cell_netlist_gives_the_expected_subcircuit_lines():
    module = bench.read_verilog(TWO_CELLS, "pair", "pair.v")
    assert module.port_bits("input") == ["a[1]", "a[0]"]
    assert module.port_bits("output") == ["y", "z[1]", "z[0]"]
    lines = bench.instance_lines(module, PORTS, Path("cells.spice"))
    # a net joined to a port takes the port's name
    assert lines == ["X_01_ VSS VDD n_a_1_ n_z_1_ INVx1_ASAP7_75t_R",
                     "Xu0 VSS VDD n_z_1_ n_a_0_ n_y NAND2xp5_ASAP7_75t_R"]
    nodes = bench.resolve(module)
    assert nodes["z[1]"] == nodes["_00_"] == "n_z_1_"
    assert nodes["z[0]"] == "VSS"
    assert nodes["\\u0.out"] == nodes["y"] == "n_y"


def test_cell_absent_from_the_kit_netlist_is_named():
    module = bench.read_verilog(TWO_CELLS, "pair", "pair.v")
    with pytest.raises(bench.BenchError, match="cell NAND2xp5_ASAP7_75t_R of instance .u0 is not in cells.spice"):
        bench.instance_lines(module, {"INVx1_ASAP7_75t_R": PORTS["INVx1_ASAP7_75t_R"]}, Path("cells.spice"))


def test_unconnected_or_unknown_pin_fails():
    text = TWO_CELLS.replace("    .B(a[0]),\n", "")
    module = bench.read_verilog(text, "pair", "pair.v")
    with pytest.raises(bench.BenchError, match="leaves B unconnected"):
        bench.instance_lines(module, PORTS, Path("cells.spice"))
    module = bench.read_verilog(TWO_CELLS.replace(".B(a[0])", ".C(a[0])"), "pair", "pair.v")
    with pytest.raises(bench.BenchError, match="connects C"):
        bench.instance_lines(module, PORTS, Path("cells.spice"))


def test_rtl_is_not_a_mapped_netlist():
    text = (ROOT / "tests" / "cases" / "adder8.v").read_text()
    with pytest.raises(bench.BenchError, match="not a mapped netlist"):
        bench.read_verilog(text, "adder8", "adder8.v")
    with pytest.raises(bench.BenchError, match="not a mapped netlist"):
        bench.read_verilog("module m(a, y);\n input a;\n output y;\n assign y = ~a;\nendmodule\n", "m", "m.v")
    with pytest.raises(bench.BenchError, match="no module top"):
        bench.read_verilog(TWO_CELLS, "top", "pair.v")
    with pytest.raises(bench.BenchError, match="ends early"):
        bench.read_verilog(TWO_CELLS[:300], "pair", "pair.v")


def test_two_nets_on_one_node_name_fail():
    text = TWO_CELLS.replace("wire _00_;", "wire _00_;\n  wire \\_00_ ;").replace(".Y(_00_)", ".Y(\\_00_ )")
    text = text.replace("  assign z = { _00_, 1'h0 };\n", "")
    module = bench.read_verilog(text, "pair", "pair.v")
    with pytest.raises(bench.BenchError, match="would both be node n__00_"):
        bench.resolve(module)


def test_error_and_worst_over_paths_in_both_orders():
    assert bench.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert bench.error_pct(93.0, 100.0) == pytest.approx(-7.0)
    assert bench.worst([3.0, -7.5]) == 7.5
    assert bench.worst([-7.5, 3.0]) == 7.5
    assert bench.worst([-2.0, 9.0]) == 9.0
    assert bench.worst([9.0, -2.0]) == 9.0
    with pytest.raises(bench.BenchError, match="no path judged"):
        bench.worst([])
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.error_pct(10.0, 0.0)


def test_delay_between_crossings_takes_the_expected_edges():
    start = bench.Crossing("rise", 22.5, 20.0)
    end = bench.Crossing("fall", 40.0, 15.0)
    assert bench.path_delay_ps(start, end, "rise", "fall", "p") == pytest.approx(17.5)
    with pytest.raises(bench.BenchError, match="ngspice has the output fall where OpenSTA times a rise"):
        bench.path_delay_ps(start, end, "rise", "rise", "p")
    with pytest.raises(bench.BenchError, match="the input rises where a fall is timed"):
        bench.path_delay_ps(start, end, "fall", "fall", "p")


def test_edges_from_levels_settled_unsettled_and_still():
    vdd = 0.7
    levels = {"v0_0": 0.0, "v0_1": 0.7, "v0_2": 0.0,        # switches both ways
              "v1_0": 0.7, "v1_1": 0.7, "v1_2": 0.7,        # never moves
              "v2_0": 0.0, "v2_1": 0.695, "v2_2": 0.1}       # ends the second window off its rail
    edges = bench.edges_of(levels, ["a", "b", "c"], vdd)
    assert edges == {("a", 1): "rise", ("a", 2): "fall", ("b", 1): None, ("b", 2): None,
                     ("c", 1): "rise", ("c", 2): "unsettled"}
    # just past the 1 % band
    assert bench.edges_of({"v0_0": 0.0, "v0_1": 0.7 - 0.0071, "v0_2": 0.0}, ["a"], vdd)[("a", 1)] == "unsettled"
    assert bench.edges_of({"v0_0": 0.0, "v0_1": 0.7 - 0.0069, "v0_2": 0.0}, ["a"], vdd)[("a", 1)] == "rise"


def test_start_off_a_rail_fails():
    bench.check_start({"v0_0": 0.0, "v1_0": 0.7 - 0.0069}, ["a", "b"], 0.7, "a[0]")
    with pytest.raises(bench.BenchError, match="node b is at 0.6929 V when a.0. starts to move"):
        bench.check_start({"v0_0": 0.0, "v1_0": 0.7 - 0.0071}, ["a", "b"], 0.7, "a[0]")
    with pytest.raises(bench.BenchError, match="node a is at 0.0071 V"):
        bench.check_start({"v0_0": 0.0071, "v1_0": 0.7}, ["a", "b"], 0.7, "a[0]")


# OPENSTA REPORT

REPORT = (ROOT / "tests" / "cases" / "sta_adder8_tt.txt")


def test_report_of_the_adder_is_read():
    cases = sta.parse_report(REPORT.read_text(), "r")
    assert [c.moving for c in cases] == ["a[0]", "cin"]
    assert cases[0].ends == ["cout", "s[7]"]
    assert cases[0].side["b[0]"] == 1 and cases[0].side["cin"] == 0 and cases[0].side["b[7]"] == 0
    cout_rise = cases[0].paths[0]
    assert (cout_rise.start, cout_rise.end, cout_rise.edge, cout_rise.end_edge) == ("a[0]", "cout", "rise", "rise")
    stages = cout_rise.stages()
    assert [s.pin for s in stages[:3]] == ["a[0]", "_25_/Y", "_28_/Y"]
    assert [s.edge for s in stages[:3]] == ["rise", "fall", "rise"]
    assert len(stages) == 9 and stages[-1].arrival_ps == cout_rise.arrival_ps
    assert sta.arrivals(cases)[("cin", "s[0]", "fall")] == pytest.approx(26.3105)


def test_garbled_or_short_report_fails():
    text = REPORT.read_text()
    with pytest.raises(sta.StaError, match="unread line"):
        sta.parse_report(text.replace("v _25_/Y (MAJIxp5_ASAP7_75t_R)", "v _25_/Y MAJIxp5_ASAP7_75t_R", 1), "r")
    with pytest.raises(sta.StaError, match="no path reported"):
        sta.parse_report("nequa_case a[0] cout : b[0]=1\n", "r")
    cut = text[:text.index("nequa_path a[0] cout fall")]
    with pytest.raises(sta.StaError, match="not reported for both edges"):
        sta.parse_report(cut, "r")
    first = text.index("nequa_path a[0] cout rise")
    with pytest.raises(sta.StaError, match="ends early"):
        sta.parse_report(text[:first + 600].rsplit("\n", 1)[0], "r")
    with pytest.raises(sta.StaError, match="not 186.7"):
        sta.parse_report(text.replace("nequa_path a[0] cout rise 186.7599", "nequa_path a[0] cout rise 186.7000"),
                         "r")
    with pytest.raises(sta.StaError, match="garbled case value"):
        sta.parse_report(text.replace("b[0]=1", "b[0]=x", 1), "r")


def test_sdf_round_trip_just_past_the_tolerance_fails_either_way():
    cases = sta.parse_report(REPORT.read_text(), "r")
    moved = sta.parse_report(REPORT.read_text(), "r")
    moved[1].paths[0].arrival_ps += 0.099
    assert sta.sdf_round_trip(cases, moved) == pytest.approx(0.099)
    moved[1].paths[0].arrival_ps += 0.002
    with pytest.raises(sta.StaError, match="apart"):
        sta.sdf_round_trip(cases, moved)
    with pytest.raises(sta.StaError, match="apart"):
        sta.sdf_round_trip(moved, cases)
    fewer = sta.parse_report(REPORT.read_text(), "r")
    fewer[1].paths.pop()
    with pytest.raises(sta.StaError, match="other paths"):
        sta.sdf_round_trip(cases, fewer)


def test_stage_nets_of_report_points():
    module = bench.read_verilog(TWO_CELLS, "pair", "pair.v")
    assert bench.stage_net(module, "u0/Y") == "\\u0.out"
    assert bench.stage_net(module, "a[1]") == "a[1]"
    with pytest.raises(bench.BenchError, match="not an instance pin"):
        bench.stage_net(module, "_09_/Y")


def test_thresholds_of_a_liberty_header(tmp_path):
    lib = tmp_path / "x.lib"
    body = "\n".join(f"  {n} : {v};" for n, v in (
        ("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50), ("output_threshold_pct_rise", 50),
        ("output_threshold_pct_fall", 50), ("slew_lower_threshold_pct_rise", 10),
        ("slew_upper_threshold_pct_rise", 90), ("slew_lower_threshold_pct_fall", 10),
        ("slew_upper_threshold_pct_fall", 90), ("slew_derate_from_library", 1)))
    lib.write_text("library (x) {\n" + body + "\n}\n")
    th = bench.read_thresholds(lib)
    assert (th.output_rise, th.slew_lower_rise, th.slew_upper_fall) == (0.5, 0.1, 0.9)
    lib.write_text("library (x) {\n" + body.replace("slew_derate_from_library : 1", "slew_derate_from_library : 0.5")
                   + "\n}\n")
    with pytest.raises(bench.BenchError, match="slew_derate_from_library"):
        bench.read_thresholds(lib)
    lib.write_text("library (x) {\n" + body.replace("output_threshold_pct_fall : 50", "output_threshold_pct_fall : 40")
                   + "\n}\n")
    with pytest.raises(bench.BenchError, match="differ by edge"):
        bench.read_thresholds(lib)
    lib.write_text("library (x) {\n" + re.sub(r".*output_threshold_pct_fall.*\n", "", body) + "\n}\n")
    with pytest.raises(bench.BenchError, match="no output_threshold_pct_fall"):
        bench.read_thresholds(lib)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no Liberty matches"):
        bench.liberty_files(str(tmp_path / "{corner}" / "*.lib"), "tt")
    adder = sta.DESIGNS["adder8"]
    with pytest.raises(sta.StaError, match="missing file"):
        sta.run([str(tmp_path / "none.lib")], adder.rtl, "adder8", adder.cases, 20, 1.44, tmp_path / "log")
    with pytest.raises(sta.StaError, match="no Liberty"):
        sta.run([], adder.rtl, "adder8", adder.cases, 20, 1.44, tmp_path / "log")


def _shift_instance(sdf: str, instance: str, ps: float) -> str:
    """Every IOPATH value of one instance in an SDF text, moved by PS."""
    head, _, rest = sdf.partition(f"(INSTANCE {instance})")
    block, cut, tail = rest.partition("(CELL")
    block = re.sub(r"(-?\d+\.\d+)(?=::|\))", lambda m: f"{float(m.group(1)) + ps:.4f}", block)
    return head + f"(INSTANCE {instance})" + block + cut + tail


def test_sdf_is_read_back_and_an_edited_delay_moves_the_path(tmp_path):
    lib = ROOT / "liberty" / "nequa_asap7sc7p5t_RVT_tt.lib"
    netlist = tmp_path / "adder8.v"
    netlist.write_text((ROOT / "tests" / "cases" / "adder8_mapped_tt.v").read_text())
    adder = sta.DESIGNS["adder8"]
    res = sta.time_design(adder, [str(lib)], netlist, tmp_path)
    assert res["sdf_worst_diff_ps"] <= sta.SDF_TOLERANCE_PS
    assert res["cases"] == 2
    # MAJIxp5 drives cout: its largest load less the output's
    assert res["limits"]["max capacitance"] == pytest.approx(23.04 - sta.OUTPUT_LOAD_FF)
    assert res["limits"]["max slew"] > 0
    assert res["paths"][("cin", "s[0]", "rise")] == pytest.approx(32.3038, abs=1e-3)

    # stage 0 of the carry chain 1 ps slower in the SDF: every a[0] path moves by 1 ps
    sdf = Path(res["sdf"])
    edited = tmp_path / "edited.sdf"
    edited.write_text(_shift_instance(sdf.read_text(), "_25_", 1.0))
    first = sta.parse_report((tmp_path / "adder8_paths.txt").read_text(), "first")
    text = sta.run([str(lib)], netlist, "adder8", adder.cases, sta.INPUT_SLEW_PS, sta.OUTPUT_LOAD_FF,
                   tmp_path / "edited.txt", sdf_in=edited)
    moved = sta.parse_report(text, "edited")
    assert sta.arrivals(moved)[("a[0]", "cout", "rise")] == pytest.approx(
        sta.arrivals(first)[("a[0]", "cout", "rise")] + 1.0, abs=1e-3)
    with pytest.raises(sta.StaError, match="apart"):
        sta.sdf_round_trip(first, moved)


def test_opensta_warning_fails(tmp_path):
    lib = ROOT / "liberty" / "nequa_asap7sc7p5t_RVT_tt.lib"
    netlist = tmp_path / "adder8.v"
    netlist.write_text((ROOT / "tests" / "cases" / "adder8_mapped_tt.v").read_text())
    sdf = tmp_path / "bad.sdf"
    sdf.write_text("(DELAYFILE\n (SDFVERSION \"3.0\")\n (DESIGN \"adder8\")\n (TIMESCALE 1ps)\n"
                   " (CELL\n  (CELLTYPE \"INVx1_ASAP7_75t_R\")\n  (INSTANCE _99_)\n  (DELAY\n   (ABSOLUTE\n"
                   "    (IOPATH A Y (1.0::1.0) (1.0::1.0))\n   )\n  )\n )\n)\n")
    with pytest.raises(sta.StaError, match="(?i)warning|error"):
        sta.run([str(lib)], netlist, "adder8", sta.DESIGNS["adder8"].cases, sta.INPUT_SLEW_PS, sta.OUTPUT_LOAD_FF,
                tmp_path / "bad.txt", sdf_in=sdf)


def test_time_command_without_liberty_or_netlist_fails(tmp_path):
    from nequa import cli
    (tmp_path / "map" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit, match="nequa time, tt, adder8: no Liberty given"):
        cli.main(["time", "--out", str(tmp_path), "--corners", "tt"])
    (tmp_path / "lib" / "tt").mkdir(parents=True)
    (tmp_path / "lib" / "tt" / "nequa_asap7sc7p5t_RVT_tt.lib").write_text(
        (ROOT / "liberty" / "nequa_asap7sc7p5t_RVT_tt.lib").read_text())
    with pytest.raises(SystemExit, match="missing file .*adder8.v"):
        cli.main(["time", "--out", str(tmp_path), "--corners", "tt"])
