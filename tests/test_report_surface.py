"""nequa.reports.surface: sensitivities by hand, the second-simulation section and the figures, on hand
coefficients and on a fake build of four surfaces without ngspice."""
import json
import shutil

import numpy as np
import pytest

from nequa import experiment, kit, params, surface
from nequa.reports import ReportError
from nequa.reports import cost as cost_report
from nequa.reports import surface as surface_report
from nequa.cli import main as nequa

TERMS = surface.quadratic_terms(6)
CELL = "INVx1_ASAP7_75t_R"

# A quadratic Qcrit in fC for the fake build
TRUE = {"1": 3.9, "x1": -0.09, "x4": -0.28, "x5": 0.68, "x6": 1.28, "x6^2": 0.05, "x5*x6": 0.12}
SCALE = {"INVx1_ASAP7_75t_R": 1.0, "INVx1_ASAP7_75t_SL": 0.8, "NAND2xp5_ASAP7_75t_R": 1.3}
FRESH_BIAS_FC = {("INVx1_ASAP7_75t_R", "n"): 0.05, ("NAND2xp5_ASAP7_75t_R", "p"): 0.5}
TARGETS = [experiment.Target("NAND2xp5_ASAP7_75t_R", "tt", "s11", "A & B", "p", "Y", 2.0, 20.0),
           experiment.Target("INVx1_ASAP7_75t_SL", "tt", "s0", "!A", "n", "Y", 2.0, 20.0),
           experiment.Target(CELL, "tt", "s1", "A", "p", "Y", 2.0, 20.0),
           experiment.Target(CELL, "tt", "s0", "!A", "n", "Y", 2.0, 20.0)]


def coefficients(**values) -> list[float]:
    """Coefficients in TERMS order from keywords such as b1=3.9, x4=-0.3, x4_2=0.2, x4_x6=0.1."""
    named = {k.replace("b1", "1").replace("_2", "^2").replace("_x", "*x"): v for k, v in values.items()}
    unknown = set(named) - set(TERMS)
    assert not unknown, unknown
    return [named.get(t, 0.0) for t in TERMS]


def fake_run(target, x, deviations, predicted_fc, folder, netlist, cache=None, **options):
    """run_point stand-in: the scaled quadratic plus the sum of the non-critical draws, a bias on fresh points
    (at nominal and not at a corner)."""
    q = SCALE[target.cell] * float(surface.predict(list(TRUE), list(TRUE.values()), np.asarray(x, float))[0])
    if deviations is not None:
        q += float(np.sum(deviations))
    elif not np.all(np.abs(np.asarray(x, float)) == 1):
        q += FRESH_BIAS_FC.get((target.cell, target.strike), 0)
    return {"x": list(map(float, x)), "vdd_v": params.vdd_v(x, target.corner), "load_ff": params.load_ff(x),
            "predicted_start_fc": predicted_fc, "transients": 7, "ngspice_cpu_s": 0.1, "failure": None,
            "supply_a": 2e-10,
            "lo_fc": q - 0.01, "hi_fc": q + 0.01, "qcrit_fc": q, "bracket": "predicted"}


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(kit, "write_netlist", lambda cell, where: where / "R" / f"{cell}.sp")
        patch.setattr(experiment, "run_point", fake_run)
        experiment.build(TARGETS, folder, 2, None, "nequa surface (test)", lambda line: None)
    return folder


@pytest.fixture
def out(build, tmp_path):
    return shutil.copytree(build, tmp_path / "build")


def record(out, cell=CELL, stem="s0_n"):
    return json.loads((out / "surface" / cell / f"{stem}.json").read_text())


def write_check(out, ratio=1.0, fit_scale=1.0, **changes):
    """A consistent main_effect.json of x4 on INVx1_ASAP7_75t_R/s0_n with the ratio RATIO, then CHANGES."""
    rec = record(out)
    fit_fc = fit_scale * surface_report.main_effect_fc(rec["terms"], rec["coef_fc"], 3)
    low_fc = 4.0
    high_fc = low_fc + fit_fc / ratio
    direct = [{"x": [0, 0, 0, side, 0, 0], "qcrit_fc": q, "lo_fc": q - 0.002, "hi_fc": q + 0.002, "transients": 11,
               "ngspice_cpu_s": 0.4} for side, q in ((-1.0, low_fc), (1.0, high_fc))]
    direct_fc = high_fc - low_fc
    data = {"surface": f"{CELL}/s0_n", "input": "x4", "fit_fc": fit_fc, "direct": direct, "direct_fc": direct_fc,
            "ratio": fit_fc / direct_fc, "within": 0.10, "rel_tol": 0.001,
            "agrees": abs(fit_fc / direct_fc - 1) <= 0.10, "command": "nequa main-effect (test)", "commit": "abc1234"}
    data.update(changes)
    path = out / "surface" / "main_effect.json"
    path.write_text(json.dumps(data))
    return path


def markdown(out, **figures) -> str:
    return surface_report.write_surface_markdown(out, out / "surface.md", "test", **figures).read_text()


def section(text: str, title: str) -> str:
    return text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]


# MAIN EFFECTS AND INTERACTIONS BY HAND

def test_main_effect_is_twice_the_linear_coefficient_and_the_square_cancels():
    coef = coefficients(b1=3.9, x4=-0.3, x4_2=0.2, x6=1.2, x6_2=0.5, x4_x6=0.1)
    # x4: (3.9 - 0.3 + 0.2) - (3.9 + 0.3 + 0.2) = -0.6
    assert surface_report.main_effect_fc(TERMS, coef, 3) == pytest.approx(-0.6, abs=1e-12)
    assert surface_report.main_effect_fc(TERMS, coef, 5) == pytest.approx(2.4, abs=1e-12)
    assert surface_report.main_effect_fc(TERMS, coef, 0) == 0


def test_main_effect_follows_the_term_list():
    # a cubic does not cancel: (0.3 + 0.05) - (-0.3 - 0.05) = 0.7
    assert surface_report.main_effect_fc(["1", "x2", "x2^3"], [3.0, 0.3, 0.05], 1) == pytest.approx(0.7, abs=1e-12)
    assert surface_report.main_effect_fc(["x2^2"], [0.4], 1) == 0


def test_interaction_by_hand():
    coef = coefficients(b1=3.9, x4=-0.3, x4_2=0.2, x6=1.2, x6_2=0.5, x4_x6=0.1)
    # Q(+,+) 5.7, Q(-,+) 6.1, Q(+,-) 3.1, Q(-,-) 3.9: ((5.7 - 6.1) - (3.1 - 3.9)) / 2 = 0.2
    assert surface_report.interaction_fc(TERMS, coef, 3, 5) == pytest.approx(0.2, abs=1e-12)
    assert surface_report.interaction_fc(TERMS, coef, 5, 3) == pytest.approx(0.2, abs=1e-12)
    assert surface_report.interaction_fc(TERMS, coef, 0, 1) == 0


@pytest.mark.parametrize("first,second,term,effect", [
    (0.05, -0.08, "x5*x6", -0.16),
    (-0.08, 0.05, "x1*x2", -0.16),
    (0.08, -0.05, "x1*x2", 0.16),
])
def test_largest_interaction_in_both_orders(first, second, term, effect):
    coef = coefficients(b1=3.9, x1_x2=first, x5_x6=second, x3_x4=0.01, x5_2=0.3)
    name, value = surface_report.largest_interaction(TERMS, coef)
    assert name == term and value == pytest.approx(effect, abs=1e-12)


def test_sensitivities_of_a_record():
    rec = {"cell": "NAND2xp5_ASAP7_75t_SL", "state": "s11", "strike": "p", "terms": TERMS,
           "coef_fc": coefficients(b1=4.0, x4=-0.3, x4_2=0.2, x6=1.2, x4_x6=0.1)}
    row = surface_report.sensitivities(rec)
    # the centre value is 4.0 fC, and the squares vanish there
    assert row["centre_fc"] == pytest.approx(4.0)
    assert row["main_fc"] == pytest.approx([0, 0, 0, -0.6, 0, 2.4], abs=1e-12)
    assert row["main_pct"] == pytest.approx([0, 0, 0, -15.0, 0, 60.0], abs=1e-10)
    assert (row["interaction"], row["interaction_fc"]) == ("x4*x6", pytest.approx(0.2))
    assert row["interaction_pct"] == pytest.approx(5.0)
    assert (row["kind"], row["flavour"]) == ("NAND2xp5", "SL")


def _row(cell, strike, main_pct):
    kind, flavour = kit.split_cell_name(cell)
    return {"cell": cell, "state": "s0", "strike": strike, "kind": kind, "flavour": flavour, "main_pct": main_pct}


@pytest.mark.parametrize("load_x6,work_x4,first", [(50.0, -40.0, 5), (30.0, -60.0, 3)])
def test_strongest_input_per_kind_in_both_orders(load_x6, work_x4, first):
    rows = [_row("INVx1_ASAP7_75t_R", "n", [1, 2, 3, work_x4, 5, 20]),
            _row("INVx1_ASAP7_75t_L", "p", [0, 0, 0, 10, -8, load_x6]),
            _row("NAND2xp5_ASAP7_75t_R", "n", [-9, 0, 0, 0, 0, 0])]
    for order in (rows, rows[::-1]):
        ranked = surface_report.strongest_inputs(order)
        assert list(ranked) == ["INVx1", "NAND2xp5"]
        index, pct, top = ranked["INVx1"][0]
        assert index == first
        assert pct == (load_x6 if first == 5 else work_x4)
        assert top["cell"] == ("INVx1_ASAP7_75t_L" if first == 5 else "INVx1_ASAP7_75t_R")
        assert ranked["INVx1"][1][0] == (3 if first == 5 else 5)
        assert ranked["NAND2xp5"][0][:2] == (0, -9)


@pytest.mark.parametrize("length_x1,work_x4,process", [(-12.0, 10.0, 0), (-10.0, 12.0, 3)])
def test_strongest_process_input_in_both_orders(length_x1, work_x4, process):
    rows = [_row("INVx1_ASAP7_75t_R", "n", [length_x1, 0, 0, 0, 30, 60]),
            _row("INVx1_ASAP7_75t_L", "p", [0, 0, 0, work_x4, -40, 20])]
    for order in (rows, rows[::-1]):
        index, pct, top = surface_report.strongest_process_input(surface_report.strongest_inputs(order)["INVx1"])
        assert index == process
        assert pct == (length_x1 if process == 0 else work_x4)


def test_settled_starts_count_only_settled_levels():
    rec = {"runs": [{"level": "operating point"}, {"level": "settled (no DC operating point)"}, {}],
           "fresh": [{"level": "settled (DC level high cannot take a p-strike)"}],
           "corners": [{"judged_by": "search", "level": "settled (no DC operating point)"},
                       {"judged_by": "search", "level": "operating point"}, {"judged_by": "leave-one-out"}]}
    assert cost_report.settled_starts(rec) == 3


# REPORT OF THE FAKE BUILD

def test_rows_in_kind_flavour_strike_order_with_the_mean_fresh_error(out):
    text = markdown(out)
    table = text.split("| written |\n", 1)[1].split("\n\n", 1)[0].splitlines()[1:]
    assert [line.split(" | ")[0] + " " + line.split(" | ")[2] for line in table] == [
        f"| {CELL} n", f"| {CELL} p", "| INVx1_ASAP7_75t_SL n", "| NAND2xp5_ASAP7_75t_R p"]
    rec = record(out)
    errors = [f["predicted_fc"] - f["simulated_fc"] for f in rec["fresh"]]
    mean_fc = sum(errors) / len(errors)
    mean_pct = 100 * mean_fc / (sum(f["simulated_fc"] for f in rec["fresh"]) / len(rec["fresh"]))
    # the fresh points lie 0.05 fC above the quadratic the runs were fitted to
    assert mean_fc == pytest.approx(-0.05, abs=0.01)
    corner = "(" + " ".join("+" if v > 0 else "−" for v in rec["worst_corner"]["x"]) + ")"
    assert (f"| {rec['worst_unseen']['ratio']:.3f} | {rec['worst_corner']['ratio']:.3f} | {corner} | "
            f"{mean_fc:+.4f} | {mean_pct:+.2f} | yes |") in table[0]
    assert table[3].endswith("| rejected |")
    assert ("fitted to 137 runs (100 Latin-hypercube runs and 5 centre replicates with the non-critical card "
            "parameters drawn with 1 % spread, and 32 corners of the input cube with them nominal)") in text
    assert "| surfaces written | 3 |\n| surfaces rejected | 1 |\n| surfaces without a fit | 0 |" in text


def test_sensitivities_section(out):
    text = section(markdown(out), "Sensitivities")
    assert "| x4 | gate work function | phig | -50 to +50 mV |" in text
    assert "| x6 | output load | load_ff | 0.72 to 5.76 fF |" in text
    row = surface_report.sensitivities(record(out))
    assert row["main_fc"][5] == pytest.approx(2 * 1.28, abs=0.04)
    effects = " | ".join(f"{fc:+.3f} ({pct:+.1f} %)" for fc, pct in zip(row["main_fc"], row["main_pct"]))
    assert f"| {CELL} | s0 | n | {row['centre_fc']:.3f} | {effects} | x5*x6 |" in text
    assert "- INVx1: output load (x6), +" in text and "then supply (x5) with up to +" in text
    assert "Of the process inputs, gate work function (x4) moves it most, -" in text
    # the rejected NAND2xp5 surface has no sensitivities
    assert "NAND2xp5" not in text


def test_second_simulation_missing_says_not_run(out):
    text = section(markdown(out), "Second simulation")
    assert "was not run for this build" in text and "main_effect.json" in text
    assert "pass" not in text


@pytest.mark.parametrize("ratio,result", [(1.0999, "pass"), (1.1001, "miss"), (0.9001, "pass"), (0.8999, "miss")])
def test_second_simulation_just_inside_and_past_ten_percent(out, ratio, result):
    write_check(out, ratio)
    text = section(markdown(out), "Second simulation")
    assert f"| fit / direct | {ratio:.4f} |" in text
    assert f"| result | {result} against ±10 % |" in text
    assert "| first | (0, 0, 0, -1, 0, 0) | 4.0000 | 3.9980–4.0020 | 11 |" in text
    assert "| command | `nequa main-effect (test)` |" in text and "| commit | `abc1234` |" in text
    assert "made at commit `abc1234`" in text


def _swap_direct(data):
    data["direct"] = data["direct"][::-1]


@pytest.mark.parametrize("edit,match", [
    (lambda d: d.pop("direct"), "direct must hold two searches"),
    (lambda d: d.update(input="x7"), "input x7"),
    (lambda d: d.update(fit_fc="large"), "fit_fc"),
    (lambda d: d.update(ratio=d["ratio"] * 1.5), "ratio"),
    (lambda d: d.update(agrees=not d["agrees"]), "agrees"),
    (lambda d: d.update(direct_fc=d["direct_fc"] + 0.01), "second search less the first"),
    (lambda d: d.update(surface="INVx1_ASAP7_75t_L/s0_n"), "did not write"),
    (lambda d: d["direct"][0].update(lo_fc=4.1), "bracket"),
    (_swap_direct, "must sit at x4 = -1 and \\+1"),
])
def test_second_simulation_garbled_fails_naming_the_file(out, edit, match):
    path = write_check(out)
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match=rf"main_effect\.json.*{match}"):
        markdown(out)
    path.write_text("{ not json")
    with pytest.raises(ReportError, match=r"garbled .*main_effect\.json"):
        markdown(out)


def test_second_simulation_of_another_fit_fails(out):
    write_check(out, fit_scale=1.01)
    with pytest.raises(ReportError, match=r"main_effect\.json: fitted main effect"):
        markdown(out)


@pytest.mark.parametrize("edit,match", [
    (lambda r: r.pop("coef_fc"), "s0_n.json has no coef_fc"),
    (lambda r: r.update(coef_fc=r["coef_fc"][:-1]), "s0_n.json: terms and coef_fc"),
    (lambda r: r["coef_fc"].__setitem__(3, "x"), "s0_n.json: terms and coef_fc"),
    (lambda r: r["terms"].__setitem__(3, "x9"), "s0_n.json: unknown term"),
    (lambda r: r["coef_fc"].__setitem__(0, -9.0), "s0_n.json: the fitted Qcrit at the centre"),
    (lambda r: r["fresh"][4].pop("error_fc"), "s0_n.json: every fresh point"),
    (lambda r: r.update(r2="high"), "s0_n.json: r2 missing"),
    (lambda r: r["anova"].pop("f2_crit"), "s0_n.json: anova f2_crit missing"),
    (lambda r: r.update(strike="x"), "s0_n.json: .* x-strike"),
    (lambda r: r.pop("passed_over"), "s0_n.json has no passed_over"),
    (lambda r: r.update(passed_over="s1"), "s0_n.json: passed_over missing"),
    (lambda r: r["runs"][7].pop("supply_a"), "s0_n.json: every run, fresh point, searched corner and the centre search needs the supply"),
    (lambda r: r["fresh"][2].update(supply_a="1e-9"), "s0_n.json: every run, fresh point, searched corner and the centre search needs"),
    (lambda r: next(c for c in r["corners"] if c["judged_by"] == "search").pop("supply_a"),
     "s0_n.json: every run, fresh point, searched corner and the centre search needs"),
    (lambda r: r["corners"][0].pop("judged_by"), "s0_n.json: corners missing"),
    (lambda r: r.pop("corners"), "s0_n.json has no corners"),
    (lambda r: r["worst_corner"].pop("ratio"), "s0_n.json: worst_corner ratio missing"),
    (lambda r: r.pop("centre_check"), "s0_n.json has no centre_check"),
    (lambda r: r["centre_check"].update(bias_pct="low"), "s0_n.json: centre_check bias_pct missing"),
    (lambda r: r["centre_check"].pop("simulated_fc"), "s0_n.json: centre_check simulated_fc missing"),
    (lambda r: r["centre_check"].pop("supply_a"), "s0_n.json: every run, fresh point, searched corner and the centre "
                                                  "search needs"),
])
def test_garbled_surface_fails_naming_the_file(out, edit, match):
    path = out / "surface" / CELL / "s0_n.json"
    rec = json.loads(path.read_text())
    edit(rec)
    path.write_text(json.dumps(rec))
    with pytest.raises(ReportError, match=match):
        markdown(out)


def test_both_figures_written_with_their_commit(out):
    text = markdown(out, png=out / "figures" / "errors.png", effects_png=out / "figures" / "effects.png")
    commit = json.loads((out / "surface" / "run.json").read_text())["commit"]
    for name in ("errors.png", "effects.png"):
        data = (out / "figures" / name).read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) > 10_000
    assert "![fresh-point errors](figures/errors.png)" in text
    assert "![main effects](figures/effects.png)" in text
    assert text.count(f"Surfaces of commit `{commit}`.") == 2


def test_main_effect_chart_without_a_written_surface_fails(out):
    for path in (out / "surface").glob("*/*.json"):
        if not path.name.endswith(".rejected.json"):
            path.rename(path.with_name(path.name.replace(".json", ".rejected.json")))
    text = markdown(out)
    assert "No surface was written, so there are no sensitivities." in text
    with pytest.raises(ReportError, match="no written surface"):
        markdown(out, effects_png=out / "effects.png")
    assert not (out / "effects.png").exists()


def test_left_out_in_kind_flavour_strike_order(out):
    run_file = out / "surface" / "run.json"
    run = json.loads(run_file.read_text())
    run["left_out"] = [{"surface": "NAND2xp5_ASAP7_75t_R/s11_p", "reason": "worst ratio 1.2"},
                       {"surface": "garbled name", "reason": "fit: rank-deficient"},
                       {"surface": "INVx1_ASAP7_75t_SL/s1_p", "reason": "no flip up to 64 fC"},
                       {"surface": "INVx1_ASAP7_75t_L/s0_n", "reason": "no flip up to 64 fC"}]
    run_file.write_text(json.dumps(run))
    text = markdown(out)
    listed = [line.split(":")[0] for line in section(text, "Left out").splitlines() if line.startswith("- ")]
    assert listed == ["- INVx1_ASAP7_75t_L/s0_n", "- INVx1_ASAP7_75t_SL/s1_p", "- NAND2xp5_ASAP7_75t_R/s11_p",
                      "- garbled name"]
    assert "| surfaces rejected | 1 |\n| surfaces without a fit | 3 |" in text


def test_cost_has_a_total_over_the_surfaces(out):
    text = section(markdown(out), "Cost")
    assert f"| all 4 surfaces | | | {4 * 200 * 7} | 7.00 |" in text


def _set_supply(out, cell, stem, where, index, supply_a):
    path = out / "surface" / cell / f"{stem}.json"
    rec = json.loads(path.read_text())
    rec[where][index]["supply_a"] = supply_a
    path.write_text(json.dumps(rec))


@pytest.mark.parametrize("inv_a, nand_a", [(-3.25e-6, 1.5e-6), (1.5e-6, -3.25e-6)])
def test_largest_supply_current_per_surface_and_over_all(out, inv_a, nand_a):
    # every other start of the fake build draws 0.2 nA
    _set_supply(out, CELL, "s0_n", "runs", 17, inv_a)
    _set_supply(out, CELL, "s0_n", "fresh", 3, -0.5 * inv_a)
    _set_supply(out, "NAND2xp5_ASAP7_75t_R", "s11_p.rejected", "fresh", 29, nand_a)
    text = section(markdown(out), "Cost")
    cells = [[c.strip() for c in line.split("|")[1:-1]] for line in text.splitlines()
             if line.startswith("| ") and not line.startswith("| cell")]
    rows = {(c[0], c[2]): c[6] for c in cells}
    assert rows[(CELL, "n")] == f"{1e6 * abs(inv_a):.4g}"
    assert rows[("NAND2xp5_ASAP7_75t_R", "p")] == f"{1e6 * abs(nand_a):.4g}"
    assert rows[(CELL, "p")] == rows[("INVx1_ASAP7_75t_SL", "n")] == "0.0002"
    assert rows[("all 4 surfaces", "")] == "3.25"


# FRESH-POINT HISTOGRAM AND OPENING BRACKETS

def _fresh_record(cell, strike, errors_pct, simulated_fc=4.0):
    fresh = [{"simulated_fc": simulated_fc, "error_fc": e * simulated_fc / 100} for e in errors_pct]
    return {"cell": cell, "state": "s0", "strike": strike, "fresh": fresh}


def test_histogram_counts_by_hand():
    records = [_fresh_record(CELL, "p", [5.0] * 10 + [-10.0] * 20),
               _fresh_record("INVx1_ASAP7_75t_SL", "n", [0.1] * 30),
               _fresh_record("NAND2xp5_ASAP7_75t_R", "n", [90.0] * 30)]
    labels, errors, bins = surface_report.fresh_error_histogram(records, "INVx1")
    assert labels == ["R p-strike", "SL n-strike"]
    # reach 1.05 x 10 % over 40 bins of 0.525 %
    assert bins[0] == pytest.approx(-10.5) and bins[-1] == pytest.approx(10.5) and len(bins) == 41
    first = np.histogram(errors[0], bins)[0]
    assert first[0] == 20 and first[29] == 10 and first.sum() == 30
    second = np.histogram(errors[1], bins)[0]
    assert second[20] == 30 and second.sum() == 30
    # no error beyond the bound: the axis still shows it
    _, _, bins = surface_report.fresh_error_histogram(records[1:2], "INVx1")
    assert bins[-1] == pytest.approx(6.0)
    with pytest.raises(ReportError, match="no surface of XOR2xp5"):
        surface_report.fresh_error_histogram(records, "XOR2xp5")


def test_histogram_of_the_fake_build_shows_its_bias(out):
    _, written, rejected = surface_report.load_surfaces(out)
    labels, errors, bins = surface_report.fresh_error_histogram(written + rejected, "NAND2xp5")
    # 0.5 fC added to every fresh point of NAND2xp5_R p-strike: predicted - simulated near -9 %
    counts = np.histogram(errors[0], bins)[0]
    assert labels == ["R p-strike"] and counts.sum() == 30
    assert counts[(bins[:-1] >= -15.0) & (bins[1:] <= -5.0)].sum() == 30
    # 0.05 fC on INVx1_R n-strike, near -1.4 %
    labels, errors, bins = surface_report.fresh_error_histogram(written + rejected, "INVx1")
    counts = np.histogram(errors[labels.index("R n-strike")], bins)[0]
    assert counts[(bins[:-1] >= -3.0 - 1e-9) & (bins[1:] <= 1e-9)].sum() == 30


def test_opening_brackets_row_by_hand(out):
    path = out / "surface" / CELL / "s0_n.json"
    rec = json.loads(path.read_text())
    # the 30 runs opened at the scaled centre value: 12 off by 2 %, 6 by 2.9 %, 12 by 10 % that fell back
    for i, run in enumerate(rec["runs"][:30]):
        factor, bracket = (1.02, "predicted") if i < 12 else (0.971, "predicted") if i < 18 else (1.10, "estimate")
        run.update(predicted_start_fc=factor * run["qcrit_fc"], bracket=bracket)
    # the rest opened at the quadratic: exact, the fresh points and searched corners 1 % off; the first centre run
    # had no prediction
    for run in rec["runs"][30:]:
        if run["predicted_start_fc"] is not None:
            run.update(predicted_start_fc=run["qcrit_fc"], bracket="predicted")
    for point in rec["fresh"] + [c for c in rec["corners"] if c["judged_by"] == "search"]:
        point.update(predicted_start_fc=1.01 * point["qcrit_fc"], bracket="predicted")
    path.write_text(json.dumps(rec))
    rows = cost_report.opening_rows(rec)
    assert rows[0] == {"predictor": "centre value scaled by (Cload + 1 fF)·VDD", "searches": 30,
                       "median_error_pct": pytest.approx(2.9), "within": 18, "fell_back": 12}
    assert rows[1] == {"predictor": "quadratic of the first 31 runs", "searches": 106 + 30 + 32,
                       "median_error_pct": pytest.approx(0.0, abs=1e-12), "within": 168, "fell_back": 0}
    text = section(markdown(out), "Opening brackets")
    assert f"| {CELL} | s0 | n | centre value scaled by (Cload + 1 fF)·VDD | 30 | 2.9 % | 18 | 12 |" in text
    assert f"| {CELL} | s0 | n | quadratic of the first 31 runs | 168 | 0.0 % | 168 | 0 |" in text


def test_command_line(out, capsys):
    args = ["surface-report", "--out", str(out), "--write", str(out / "surface.md"), "--png", str(out / "e.png"),
            "--effects-png", str(out / "m.png")]
    assert nequa(args) == 0
    assert (out / "e.png").stat().st_size > 0 and (out / "m.png").stat().st_size > 0
    write_check(out).write_text("[1, 2")
    assert nequa(args) == 2
    assert "main_effect.json" in capsys.readouterr().err


# CORNER STUDY SECTION

def _study(tmp_path):
    from test_surfacestudy import put, record as study_record, weak_index

    from nequa.studies import surface_corners
    put(tmp_path / "s", study_record({weak_index(): -0.3}))
    target = tmp_path / "study.json"
    assert surface_corners.main(["--surfaces", str(tmp_path / "s"), "--build-command", "nequa surface (test)",
                                 "--build-commit", "0000000", "--write", str(target)]) == 0
    return target


def test_study_section(out, tmp_path):
    study = _study(tmp_path)
    data = json.loads(study.read_text())
    text = section(surface_report.write_surface_markdown(out, out / "surface.md", "test", study=study).read_text(),
                   "Corners: design and fit")
    assert "from the build `nequa surface (test)` at `0000000`" in text
    s = data["summary"]["b_minus"]
    assert (f"| b_minus | {s['about']} | 137 | 199 | 0 of 1 | {s['worst_fresh_ratio']:.3f} | "
            f"{s['worst_corner_ratio']:.3f} |") in text
    assert f"| b_all | {data['summary']['b_all']['about']} | 169 | 199 |" in text
    assert f"| a | {data['summary']['a']['about']} | 105 | 199 |" in text
    assert ("The surfaces of this report were fitted with the half fraction I = -ABCDEF, 32 corners "
            "(option b_minus).") in text
    f = data["surfaces"][0]["options"]["b_minus"]
    assert (f"| INVx1_ASAP7_75t_R/s1_p | {f['r2']:.5f} | {f['r2_press']:.5f} |") in text
    assert f"| {f['worst_corner_ratio']:.3f} | (+ − + + − −), fitted | {f['worst_corner_error_pct']:+.2f} | no |" in text


@pytest.mark.parametrize("edit, said", [
    (lambda s: s.pop("build_commit"), "has no build_commit"),
    (lambda s: s["surfaces"][0]["options"].pop("c"), "without a figure set"),
    (lambda s: s["surfaces"][0]["options"]["a"].pop("r2_press"), "a has no r2_press"),
    (lambda s: s["summary"].pop("c"), "no summary of c"),
])
def test_garbled_study_fails(out, tmp_path, edit, said):
    study = _study(tmp_path)
    data = json.loads(study.read_text())
    edit(data)
    study.write_text(json.dumps(data))
    with pytest.raises(ReportError, match=said):
        surface_report.write_surface_markdown(out, out / "surface.md", "test", study=study)


def test_adopted_design_from_the_runs():
    from nequa import doe
    def rec(x):
        return {"cell": CELL, "state": "s1", "strike": "p",
                "runs": [{"x": list(row), "noncritical": "nominal" if np.all(np.abs(row) == 1) else {"n_u0": 0.01}}
                         for row in x]}
    base = doe.design(6, fraction=None)
    assert (surface_report.adopted_design([rec(doe.design(6))])
            == "the half fraction I = -ABCDEF, 32 corners (option b_minus)")
    assert surface_report.adopted_design([rec(doe.design(6, fraction=1))]) == \
        "the half fraction I = +ABCDEF, 32 corners (option b_plus)"
    assert surface_report.adopted_design([rec(base)]) == "no corner (option a)"
    assert surface_report.adopted_design([rec(np.vstack([base, doe.corners(6)]))]) == "all 64 corners (option b_all)"
    with pytest.raises(ReportError, match="different designs"):
        surface_report.adopted_design([rec(base), rec(doe.design(6))])
    drawn = rec(doe.design(6))
    drawn["runs"][-1]["noncritical"] = {"n_u0": 0.01}
    with pytest.raises(ReportError, match="one at a corner with them drawn"):
        surface_report.adopted_design([drawn])


# CENTRE BIAS

def _before(path, rows, **changes):
    data = {"generated_by": "nequa centre-check (test)", "commit": "abc1234",
            "surfaces_built_by": {"command": "nequa surface (old)", "commit": "8e02666"},
            "rel_tol": 0.001, "noncritical": "nominal",
            "surfaces": [{"surface": name, "predicted_fc": 1.0, "simulated_fc": 1.0, "bias_pct": bias}
                         for name, bias in rows]}
    data.update(changes)
    path.write_text(json.dumps(data))
    return path


def test_centre_bias_by_hand(out):
    rec = record(out)
    simulated = TRUE["1"] + FRESH_BIAS_FC[(CELL, "n")]
    fitted = dict(zip(rec["terms"], rec["coef_fc"]))["1"]
    bias = 100 * (fitted - simulated) / simulated
    text = section(markdown(out), "Centre bias")
    assert f"| {CELL} | s0 | n | {simulated:.4f} | {fitted:.4f} | {bias:+.3f} |" in text
    assert "were centred: sample mean of each parameter taken off over the hypercube runs" in text
    # range over all four
    biases = [r["centre_check"]["bias_pct"] for r in (record(out, c, s) for c, s in
              ((CELL, "s0_n"), (CELL, "s1_p"), ("INVx1_ASAP7_75t_SL", "s0_n"), ("NAND2xp5_ASAP7_75t_R", "s11_p.rejected")))]
    assert f"between {min(biases):+.3f} and {max(biases):+.3f} %" in text
    assert "before (%)" not in text


def test_centre_bias_beside_an_earlier_build(out, tmp_path):
    before = _before(tmp_path / "before.json", [(f"{CELL}/s0_n", -0.2), ("NAND2xp5_ASAP7_75t_R/s11_p", 0.15),
                                                (f"{CELL}/s1_p", -0.18)])
    text = section(markdown(out, before=before), "Centre bias")
    bias = record(out)["centre_check"]["bias_pct"]
    assert f"| {CELL} | s0 | n |" in text and f"| {bias:+.3f} | -0.200 |" in text
    assert "| INVx1_ASAP7_75t_SL | s0 | n |" in text and "| not in that build |" in text
    assert "built by `nequa surface (old)` at `8e02666`" in text and "`nequa centre-check (test)` at `abc1234`" in text
    assert "over the 3 surfaces of that build that this one also holds, it lay between -0.200 and +0.150 %" in text


@pytest.mark.parametrize("changes, rows, said", [
    ({"surfaces_built_by": {"command": "x"}}, [(f"{CELL}/s0_n", -0.2)], "needs generated_by"),
    ({"commit": None}, [(f"{CELL}/s0_n", -0.2)], "needs generated_by"),
    ({}, [], "needs generated_by"),
    ({}, [(f"{CELL}/s0_n", "low")], "without its name"),
    ({}, [(f"{CELL}/s0_n", -0.2), (f"{CELL}/s0_n", -0.1)], "given twice"),
], ids=["no-build-commit", "no-commit", "no-surfaces", "bias-word", "twice"])
def test_garbled_earlier_centre_checks_fail(out, tmp_path, changes, rows, said):
    before = _before(tmp_path / "before.json", rows, **changes)
    with pytest.raises(ReportError, match=said):
        markdown(out, before=before)
    (tmp_path / "cut.json").write_text(before.read_text()[:40])
    with pytest.raises(ReportError, match="garbled"):
        markdown(out, before=tmp_path / "cut.json")
