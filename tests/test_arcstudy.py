"""The arc step study's judgement: each entry's bound, the worst entry of a kind, and a kind with rows missing."""
import pytest

from nequa import nldm
from nequa.studies import arc_step

CELL = "INVx1_ASAP7_75t_R"


def point(load_ff, **values):
    base = {name: 100.0 for name in nldm.TABLES}
    base.update(rise_power=1.0, fall_power=0.01, supply_rise_fj=10.0, supply_fall_fj=0.02, window_ps=100.0,
                transients=1, load_ff=load_ff)
    base.update(values)
    return base


def row(rule, points, slew=5.0, cell=CELL, corner="tt", arc="A", cpu_s=1.0):
    return {"cell": cell, "corner": corner, "arc": arc, "slew_ps": slew, "rule": rule, "cpu_s": cpu_s,
            "points": points}


def study(rows):
    return {"rows": rows}


@pytest.mark.parametrize("value, within", [(100.199, True), (100.201, False), (99.801, True), (99.799, False)])
def test_a_time_moves_at_most_02_pct(value, within):
    ratio = arc_step.entry_ratio("cell_rise", point(1.0), point(1.0, cell_rise=value))
    assert (ratio <= 1.0) is within


@pytest.mark.parametrize("value, within", [(10.049, True), (10.051, False), (9.951, True), (9.949, False)])
def test_a_small_time_moves_at_most_005_ps(value, within):
    reference = point(1.0, fall_transition=10.0)
    assert (arc_step.entry_ratio("fall_transition", reference, point(1.0, fall_transition=value)) <= 1.0) is within


@pytest.mark.parametrize("value, within", [(0.0299, True), (0.0301, False)])
def test_an_energy_near_zero_is_judged_on_the_rising_supply_energy(value, within):
    """0.2 % of the rising output's 10 fJ is 0.02 fJ, far above 0.2 % of 0.01 fJ."""
    ratio = arc_step.entry_ratio("fall_power", point(1.0), point(1.0, fall_power=value))
    assert (ratio <= 1.0) is within


def test_a_large_energy_is_judged_on_itself():
    reference = point(1.0, rise_power=50.0)
    assert arc_step.entry_ratio("rise_power", reference, point(1.0, rise_power=50.099)) <= 1.0
    assert arc_step.entry_ratio("rise_power", reference, point(1.0, rise_power=50.101)) > 1.0


def test_a_garbled_entry_fails():
    with pytest.raises(ValueError, match="no finite change"):
        arc_step.entry_ratio("cell_rise", point(1.0), point(1.0, cell_rise=float("nan")))
    with pytest.raises(KeyError):
        arc_step.entry_ratio("cell_rise", point(1.0), {"load_ff": 1.0})


@pytest.mark.parametrize("first, second", [(100.5, 100.3), (100.3, 100.5)])
def test_worst_entry_in_both_orders(first, second):
    reference = row(arc_step.REFERENCE.name, [point(1.0), point(2.0)])
    candidate = row(nldm.RULE_STEP.name, [point(1.0, cell_fall=first), point(2.0, cell_fall=second)], cpu_s=0.6)
    kinds = arc_step.compare(study([reference, candidate]), nldm.RULE_STEP.name)
    worst = kinds["INVx1"]["worst"]
    assert worst["load_ff"] == (1.0 if first > second else 2.0)
    assert worst["ratio"] == pytest.approx(2.5) and not kinds["INVx1"]["within"]
    assert kinds["INVx1"]["cpu_candidate_s"] / kinds["INVx1"]["cpu_reference_s"] == pytest.approx(0.6)


def test_every_entry_within_is_adopted_and_a_missing_row_or_point_is_not():
    reference = row(arc_step.REFERENCE.name, [point(1.0), point(2.0)])
    close = row(nldm.RULE_STEP.name, [point(1.0, cell_fall=100.1), point(2.0)])
    assert arc_step.compare(study([reference, close]), nldm.RULE_STEP.name)["INVx1"]["within"]
    assert not arc_step.compare(study([reference]), nldm.RULE_STEP.name)["INVx1"]["within"]
    failed = row(nldm.RULE_STEP.name, [point(1.0), {"load_ff": 2.0, "failure": "no settled edge", "transients": 4}])
    kinds = arc_step.compare(study([reference, failed]), nldm.RULE_STEP.name)
    assert not kinds["INVx1"]["within"] and kinds["INVx1"]["missing"]
