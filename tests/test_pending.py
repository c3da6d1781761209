"""nequa.pending: the pending list checked against the configuration and the build's failure list."""
import pytest

from nequa import pending

LIMITS = """
[[spec]]
name = "qcrit_confirm"
figure = "qcrit.misses"
max = 0

[[spec]]
name = "qcrit_left_out"
figure = "qcrit.left_out"
max = 0

[[spec]]
name = "paths"
figure = "paths.worst_err_pct"
max = 10
"""

BENCH = """
include = "limits.toml"
name = "test"

[[bench]]
name = "qcrit"
command = "true"
"""

FAILED = "INVx1_ASAP7_75t_R/ss state s0 (!A): 11.52 fF: no flip up to 64 fC\n"


@pytest.fixture
def check(tmp_path, monkeypatch, capsys):
    """check(rows, failures="", bench=True) -> (exit code, stderr); files in tmp_path, include relative to it.
    rows or failures None: that file is not written."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)

    def run(rows, failures="", bench=True):
        (tmp_path / "conf.toml").write_text(BENCH if bench else 'include = "limits.toml"\n')
        if rows is not None:
            (tmp_path / "pending").write_text("".join(f"{r}\n" for r in rows))
        if failures is not None:
            (tmp_path / "failures.txt").write_text(failures)
        rc = pending.main(["conf.toml", "--pending", "pending", "--failures", "failures.txt"])
        return rc, capsys.readouterr().err
    return run


def test_unbuilt_spec_row_passes(check):
    assert check(["nequa:spec:paths  not built yet: use case 4"]) == (0, "")


def test_built_spec_row_fails(check):
    rc, err = check(["test:spec:qcrit_confirm  not built yet"])
    assert rc == 1
    assert "test:spec:qcrit_confirm" in err


@pytest.mark.parametrize("key", ["*:spec:qcrit_confirm", "t*:spec:qcrit_confirm"])
def test_built_spec_row_under_a_pattern_of_the_name_fails(check, key):
    rc, err = check([f"{key}  not built yet"])
    assert rc == 1 and key in err


@pytest.mark.parametrize("key", ["nequa:arcs", "nequa:arcs:*", "test:arcs:AOI22xp33_ASAP7_75t_R/tt",
                                 "nequa:reference", "library:reference:*", "*:reference:INVx1_ASAP7_75t_R"])
def test_arcs_or_reference_row_of_any_configuration_fails(check, key):
    rc, err = check([f"{key}  waiting"])
    assert rc == 1
    assert f"{key}: the {key.split(':')[1]} check cannot stand pending" in err


def test_arcs_or_reference_row_fails_without_a_build(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "conf.toml").write_text(BENCH)
    for key in ("library:arcs:*", "library:reference"):
        (tmp_path / "pending").write_text(f"{key}  waiting\n")
        assert pending.main(["conf.toml", "--pending", "pending", "--rows-only"]) == 1
        assert key in capsys.readouterr().err


@pytest.mark.parametrize("key", ["nequa:arcsine", "nequa:references", "usecase:4", "nequa:spec:arcs"])
def test_keys_that_only_resemble_arcs_or_reference_pass(check, key):
    assert check([f"{key}  not built yet"]) == (0, "")


def test_spec_row_of_another_configuration_is_its_own(check):
    # judged by the other configuration's own check, where that bench may not be configured yet
    assert check(["library:spec:qcrit_confirm  not built yet: the library has no qcrit bench yet"]) == (0, "")


def test_rows_only_checks_the_spec_rows_without_a_build(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "conf.toml").write_text(BENCH)
    (tmp_path / "pending").write_text("test:spec:paths  not built yet\n")
    assert pending.main(["conf.toml", "--pending", "pending", "--rows-only"]) == 0
    (tmp_path / "pending").write_text("test:spec:qcrit_confirm  not built yet\n")
    assert pending.main(["conf.toml", "--pending", "pending", "--rows-only"]) == 1
    assert "test:spec:qcrit_confirm" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        pending.main(["conf.toml", "--pending", "pending"])


def test_spec_row_without_its_bench_passes(check):
    assert check(["test:spec:qcrit_confirm  bench not configured"], bench=False)[0] == 0


@pytest.mark.parametrize("row", ["nequa:spec:paths", "nequa:spec:paths   ", "no-colon  a reason"])
def test_garbled_row_fails(check, row):
    rc, err = check([row])
    assert rc == 1
    assert "not 'KEY  reason'" in err


def test_missing_pending_file_fails(check):
    rc, err = check(None)
    assert rc == 1
    assert "missing pending list pending" in err


def test_missing_failure_list_fails(check):
    rc, err = check(["nequa:spec:paths  not built yet"], None)
    assert rc == 1
    assert "missing build failure list failures.txt" in err


LEFT_OUT = "test:spec:qcrit_left_out  INVx1_ASAP7_75t_R/ss state s0 (!A): 11.52 fF: no flip up to 64 fC"


def test_build_failure_with_its_rows_passes(check):
    assert check(["qcrit:INVx1_ASAP7_75t_R/ss  no flip up to 64 fC at 11.52 fF", LEFT_OUT], FAILED) == (0, "")


def test_left_out_cell_not_named_by_the_spec_row_fails(check):
    rc, err = check(["qcrit:INVx1_ASAP7_75t_R/ss  no flip up to 64 fC at 11.52 fF"], FAILED)
    assert rc == 1
    assert "qcrit:INVx1_ASAP7_75t_R/ss: left out, and not named by the row test:spec:qcrit_left_out" in err


def test_left_out_row_without_the_failed_state_fails(check):
    rows = ["qcrit:INVx1_ASAP7_75t_R/ss  no flip", "test:spec:qcrit_left_out  INVx1_ASAP7_75t_R/ss: no flip"]
    rc, err = check(rows, FAILED)
    assert rc == 1
    assert "names INVx1_ASAP7_75t_R/ss but not its failed state s0 (!A)" in err


def test_left_out_row_of_another_configuration_does_not_name_it(check):
    rows = ["qcrit:INVx1_ASAP7_75t_R/ss  no flip", LEFT_OUT.replace("test:", "library:", 1)]
    rc, err = check(rows, FAILED)
    assert rc == 1
    assert "not named by the row test:spec:qcrit_left_out" in err


@pytest.mark.parametrize("key", ["qcrit:INVx1_ASAP7_75t_R", "qcrit:INVx1_ASAP7_75t_R/ss/tt", "qcrit:/ss"])
def test_garbled_qcrit_row_fails_naming_the_file(check, key):
    rc, err = check([f"{key}  no flip"], FAILED)
    assert rc == 1
    assert "pending: not 'qcrit:CELL/CORNER  reason'" in err


@pytest.mark.parametrize("line", ["INVx1_ASAP7_75t_R state s0: no flip", "INVx1_ASAP7_75t_R/ss",
                                  "INVx1_ASAP7_75t_R/ss no flip up to 64 fC"])
def test_garbled_failure_list_fails_naming_the_file(check, line):
    rc, err = check(["nequa:spec:paths  not built yet"], line + "\n")
    assert rc == 1
    assert "failures.txt:1: unparsed line" in err


def test_garbled_configuration_fails_naming_the_file(check, tmp_path):
    (tmp_path / "limits.toml").write_text("[[spec]\nname = 'x'\n")
    rc, err = check(["nequa:spec:paths  not built yet"])
    assert rc == 1
    assert "garbled configuration limits.toml" in err


def test_build_failure_without_a_row_fails(check):
    rc, err = check(["qcrit:INVx1_ASAP7_75t_R/ff  no flip up to 64 fC", LEFT_OUT.replace("/ss", "/ff")], FAILED)
    assert rc == 1
    assert "INVx1_ASAP7_75t_R/ss: failed in the build and not listed" in err


def test_stale_row_fails(check):
    rc, err = check(["qcrit:INVx1_ASAP7_75t_R/ss  no flip up to 64 fC"], "")
    assert rc == 1
    assert "qcrit:INVx1_ASAP7_75t_R/ss: listed, but the build has no failure" in err


def test_stale_row_of_another_configurations_cell_is_not_this_builds(check, tmp_path):
    """With [library] cells, a qcrit: row of a cell outside them belongs to another build (e.g. the full
    library) and is not stale here; a row of one of its own cells still is."""
    conf = BENCH + '\n[library]\ncells = ["INVx1_ASAP7_75t_R"]\n'
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "conf.toml").write_text(conf)
    (tmp_path / "failures.txt").write_text("")
    (tmp_path / "pending").write_text("qcrit:BUFx4_ASAP7_75t_SL/ff  no operating point\n")
    assert pending.main([str(tmp_path / "conf.toml"), "--pending", str(tmp_path / "pending"),
                         "--failures", str(tmp_path / "failures.txt")]) == 0
    (tmp_path / "pending").write_text("qcrit:INVx1_ASAP7_75t_R/ff  no flip\n"
                                      "test:spec:qcrit_left_out  INVx1_ASAP7_75t_R/ff: no flip\n")
    assert pending.main([str(tmp_path / "conf.toml"), "--pending", str(tmp_path / "pending"),
                         "--failures", str(tmp_path / "failures.txt")]) == 1


SURFACE_LIMITS = """
[[spec]]
name = "surface_unseen"
figure = "surface.worst_unseen_ratio"
max = 1.0

[[spec]]
name = "surface_left_out"
figure = "surface.left_out"
max = 0
"""

SURFACE_BENCH = """
include = "limits.toml"
name = "test"

[[bench]]
name = "surface"
command = "true"
"""

REJECTED = ("INVx1_ASAP7_75t_R/s0_n (!A, n-strike): worst fresh-point error +0.2100 fC at 3.9000 fC, "
            "1.08 of the bound\n")


@pytest.fixture
def surface_check(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(SURFACE_LIMITS)
    (tmp_path / "conf.toml").write_text(SURFACE_BENCH)
    (tmp_path / "failures.txt").write_text("")
    (tmp_path / "surface").mkdir()

    def run(rows, left_out=""):
        (tmp_path / "pending").write_text("".join(f"{r}\n" for r in rows))
        if left_out is not None:
            (tmp_path / "surface" / "left_out.txt").write_text(left_out)
        rc = pending.main(["conf.toml", "--pending", "pending", "--failures", "failures.txt",
                           "--surfaces", "surface"])
        return rc, capsys.readouterr().err
    return run


def test_surface_unseen_cannot_stand_once_its_bench_is_configured(surface_check):
    rc, err = surface_check(["test:spec:surface_unseen  not built yet"])
    assert rc == 1 and "bench 'surface' is configured" in err


def test_rejected_surface_named_with_its_error_passes(surface_check):
    row = ("test:spec:surface_left_out  INVx1_ASAP7_75t_R/s0_n: worst fresh-point error +0.2100 fC at "
           "3.9000 fC, 1.08 of the bound")
    assert surface_check([row], REJECTED) == (0, "")


def test_rejected_surface_not_named_fails(surface_check):
    rc, err = surface_check(["test:spec:surface_left_out  INVx1_ASAP7_75t_R/s1_p: 1.08 of the bound"], REJECTED)
    assert rc == 1 and "does not name the left-out surface INVx1_ASAP7_75t_R/s0_n" in err
    rc, err = surface_check([], REJECTED)
    assert rc == 1 and "INVx1_ASAP7_75t_R/s0_n" in err


def test_rejected_surface_named_without_its_error_fails(surface_check):
    rc, err = surface_check(["test:spec:surface_left_out  INVx1_ASAP7_75t_R/s0_n: missed"], REJECTED)
    assert rc == 1 and "1.08 of the bound" in err


def test_surface_left_out_row_with_nothing_left_out_fails(surface_check):
    rc, err = surface_check(["test:spec:surface_left_out  INVx1_ASAP7_75t_R/s0_n: missed"], "")
    assert rc == 1 and "left no surface out" in err


@pytest.mark.parametrize("left_out", [None, "INVx1_ASAP7_75t_R s0_n: worse\n"])
def test_missing_or_garbled_surface_left_out_list_fails(surface_check, left_out):
    rc, err = surface_check([], left_out)
    assert rc == 1 and "left_out.txt" in err
