"""-j of every command and bench that runs a pool: 0 and -1 workers are refused by argparse, before any run."""
import argparse
from pathlib import Path

import pytest

from nequa import cli
from nequa.confirm import qcrit as qcrit_bench
from nequa.confirm import surface as surface_bench
from nequa.studies import arc_step, step_ceiling
from nequa.workers import worker_count

CELL = "INVx1_ASAP7_75t_R"


def entry_points(out):
    return {
        "nequa qcrit": (cli.main, ["qcrit", "--cells", CELL, "--out", str(out)]),
        "nequa nldm": (cli.main, ["nldm", "--cells", CELL, "--out", str(out)]),
        "nequa surface": (cli.main, ["surface", "--names", f"{CELL}:n", "--out", str(out)]),
        "nequa cost": (cli.main, ["cost", "--name", f"{CELL}:n", "--qcrit", str(out), "--out", str(out)]),
        "nequa centre-check": (cli.main, ["centre-check", "--surfaces", str(out), "--write", str(out / "c.json"),
                                          "--runs", str(out / "runs")]),
        "nequa.confirm.qcrit": (qcrit_bench.main, ["--lib", str(out / "*.lib"), "--cells", CELL]),
        "nequa.confirm.surface": (surface_bench.main, ["--surfaces", str(out), "--names", f"{CELL}:n", "--seed", "1",
                                                       "--points", "3", "--corners", "face"]),
        "nequa.studies.arc_step": (arc_step.main, ["--out", str(out), "--write", str(out / "arc.md")]),
        "nequa.studies.step_ceiling": (step_ceiling.main, ["--out", str(out), "--write", str(out / "step.md")]),
    }


@pytest.mark.parametrize("jobs", ["0", "-1"])
@pytest.mark.parametrize("name", list(entry_points(Path("out"))))
def test_no_workers_is_refused(tmp_path, capsys, name, jobs):
    out = tmp_path / "out"
    main, args = entry_points(out)[name]
    with pytest.raises(SystemExit) as info:
        main(args + ["-j", jobs])
    assert info.value.code == 2
    assert f"argument -j/--jobs: the worker count must be 1 or more, got {jobs}" in capsys.readouterr().err
    assert not out.exists()


def test_worker_count_limits():
    assert worker_count("1") == 1 and worker_count("12") == 12
    for text in ("0", "-1"):
        with pytest.raises(argparse.ArgumentTypeError, match=f"1 or more, got {text}"):
            worker_count(text)
    for text in ("two", "1.5", ""):
        with pytest.raises(argparse.ArgumentTypeError, match="whole number"):
            worker_count(text)
