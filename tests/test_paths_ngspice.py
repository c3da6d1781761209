"""The paths bench on ngspice at tt: its crossing measurement on a synthetic waveform pair, a one-cell netlist
against NEQUA's own arc deck, and a case that does not sensitise its path."""
import os
import re

import pytest

from nequa import kit, nldm, spice
from nequa.cells import KINDS
from nequa.confirm import paths as bench

from arc_setup import CELL, prepared_inverter

VDD = kit.CORNERS["tt"]["vdd"]
TH = nldm.Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9)


def _signoff_cells(cells, path):
    """The kit subcircuits in signoff's form: lower-case l=, $x= and $y= on the devices."""
    lines = ["* cells"]
    for cell in cells:
        for line in kit.cell_subckt(cell).splitlines():
            if line.startswith("N"):
                line = re.sub(r" L=", " l=", line).replace("$X=", "$x=").replace("$Y=", "$y=")
            lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    root = tmp_path_factory.mktemp("paths")
    header = root / "header.spice"
    header.write_text(f"* tt\n.include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_TT.pm\n"
                      ".option seed=1 reltol=1e-4\n.temp 25\n.param vdd=0.7\n")
    cells = _signoff_cells(["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"], root / "cells.spice")
    return root, bench.Setting(header, cells, VDD, 20.0, 1.44, TH)


def test_crossings_of_a_synthetic_pair_give_the_known_delay_and_edges(tmp_path):
    """a rises 20-45 ps (50 % at 32.5 ps) and falls 300-325 ps; b falls 40-90 ps (50 % at 65 ps, 10-90 % in
    40 ps) and rises 330-350 ps (50 % at 340 ps, 16 ps): delays 32.5 ps and 27.5 ps."""
    t = nldm.Timeline(20.0, 45.0, 290.0, 315.0, 600.0, 601.0, 1.0)
    deck = "\n".join([
        "* synthetic pair", ".param vdd=0.7",
        "VA n_a 0 PWL(0 0 20p 0 45p {vdd} 300p {vdd} 325p 0)",
        "VB n_b 0 PWL(0 {vdd} 40p {vdd} 90p 0 330p 0 350p {vdd})",
        "RA n_a 0 1k", "RB n_b 0 1k",
        f".tran 1p {t.stop:g}p 0 0.5p", *bench.measure_lines(["n_a", "n_b"], t, TH), ".end", ""])
    names = [f"v{k}_{w}" for k in range(2) for w in range(3)] + [
        f"t{k}_{w}_{x}" for k in range(2) for w in (1, 2) for x in ("mid", "lo", "hi")]
    values = spice.run(deck, tmp_path, "pair", names, kit.osdi_file())
    cross = bench.crossings(values, ["n_a", "n_b"], VDD, TH, t)
    assert cross[("n_a", 1)].edge == "rise" and cross[("n_b", 1)].edge == "fall"
    assert cross[("n_a", 2)].edge == "fall" and cross[("n_b", 2)].edge == "rise"
    assert bench.path_delay_ps(cross[("n_a", 1)], cross[("n_b", 1)], "rise", "fall", "w1") == pytest.approx(32.5,
                                                                                                              abs=0.05)
    assert bench.path_delay_ps(cross[("n_a", 2)], cross[("n_b", 2)], "fall", "rise", "w2") == pytest.approx(27.5,
                                                                                                              abs=0.05)
    assert cross[("n_b", 1)].slew_ps == pytest.approx(40.0, abs=0.05)
    assert cross[("n_b", 2)].slew_ps == pytest.approx(16.0, abs=0.05)
    with pytest.raises(bench.BenchError, match="ngspice has the output fall where OpenSTA times a rise"):
        bench.path_delay_ps(cross[("n_a", 1)], cross[("n_b", 1)], "rise", "rise", "w1")


ONE_INV = """module one(A, Y);
  input A;
  output Y;
  INVx1_ASAP7_75t_R _0_ (.A(A), .Y(Y));
endmodule
"""


def test_one_inverter_agrees_with_the_arc_deck_on_both_edges(setting):
    root, s = setting
    module = bench.read_verilog(ONE_INV, "one", "one.v")
    ports = bench.subckt_ports(s.cells.read_text())
    cross, runs, _ = bench.simulate_case(module, ports, s, "A", {}, ["A", "Y"], 200.0, root / "bench")
    bench_fall = bench.path_delay_ps(cross[("A", 1)], cross[("Y", 1)], "rise", "fall", "A rise")
    bench_rise = bench.path_delay_ps(cross[("A", 2)], cross[("Y", 2)], "fall", "rise", "A fall")
    assert runs == 1

    _, header, netlist, arc, ic, leakage, th = prepared_inverter(root / "own")
    own = nldm.run_point(CELL, KINDS["INVx1"], arc, 20.0, 1.44, VDD, th, header, netlist, ic, leakage,
                         root / "own" / "w")
    assert bench_fall == pytest.approx(own["cell_fall"], abs=0.5)
    assert bench_rise == pytest.approx(own["cell_rise"], abs=0.5)
    # the two edges differ by more than the tolerance, so a swapped pair would fail
    assert abs(own["cell_fall"] - own["cell_rise"]) > 1.0
    assert cross[("Y", 1)].slew_ps == pytest.approx(own["fall_transition"], rel=0.05)


def test_case_that_does_not_sensitise_its_path_fails_with_a_message(setting):
    root, s = setting
    text = ("module blocked(A, B, Y);\n  input A;\n  input B;\n  output Y;\n"
            "  NAND2xp5_ASAP7_75t_R _0_ (.A(A), .B(B), .Y(Y));\nendmodule\n")
    module = bench.read_verilog(text, "blocked", "blocked.v")
    ports = bench.subckt_ports(s.cells.read_text())
    with pytest.raises(bench.BenchError, match=r"Y does not switch when A rises \(B=0\): the case does not "
                                               r"sensitise it"):
        bench.simulate_case(module, ports, s, "A", {"B": 0}, ["A", "Y"], 200.0, root / "blocked")
    with pytest.raises(bench.BenchError, match="inputs B of blocked have no level"):
        bench.simulate_case(module, ports, s, "A", {}, ["A", "Y"], 200.0, root / "blocked")


def test_case_from_another_folder_is_served_by_the_cache(setting, tmp_path, monkeypatch):
    """Signoff hands each run its header and cells in a folder of its own, as it does a planted fault's copy."""
    root, s = setting
    module = bench.read_verilog(ONE_INV, "one", "one.v")
    ports = bench.subckt_ports(s.cells.read_text())
    runs_file, cache = tmp_path / "runs.txt", tmp_path / "cache"
    monkeypatch.setenv("NEQUA_STATS", str(runs_file))
    found = []
    for copy in ("first", "second"):
        (tmp_path / copy).mkdir()
        for src in (s.header, s.cells):
            (tmp_path / copy / src.name).write_bytes(src.read_bytes())
        moved = bench.Setting(tmp_path / copy / s.header.name, tmp_path / copy / s.cells.name, s.vdd, s.slew_ps,
                              s.load_ff, s.thresholds)
        cross, _, _ = bench.simulate_case(module, ports, moved, "A", {}, ["A", "Y"], 200.0,
                                          tmp_path / copy / "runs", cache)
        found.append((cross, len(runs_file.read_text().splitlines())))
    (first, first_runs), (second, second_runs) = found
    assert first_runs >= 2   # the inverter's operating point and the path
    assert second == first and second_runs == first_runs
