"""The six surface inputs, their physical ranges, and the kit card rewritten for one run."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nequa import kit, spice

MODEL_SUFFIX = {"R": "rvt", "L": "lvt", "SL": "slvt"}

DL_M = 2e-9              # x1: gate length offset on xl at x1 = +1
TFIN_REL = 0.10          # x2
TOX_REL = 0.05           # x3: eot and toxp
DPHIG_V = 0.050          # x4: n phig + dV, p phig - dV, so both |Vt| rise with x4
VDD_REL = 0.10           # x5
LOAD_FF = (0.72, 5.76)   # x6

# Non-critical card parameters: relative spread of the draws in the design runs (thesis Section 3.4,
# Example 1, equation 3.12).
NONCRITICAL = ("hfin", "nbody", "u0", "rdsw")
NONCRITICAL_SIGMA = 0.01
CRITICAL = ("xl", "tfin", "eot", "toxp", "phig")


class CardError(RuntimeError):
    """A kit card that cannot be rewritten: a model or parameter missing or given twice."""


@dataclass(frozen=True)
class Input:
    name: str
    what: str
    parameter: str
    low: float
    high: float
    unit: str
    applied: str


INPUTS = (
    Input("x1", "gate length", "xl", -DL_M * 1e9, DL_M * 1e9, "nm",
          "model card xl of the n and p models, nominal + 2 nm * x1"),
    Input("x2", "fin thickness", "tfin", -TFIN_REL * 100, TFIN_REL * 100, "%",
          "model card tfin of the n and p models, nominal * (1 + 0.10 * x2)"),
    Input("x3", "oxide thickness", "eot toxp", -TOX_REL * 100, TOX_REL * 100, "%",
          "model card eot and toxp of the n and p models, nominal * (1 + 0.05 * x3)"),
    Input("x4", "gate work function", "phig", -DPHIG_V * 1e3, DPHIG_V * 1e3, "mV",
          "model card phig, n nominal + 50 mV * x4, p nominal - 50 mV * x4"),
    Input("x5", "supply", "vdd", -VDD_REL * 100, VDD_REL * 100, "%",
          "supply source, corner VDD * (1 + 0.10 * x5)"),
    Input("x6", "output load", "load_ff", LOAD_FF[0], LOAD_FF[1], "fF",
          "load capacitor, 0.72 fF at x6 = -1 to 5.76 fF at x6 = +1"),
)
NAMES = tuple(i.name for i in INPUTS)
PHYSICAL = ("dl_nm", "tfin_pct", "tox_pct", "dphig_mv", "vdd_v", "load_ff")


def _check_x(x) -> np.ndarray:
    x = np.asarray(x, dtype=float)
    if x.shape != (len(INPUTS),) or not np.all(np.isfinite(x)):
        raise ValueError(f"a point has {len(INPUTS)} finite normalised inputs, got {x.tolist()}")
    return x


def vdd_v(x, corner: str) -> float:
    return kit.CORNERS[corner]["vdd"] * (1 + VDD_REL * _check_x(x)[4])


def load_ff(x) -> float:
    lo, hi = LOAD_FF
    return 0.5 * (lo + hi) + 0.5 * (hi - lo) * _check_x(x)[5]


def physical(x, corner: str) -> dict[str, float]:
    """Physical values of a normalised point."""
    x = _check_x(x)
    return {"dl_nm": DL_M * 1e9 * x[0], "tfin_pct": 100 * TFIN_REL * x[1], "tox_pct": 100 * TOX_REL * x[2],
            "dphig_mv": 1e3 * DPHIG_V * x[3], "vdd_v": vdd_v(x, corner), "load_ff": load_ff(x)}


def normalised(values: dict[str, float], corner: str) -> np.ndarray:
    """Normalised point of physical values (PHYSICAL names); a missing name is the nominal."""
    unknown = set(values) - set(PHYSICAL)
    if unknown:
        raise ValueError(f"unknown physical inputs {sorted(unknown)}; known: {', '.join(PHYSICAL)}")
    vdd0 = kit.CORNERS[corner]["vdd"]
    lo, hi = LOAD_FF
    x = np.array([values.get("dl_nm", 0.0) / (DL_M * 1e9), values.get("tfin_pct", 0.0) / (100 * TFIN_REL),
                  values.get("tox_pct", 0.0) / (100 * TOX_REL), values.get("dphig_mv", 0.0) / (1e3 * DPHIG_V),
                  (values.get("vdd_v", vdd0) / vdd0 - 1) / VDD_REL,
                  (values.get("load_ff", 0.5 * (lo + hi)) - 0.5 * (lo + hi)) / (0.5 * (hi - lo))])
    return _check_x(x)


def noncritical_draws(runs: int, seed: int) -> np.ndarray:
    """Relative deviations N(0, 1 %), shape (runs, 2, 4): per run, n then p model, NONCRITICAL order."""
    rng = np.random.default_rng(seed)
    return NONCRITICAL_SIGMA * rng.standard_normal((runs, 2, len(NONCRITICAL)))


def centred(draws: np.ndarray, groups: tuple[int, ...]) -> np.ndarray:
    """DRAWS with each parameter's sample mean taken off within each group of consecutive runs (GROUPS: the
    run count of each group, in order, together every run)."""
    draws = np.asarray(draws, dtype=float)
    if any(g < 1 for g in groups) or sum(groups) != len(draws):
        raise ValueError(f"groups {list(groups)} do not split {len(draws)} runs")
    out, start = np.empty_like(draws), 0
    for count in groups:
        block = draws[start:start + count]
        out[start:start + count] = block - block.mean(axis=0)
        start += count
    return out


def _model_blocks(text: str, models: list[str]) -> dict[str, tuple[int, int]]:
    starts = [(m.start(), m.group(1).lower()) for m in re.finditer(r"^\.model\s+(\S+)", text, re.M | re.I)]
    blocks = {}
    for n, (start, name) in enumerate(starts):
        end = starts[n + 1][0] if n + 1 < len(starts) else len(text)
        if name in models:
            if name in blocks:
                raise CardError(f"model {name} is given twice")
            blocks[name] = (start, end)
    missing = [m for m in models if m not in blocks]
    if missing:
        raise CardError(f"no model {', '.join(missing)}")
    return blocks


def _replace(block: str, param: str, change, model: str) -> str:
    pattern = re.compile(rf"(?<![\w])({param})(\s*=\s*)([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.I)
    found = pattern.findall(block)
    if len(found) != 1:
        raise CardError(f"model {model}: parameter {param} found {len(found)} times, expected once")
    return pattern.sub(lambda m: f"{m.group(1)}{m.group(2)}{change(float(m.group(3))):.10g}", block)


def rewrite_card(text: str, flavour: str, x, deviations=None) -> str:
    """The card TEXT with the flavour's n and p models set to point X; DEVIATIONS (2, 4) scale the
    non-critical parameters (None: nominal)."""
    x = _check_x(x)
    kit.check_flavour(flavour)
    models = [f"nmos_{MODEL_SUFFIX[flavour]}", f"pmos_{MODEL_SUFFIX[flavour]}"]
    dev = np.zeros((2, len(NONCRITICAL))) if deviations is None else np.asarray(deviations, dtype=float)
    if dev.shape != (2, len(NONCRITICAL)):
        raise ValueError(f"deviations have shape (2, {len(NONCRITICAL)}), got {dev.shape}")
    blocks = _model_blocks(text, models)
    out, last = [], 0
    for row, model in enumerate(models):
        start, end = blocks[model]
        block = text[start:end]
        sign = 1.0 if model.startswith("n") else -1.0
        block = _replace(block, "xl", lambda v: v + DL_M * x[0], model)
        block = _replace(block, "tfin", lambda v: v * (1 + TFIN_REL * x[1]), model)
        block = _replace(block, "eot", lambda v: v * (1 + TOX_REL * x[2]), model)
        block = _replace(block, "toxp", lambda v: v * (1 + TOX_REL * x[2]), model)
        block = _replace(block, "phig", lambda v: v + sign * DPHIG_V * x[3], model)
        for col, param in enumerate(NONCRITICAL):
            block = _replace(block, param, lambda v, d=dev[row, col]: v * (1 + d), model)
        out.append((start, end, block))
    pieces = []
    for start, end, block in sorted(out):
        pieces += [text[last:start], block]
        last = end
    pieces.append(text[last:])
    return "".join(pieces)


def write_header(corner: str, flavour: str, x, deviations, folder: Path) -> Path:
    """The run's card and header in FOLDER: the corner's kit card at point X, its temperature, the point's VDD."""
    folder.mkdir(parents=True, exist_ok=True)
    source = kit.model_card(corner)
    card = folder / "card.pm"
    try:
        card.write_text(f"* {source.name} rewritten by nequa.params\n"
                        + rewrite_card(source.read_text(), flavour, x, deviations))
    except CardError as err:
        raise CardError(f"{source}: {err}") from err
    header = folder / "header.sp"
    header.write_text(spice.render("header.sp", corner=corner, model_card=card,
                                   temp_c=kit.CORNERS[corner]["temp"], vdd_v=f"{vdd_v(x, corner):.6g}"))
    return header
