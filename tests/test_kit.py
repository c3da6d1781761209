"""nequa.kit: kit files where they lie, missing or garbled ones named, cell netlists, LEF area, kit name."""
import gzip
import re

import pytest

from nequa import kit


@pytest.mark.parametrize("call, named", [
    (lambda: kit.netlist_file("R"), "asap7/netlist/asap7sc7p5t_28_R.sp"),
    (lambda: kit.model_card("ss"), "asap7/models/ngspice/7nm_SS.pm"),
    (kit.osdi_file, "asap7/models/osdi/bsimcmg.osdi"),
])
def test_missing_kit_file_is_named(monkeypatch, tmp_path, call, named):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="missing kit file") as info:
        call()
    assert str(tmp_path / named) in str(info.value)


@pytest.mark.parametrize("call, named", [
    (lambda: kit.kit_liberty("INVx1", "R", "tt"), "lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_*.lib.gz"),
    (lambda: kit.lef_file("R"), "lef/asap7sc7p5t_28_R_1x_*.lef"),
])
def test_missing_platform_file_is_named(monkeypatch, tmp_path, call, named):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(kit.KitError) as info:
        call()
    assert str(tmp_path / "platforms" / "asap7" / named) in str(info.value)


def test_unset_pdk_root_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match=r"\$PDK_ROOT is not set"):
        kit.model_card("tt")


def _fake_kit_liberty(tmp_path, monkeypatch, data: bytes):
    folder = tmp_path / "platforms" / "asap7" / "lib" / "NLDM"
    folder.mkdir(parents=True)
    path = folder / "asap7sc7p5t_INVBUF_RVT_TT_nldm_000000.lib.gz"
    path.write_bytes(data)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    return path


GARBLED = b'library (x) {\n  time_unit : "1ps";\n  capacitive_load_unit (1,ff;\n  cell (INVx1_ASAP7_75t_R) {\n  }\n}\n'


@pytest.mark.parametrize("data, said", [
    (gzip.compress(GARBLED, mtime=0), "garbled kit Liberty"),
    (b"not gzip at all\n", "unreadable kit Liberty"),
    (gzip.compress(b'library (x) {\n  time_unit : "1ps";\n}\n', mtime=0), "has no cell group"),
])
def test_garbled_kit_liberty_header_is_named(tmp_path, monkeypatch, data, said):
    path = _fake_kit_liberty(tmp_path, monkeypatch, data)
    with pytest.raises(kit.KitError, match=said) as info:
        kit.header("INVx1", "R", "tt")
    assert str(path) in str(info.value)


def test_real_kit_header_units():
    hdr = kit.header("INVx1", "R", "tt")
    assert hdr.attrs["time_unit"] == "1ps"
    assert hdr.attrs["capacitive_load_unit"] == "1,ff"
    assert float(hdr.attrs["nom_voltage"]) == 0.7


def test_cell_subckt_renames_m_cards_and_drops_w():
    text = kit.cell_subckt("INVx1_ASAP7_75t_R")
    lines = text.splitlines()
    assert ".subckt INVx1_ASAP7_75t_R VSS VDD A Y" in lines
    assert any(line.startswith(".subckt PM_INVx1_ASAP7_75t_R%") for line in lines)
    devices = [line for line in lines if re.match(r"N\w*\s", line)]
    assert len(devices) >= 2
    assert not [line for line in lines if re.match(r"M\w*\s", line)]
    for line in devices:
        assert not re.search(r"\sW=", line, re.I), line
        assert "nfin=" in line
    assert any("nmos_rvt" in d for d in devices) and any("pmos_rvt" in d for d in devices)


def test_cell_subckt_of_an_absent_cell_raises():
    with pytest.raises(kit.KitError, match="INVx99_ASAP7_75t_R"):
        kit.cell_subckt("INVx99_ASAP7_75t_R")


def test_area_from_lef():
    assert kit.area_um2("INVx1_ASAP7_75t_R") == pytest.approx(0.162 * 0.27, abs=1e-9)


def test_unknown_kit_raises():
    kit.check_kit("asap7")
    with pytest.raises(kit.KitError, match="'nokit'"):
        kit.check_kit("nokit")


@pytest.mark.parametrize("size", ["", "  SIZE 0.162 BY ;\n", "  SIZE 0.1.62 BY 0.27 ;\n"],
                         ids=["no-size", "no-height", "garbled-width"])
def test_lef_macro_without_a_size_is_named(tmp_path, monkeypatch, size):
    folder = tmp_path / "platforms" / "asap7" / "lef"
    folder.mkdir(parents=True)
    path = folder / "asap7sc7p5t_28_R_1x_test.lef"
    path.write_text("VERSION 5.8 ;\nMACRO INVx1_ASAP7_75t_R\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n" + size
                    + "  SITE asap7sc7p5t ;\nEND INVx1_ASAP7_75t_R\nEND LIBRARY\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(kit.KitError, match="no SIZE") as info:
        kit.area_um2("INVx1_ASAP7_75t_R")
    assert str(path) in str(info.value)


def test_cell_ports_are_read_once_and_again_when_the_netlist_changes(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".SUBCKT INVx1_ASAP7_75t_R VSS VDD A Y\n.ENDS\n")
    monkeypatch.setattr(kit, "netlist_file", lambda flavour: netlist)
    ports = kit.cell_ports("INVx1_ASAP7_75t_R")
    assert ports == ["VSS", "VDD", "A", "Y"]
    ports.append("X")
    assert kit.cell_ports("INVx1_ASAP7_75t_R") == ["VSS", "VDD", "A", "Y"]
    netlist.write_text(".SUBCKT INVx1_ASAP7_75t_R VDD VSS A Y\n.ENDS\n.subckt BUFx4_ASAP7_75t_R VSS VDD A Y\n.ends\n")
    assert kit.cell_ports("INVx1_ASAP7_75t_R") == ["VDD", "VSS", "A", "Y"]
    assert kit.cell_ports("BUFx4_ASAP7_75t_R") == ["VSS", "VDD", "A", "Y"]
    with pytest.raises(kit.KitError, match="NAND2xp5_ASAP7_75t_R is not in"):
        kit.cell_ports("NAND2xp5_ASAP7_75t_R")
