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


def _osdi(folder, data=b"OSDI model build one"):
    path = folder / "model.osdi"
    path.write_bytes(data)
    return path


def _key(deck, folder, spiceinit_text="set num_threads=1\n", osdi=None, version="** ngspice-45 : test"):
    return spice.cache_key(deck, folder, spiceinit_text, osdi or _osdi(folder), version)


def test_cache_key_follows_included_files(tmp_path):
    (tmp_path / "inner.sp").write_text(".param vdd=0.7\n")
    (tmp_path / "header.sp").write_text(".include inner.sp\n.temp 25\n")
    deck = f".include {tmp_path / 'header.sp'}\nR1 a 0 1k\n.end\n"
    first = _key(deck, tmp_path)
    assert _key(deck, tmp_path) == first
    (tmp_path / "header.sp").write_text(".include inner.sp\n.temp 100\n")
    second = _key(deck, tmp_path)
    assert second != first
    (tmp_path / "inner.sp").write_text(".param vdd=0.63\n")
    assert _key(deck, tmp_path) not in (first, second)


def test_cache_key_of_decks_differing_only_in_an_included_card(tmp_path):
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "card.pm").write_text(".model nch nmos level=1 vto=0.3\n")
    deck = ".inc card.pm\nR1 a 0 1k\n.end\n"
    osdi = _osdi(tmp_path)
    assert _key(deck, tmp_path / "a", osdi=osdi) == _key(deck, tmp_path / "b", osdi=osdi)
    (tmp_path / "b" / "card.pm").write_text(".model nch nmos level=1 vto=0.35\n")
    assert _key(deck, tmp_path / "a", osdi=osdi) != _key(deck, tmp_path / "b", osdi=osdi)


@pytest.mark.parametrize("line", ["   .include card.pm", "\t.inc card.pm", " \t.INCLUDE card.pm", ".Inc 'card.pm'",
                                  '  .include "card.pm"'],
                         ids=["spaces", "tab", "upper-case", "single-quotes", "double-quotes"])
def test_cache_key_follows_an_indented_or_quoted_include(tmp_path, line):
    (tmp_path / "card.pm").write_text(".model nch nmos level=1 vto=0.3\n")
    deck = f"* deck\n{line}\nR1 a 0 1k\n.end\n"
    first = _key(deck, tmp_path)
    (tmp_path / "card.pm").write_text(".model nch nmos level=1 vto=0.35\n")
    assert _key(deck, tmp_path) != first


def test_cache_key_follows_a_nested_indented_include(tmp_path):
    (tmp_path / "cards").mkdir()
    (tmp_path / "cards" / "inner card.pm").write_text(".model nch nmos level=1 vto=0.3\n")
    (tmp_path / "cards" / "header.sp").write_text('* header\n\t .INC "inner card.pm"\n.temp 25\n')
    deck = "  .include cards/header.sp\nR1 a 0 1k\n.end\n"
    first = _key(deck, tmp_path)
    (tmp_path / "cards" / "inner card.pm").write_text(".model nch nmos level=1 vto=0.35\n")
    assert _key(deck, tmp_path) != first
    (tmp_path / "cards" / "inner card.pm").unlink()
    with pytest.raises(spice.SpiceError, match="inner card.pm"):
        _key(deck, tmp_path)


def test_cache_key_skips_a_continuation_and_a_comment(tmp_path):
    """Neither line is an include to ngspice, so neither names a file that must exist."""
    deck = "* deck\nR1 a 0\n+ 1k .include absent.sp\n* .include absent.sp\n.end\n"
    assert _key(deck, tmp_path) == _key(deck, tmp_path)


def test_cache_key_follows_spiceinit_osdi_and_version(tmp_path):
    deck = "R1 a 0 1k\n.end\n"
    osdi = _osdi(tmp_path)
    first = _key(deck, tmp_path, osdi=osdi)
    assert _key(deck, tmp_path, osdi=osdi) == first
    assert _key(deck, tmp_path, spiceinit_text="set num_threads=2\n", osdi=osdi) != first
    assert _key(deck, tmp_path, osdi=osdi, version="** ngspice-44 : test") != first
    osdi.write_bytes(b"OSDI model build two")
    assert _key(deck, tmp_path, osdi=osdi) != first


def test_cache_key_of_a_missing_include_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="absent.sp"):
        _key(".include absent.sp\n.end\n", tmp_path)


def test_cache_key_of_a_missing_osdi_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match=str(tmp_path / "absent.osdi")):
        _key("R1 a 0 1k\n.end\n", tmp_path, osdi=tmp_path / "absent.osdi")


def test_ngspice_version_is_the_banner():
    assert "ngspice-45" in spice.ngspice_version()


@pytest.mark.parametrize("script", [None, "#!/bin/sh\necho 'no such option' >&2\nexit 1\n",
                                    "#!/bin/sh\necho 'a simulator'\n"],
                         ids=["absent", "exit-1", "no-version-line"])
def test_ngspice_version_failure_raises(tmp_path, monkeypatch, script):
    if script is not None:
        (tmp_path / "ngspice").write_text(script)
        (tmp_path / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    spice.ngspice_version.cache_clear()
    try:
        with pytest.raises(spice.SpiceError, match="ngspice"):
            spice.ngspice_version()
    finally:
        spice.ngspice_version.cache_clear()


STALL_LOG = (" Reference value :  1.32500e-09doAnalyses: TRAN:  Timestep too small; time = 1.4535e-09, timestep = "
             "6.25e-25: trouble with node \"vvss#branch\"\n\n\nrun simulation(s) aborted\n")


def test_aborted_run_names_the_time_ngspice_stalled_at(tmp_path, monkeypatch):
    """ngspice prints the stall on its progress line, well before its last lines."""
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\ncat <<'EOF'\n" + STALL_LOG + "EOF\nexit 1\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:/usr/bin:/bin")
    with pytest.raises(spice.SpiceError, match=r"exited 1: Timestep too small; time = 1\.4535e-09 \| .*aborted$"):
        spice.run_text("* deck\n.end\n", tmp_path / "run", "arc", tmp_path / "model.osdi")
    script.write_text("#!/bin/sh\necho 'run simulation(s) aborted'\nexit 1\n")
    with pytest.raises(spice.SpiceError, match=r"exited 1: run simulation\(s\) aborted$"):
        spice.run_text("* deck\n.end\n", tmp_path / "run", "arc", tmp_path / "model.osdi")


# --- the cache against a real ngspice run ----------------------------------------------------------

DIVIDER = """* resistor divider, its upper resistor from the included file
.include {param}
V1 in 0 1
R1 in out {{rtop}}
R2 out 0 1k
.control
op
print v(out)
.endc
.end
"""


def test_cached_run_follows_the_included_file(tmp_path, monkeypatch):
    from nequa import kit

    runs_file = tmp_path / "runs.txt"
    monkeypatch.setenv("NEQUA_STATS", str(runs_file))
    param = tmp_path / "param.sp"
    deck = DIVIDER.format(param=param)
    folder, cache, osdi = tmp_path / "run", tmp_path / "cache", kit.osdi_file()

    def vout():
        return spice.run(deck, folder, "divider", ["v(out)"], osdi, cache)["v(out)"]

    def runs():
        return len(runs_file.read_text().splitlines()) if runs_file.exists() else 0

    param.write_text(".param rtop=1k\n")
    assert vout() == pytest.approx(0.5, rel=1e-6)
    assert runs() == 1
    param.write_text(".param rtop=3k\n")
    assert vout() == pytest.approx(0.25, rel=1e-6)
    assert runs() == 2
    (folder / "divider.log").unlink()
    assert vout() == pytest.approx(0.25, rel=1e-6)
    assert runs() == 2 and not (folder / "divider.log").exists()
    param.write_text(".param rtop=1k\n")
    assert vout() == pytest.approx(0.5, rel=1e-6)
    assert runs() == 2


def test_cached_run_follows_an_indented_quoted_include(tmp_path):
    """ngspice runs the indented include, so the divider moves with it, and the cache must move too."""
    from nequa import kit

    (tmp_path / "upper part").mkdir()
    param = tmp_path / "upper part" / "param.sp"
    deck = DIVIDER.format(param=param).replace(f".include {param}", f' \t.INCLUDE "{param}"')
    folder, cache, osdi = tmp_path / "run", tmp_path / "cache", kit.osdi_file()
    param.write_text(".param rtop=1k\n")
    assert spice.run(deck, folder, "divider", ["v(out)"], osdi, cache)["v(out)"] == pytest.approx(0.5, rel=1e-6)
    param.write_text(".param rtop=3k\n")
    assert spice.run(deck, folder, "divider", ["v(out)"], osdi, cache)["v(out)"] == pytest.approx(0.25, rel=1e-6)


def test_printed_values_are_read_past_a_failed_measure():
    text = "v0_1               =  6.999e-01\nError: measure  t0_1_mid  : out of interval\nv0_2 = 1.2e-07\n"
    assert spice.printed_values(text) == {"v0_1": 0.6999, "v0_2": 1.2e-07}
    with pytest.raises(spice.SpiceError, match="out of interval"):
        spice.parse_output(text, ["v0_1"], "deck")


def test_cache_key_of_included_files_one_byte_apart(tmp_path):
    deck = ".include card.sp\nR1 a 0 1k\n.end\n"
    osdi = _osdi(tmp_path)
    for name, text in (("a", ".param rtop=1k\n"), ("b", ".param rtop=2k\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "card.sp").write_text(text)
    assert _key(deck, tmp_path / "a", osdi=osdi) != _key(deck, tmp_path / "b", osdi=osdi)


# --- cache entries ---------------------------------------------------------------------------------

@pytest.fixture
def cached_divider(tmp_path, monkeypatch):
    """The divider run once into a cache: (run again, the entry's path, its key, the first output)."""
    from nequa import kit

    param = tmp_path / "param.sp"
    param.write_text(".param rtop=1k\n")
    deck = DIVIDER.format(param=param)
    folder, cache, osdi = tmp_path / "run", tmp_path / "cache", kit.osdi_file()
    first = spice.run_text(deck, folder, "divider", osdi, cache)
    entries = list(cache.glob("*/*.out"))
    assert len(entries) == 1
    key = spice.cache_key(deck, folder, spice.spiceinit(osdi), osdi, spice.ngspice_version())
    assert entries[0].name == f"{key}.out"

    def no_ngspice(*args, **kwargs):
        raise AssertionError(f"ngspice was called on a cached deck: {args}")

    monkeypatch.setattr(spice.subprocess, "run", no_ngspice)
    return (lambda: spice.run(deck, folder, "divider", ["v(out)"], osdi, cache)), entries[0], key, first


def test_cache_hit_gives_the_same_values_without_ngspice(cached_divider):
    again, entry, key, first = cached_divider
    assert entry.read_bytes().startswith(f"nequa-spice-cache {key} {len(first.encode())}\n".encode())
    assert again()["v(out)"] == pytest.approx(0.5, rel=1e-6)
    assert spice.read_cache_entry(entry, key) == first


def _rewrite(entry, head, body):
    entry.write_bytes(head.encode() + body)


@pytest.mark.parametrize("damage", ["one byte short", "one byte long", "empty"])
def test_cache_entry_of_the_wrong_length_fails(cached_divider, damage):
    again, entry, key, first = cached_divider
    raw = entry.read_bytes()
    entry.write_bytes({"one byte short": raw[:-1], "one byte long": raw + b"\n", "empty": b""}[damage])
    with pytest.raises(spice.SpiceError, match=str(entry)):
        again()


def test_cache_entry_of_another_key_fails(cached_divider):
    again, entry, key, first = cached_divider
    other = ("0" if key[0] != "0" else "1") + key[1:]
    _rewrite(entry, f"nequa-spice-cache {other} {len(first.encode())}\n", first.encode())
    with pytest.raises(spice.SpiceError, match=f"holds key {other}, not {key}"):
        again()


@pytest.mark.parametrize("head", [
    "{key} {length}\n",
    "nequa-spice-cache {key}\n",
    "nequa-spice-cache {key} {length} extra\n",
    "nequa-spice-cache {key} twelve\n",
    "nequa-spice-cache  {key} {length}\n",
    "Circuit: * resistor divider\n",
], ids=["no-tag", "no-length", "extra-field", "word-length", "double-space", "bare-output"])
def test_cache_entry_with_a_garbled_head_fails(cached_divider, head):
    again, entry, key, first = cached_divider
    _rewrite(entry, head.format(key=key, length=len(first.encode())), first.encode())
    with pytest.raises(spice.SpiceError, match="no line 'nequa-spice-cache KEY LENGTH'"):
        again()


def test_cache_entry_with_no_newline_fails(cached_divider):
    again, entry, key, first = cached_divider
    _rewrite(entry, f"nequa-spice-cache {key} 0", b"")
    with pytest.raises(spice.SpiceError, match="no line"):
        again()


def test_unreadable_cache_entry_fails(cached_divider):
    again, entry, key, first = cached_divider
    entry.unlink()
    entry.mkdir()
    with pytest.raises(spice.SpiceError, match="unreadable"):
        again()


def test_cache_entry_that_is_not_text_fails(cached_divider):
    again, entry, key, first = cached_divider
    _rewrite(entry, f"nequa-spice-cache {key} 2\n", b"\xff\xfe")
    with pytest.raises(spice.SpiceError, match="not UTF-8"):
        again()


def test_local_includes_are_copied_and_named_bare(tmp_path):
    (tmp_path / "signoff").mkdir()
    header, cells = tmp_path / "signoff" / "header.spice", tmp_path / "signoff" / "cells.spice"
    header.write_text(".temp 25\n")
    cells.write_text(".subckt a x\n.ends\n")
    assert spice.local_includes(tmp_path / "run", header, cells) == [Path("header.spice"), Path("cells.spice")]
    assert (tmp_path / "run" / "cells.spice").read_text() == cells.read_text()
    header.write_text(".temp 100\n")
    spice.local_includes(tmp_path / "run", header, cells)
    assert (tmp_path / "run" / "header.spice").read_text() == ".temp 100\n"
    assert spice.local_includes(tmp_path / "signoff", header) == [Path("header.spice")]
    assert header.read_text() == ".temp 100\n"


def test_local_includes_of_a_missing_file_or_a_shared_name_fail(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    for folder in ("a", "b"):
        (tmp_path / folder / "cells.spice").write_text("* cells\n")
    with pytest.raises(spice.SpiceError, match="missing include"):
        spice.local_includes(tmp_path / "run", tmp_path / "a" / "absent.spice")
    with pytest.raises(spice.SpiceError, match="share a name"):
        spice.local_includes(tmp_path / "run", tmp_path / "a" / "cells.spice", tmp_path / "b" / "cells.spice")
