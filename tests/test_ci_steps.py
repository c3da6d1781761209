import os
import subprocess
from pathlib import Path

import pytest

from nequa import steps

ROOT = Path(__file__).resolve().parents[1]
STEP = ROOT / ".ci" / "step"


def step(tmp_path, *args, stats=True):
    env = {k: v for k, v in os.environ.items() if k not in ("NEQUA_STATS", "NEQUA_STEPS", "NEQUA_STEP_NAME")}
    if stats:
        env.update(NEQUA_STATS=str(tmp_path / "runs.txt"), NEQUA_STEPS=str(tmp_path / "steps.txt"))
    return subprocess.run(["bash", str(STEP), *args], cwd=tmp_path, env=env, capture_output=True, text=True)


def fields(tmp_path):
    return [line.split() for line in (tmp_path / "steps.txt").read_text().splitlines()]


def test_failing_command_passes_its_status_and_is_recorded(tmp_path):
    assert step(tmp_path, "qcrit", "--", "sh", "-c", "exit 3").returncode == 3
    ((name, start_s, end_s, before, after, status),) = fields(tmp_path)
    assert (name, before, after, status) == ("qcrit", "0", "0", "3")
    assert float(start_s) <= float(end_s)


def test_missing_command_passes_its_status(tmp_path):
    assert step(tmp_path, "map", "--", "./no-such-command").returncode == 127
    assert fields(tmp_path)[0][5] == "127"


def test_lines_added_during_a_step_are_its_own(tmp_path):
    runs = tmp_path / "runs.txt"
    runs.write_text("op 0.5000\n")
    assert step(tmp_path, "pytest", "--", "true").returncode == 0
    append = f"printf 'tran 1.2500\\ntran 0.7500\\n' >> {runs}"
    assert step(tmp_path, "surface", "--", "sh", "-c", append).returncode == 0
    assert [f[3:] for f in fields(tmp_path)] == [["1", "1", "0"], ["1", "3", "0"]]
    rows = steps.table(steps.read_steps(tmp_path / "steps.txt"), steps.read_stats(runs))
    assert [(r.name, r.transients, r.operating_points, r.cpu_s) for r in rows] == [
        ("pytest", 0, 0, 0.0), ("surface", 2, 0, 2.0), ("outside steps", 0, 1, 0.5)]


def test_a_step_inside_a_step_belongs_to_the_outer_one(tmp_path):
    inner = f"bash {STEP} qcrit -- sh -c 'exit 5'"
    assert step(tmp_path, "signoff", "--", "sh", "-c", inner).returncode == 5
    assert [f[0] for f in fields(tmp_path)] == ["signoff"]


def test_without_stats_the_command_just_runs(tmp_path):
    assert step(tmp_path, "liberty", "--", "sh", "-c", "echo ran; exit 4", stats=False).returncode == 4
    assert not (tmp_path / "steps.txt").exists()
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("args", [("qcrit",), ("qcrit", "--"), ("qcrit", "true"), ("two words", "--", "true"),
                                  ("qcrit", "-", "true")])
def test_wrapper_refuses_a_bad_call(tmp_path, args):
    done = step(tmp_path, *args)
    assert done.returncode == 2 and "usage" in done.stderr
    assert not (tmp_path / "steps.txt").exists()


def test_unwritable_steps_file_fails(tmp_path):
    (tmp_path / "steps.txt").mkdir()
    done = step(tmp_path, "nldm", "--", "true")
    assert done.returncode == 2 and "cannot write" in done.stderr


def write(tmp_path, steps_text, runs_text="tran 1.0\ntran 2.0\nop 0.5\n"):
    (tmp_path / "steps.txt").write_text(steps_text)
    (tmp_path / "runs.txt").write_text(runs_text)
    return [str(tmp_path / "steps.txt"), str(tmp_path / "runs.txt")]


def test_table_sums_a_step_called_twice(tmp_path, capsys):
    argv = write(tmp_path, "qcrit 10 70 0 1 0\nliberty 70 72.5 1 1 0\nnldm 73 133 1 3 0\nliberty 133 135.5 3 3 0\n")
    assert steps.main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split()[:3] == ["step", "wall", "s"]
    assert [line.split()[:4] for line in lines[1:]] == [
        ["qcrit", "60.0", "1", "0"], ["liberty", "5.0", "0", "0"], ["nldm", "60.0", "1", "1"],
        ["total", "125.0", "2", "1"]]
    assert lines[-1].split()[-1] == "0.06"


def test_failed_step_is_marked(tmp_path, capsys):
    assert steps.main(write(tmp_path, "pytest 0 5 0 3 1\n")) == 0
    assert capsys.readouterr().out.splitlines()[1].startswith("pytest (failed)")


@pytest.mark.parametrize("text, said", [
    ("qcrit 10 70 0 1\n", "not 'NAME START_S"),
    ("qcrit 10 70 0 1 0 9\n", "not 'NAME START_S"),
    ("qcrit 10 seventy 0 1 0\n", "not 'NAME START_S"),
    ("qcrit 10 70 0 1.5 0\n", "not 'NAME START_S"),
    ("1qcrit 10 70 0 1 0\n", "not 'NAME START_S"),
    ("qcrit 10 70 0 1 0\n\n", "not 'NAME START_S"),
    ("", "no steps"),
    ("qcrit 70 69.9 0 1 0\n", "out of order or range"),
    ("qcrit 10 70 2 1 0\n", "out of order or range"),
    ("qcrit 10 70 0 1 256\n", "out of order or range"),
    ("qcrit 10 70 0 1 -1\n", "out of order or range"),
    ("qcrit 10 70 0 2 0\nnldm 69.9 80 2 3 0\n", "overlaps"),
    ("qcrit 10 70 0 2 0\nnldm 70 80 1 3 0\n", "overlaps"),
    ("qcrit 10 70 0 4 0\n", "the run file has 3"),
])
def test_garbled_steps_file_fails(tmp_path, capsys, text, said):
    assert steps.main(write(tmp_path, text)) == 1
    err = capsys.readouterr()
    assert said in err.err and err.out == ""


def test_steps_at_their_limits_pass(tmp_path):
    assert steps.main(write(tmp_path, "qcrit 10 10 0 0 255\nnldm 10 80 0 3 0\n")) == 0


@pytest.mark.parametrize("runs_text, said", [
    ("tran 1.0\ntran\nop 0.5\n", "runs.txt:2: not 'tran|op CPU_S'"),
    ("tran 1.0\ndc 2.0\nop 0.5\n", "runs.txt:2: not 'tran|op CPU_S'"),
    ("tran 1.0\ntran -2.0\nop 0.5\n", "runs.txt:2: not 'tran|op CPU_S'"),
    ("tran 1.0\ntran 2.0\nop 0.5 x\n", "runs.txt:3: not 'tran|op CPU_S'"),
])
def test_garbled_run_file_fails(tmp_path, capsys, runs_text, said):
    assert steps.main(write(tmp_path, "qcrit 10 70 0 3 0\n", runs_text)) == 1
    assert said in capsys.readouterr().err


def test_missing_files_fail(tmp_path, capsys):
    argv = write(tmp_path, "qcrit 10 70 0 3 0\n")
    assert steps.main([str(tmp_path / "absent.txt"), argv[1]]) == 1
    assert "missing steps file" in capsys.readouterr().err
    assert steps.main([argv[0], str(tmp_path / "absent.txt")]) == 1
    assert "missing ngspice run file" in capsys.readouterr().err
