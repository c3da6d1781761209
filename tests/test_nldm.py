"""nequa.nldm without ngspice: kit grids, arcs and their conditions, bilinear interpolation, the refinement step,
default arcs and the mapping of one run's measurements to table entries."""
import gzip
import math

import numpy as np
import pytest

from nequa import kit, nldm, spice
from nequa.cells import KINDS, evaluate

SLEWS_KIT = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
LOADS_FROM = {"INVx1": 0.72, "BUFx4": 2.88, "NAND2xp5": 0.36, "AOI22xp33": 0.36, "XOR2xp5": 0.36, "MAJIxp5": 0.36}


# KIT GRIDS

@pytest.mark.parametrize("kind, flavour, corner", [
    (kind, flavour, corner) for kind in sorted(KINDS)
    for flavour, corner in (("R", "ff"), ("L", "tt"), ("SL", "ss"))
] + [("NAND2xp5", "R", "tt"), ("XOR2xp5", "R", "ss")])
def test_kit_grid_of_each_cell(kind, flavour, corner):
    cell = kit.cell_name(kind, flavour)
    path = kit.kit_liberty(kind, flavour, corner)
    grid = nldm.read_kit_grid(path, cell)
    assert grid.slews_ps == SLEWS_KIT
    assert grid.loads_ff == tuple(LOADS_FROM[kind] * 2 ** k for k in range(7))


def test_simple_rvt_ff_has_no_x1_template_but_its_cells_have_grids():
    path = kit.kit_liberty("NAND2xp5", "R", "ff")
    assert "SIMPLE_RVT_FF" in path.name
    with gzip.open(path, "rt") as fh:
        assert "delay_template_7x7_x1" not in fh.read()
    assert nldm.read_kit_grid(path, "NAND2xp5_ASAP7_75t_R").loads_ff[0] == 0.36


def test_added_slews_merged_in_order():
    grid = nldm.with_added_slews(nldm.Grid(SLEWS_KIT, (0.72, 1.44)))
    assert grid.slews_ps == (5.0, 10.0, 20.0, 40.0, 80.0, 120.0, 160.0, 240.0, 320.0)
    assert grid.loads_ff == (0.72, 1.44)
    assert nldm.with_added_slews(grid) == grid


def test_loads_halve_down_to_the_smallest_pin():
    """INVx1 0.36 and 0.18 fF, the 0.36 fF cells 0.18 fF and BUFx4 1.44 down to 0.18 fF, with the smallest pin
    about 0.3 fF; a floor on a load stops there, one just below it adds the next."""
    inv, nand, buf = (nldm.Grid(SLEWS_KIT, loads) for loads in ((0.72, 1.44), (0.36, 0.72), (2.88, 5.76)))
    assert nldm.with_added_loads(inv, 0.30).loads_ff == (0.18, 0.36, 0.72, 1.44)
    assert nldm.with_added_loads(nand, 0.30).loads_ff == (0.18, 0.36, 0.72)
    assert nldm.with_added_loads(buf, 0.30).loads_ff == (0.18, 0.36, 0.72, 1.44, 2.88, 5.76)
    assert nldm.with_added_loads(inv, 0.36).loads_ff == (0.36, 0.72, 1.44)
    assert nldm.with_added_loads(inv, 0.3599).loads_ff == (0.18, 0.36, 0.72, 1.44)
    assert nldm.with_added_loads(inv, 0.72) == inv
    assert nldm.with_added_loads(inv, 0.30).slews_ps == SLEWS_KIT
    for bad in (0.0, -0.3, float("nan")):
        with pytest.raises(nldm.NldmError, match="not a positive number"):
            nldm.with_added_loads(inv, bad)


CELL_TEXT = """library (x) {
  cell (INVx1_ASAP7_75t_R) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_template_7x7_x1) {
          index_1 ("%s");
          index_2 ("%s");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
"""


def _kit_file(tmp_path, text, name="kit.lib.gz"):
    path = tmp_path / name
    path.write_bytes(gzip.compress(text.encode()))
    return path


def test_grid_from_a_small_kit_file(tmp_path):
    path = _kit_file(tmp_path, CELL_TEXT % ("5, 10", "0.72, 1.44"))
    assert nldm.read_kit_grid(path, "INVx1_ASAP7_75t_R") == nldm.Grid((5.0, 10.0), (0.72, 1.44))


@pytest.mark.parametrize("index_1, index_2, said", [
    ("5, ten", "0.72, 1.44", "garbled index_1"),
    ("5, 10", "1.44, 0.72", "index_2 .* not positive and increasing"),
    ("5, 10", "", "garbled index_2"),
])
def test_garbled_index_fails_naming_the_file(tmp_path, index_1, index_2, said):
    path = _kit_file(tmp_path, CELL_TEXT % (index_1, index_2))
    with pytest.raises(kit.KitError, match=said) as info:
        nldm.read_kit_grid(path, "INVx1_ASAP7_75t_R")
    assert str(path) in str(info.value)


def test_missing_index_fails_naming_the_file(tmp_path):
    path = _kit_file(tmp_path, (CELL_TEXT % ("5, 10", "0.72, 1.44")).replace('index_2 ("0.72, 1.44");', ""))
    with pytest.raises(kit.KitError, match="has no index_2") as info:
        nldm.read_kit_grid(path, "INVx1_ASAP7_75t_R")
    assert str(path) in str(info.value)


def test_cell_without_timing_table_fails_naming_the_file(tmp_path):
    text = 'library (x) {\n  cell (INVx1_ASAP7_75t_R) {\n    area : 1;\n    pin (A) { direction : input; }\n  }\n}\n'
    path = _kit_file(tmp_path, text)
    with pytest.raises(kit.KitError, match="has no timing table") as info:
        nldm.read_kit_grid(path, "INVx1_ASAP7_75t_R")
    assert str(path) in str(info.value)


def test_unknown_cell_and_unreadable_file(tmp_path):
    path = _kit_file(tmp_path, CELL_TEXT % ("5, 10", "0.72, 1.44"))
    with pytest.raises(kit.KitError, match="NAND2xp5_ASAP7_75t_R is not in the kit Liberty"):
        nldm.read_kit_grid(path, "NAND2xp5_ASAP7_75t_R")
    plain = tmp_path / "not.lib.gz"
    plain.write_text("not gzip")
    with pytest.raises(kit.KitError, match="unreadable kit Liberty"):
        nldm.read_kit_grid(plain, "INVx1_ASAP7_75t_R")
    with pytest.raises(kit.KitError, match="no closing brace"):
        nldm.read_kit_grid(_kit_file(tmp_path, "cell (INVx1_ASAP7_75t_R) {\n timing () {", "cut.lib.gz"),
                           "INVx1_ASAP7_75t_R")


def test_unknown_cell_or_corner_is_refused():
    with pytest.raises(kit.KitError, match="unknown corner"):
        nldm.cell_grid("INVx1_ASAP7_75t_R", "nocorner", 0.18)
    with pytest.raises(kit.KitError, match="not an ASAP7 7.5-track cell name"):
        nldm.cell_grid("INVx1_nokit", "tt", 0.18)


# ARCS

def test_arcs_of_each_kind():
    count = {kind: len(nldm.arcs_of(k)) for kind, k in KINDS.items()}
    assert count == {"INVx1": 1, "BUFx4": 1, "NAND2xp5": 2, "AOI22xp33": 12, "XOR2xp5": 4, "MAJIxp5": 6}
    xor = nldm.arcs_of(KINDS["XOR2xp5"])
    assert [(a.pin, a.when, a.sdf_cond, a.sense) for a in xor] == [
        ("A", "!B", "~B", "positive_unate"), ("A", "B", "B", "negative_unate"),
        ("B", "!A", "~A", "positive_unate"), ("B", "A", "A", "negative_unate")]
    maj = nldm.arcs_of(KINDS["MAJIxp5"])
    assert [(a.pin, a.sdf_cond) for a in maj][:2] == [("A", "~B & C"), ("A", "B & ~C")]
    assert all(not a.sdf_cond.startswith("(") for a in maj)
    inv, = nldm.arcs_of(KINDS["INVx1"])
    assert (inv.when, inv.sdf_cond, inv.sense, inv.name) == ("", "", "negative_unate", "A")


def test_start_state_holds_the_pin_low():
    arc = nldm.arcs_of(KINDS["AOI22xp33"])[0]
    state = nldm.start_state(KINDS["AOI22xp33"], arc)
    assert state.values == (("A1", 0), ("A2", 1), ("B1", 0), ("B2", 0))


def test_edge_states_are_static_states_shared_between_arcs():
    kind = KINDS["AOI22xp33"]
    pairs = [nldm.edge_states(kind, arc) for arc in nldm.arcs_of(kind)]
    low, high = pairs[0]
    assert (low.name, high.name, high.when) == ("s0100", "s1100", "A1 & A2 & !B1 & !B2")
    states = {s.name for pair in pairs for s in pair}
    assert len(pairs) * 2 == 24 and len(states) == 14   # s0000 and s1111 sensitise no pin
    for arc, (low, high) in zip(nldm.arcs_of(kind), pairs):
        assert evaluate(kind.function, high.as_dict()) is arc.positive
        assert evaluate(kind.function, low.as_dict()) is not arc.positive


# INTERPOLATION

SLEWS = (10.0, 20.0, 40.0)
LOADS = (1.0, 2.0, 5.0)
TABLE = [[1.0, 2.0, 7.0],
         [3.0, 5.0, 11.0],
         [4.0, 9.0, 20.0]]


def test_bilinear_on_grid_points():
    for i, s in enumerate(SLEWS):
        for j, c in enumerate(LOADS):
            assert nldm.bilinear(SLEWS, LOADS, TABLE, s, c) == TABLE[i][j]


def test_bilinear_off_grid_in_both_axes_first_interval():
    # u = 0.25 along slew, v = 0.5 along load; four corners 1, 2, 3, 5
    expected = 0.75 * 0.5 * 1 + 0.25 * 0.5 * 3 + 0.75 * 0.5 * 2 + 0.25 * 0.5 * 5
    assert nldm.bilinear(SLEWS, LOADS, TABLE, 12.5, 1.5) == pytest.approx(expected)


def test_bilinear_in_the_last_interval_of_both_axes():
    # slew 35 in [20, 40]: u = 0.75; load 4.4 in [2, 5]: v = 0.8; corners 5, 11, 9, 20
    expected = 0.25 * 0.2 * 5 + 0.75 * 0.2 * 9 + 0.25 * 0.8 * 11 + 0.75 * 0.8 * 20
    assert nldm.bilinear(SLEWS, LOADS, TABLE, 35.0, 4.4) == pytest.approx(expected)
    assert nldm.bilinear(SLEWS, LOADS, TABLE, 40.0, 5.0) == 20.0


def test_bilinear_refuses_points_outside_and_a_misfit_table():
    with pytest.raises(nldm.NldmError, match="outside the grid"):
        nldm.bilinear(SLEWS, LOADS, TABLE, 41.0, 2.0)
    with pytest.raises(nldm.NldmError, match="outside the grid"):
        nldm.bilinear(SLEWS, LOADS, TABLE, 20.0, 0.5)
    with pytest.raises(nldm.NldmError, match="is not 3 x 3"):
        nldm.bilinear(SLEWS, LOADS, [row[:2] for row in TABLE], 20.0, 2.0)


def test_miss_ratio_bound_is_5_pct_or_2_ps():
    assert nldm.miss_ratio(101.0, 100.0) == pytest.approx(0.2)     # 5 ps bound
    assert nldm.miss_ratio(11.0, 10.0) == pytest.approx(0.5)       # 2 ps bound
    assert nldm.miss_ratio(9.0, 10.0) == nldm.miss_ratio(11.0, 10.0)


# REFINEMENT

def _drive(refinement, function, **others):
    """Run the refinement to its end on a synthetic FUNCTION(slew, load) -> value of every table of arc A, and
    of the arcs OTHERS (name=function) beside it."""
    functions = {"A": function, **others}
    while not refinement.done:
        for point in refinement.wanted():
            refinement.give(point, {arc: {name: f(*point) for name in nldm.TABLES} for arc, f in functions.items()})
        refinement.step()
    return refinement


GRID = nldm.Grid((10.0, 20.0, 40.0, 80.0), (1.0, 2.0, 4.0))


def _bend_in_slew(slew, load):
    """Linear except a sharp rise between 20 and 40 ps: a bend in one slew interval only."""
    base = 50.0 + slew + 10.0 * load
    return base + (60.0 if 30.0 <= slew <= 40.0 else 60.0 * max(0.0, slew - 30.0) / 10.0 if slew > 40 else 0.0)


def _tent_in_slew(slew, load):
    return 100.0 + 10.0 * load + 40.0 * max(0.0, 1.0 - abs(slew - 30.0) / 10.0)


def _tent_in_load(slew, load):
    return 100.0 + slew + 40.0 * max(0.0, 1.0 - abs(load - 3.0) / 1.0)


def test_linear_table_adds_nothing():
    ref = _drive(nldm.Refinement(GRID), lambda s, c: 10.0 + 2.0 * s + 30.0 * c)
    assert (ref.rounds, ref.added_slews, ref.added_loads) == (0, [], [])
    assert ref.worst_before["ratio"] == pytest.approx(0.0, abs=1e-12)
    assert ref.grid == GRID


def test_bend_in_one_slew_interval_adds_that_slew_and_nothing_else():
    ref = _drive(nldm.Refinement(GRID), _tent_in_slew)
    assert ref.added_slews[0] == 30.0
    assert ref.added_loads == []
    assert 30.0 in ref.grid.slews_ps and ref.grid.loads_ff == GRID.loads_ff
    assert ref.worst_before["slew_ps"] == 30.0
    assert ref.worst_after["ratio"] < ref.worst_before["ratio"]


def test_bend_in_one_load_interval_adds_that_load_and_nothing_else():
    ref = _drive(nldm.Refinement(GRID), _tent_in_load)
    assert ref.added_loads == [3.0]
    assert ref.added_slews == []
    assert ref.grid.slews_ps == GRID.slews_ps
    assert ref.worst_after["ratio"] == pytest.approx(0.0, abs=1e-12)


def _kink_at_16(height):
    """Flat to 16 ps, then rising by HEIGHT every 4 ps: the first round adds 15 ps, the second 17.5 ps, and the
    last centre (16.25 ps) is still missed by HEIGHT / 8 on a value of 100 + HEIGHT / 16."""
    return lambda s, c: 100.0 + height * max(0.0, s - 16.0) / 4.0


def height_at(share):
    """The kink height whose last centre after two rounds misses by SHARE of 5 % of its own value."""
    return 5.0 * share / (0.125 - 0.003125 * share)


def first_height_at(share):
    """The kink height whose centre at 15 ps misses by SHARE of 5 % of 100 before any round."""
    return 10.0 * share


def test_two_rounds_at_most_and_the_last_centre_judged():
    ref = _drive(nldm.Refinement(nldm.Grid((10.0, 20.0, 40.0, 80.0), (1.0, 2.0, 4.0))), _kink_at_16(height_at(3.0)))
    assert ref.rounds == nldm.REFINE_ROUNDS == 2
    assert (ref.added_slews, ref.added_loads, ref.refused) == ([15.0, 17.5], [], "")
    assert ref.worst_after["slew_ps"] == 16.25 and ref.worst_after["ratio"] == pytest.approx(3.0)
    record = ref.record()
    assert record["rounds"] == 2 and record["worst_centre_after"] == ref.worst_after
    _, failure = nldm.judge_centres(ref)
    assert failure.startswith("refinement: after 2 rounds the worst centre 3.00 of max(5 %, 2 ps), arc A ")


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
def test_last_round_just_inside_and_just_past_the_bound(share, fails):
    ref = _drive(nldm.Refinement(nldm.Grid((10.0, 20.0, 40.0, 80.0), (1.0, 2.0, 4.0))), _kink_at_16(height_at(share)))
    assert ref.rounds == 2 and ref.worst_after["ratio"] == pytest.approx(share)
    worst, failure = nldm.judge_centres(ref)
    assert worst["arc"] == "A" and bool(failure) is fails
    if fails:
        assert "1.01 of max(5 %, 2 ps), arc A " in failure and " at 16.25 ps, 1.5 fF" in failure


def test_a_third_added_slew_is_refused():
    ref = _drive(nldm.Refinement(GRID), lambda s, c: 100.0 * math.sin(s / 3.0) ** 2 + 200.0 + c)
    assert ref.done and ref.rounds == 1 and len(ref.added_slews) == 2
    assert ref.refused.startswith("round 2 would make ") and "added slews" in ref.refused
    assert ref.grid.slews_ps == tuple(sorted(GRID.slews_ps + tuple(ref.added_slews)))
    _, failure = nldm.judge_centres(ref)
    assert failure.startswith("refinement refused: round 2 would make ")
    assert f"worst centre {ref.worst_after['ratio']:.2f}" in failure


def test_a_third_added_load_is_refused():
    ref = _drive(nldm.Refinement(nldm.Grid((10.0, 20.0), (1.0, 2.0, 4.0, 8.0, 16.0))),
                 lambda s, c: 100.0 + 60.0 * math.sin(c * 2.0) ** 2)
    assert ref.refused and "added loads" in ref.refused and ref.added_slews == []


def test_two_added_slews_in_one_round_are_allowed():
    def two_tents(s, c):
        return 100.0 + 40.0 * max(0.0, 1.0 - abs(s - 15.0) / 5.0) + 40.0 * max(0.0, 1.0 - abs(s - 60.0) / 20.0)
    ref = _drive(nldm.Refinement(GRID), two_tents)
    assert ref.added_slews == [15.0, 60.0] and not ref.refused


@pytest.mark.parametrize("order", ["B worse", "C worse"])
def test_other_arc_that_misses_more_is_the_cell_figure_in_both_orders(order):
    grid = nldm.Grid((10.0, 20.0, 40.0, 80.0), (1.0, 2.0, 4.0))
    heights = {"B": first_height_at(0.3), "C": first_height_at(0.45)} if order == "C worse" else \
        {"B": first_height_at(0.45), "C": first_height_at(0.3)}
    ref = _drive(nldm.Refinement(grid), lambda s, c: 100.0, **{arc: _kink_at_16(h) for arc, h in heights.items()})
    assert ref.rounds == 0
    worst, failure = nldm.judge_centres(ref)
    assert worst["arc"] == order[0] and worst["ratio"] == pytest.approx(0.45) and failure == ""
    assert (worst["slew_ps"], worst["load_ff"]) == (15.0, 1.5)


def test_other_arc_that_misses_is_refined_and_judged_by_its_last_centre():
    """Arc A is flat and B bends at 16 ps: B's misses add 15 and 17.5 ps, and its last centre decides."""
    for share, fails in ((0.99, False), (1.01, True)):
        ref = _drive(nldm.Refinement(nldm.Grid((10.0, 20.0, 40.0, 80.0), (1.0, 2.0, 4.0))), lambda s, c: 100.0,
                     B=_kink_at_16(height_at(share)))
        assert ref.added_slews == [15.0, 17.5]
        worst, failure = nldm.judge_centres(ref)
        assert (worst["arc"], worst["slew_ps"], worst["ratio"]) == ("B", 16.25, pytest.approx(share))
        assert bool(failure) is fails


def test_arcs_that_differ_between_points_are_refused():
    ref = nldm.Refinement(GRID)
    first, second = ref.wanted()[:2]
    ref.give(first, {"A": {name: 1.0 for name in nldm.TABLES}, "B": {name: 1.0 for name in nldm.TABLES}})
    with pytest.raises(nldm.NldmError, match="gives arcs A where the others give A, B"):
        ref.give(second, {"A": {name: 1.0 for name in nldm.TABLES}})


@pytest.mark.parametrize("order", ["first slower", "second slower"])
def test_default_arc_is_the_slowest_of_its_arcs_in_each_table(order):
    slow = {"cell_rise": 30.0, "cell_fall": 12.0, "rise_transition": 9.0, "fall_transition": 40.0}
    fast = {"cell_rise": 20.0, "cell_fall": 14.0, "rise_transition": 8.0, "fall_transition": 11.0}
    entries = [slow, fast] if order == "first slower" else [fast, slow]
    assert nldm.slowest(entries) == {"cell_rise": 30.0, "cell_fall": 14.0, "rise_transition": 9.0,
                                     "fall_transition": 40.0}


def test_default_arc_that_misses_where_its_arcs_do_not():
    """Two arcs of one pin cross at 15 ps: each is exact between grid points, their slowest is 100 + 5.05 at
    10 and 20 ps and 100 at 15 ps, so its interpolation misses that centre by 5.05 of 5 ps and 15 ps is
    added, after which nothing misses."""
    grid = nldm.Grid((10.0, 20.0, 40.0), (1.0, 2.0))

    def arc(sign):
        return lambda s, c: 100.0 + sign * 5.05 * max(-1.0, min(1.0, (s - 15.0) / 5.0))

    def default(s, c):
        return nldm.slowest([{name: arc(sign)(s, c) for name in nldm.TABLES} for sign in (1.0, -1.0)])["cell_rise"]
    ref = _drive(nldm.Refinement(grid), arc(1.0), B=arc(-1.0), A_default=default)
    assert ref.worst_before["arc"] == "A_default"
    assert (ref.worst_before["slew_ps"], ref.worst_before["ratio"]) == (15.0, pytest.approx(1.01))
    assert ref.added_slews == [15.0] and ref.worst_after["ratio"] == pytest.approx(0.0, abs=1e-12)


def test_unequal_centre_errors_in_both_orders():
    """The worst centre is the larger miss whichever interval holds it."""
    def two_tents(first, second):
        return lambda s, c: (100.0 + first * max(0.0, 1.0 - abs(s - 15.0) / 5.0)
                             + second * max(0.0, 1.0 - abs(s - 60.0) / 20.0) + c)
    one = nldm.Refinement(GRID)
    _drive(one, two_tents(30.0, 10.0))
    other = nldm.Refinement(GRID)
    _drive(other, two_tents(10.0, 30.0))
    assert one.worst_before["slew_ps"] == 15.0
    assert other.worst_before["slew_ps"] == 60.0
    assert one.worst_before["ratio"] == pytest.approx(other.worst_before["ratio"])
    assert one.worst_before["ratio"] == pytest.approx(30.0 / (0.05 * 131.5))


def test_just_past_half_the_bound_is_a_miss():
    """A centre 0.51 of the bound off is refined, one 0.49 off is not."""
    for share, added in ((0.51, True), (0.49, False)):
        bump = share * 5.0 / (1.0 - share * 0.05)   # SHARE of 5 % of the centre's own value, 100 + bump
        ref = _drive(nldm.Refinement(GRID),
                     lambda s, c: 100.0 + (bump if (s, c) == (30.0, 1.5) else 0.0))
        assert (ref.added_slews + ref.added_loads != []) is added, share


def test_step_before_all_points_given_fails():
    ref = nldm.Refinement(GRID)
    with pytest.raises(nldm.NldmError, match="before every wanted point"):
        ref.step()


# DEFAULT ARCS

def _arc(pin, sense, scale):
    return {"pin": pin, "sense": sense,
            "tables": {name: (np.array(TABLE) * scale).tolist() for name in nldm.TABLES}}


@pytest.mark.parametrize("order", [(2.0, 1.0), (1.0, 2.0)])
def test_default_arc_is_the_slowest_entry_by_entry(order):
    first, second = _arc("A", "positive_unate", order[0]), _arc("A", "negative_unate", order[1])
    first["tables"]["cell_rise"][0][0] = 100.0   # one entry where the other arc is the slower
    merged = nldm.default_arc([first, second])
    assert merged["sense"] == "non_unate"
    slow = max(order)
    assert merged["tables"]["cell_fall"] == (np.array(TABLE) * slow).tolist()
    assert merged["tables"]["cell_rise"][0][0] == 100.0
    assert merged["tables"]["cell_rise"][2][2] == 20.0 * slow


def test_default_arc_of_one_sense_keeps_it_and_needs_two_arcs():
    merged = nldm.default_arc([_arc("A", "negative_unate", 1.0), _arc("A", "negative_unate", 1.5)])
    assert merged["sense"] == "negative_unate"
    with pytest.raises(nldm.NldmError, match="more than one"):
        nldm.default_arc([_arc("A", "negative_unate", 1.0)])


# ONE RUN'S MEASUREMENTS

TH = nldm.Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9)
MEASURED = {"delay_in_rise": 10e-12, "delay_in_fall": 14e-12, "slew_out_rise": 20e-12, "slew_out_fall": 16e-12,
            "v_start": 0.0, "v_end_rise": 0.7, "v_end_fall": 0.0, "q_vdd_rise": -3e-15, "q_vdd_fall": -0.2e-15}


def test_positive_arc_maps_input_rise_to_output_rise():
    arc = nldm.Arc("A", (("B", 0),), True)
    values = dict(MEASURED)
    out = nldm.point_values(values, arc, 0.7, 2.0, 100.0, TH, 20.0, (0.0, 0.0))
    assert out["cell_rise"] == pytest.approx(10.0) and out["cell_fall"] == pytest.approx(14.0)
    assert out["rise_transition"] == pytest.approx(20.0) and out["fall_transition"] == pytest.approx(16.0)
    assert out["supply_rise_fj"] == pytest.approx(3e-15 * 0.7 * 1e15)
    assert out["rise_power"] == pytest.approx(3 * 0.7 - 2.0 * 0.7 * 0.7)
    assert out["fall_power"] == pytest.approx(0.2 * 0.7)


def test_negative_arc_maps_input_fall_to_output_rise():
    arc = nldm.Arc("A", (), False)
    values = dict(MEASURED, v_start=0.7, v_end_rise=0.0, v_end_fall=0.7, q_vdd_rise=-0.2e-15, q_vdd_fall=-3e-15)
    out = nldm.point_values(values, arc, 0.7, 2.0, 100.0, TH, 20.0, (0.0, 0.0))
    assert out["cell_rise"] == pytest.approx(14.0) and out["cell_fall"] == pytest.approx(10.0)
    assert out["rise_power"] == pytest.approx(3 * 0.7 - 2.0 * 0.7 * 0.7)
    assert out["fall_power"] == pytest.approx(0.2 * 0.7)


def test_leakage_over_the_window_is_taken_off():
    arc = nldm.Arc("A", (), True)
    t = nldm.timeline(20.0, 100.0, TH)
    out = nldm.point_values(dict(MEASURED), arc, 0.7, 2.0, 100.0, TH, 20.0, (1e-6, 2e-6))
    plain = nldm.point_values(dict(MEASURED), arc, 0.7, 2.0, 100.0, TH, 20.0, (0.0, 0.0))
    assert plain["rise_power"] - out["rise_power"] == pytest.approx(1e-6 * 0.7 * (t.t3 - t.t1) * 1e3)
    assert plain["fall_power"] - out["fall_power"] == pytest.approx(2e-6 * 0.7 * (t.t5 - t.t3) * 1e3)


def test_leakage_span_ends_on_the_step_the_deck_ran_with():
    """Slew 20 ps, windows 100.3 ps: t1 = 20, t3 = 20 + 25 + 100.3 = 145.3 and t4 = 170.3 ps, so the second
    window ends at 271.0 ps on 0.5 ps steps (the slew's ceiling) and at 272.0 ps on 2 ps steps. With 0.1 and
    0.2 uA of leakage at 0.7 V, the rising output (input rise, positive arc) loses 0.1 uA x 0.7 V x 125.3 ps =
    0.008771 fJ and the falling one 0.2 uA x 0.7 V x 126.7 ps = 0.017738 fJ on 2 ps steps."""
    arc = nldm.Arc("A", (), True)
    assert nldm.step_ceiling_ps(20.0) == 0.5
    coarse = nldm.point_values(dict(MEASURED), arc, 0.7, 2.0, 100.3, TH, 20.0, (1e-7, 2e-7), 2.0)
    assert coarse["rise_power"] == pytest.approx(2.1 - 0.008771 - 2.0 * 0.7 * 0.7, rel=1e-9)
    assert coarse["fall_power"] == pytest.approx(0.14 - 0.017738, rel=1e-9)
    fine = nldm.point_values(dict(MEASURED), arc, 0.7, 2.0, 100.3, TH, 20.0, (1e-7, 2e-7))
    assert fine["rise_power"] == pytest.approx(coarse["rise_power"], rel=1e-12)
    assert fine["fall_power"] == pytest.approx(0.14 - 2e-7 * 0.7 * 125.7e-12 * 1e15, rel=1e-9)


def test_leakage_of_a_point_follows_the_step_of_the_previous_output_slew(tmp_path, monkeypatch):
    """INVx1 takes its step from the previous load's faster output slew: 80 ps over 40 is 2 ps against 0.5 ps
    from the 20 ps input slew. The input falls into the second window, so the output's rise ends it, at
    ceil((t4 + window) / 2) x 2 ps: 416 ps, where 0.5 ps steps would end it at 415 ps."""
    decks = _fake_runs(monkeypatch, [SETTLED_INV])
    previous = {"load_ff": 1.44, "rise_transition": 80.0, "fall_transition": 95.0, "cell_rise": 20.0,
                "cell_fall": 18.0}
    out = nldm.run_point("INVx1_ASAP7_75t_R", KINDS["INVx1"], nldm.Arc("A", (), False), 20.0, 2.9, 0.7, TH,
                         tmp_path / "h.sp", tmp_path / "n.sp", "v(y)=0.7", (1e-7, 2e-7), tmp_path, previous=previous)
    window = nldm.first_window_ps(20.0, 2.9)
    t4 = 20.0 + 25.0 + window + 25.0
    t5 = math.ceil((t4 + window) / 2.0) * 2.0
    assert out["step_ps"] == 2.0 and f".tran 2p {t5 + 2.0:.6g}p 0 2p" in decks[0]
    assert t5 == 416.0 and f"FROM={t4 - 25.0:.6g}p TO={t5:.6g}p" in decks[0]
    supply_fj = 0.2e-15 * 0.7 * 1e15
    assert out["rise_power"] == pytest.approx(supply_fj - 2e-7 * 0.7 * (t5 - t4 + 25.0) * 1e3 - 2.9 * 0.7 * 0.7,
                                              rel=1e-9)


def test_a_negative_delay_is_kept_and_a_transition_that_is_not_positive_fails():
    """NAND2xp5_SL at ff, A rising in 320 ps into 0.72 fF: the output crosses 50 % before the input does."""
    out = nldm.point_values(dict(MEASURED, delay_in_fall=-1e-12), nldm.Arc("A", (), True), 0.7, 2.0, 100.0, TH,
                            20.0, (0.0, 0.0))
    assert out["cell_fall"] == pytest.approx(-1.0)
    for bad in (0.0, -1e-12, float("nan")):
        with pytest.raises(spice.SpiceError, match="fall_transition not a finite delay or a positive transition"):
            nldm.point_values(dict(MEASURED, slew_out_fall=bad), nldm.Arc("A", (), True), 0.7, 2.0, 100.0, TH,
                              20.0, (0.0, 0.0))
    with pytest.raises(spice.SpiceError, match="cell_rise not a finite delay"):
        nldm.point_values(dict(MEASURED, delay_in_rise=float("inf")), nldm.Arc("A", (), True), 0.7, 2.0, 100.0,
                          TH, 20.0, (0.0, 0.0))


@pytest.mark.parametrize("slew, step", [(5.0, 0.5), (10.0, 0.5), (40.0, 1.0), (80.0, 2.0), (320.0, 2.0)])
def test_step_ceiling_is_slew_over_40_clamped(slew, step):
    assert nldm.step_ceiling_ps(slew) == step


@pytest.mark.parametrize("slew, out_slew, step", [
    (10.0, 19.6, 0.5), (10.0, 20.4, 0.51), (19.6, 10.0, 0.5), (20.4, 10.0, 0.51),
    (10.0, 79.6, 1.99), (10.0, 80.4, 2.0), (79.6, 10.0, 1.99), (80.4, 10.0, 2.0),
    (30.0, 50.0, 1.25), (50.0, 30.0, 1.25)])
def test_step_ceiling_takes_the_larger_of_input_and_previous_output_slew(slew, out_slew, step):
    assert nldm.step_ceiling_ps(slew, out_slew) == pytest.approx(step)


def test_previous_point_gives_its_faster_output_edge():
    assert nldm.previous_step_ps(None) is None
    assert nldm.previous_step_ps({"rise_transition": 30.0, "fall_transition": 20.0}) == 20.0
    assert nldm.previous_step_ps({"rise_transition": 20.0, "fall_transition": 30.0}) == 20.0


def test_stop_time_is_a_whole_number_of_steps_past_the_last_window():
    for slew in (5.0, 13.0, 160.0):
        t = nldm.timeline(slew, 77.7, TH)
        assert t.t2 - t.t1 == pytest.approx(slew / 0.8)
        assert t.stop > t.t5
        assert t.stop / t.step == pytest.approx(round(t.stop / t.step))


def test_settled_needs_both_windows_within_one_pct():
    arc = nldm.Arc("A", (), True)
    assert nldm.settled({"v_end_rise": 0.695, "v_end_fall": 0.005}, arc, 0.7)
    assert not nldm.settled({"v_end_rise": 0.69, "v_end_fall": 0.0}, arc, 0.7)
    assert not nldm.settled({"v_end_rise": 0.7, "v_end_fall": 0.01}, arc, 0.7)
    assert not nldm.settled({"v_end_rise": 0.0, "v_end_fall": 0.7}, arc, 0.7)   # the other sense


# WINDOWS

def _fake_runs(monkeypatch, replies):
    """spice.run answers from REPLIES in turn (an exception is raised); the decks are kept."""
    decks = []

    def fake(deck, folder, name, wanted, osdi, cache=None):
        decks.append(deck)
        reply = replies[len(decks) - 1]
        if isinstance(reply, Exception):
            raise reply
        return reply
    monkeypatch.setattr(spice, "run", fake)
    monkeypatch.setattr(kit, "cell_ports", lambda cell: ["VSS", "VDD", "A", "Y"])
    monkeypatch.setattr(kit, "osdi_file", lambda: "bsimcmg.osdi")
    return decks


def _point(tmp_path):
    return nldm.run_point("INVx1_ASAP7_75t_R", KINDS["INVx1"], nldm.Arc("A", (), False), 20.0, 2.88, 0.7, TH,
                          tmp_path / "h.sp", tmp_path / "n.sp", "v(y)=0.7", (0.0, 0.0), tmp_path)


SETTLED_INV = dict(MEASURED, v_start=0.7, v_end_rise=0.0, v_end_fall=0.7)


@pytest.mark.parametrize("said", ["Error: measure  t_rise_upper  when(WHEN) : out of interval",
                                  "slew_out_rise       =   failed"])
def test_edge_past_the_window_doubles_it(tmp_path, monkeypatch, said):
    late = spice.SpiceError(f"arc.sp: ngspice says: {said}")
    decks = _fake_runs(monkeypatch, [late, SETTLED_INV])
    out = _point(tmp_path)
    first = nldm.first_window_ps(20.0, 2.88)
    assert (out["transients"], out["window_ps"]) == (2, 2 * first)
    stops = [nldm.timeline(20.0, w, TH).stop for w in (first, 2 * first)]
    assert [f"{stop:.6g}p 0" in deck for deck, stop in zip(decks, stops)] == [True, True]


def _stall(time_ps):
    return spice.SpiceError(f"arc.sp: ngspice exited 1: Timestep too small; time = {time_ps * 1e-12:.6g} | | "
                            "run simulation(s) aborted")


def test_stall_past_the_last_window_moves_the_stop_a_quarter_step(tmp_path, monkeypatch):
    """20 ps into 2.88 fF of INVx1: the second window ends at t5 on 0.5 ps steps and the run one step later;
    ngspice stalls there, and the run is repeated with the stop 1.25 steps past t5."""
    t = nldm.timeline(20.0, nldm.first_window_ps(20.0, 2.88), TH)
    decks = _fake_runs(monkeypatch, [_stall(t.stop), SETTLED_INV])
    out = _point(tmp_path)
    assert (out["transients"], out["window_ps"]) == (2, nldm.first_window_ps(20.0, 2.88))
    assert f".tran 0.5p {t.stop:.6g}p 0 0.5p" in decks[0]
    assert f".tran 0.5p {t.t5 + 0.625:.6g}p 0 0.5p" in decks[1]
    assert decks[0].replace(f"{t.stop:.6g}p 0 0.5p", "") == decks[1].replace(f"{t.t5 + 0.625:.6g}p 0 0.5p", "")


@pytest.mark.parametrize("before_ps, runs", [(0.01, 1), (None, 2)])
def test_stall_inside_the_windows_or_twice_fails(tmp_path, monkeypatch, before_ps, runs):
    t = nldm.timeline(20.0, nldm.first_window_ps(20.0, 2.88), TH)
    replies = [_stall(t.t5 - before_ps)] if before_ps else [_stall(t.stop), _stall(t.t5 + 0.625)]
    _fake_runs(monkeypatch, replies + [SETTLED_INV])
    with pytest.raises(spice.SpiceError, match="Timestep too small") as info:
        _point(tmp_path)
    assert info.value.transients == runs


def test_unsettled_output_doubles_the_window_at_most_three_times(tmp_path, monkeypatch):
    unsettled = dict(SETTLED_INV, v_end_fall=0.65)
    _fake_runs(monkeypatch, [unsettled] * 4)
    with pytest.raises(spice.SpiceError, match="no settled edge .* in 4 runs") as info:
        _point(tmp_path)
    assert info.value.transients == 4
    _fake_runs(monkeypatch, [unsettled] * 3 + [SETTLED_INV])
    assert _point(tmp_path)["transients"] == 4


@pytest.mark.parametrize("said", ["Error: singular matrix", "doAnalyses: TRAN:  Timestep too small; failed",
                                  "Error: measure  t_rise_upper  when(WHEN) : failed"])
def test_other_errors_are_not_retried(tmp_path, monkeypatch, said):
    _fake_runs(monkeypatch, [spice.SpiceError(f"ngspice says: {said}"), SETTLED_INV])
    with pytest.raises(spice.SpiceError, match=said.split()[-1]) as info:
        _point(tmp_path)
    assert info.value.transients == 1


@pytest.mark.parametrize("positive", [True, False])
def test_each_output_crossing_is_the_last_inside_its_edge_window(monkeypatch, tmp_path, positive):
    """Slew 20 ps, windows 100 ps: the first window runs from t1 = 20 to t3 = 145 ps, the second to t5 = 270 ps.
    A positive arc's output rises in the first and falls in the second; a negative arc's the other way round."""
    monkeypatch.setattr(kit, "cell_ports", lambda cell: ["VSS", "VDD", "A", "Y"])
    arc = nldm.Arc("A", (), positive)
    deck = nldm.arc_deck("INVx1_ASAP7_75t_R", KINDS["INVx1"], arc, 20.0, 2.88, 100.0, TH, tmp_path / "h.sp",
                         tmp_path / "n.sp", "v(y)=0.7")
    lines = {line.split()[2]: line for line in deck.splitlines() if line.startswith(".meas tran t_")}
    first, second = "FROM=20p TO=145p", "FROM=145p TO=270p"
    rise, fall = (first, second) if positive else (second, first)
    assert lines["t_in_rise"].endswith("v(A)={vdd*0.5} RISE=1")
    assert lines["t_in_fall"].endswith("v(A)={vdd*0.5} FALL=1")
    assert lines["t_out_after_rise"].endswith(f"{'RISE' if positive else 'FALL'}=LAST {first}")
    assert lines["t_out_after_fall"].endswith(f"{'FALL' if positive else 'RISE'}=LAST {second}")
    assert lines["t_rise_lower"].endswith(f"v(Y)={{vdd*0.1}} RISE=LAST {rise}")
    assert lines["t_rise_upper"].endswith(f"v(Y)={{vdd*0.9}} RISE=LAST {rise}")
    assert lines["t_fall_upper"].endswith(f"v(Y)={{vdd*0.9}} FALL=LAST {fall}")
    assert lines["t_fall_lower"].endswith(f"v(Y)={{vdd*0.1}} FALL=LAST {fall}")
    assert ".meas tran slew_out_fall PARAM='t_fall_lower - t_fall_upper'" in deck


def test_first_window_of_bufx4_is_a_quarter_per_femtofarad():
    assert nldm.first_window_ps(5.0, 184.32, "BUFx4") == pytest.approx(50 + 12.5 + 6.0 * 184.32)
    assert nldm.first_window_ps(5.0, 184.32, "INVx1") == pytest.approx(50 + 12.5 + 25.0 * 184.32)
    assert nldm.first_window_ps(5.0, 184.32) == nldm.first_window_ps(5.0, 184.32, "MAJIxp5")


# PIN CAPACITANCE WITHOUT NGSPICE

def _fake_pincap(monkeypatch, ends):
    """spice.run of the pincap deck faked: the output ends at ENDS[k] (rise window, fall window) in run k."""
    runs = []

    def run(deck, folder, name, wanted, osdi, cache=None):
        runs.append(deck)
        end_rise, end_fall = ends[min(len(runs), len(ends)) - 1]
        return {"q_rise": -0.5e-15 * 0.7, "q_fall": 0.48e-15 * 0.7, "v_end_rise": end_rise, "v_end_fall": end_fall}
    monkeypatch.setattr(nldm, "level", lambda *args, **kwargs: (True, 1e-9, {"xdut.n1": 0.7, "y": 0.7}))
    monkeypatch.setattr(nldm.spice, "run", run)
    return runs


def test_pincap_hold_doubles_until_the_output_settles(monkeypatch, tmp_path):
    """INVx1: the output must end within 1 % of VDD of 0 after the rise and of VDD after the fall; 0.0069 V is
    inside, 0.0071 V is not."""
    runs = _fake_pincap(monkeypatch, [(0.0071, 0.7), (0.0, 0.6929), (0.0069, 0.6931)])
    out = nldm.pincap_state("INVx1_ASAP7_75t_R", KINDS["INVx1"], "A", {}, tmp_path / "h.sp", tmp_path / "n.sp",
                            tmp_path, 0.7)
    assert len(runs) == 3 and out["transients"] == 3
    assert out["hold_ps"] == 4 * nldm.PINCAP_HOLD_MIN_PS
    assert out["rise_capacitance_ff"] == pytest.approx(0.5) and out["fall_capacitance_ff"] == pytest.approx(0.48)
    assert out["switching"] is True


def test_pincap_that_never_settles_fails(monkeypatch, tmp_path):
    runs = _fake_pincap(monkeypatch, [(0.0, 0.5)])
    with pytest.raises(nldm.spice.SpiceError, match="not within 1% of VDD of its rail after 8000 ps holds in 4 runs"):
        nldm.pincap_state("INVx1_ASAP7_75t_R", KINDS["INVx1"], "A", {}, tmp_path / "h.sp", tmp_path / "n.sp",
                          tmp_path, 0.7)
    assert len(runs) == 1 + nldm.MAX_WINDOW_DOUBLINGS


def test_pincap_held_state_expects_the_held_rail(monkeypatch, tmp_path):
    """NAND2xp5 B with A = 0: the output stays high through both edges, so a low end is not settled."""
    _fake_pincap(monkeypatch, [(0.7, 0.7)])
    out = nldm.pincap_state("NAND2xp5_ASAP7_75t_R", KINDS["NAND2xp5"], "B", {"A": False}, tmp_path / "h.sp",
                            tmp_path / "n.sp", tmp_path, 0.7)
    assert out["switching"] is False and out["side"] == {"A": 0} and out["when"] == "!A"
    _fake_pincap(monkeypatch, [(0.0, 0.7)])
    with pytest.raises(nldm.spice.SpiceError, match="not within"):
        nldm.pincap_state("NAND2xp5_ASAP7_75t_R", KINDS["NAND2xp5"], "B", {"A": False}, tmp_path / "h.sp",
                          tmp_path / "n.sp", tmp_path, 0.7)


def test_pincap_charge_that_is_not_positive_fails(monkeypatch, tmp_path):
    _fake_pincap(monkeypatch, [(0.0, 0.7)])
    monkeypatch.setattr(nldm.spice, "run", lambda *args, **kwargs: {
        "q_rise": 0.1e-15, "q_fall": 0.48e-15, "v_end_rise": 0.0, "v_end_fall": 0.7})
    with pytest.raises(nldm.spice.SpiceError, match="charge over swing is not positive"):
        nldm.pincap_state("INVx1_ASAP7_75t_R", KINDS["INVx1"], "A", {}, tmp_path / "h.sp", tmp_path / "n.sp",
                          tmp_path, 0.7)


def test_side_states_of_each_pin_and_which_switch():
    aoi = KINDS["AOI22xp33"]
    states = nldm.side_states(aoi, "A1")
    assert len(states) == 8 and states[0] == {"A2": False, "B1": False, "B2": False}
    assert [nldm.switches(aoi, "A1", s) for s in states] == [False, False, False, False, True, True, True, False]
    assert nldm.side_states(KINDS["INVx1"], "A") == [{}]
    assert all(nldm.switches(KINDS["XOR2xp5"], "A", s) for s in nldm.side_states(KINDS["XOR2xp5"], "A"))


def test_bilinear_off_grid_in_the_added_first_load_interval():
    """A curved table whose corners differ, read at the centre of its first slew and load interval (the load
    interval added below the kit's first) and at the centre of its last slew interval, against the mean of each
    interval's four corners, worked by hand: t = 3 + 0.01 s^2 + 40 c^2 + 0.2 s c."""
    slews, loads = (5.0, 10.0, 20.0, 320.0), (0.18, 0.36, 0.72)
    table = [[3.0 + 0.01 * s * s + 40.0 * c * c + 0.2 * s * c for c in loads] for s in slews]
    assert (table[0][0], table[1][0], table[0][1], table[1][1]) == pytest.approx((4.726, 5.656, 8.794, 9.904))
    assert (table[2][0], table[3][0], table[2][1], table[3][1]) == pytest.approx((9.016, 1039.816, 13.624,
                                                                                  1055.224))
    assert nldm.bilinear(slews, loads, table, 7.5, 0.27) == pytest.approx(7.27)
    assert nldm.bilinear(slews, loads, table, 170.0, 0.27) == pytest.approx(529.42)
    # a quarter of the way in each axis weights the corners 9:3:3:1
    assert nldm.bilinear(slews, loads, table, 6.25, 0.225) == pytest.approx(
        (9 * 4.726 + 3 * 5.656 + 3 * 8.794 + 9.904) / 16)
    assert nldm.bilinear(slews, loads, table, 320.0, 0.72) == pytest.approx(table[3][2])
    with pytest.raises(nldm.NldmError, match="outside the grid"):
        nldm.bilinear(slews, loads, table, 7.5, 0.17)
