"""ASAP7 kit access: cell netlists with their parasitics, model cards per corner, Liberty header, LEF area.

Kit files are read where they lie ($PDK_ROOT/asap7 and the flow's $FLOW_HOME/platforms/asap7) and never
copied into the repository. Only the header values of the kit Liberty are read; no table.
"""
from __future__ import annotations

import functools
import gzip
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

KIT = "asap7"
FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}

# The kit Liberty's own operating conditions, as the locked corners give them
CORNERS = {
    "tt": {"card": "7nm_TT.pm", "lib": "TT", "vdd": 0.70, "temp": 25.0},
    "ss": {"card": "7nm_SS.pm", "lib": "SS", "vdd": 0.63, "temp": 100.0},
    "ff": {"card": "7nm_FF.pm", "lib": "FF", "vdd": 0.77, "temp": 0.0},
}

# The kit Liberty file group that holds each cell kind.
LIB_GROUP = {"INVx1": "INVBUF", "BUFx4": "INVBUF", "NAND2xp5": "SIMPLE", "XOR2xp5": "SIMPLE",
             "MAJIxp5": "SIMPLE", "AOI22xp33": "AO"}


class KitError(RuntimeError):
    """A kit file is missing or unreadable, or a name is not the kit's."""


def _env_dir(var: str) -> Path:
    value = os.environ.get(var)
    if not value:
        raise KitError(f"${var} is not set; it must name the folder that holds the {KIT} kit")
    return Path(value)


def kit_root() -> Path:
    return _env_dir("PDK_ROOT") / KIT


def platform_root() -> Path:
    return _env_dir("FLOW_HOME") / "platforms" / KIT


def check_kit(kit: str) -> None:
    if kit != KIT:
        raise KitError(f"unknown kit '{kit}': NEQUA characterises '{KIT}' only")


def check_flavour(flavour: str) -> None:
    if flavour not in FLAVOURS:
        raise KitError(f"unknown flavour '{flavour}': the kit's are {', '.join(FLAVOURS)}")


def check_corner(corner: str) -> None:
    if corner not in CORNERS:
        raise KitError(f"unknown corner '{corner}': the kit's are {', '.join(CORNERS)}")


def _must_exist(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"missing kit file for {what}: {path}")
    return path


def netlist_file(flavour: str) -> Path:
    check_flavour(flavour)
    return _must_exist(kit_root() / "netlist" / f"asap7sc7p5t_28_{flavour}.sp", f"flavour {flavour}")


def model_card(corner: str) -> Path:
    check_corner(corner)
    return _must_exist(kit_root() / "models" / "ngspice" / CORNERS[corner]["card"], f"corner {corner}")


def osdi_file() -> Path:
    return _must_exist(kit_root() / "models" / "osdi" / "bsimcmg.osdi", "the BSIM-CMG OSDI model")


def cell_name(kind: str, flavour: str) -> str:
    return f"{kind}_ASAP7_75t_{flavour}"


def split_cell_name(name: str) -> tuple[str, str]:
    m = re.fullmatch(r"(\w+?)_ASAP7_75t_(R|L|SL)", name)
    if not m:
        raise KitError(f"'{name}' is not an ASAP7 7.5-track cell name (KIND_ASAP7_75t_FLAVOUR)")
    return m.group(1), m.group(2)


def _device_line(line: str) -> str:
    """Kit M-card to an OSDI instance: name prefixed N, W= dropped (BSIM-CMG takes NFIN)."""
    line = "N" + line
    return re.sub(r"\s+[Ww]=\S+", "", line)


def cell_subckt(name: str, flavour: str | None = None) -> str:
    """The subcircuit NAME and every PM_NAME%... parasitic subcircuit, from the kit .sp, ready for ngspice."""
    kind, fl = split_cell_name(name)
    path = netlist_file(flavour or fl)
    out: list[str] = []
    keep = False
    found = False
    for raw in path.read_text().splitlines():
        if raw.lower().startswith(".subckt "):
            sub = raw.split()[1]
            keep = sub == name or sub.startswith(f"PM_{name}%")
            found = found or sub == name
        if keep:
            out.append(_device_line(raw) if re.match(r"M\w*\s", raw) else raw)
            if raw.lower().startswith(".ends"):
                keep = False
    if not found:
        raise KitError(f"cell {name} is not in {path}")
    return "\n".join(out) + "\n"


def subckt_ports(netlist_text: str) -> dict[str, list[str]]:
    """Ports of every subcircuit of a netlist, parasitic PM_ subcircuits aside."""
    out = {}
    for line in netlist_text.splitlines():
        if line.lstrip()[:7].lower() != ".subckt":
            continue
        parts = line.split()
        if len(parts) > 2 and parts[0].lower() == ".subckt" and not parts[1].startswith("PM_"):
            out[parts[1]] = parts[2:]
    return out


@functools.lru_cache(maxsize=16)
def _ports_of_file(path: str, mtime_ns: int, size: int) -> dict[str, list[str]]:
    """subckt_ports of the netlist PATH, read once for each version of the file."""
    return subckt_ports(Path(path).read_text())


def cell_ports(name: str) -> list[str]:
    """Port order of the kit subcircuit (e.g. VSS VDD A B Y)."""
    kind, fl = split_cell_name(name)
    path = netlist_file(fl)
    stat = path.stat()
    ports = _ports_of_file(str(path), stat.st_mtime_ns, stat.st_size).get(name)
    if ports is None:
        raise KitError(f"cell {name} is not in {path}")
    return list(ports)


def write_netlist(name: str, out_dir: Path) -> Path:
    """Write the prepared cell netlist to OUT_DIR/FLAVOUR/NAME.sp and return its path."""
    _, flavour = split_cell_name(name)
    target = out_dir / flavour / f"{name}.sp"
    target.parent.mkdir(parents=True, exist_ok=True)
    text = f"* {name} from {netlist_file(flavour).name}: M cards renamed N, W= dropped\n" + cell_subckt(name)
    tmp = target.with_suffix(".sp.tmp")
    tmp.write_text(text)
    tmp.rename(target)
    return target


def kit_liberty(kind: str, flavour: str, corner: str) -> Path:
    """The kit's NLDM Liberty (gzip) that holds KIND in FLAVOUR at CORNER."""
    check_flavour(flavour)
    check_corner(corner)
    group = LIB_GROUP.get(kind)
    if group is None:
        raise KitError(f"unknown cell kind '{kind}'")
    folder = platform_root() / "lib" / "NLDM"
    pattern = f"asap7sc7p5t_{group}_{FLAVOURS[flavour]}_{CORNERS[corner]['lib']}_nldm_*.lib.gz"
    found = sorted(folder.glob(pattern))
    if not found:
        raise KitError(f"missing kit Liberty {folder / pattern}")
    return found[0]


@dataclass(frozen=True)
class Header:
    """The kit Liberty header values NEQUA writes again."""
    source: str
    attrs: dict
    templates: dict  # template name -> (variable_1, index_1, variable_2, index_2)


HEADER_ATTRS = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "nom_process", "nom_temperature", "nom_voltage",
    "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
    "output_threshold_pct_rise", "slew_derate_from_library", "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
)


def _header_text(path: Path) -> str:
    try:
        with gzip.open(path, "rt") as fh:
            text = fh.read()
    except (OSError, EOFError) as err:
        raise KitError(f"unreadable kit Liberty {path}: {err}") from err
    cut = text.find("\n  cell (")
    if cut < 0:
        raise KitError(f"kit Liberty {path} has no cell group")
    return text[:cut] + "\n}\n"


def read_header(path: Path) -> Header:
    """Header of a kit Liberty: units, thresholds, nominal conditions and the 7x7 template indices."""
    try:
        lib = parse_liberty(_header_text(path))
    except KitError:
        raise
    except Exception as err:  # the parser raises its own lark errors
        raise KitError(f"garbled kit Liberty {path}: {err}") from err
    attrs = {}
    for key in HEADER_ATTRS:
        value = lib.get(key)
        if value is None:
            raise KitError(f"kit Liberty {path} has no '{key}'")
        attrs[key] = str(value).strip('"')
    cap = lib.get("capacitive_load_unit")
    if cap is None:
        raise KitError(f"kit Liberty {path} has no 'capacitive_load_unit'")
    attrs["capacitive_load_unit"] = f"{float(cap[0]):g},{str(cap[1]).strip(chr(34))}"
    if attrs["time_unit"] != "1ps" or attrs["capacitive_load_unit"] != "1,ff":
        raise KitError(f"kit Liberty {path}: NEQUA expects 1ps and 1ff units, found "
                       f"{attrs['time_unit']} and {attrs['capacitive_load_unit']}")
    templates = {}
    for group in list(lib.get_groups("lu_table_template")) + list(lib.get_groups("power_lut_template")):
        name = str(group.args[0])
        entry = []
        for k in ("1", "2"):
            var = group.get(f"variable_{k}")
            if var is None:
                continue
            entry.append(str(var))
            entry.append([float(v) for v in group.get_array(f"index_{k}")[0]])
        templates[name] = tuple(entry)
    for name in ("delay_template_7x7_x1", "power_template_7x7_x1"):
        if name not in templates:
            raise KitError(f"kit Liberty {path} has no template {name}")
    return Header(source=path.name, attrs=attrs, templates=templates)


def header(kind: str, flavour: str, corner: str) -> Header:
    return read_header(kit_liberty(kind, flavour, corner))


def lef_file(flavour: str) -> Path:
    check_flavour(flavour)
    folder = platform_root() / "lef"
    found = sorted(folder.glob(f"asap7sc7p5t_28_{flavour}_1x_*.lef"))
    if not found:
        raise KitError(f"missing kit LEF {folder}/asap7sc7p5t_28_{flavour}_1x_*.lef")
    return found[0]


def area_um2(name: str) -> float:
    """Cell area from the kit LEF SIZE (um x um)."""
    _, flavour = split_cell_name(name)
    path = lef_file(flavour)
    text = path.read_text()
    m = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    if not m:
        raise KitError(f"cell {name} is not in {path}")
    size = re.search(r"^\s*SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;", m.group(1), re.M)
    if not size:
        raise KitError(f"cell {name} has no SIZE W BY H ; in {path}")
    return round(float(size.group(1)) * float(size.group(2)), 6)
