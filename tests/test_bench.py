"""The qcrit bench (nequa/confirm/qcrit.py): its inputs, and judge() on ngspice at tt with signoff-like inputs
built here (kit card header, the kit's own INVx1 netlist) against small INVx1 libraries, one load per entry."""
import os
import re
from pathlib import Path

import pytest

from nequa import kit, liberty
from nequa.confirm import qcrit as bench
from nequa.cells import KINDS

from pin_records import uniform_pins

CELL = "INVx1_ASAP7_75t_R"
# Measured at tt, tau 2 / 20 ps, 0.72 fF (nequa qcrit): s0 (A=0, Y high) n-strike, s1 (A=1, Y low) p-strike.
GOOD = {"s0": ("!A", "n", 2.549e-15), "s1": ("A", "p", 3.104e-15)}


def test_left_out_reads_only_qcrit_rows_of_this_corner(tmp_path):
    path = tmp_path / "pending"
    path.write_text("qcrit:INVx1_ASAP7_75t_R/tt  no flip up to 38.5 fC at 11.52 fF\n"
                    "qcrit:NAND2xp5_ASAP7_75t_R/ss  0.98 x flips\n"
                    "nequa:spec:paths  not built yet\n"
                    "cells:XOR2xp5  not built yet\n")
    assert bench.left_out(path, "tt") == {"INVx1_ASAP7_75t_R"}
    assert bench.left_out(path, "ss") == {"NAND2xp5_ASAP7_75t_R"}
    assert bench.left_out(path, "ff") == set()


@pytest.mark.parametrize("row", ["qcrit:INVx1_ASAP7_75t_R  no flip", "qcrit:INVx1_ASAP7_75t_R/tt",
                                 "qcrit:INVx1_ASAP7_75t_R/tt/ss  no flip"])
def test_left_out_garbled_qcrit_row_fails_naming_the_file(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text("nequa:spec:paths  not built yet\n" + row + "\n")
    with pytest.raises(bench.BenchError, match=f"{path}:2: not 'qcrit:CELL/CORNER  reason'"):
        bench.left_out(path, "tt")


def test_left_out_missing_pending_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="absent"):
        bench.left_out(tmp_path / "absent", "tt")


@pytest.fixture
def signoff_inputs(tmp_path):
    header = tmp_path / "header_tt.sp"
    header.write_text(f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text(kit.cell_subckt(CELL))
    pending = tmp_path / "pending"
    pending.write_text("nequa:spec:paths  not built yet\n")
    return header, netlist, pending


def test_judge_with_no_liberty_raises(tmp_path, signoff_inputs):
    header, netlist, pending = signoff_inputs
    with pytest.raises(bench.BenchError, match="no Liberty matches"):
        bench.judge("tt", str(tmp_path / "lib" / "*.lib"), [CELL], pending, header, netlist, tmp_path / "runs",
                    0.7, print)


def _judge(tmp_path, signoff_inputs, entries, name, rows=(), with_qcrit=True):
    """Write an INVx1 library holding ENTRIES {state: (when, strike, qcrit_c)} and judge it at tt, with ROWS
    added to the pending list."""
    header, netlist, pending = signoff_inputs
    pending.write_text(pending.read_text() + "".join(f"{r}\n" for r in rows))
    states = [{"state": s, "when": when, "pin": "Y", "strike": strike, "tau_rise_ps": 2.0, "tau_fall_ps": 20.0,
               "loads_ff": [0.72], "qcrit_c": [q_c], "leakage_pw": 35.0} for s, (when, strike, q_c) in entries.items()]
    result = {"states": states, "pins": uniform_pins(KINDS["INVx1"], 0.615, 0.614)}
    lib = liberty.write_library(tmp_path / name / "inv.lib", "nequa_test_tt", "tt", kit.header("INVx1", "R", "tt"),
                                [(CELL, result, with_qcrit)], "pytest")
    lines = []
    res = bench.judge("tt", str(lib), [CELL], pending, header, netlist, tmp_path / name / "runs", 0.7, lines.append)
    return res, lines


def test_judge_correct_values(tmp_path, signoff_inputs):
    res, lines = _judge(tmp_path, signoff_inputs, GOOD, "good")
    assert (res["misses"], res["unlisted"], res["left_out"]) == (0, 0, 0), lines
    assert res["judged"] == 4   # two states enumerated, two entries confirmed


def test_judge_from_another_folder_is_served_by_the_cache(tmp_path, signoff_inputs, monkeypatch):
    """Signoff hands each run its header and netlist in a folder of its own, as it does a planted fault's copy."""
    header, netlist, pending = signoff_inputs
    states = [{"state": s, "when": when, "pin": "Y", "strike": strike, "tau_rise_ps": 2.0, "tau_fall_ps": 20.0,
               "loads_ff": [0.72], "qcrit_c": [q_c], "leakage_pw": 35.0} for s, (when, strike, q_c) in GOOD.items()]
    result = {"states": states, "pins": uniform_pins(KINDS["INVx1"], 0.615, 0.614)}
    lib = liberty.write_library(tmp_path / "inv.lib", "nequa_test_tt", "tt", kit.header("INVx1", "R", "tt"),
                                [(CELL, result, True)], "pytest")
    runs_file, cache = tmp_path / "runs.txt", tmp_path / "cache"
    monkeypatch.setenv("NEQUA_STATS", str(runs_file))
    found = []
    for copy in ("first", "second"):
        (tmp_path / copy).mkdir()
        inputs = [tmp_path / copy / p.name for p in (header, netlist)]
        for src, dst in zip((header, netlist), inputs):
            dst.write_bytes(src.read_bytes())
        res = bench.judge("tt", str(lib), [CELL], pending, *inputs, tmp_path / copy / "runs", 0.7, print, 1, cache)
        found.append((res, len(runs_file.read_text().splitlines())))
    (first, first_runs), (second, second_runs) = found
    assert (first["misses"], first["unlisted"], first["judged"]) == (0, 0, 4)
    assert first_runs > 0 and second_runs == first_runs
    assert second == first


def test_judge_listed_cell_counts_its_states_as_left_out(tmp_path, signoff_inputs):
    rows = ["qcrit:INVx1_ASAP7_75t_R/tt  state s0 (!A): 11.52 fF: no flip up to 64 fC"]
    res, lines = _judge(tmp_path, signoff_inputs, GOOD, "listed", rows, with_qcrit=False)
    assert (res["left_out"], res["unlisted"], res["misses"]) == (2, 0, 0), lines
    assert res["judged"] == 2
    assert "INVx1_ASAP7_75t_R: listed as qcrit:INVx1_ASAP7_75t_R/tt; its 2 states are left out" in lines


def test_judge_cell_listed_at_another_corner_is_not_left_out_here(tmp_path, signoff_inputs):
    rows = ["qcrit:INVx1_ASAP7_75t_R/ss  state s0 (!A): 11.52 fF: no flip up to 64 fC"]
    res, lines = _judge(tmp_path, signoff_inputs, GOOD, "other", rows)
    assert (res["left_out"], res["unlisted"], res["misses"]) == (0, 0, 0), lines


def test_judge_value_5_percent_high(tmp_path, signoff_inputs):
    entries = dict(GOOD, s0=("!A", "n", 1.05 * GOOD["s0"][2]))
    res, lines = _judge(tmp_path, signoff_inputs, entries, "high")
    assert (res["misses"], res["unlisted"]) == (1, 0), lines
    assert any(line.startswith("INVx1_ASAP7_75t_R s0 n 0.72 fF") and line.endswith(": 0.98 x flips")
               for line in lines), lines


def test_judge_swapped_strike_label(tmp_path, signoff_inputs):
    entries = dict(GOOD, s0=("!A", "p", 2.549e-15))
    res, lines = _judge(tmp_path, signoff_inputs, entries, "swapped")
    assert res["unlisted"] >= 1 and res["misses"] >= 1, lines


def test_judge_value_1000x_too_small(tmp_path, signoff_inputs):
    entries = dict(GOOD, s0=("!A", "n", 2.549e-18))
    res, lines = _judge(tmp_path, signoff_inputs, entries, "small")
    assert res["misses"] >= 1, lines
    assert res["unlisted"] == 0


def test_judge_entry_removed(tmp_path, signoff_inputs):
    res, lines = _judge(tmp_path, signoff_inputs, {"s1": GOOD["s1"]}, "removed")
    assert res["unlisted"] == 1, lines
    assert res["misses"] == 0


def _stand_ins(folder):
    for name in ("h.sp", "n.sp"):
        (folder / name).write_text("* stand-in\n")
    return folder / "h.sp", folder / "n.sp"


@pytest.mark.parametrize("flips_at, why", [((True, True), "0.98 x flips"),
                                           ((False, False), "1.02 x does not flip"),
                                           ((True, False), "1.02 x does not flip and 0.98 x flips"),
                                           ((False, True), None)])
def test_bench_confirm_outcomes(monkeypatch, tmp_path, flips_at, why):
    """A high node, n-strike: vmin below VDD/2 is a flip; the recovered end decides the rest."""
    from nequa import spice as sp

    def fake_run(deck, folder, name, wanted, osdi, cache=None):
        factor = float(re.search(r"factor=(\S+)", deck).group(1))
        flipped = flips_at[0] if factor < 1 else flips_at[1]
        return {"vmin": 0.1 if flipped else 0.5, "vmax": 0.7, "vend": 0.69}

    monkeypatch.setattr(sp, "run", fake_run)
    sim = bench.Sim(*_stand_ins(tmp_path), tmp_path, 0.7, {CELL: ["VSS", "VDD", "A", "Y"]})
    args = (CELL, "Y", {"A": False}, True, {"y": 0.7, "xdut.n1": 0.7}, "n", 0.72, 2.5, 2.0, 20.0)
    assert sim.confirm(*args) == why


def test_bench_window_doubles_until_the_node_recovers(monkeypatch, tmp_path):
    """The bench's own window loop (same rule as finding R3): a 0.98 x run not back at its rail is run again
    with the window doubled, at most 3 times, and is then a miss; a recovered run is decided."""
    from nequa import spice as sp

    windows = []
    state = {"k": 0}

    def fake_run(deck, folder, name, wanted, osdi, cache=None):
        factor = float(re.search(r"factor=(\S+)", deck).group(1))
        if factor > 1:      # 1.02 x: high node, n-strike, crosses VDD/2
            return {"vmin": 0.1, "vmax": 0.7, "vend": 0.1}
        window_end = float(re.search(r"^\.meas tran vend FIND \S+ AT=(\S+)p", deck, re.M).group(1))
        assert float(re.search(r"^\.tran \S+ (\S+)p", deck, re.M).group(1)) == window_end + 0.4
        windows.append(window_end)
        recovered = len(windows) > state["k"]
        return {"vmin": 0.5, "vmax": 0.7, "vend": 0.69 if recovered else 0.55}

    monkeypatch.setattr(sp, "run", fake_run)
    sim = bench.Sim(*_stand_ins(tmp_path), tmp_path, 0.7, {"INVx1_ASAP7_75t_R": ["VSS", "VDD", "A", "Y"]})
    nodes = {"y": 0.7, "xdut.n1": 0.7}
    args = ("INVx1_ASAP7_75t_R", "Y", {"A": False}, True, nodes, "n", 0.72, 2.5, 2.0, 20.0)
    for k, expect in ((0, [420.0]), (3, [420.0, 820.0, 1620.0, 3220.0])):
        windows.clear()
        state["k"] = k
        assert sim.confirm(*args) is None
        assert windows == expect
    windows.clear()
    state["k"] = 4
    why = sim.confirm(*args)
    assert why is not None and "0.98 x not back at its rail" in why and len(windows) == 4
