"""nequa qcrit: a wrong name stops the command before any run, with a message naming it; --help."""
import pytest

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
