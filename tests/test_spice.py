"""nequa.spice: reading ngspice batch output, filling deck templates, the cache key.

The logs in tests/cases/ngspice_*.out are genuine ngspice 45 output of the small decks beside them (each log's
first line names its deck and command). They are .out, not .log, because the repository's .gitignore drops *.log."""
from pathlib import Path

import pytest

from nequa import spice

CASES = Path(__file__).parent / "cases"


def _log(name):
    return (CASES / name).read_text()


def test_clean_log_gives_the_values():
    v = spice.parse_output(_log("ngspice_clean_kit.out"), ["id_a", "vend"], "clean")
    assert v == {"id_a": -1.075951e-04, "vend": 0.7}


def test_kit_card_warnings_do_not_raise():
    text = _log("ngspice_clean_kit.out")
    assert "Warning: Model issue on line 99 :" in text
    assert "unrecognized parameter (version) - ignored" in text
    spice.parse_output(text, ["vend"], "clean")


def test_missing_wanted_value_raises():
    with pytest.raises(spice.SpiceError, match="no value for vmax"):
        spice.parse_output(_log("ngspice_clean_kit.out"), ["vend", "vmax"], "clean")


@pytest.mark.parametrize("log, present, said", [
    ("ngspice_meas_failed.out", "vmin", "measure  vend  find(AT) : out of interval"),
    ("ngspice_meas_when_failed.out", "vmax", "measure  tcross  when(WHEN) : out of interval"),
])
def test_failed_meas_raises_even_with_the_wanted_value_present(log, present, said):
    text = _log(log)
    assert f"\n{present}" in text   # the wanted value itself was measured
    with pytest.raises(spice.SpiceError) as info:
        spice.parse_output(text, [present], log)
    assert said in str(info.value)


def test_error_line_raises():
    with pytest.raises(spice.SpiceError, match="ngspice says: .*can't find model 'nosuchmodel'"):
        spice.parse_output(_log("ngspice_error.out"), ["vmax"], "error")


def test_render_with_a_missing_placeholder_raises():
    with pytest.raises(spice.SpiceError, match="strike.sp"):
        spice.render("strike.sp", cell="INVx1_ASAP7_75t_R")


def test_render_of_a_missing_template_raises():
    with pytest.raises(spice.SpiceError, match="no_such_deck.sp"):
        spice.render("no_such_deck.sp")


def test_cache_key_follows_included_files(tmp_path):
    (tmp_path / "inner.sp").write_text(".param vdd=0.7\n")
    (tmp_path / "header.sp").write_text(".include inner.sp\n.temp 25\n")
    deck = f".include {tmp_path / 'header.sp'}\nR1 a 0 1k\n.end\n"
    first = spice.cache_key(deck, tmp_path)
    assert spice.cache_key(deck, tmp_path) == first
    (tmp_path / "header.sp").write_text(".include inner.sp\n.temp 100\n")
    second = spice.cache_key(deck, tmp_path)
    assert second != first
    (tmp_path / "inner.sp").write_text(".param vdd=0.63\n")
    assert spice.cache_key(deck, tmp_path) not in (first, second)


def test_cache_key_of_a_missing_include_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="absent.sp"):
        spice.cache_key(".include absent.sp\n.end\n", tmp_path)
