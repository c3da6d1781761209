"""nequa qcrit: a wrong name stops the command before any run, with a message naming it; --help.
nequa liberty and nequa report: a garbled result stops the command with a message naming the file."""
import json

import pytest
from test_liberty import cli_result, write_result

from nequa import cli


@pytest.mark.parametrize("args, named", [
    (["--cells", "NOR9xp33_ASAP7_75t_R"], "NOR9xp33_ASAP7_75t_R"),
    (["--cells", "INVx1_ASAP7_75t_Q"], "INVx1_ASAP7_75t_Q"),
    (["--cells", "INVx1_ASAP7_75t_R", "--corners", "xx"], "'xx'"),
    (["--cells", "INVx1_ASAP7_75t_R", "--corners", "tt,xx"], "'xx'"),
    (["--cells", "INVx1_ASAP7_75t_R", "--kit", "nokit"], "'nokit'"),
])
def test_unknown_name_exits_non_zero_naming_it(tmp_path, capsys, args, named):
    out = tmp_path / "out"
    rc = cli.main(["qcrit", *args, "--out", str(out), "--cache", str(tmp_path / "cache"), "-j", "1"])
    assert rc != 0
    assert named in capsys.readouterr().err
    assert not out.exists()


def test_qcrit_help_names_the_options(capsys):
    with pytest.raises(SystemExit) as info:
        cli.main(["qcrit", "--help"])
    assert info.value.code == 0
    text = capsys.readouterr().out
    for option in ("--tau-rise", "--tau-fall", "--loads", "-j"):
        assert option in text


def test_liberty_writes_a_result(tmp_path, capsys):
    write_result(tmp_path, cli_result())
    assert cli.main(["liberty", "--out", str(tmp_path)]) == 0
    lib = tmp_path / "lib" / "tt" / "nequa_asap7sc7p5t_RVT_tt.lib"
    assert "nequa_qcrit (s0)" in lib.read_text()


@pytest.mark.parametrize("result", ['{"cell": "INVx1_ASAP7_75t_R", "states": [',
                                    {k: v for k, v in cli_result().items() if k != "states"}],
                         ids=["not-json", "no-states"])
def test_liberty_of_a_garbled_result_exits_naming_it(tmp_path, capsys, result):
    path = write_result(tmp_path, result)
    assert cli.main(["liberty", "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith("nequa liberty: ") and str(path) in err
    assert not (tmp_path / "lib").exists()


def test_report_of_a_garbled_run_record_exits_naming_it(tmp_path, capsys):
    write_result(tmp_path, cli_result())
    run_file = tmp_path / "qcrit" / "run.json"
    run_file.write_text('{"command": "nequa qcrit",')
    target = tmp_path / "qcrit.md"
    assert cli.main(["report", "--out", str(tmp_path), "--write", str(target)]) == 2
    err = capsys.readouterr().err
    assert err.startswith("nequa report: ") and str(run_file) in err
    assert not target.exists()


def test_dearest_states_go_first_and_pins_last():
    tasks = [("pin", "BUFx4_ASAP7_75t_R", "tt", "A", {}),
             ("state", "INVx1_ASAP7_75t_R", "tt", "s0", {}),
             ("state", "BUFx4_ASAP7_75t_L", "ss", "s1", {}),
             ("state", "MAJIxp5_ASAP7_75t_R", "tt", "s000", {}),
             ("state", "INVx1_ASAP7_75t_R", "ff", "s1", {})]
    for order in (tasks, list(reversed(tasks))):
        ranked = sorted(order, key=cli.task_cost_s, reverse=True)
        assert [t[1].split("_")[0] for t in ranked] == ["BUFx4", "MAJIxp5", "INVx1", "INVx1", "BUFx4"]
        assert ranked[-1][0] == "pin"
    assert cli.task_cost_s(("state", "NAND2xp5_ASAP7_75t_SL", "ff", "s00", {})) > \
        cli.task_cost_s(("state", "INVx1_ASAP7_75t_SL", "ff", "s0", {}))


def test_qcrit_of_one_cell_leaves_the_other_cells_results_as_they_were(tmp_path, monkeypatch):
    """The narrow fault build: nequa qcrit --cells INVx1 into a build that holds NAND2xp5 rewrites INVx1 only."""
    def state(cell, corner, state, *args, **kwargs):
        return {"state": state.name, "when": state.when, "failure": None, "transients": 1, "ngspice_cpu_s": 0.1,
                "runs_per_load": [1]}
    monkeypatch.setattr(cli.qcrit, "characterise_state", state)
    monkeypatch.setattr(cli.nldm, "pin_capacitance", lambda *args, **kwargs: {"rise_capacitance_ff": 0.6})
    other = tmp_path / "qcrit" / "tt" / "NAND2xp5_ASAP7_75t_R.json"
    other.parent.mkdir(parents=True)
    other.write_text('{"cell": "NAND2xp5_ASAP7_75t_R", "kept": true}\n')
    before = other.read_bytes()
    assert cli.main(["qcrit", "--cells", "INVx1_ASAP7_75t_R", "--corners", "tt", "--out", str(tmp_path),
                     "--no-cache", "-j", "2"]) == 0
    assert other.read_bytes() == before
    written = json.loads((tmp_path / "qcrit" / "tt" / "INVx1_ASAP7_75t_R.json").read_text())
    assert [s["state"] for s in written["states"]] == ["s0", "s1"] and list(written["pins"]) == ["A"]
