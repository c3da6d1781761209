import re

import numpy as np
import pytest

from nequa import kit, params

CARD = """* two flavours
.model nmos_rvt bsimcmg_va type = 1
+eot     = 1e-009          tfin    = 6.5e-009
+toxp    = 2.1e-009        nbody   = 1e+022          phig    = 4.372
+l       = 2.1e-008        xl      = 1e-009          lint    = -2e-009
+hfin    = 3.2e-008        u0      = 0.0252          lu0     = 1e-3
+rdsw    = 200             rdswmin = 0               lrdsw   = 0.2
.model pmos_rvt bsimcmg_va type = -1
+eot     = 1e-009          tfin    = 6.5e-009
+toxp    = 2.1e-009        nbody   = 1e+022          phig    = 4.8108
+l       = 2.1e-008        xl      = 1e-009          lint    = -2e-009
+hfin    = 3.2e-008        u0      = 0.0237
+rdsw    = 200
.model nmos_lvt bsimcmg_va type = 1
+xl = 1e-009 phig = 4.307
"""


def value(text: str, model: str, param: str) -> float:
    block = re.search(rf"^\.model {model} .*?(?=^\.model|\Z)", text, re.M | re.S).group(0)
    return float(re.search(rf"(?<![\w]){param}\s*=\s*(\S+)", block).group(1))


def at(**kw) -> np.ndarray:
    x = np.zeros(6)
    for name, v in kw.items():
        x[int(name[1]) - 1] = v
    return x


def test_gate_length_plus_one_is_nominal_plus_2_nm():
    text = params.rewrite_card(CARD, "R", at(x1=1))
    assert value(text, "nmos_rvt", "xl") == pytest.approx(3e-9, rel=1e-12)
    assert value(text, "pmos_rvt", "xl") == pytest.approx(3e-9, rel=1e-12)
    assert value(text, "nmos_lvt", "xl") == 1e-9


def test_work_function_moves_n_up_and_p_down():
    text = params.rewrite_card(CARD, "R", at(x4=1))
    assert value(text, "nmos_rvt", "phig") == pytest.approx(4.422, abs=1e-12)
    assert value(text, "pmos_rvt", "phig") == pytest.approx(4.7608, abs=1e-12)
    text = params.rewrite_card(CARD, "R", at(x4=-0.5))
    assert value(text, "nmos_rvt", "phig") == pytest.approx(4.347, abs=1e-12)
    assert value(text, "pmos_rvt", "phig") == pytest.approx(4.8358, abs=1e-12)


def test_fin_and_oxide_scale():
    text = params.rewrite_card(CARD, "R", at(x2=-1, x3=1))
    assert value(text, "nmos_rvt", "tfin") == pytest.approx(6.5e-9 * 0.9, rel=1e-9)
    assert value(text, "pmos_rvt", "eot") == pytest.approx(1.05e-9, rel=1e-9)
    assert value(text, "pmos_rvt", "toxp") == pytest.approx(2.1e-9 * 1.05, rel=1e-9)


def test_noncritical_draws_scale_only_their_parameter():
    dev = np.array([[0.01, -0.02, 0.03, 0.0], [0.0, 0.0, -0.01, 0.02]])
    text = params.rewrite_card(CARD, "R", np.zeros(6), dev)
    assert value(text, "nmos_rvt", "hfin") == pytest.approx(3.2e-8 * 1.01, rel=1e-9)
    assert value(text, "nmos_rvt", "nbody") == pytest.approx(1e22 * 0.98, rel=1e-9)
    assert value(text, "nmos_rvt", "u0") == pytest.approx(0.0252 * 1.03, rel=1e-9)
    assert value(text, "nmos_rvt", "lu0") == 1e-3
    assert value(text, "nmos_rvt", "rdswmin") == 0
    assert value(text, "nmos_rvt", "lrdsw") == 0.2
    assert value(text, "pmos_rvt", "u0") == pytest.approx(0.0237 * 0.99, rel=1e-9)
    assert value(text, "pmos_rvt", "rdsw") == pytest.approx(200 * 1.02, rel=1e-9)


def test_centre_leaves_the_card_values():
    text = params.rewrite_card(CARD, "R", np.zeros(6))
    for model in ("nmos_rvt", "pmos_rvt"):
        for p in ("xl", "tfin", "eot", "toxp", "phig", "hfin", "nbody", "u0", "rdsw"):
            assert value(text, model, p) == value(CARD, model, p)


@pytest.mark.parametrize("param", ["phig", "tfin", "rdsw"])
def test_card_without_a_parameter_fails(param):
    garbled = re.sub(rf"(?<![\w]){param}\s*=\s*\S+", "", CARD.split(".model pmos_rvt")[0]) + \
        ".model pmos_rvt" + CARD.split(".model pmos_rvt")[1]
    with pytest.raises(params.CardError, match=f"nmos_rvt: parameter {param} found 0 times"):
        params.rewrite_card(garbled, "R", np.zeros(6))


def test_card_without_the_flavour_fails():
    with pytest.raises(params.CardError, match="no model nmos_slvt, pmos_slvt"):
        params.rewrite_card(CARD, "SL", np.zeros(6))


def test_kit_card_rewrites_every_flavour():
    text = kit.model_card("tt").read_text()
    for flavour, suffix in params.MODEL_SUFFIX.items():
        out = params.rewrite_card(text, flavour, at(x4=1))
        assert value(out, f"nmos_{suffix}", "phig") == pytest.approx(value(text, f"nmos_{suffix}", "phig") + 0.05)
        assert value(out, f"pmos_{suffix}", "phig") == pytest.approx(value(text, f"pmos_{suffix}", "phig") - 0.05)


@pytest.mark.parametrize("x", [np.zeros(5), np.array([0, 0, 0, np.nan, 0, 0])])
def test_bad_point_fails(x):
    with pytest.raises(ValueError, match="6 finite normalised inputs"):
        params.rewrite_card(CARD, "R", x)


def test_supply_and_load_ends():
    assert params.vdd_v(at(x5=1), "tt") == pytest.approx(0.77)
    assert params.vdd_v(at(x5=-1), "ss") == pytest.approx(0.567)
    assert params.load_ff(at(x6=-1)) == pytest.approx(0.72)
    assert params.load_ff(at(x6=1)) == pytest.approx(5.76)


def test_physical_and_normalised_round_trip():
    x = np.array([0.3, -0.7, 0.1, 0.9, -0.2, 0.45])
    phys = params.physical(x, "tt")
    assert phys["dl_nm"] == pytest.approx(0.6)
    assert phys["dphig_mv"] == pytest.approx(45.0)
    assert np.allclose(params.normalised(phys, "tt"), x)
    assert np.allclose(params.normalised({"load_ff": 0.72}, "tt"), at(x6=-1))
    with pytest.raises(ValueError, match="unknown physical inputs"):
        params.normalised({"vdd": 0.7}, "tt")


def test_noncritical_draws_fixed_by_seed():
    a = params.noncritical_draws(105, 7)
    assert a.shape == (105, 2, 4)
    assert np.array_equal(a, params.noncritical_draws(105, 7))
    assert not np.array_equal(a, params.noncritical_draws(105, 8))
    assert 0.008 < a.std() < 0.012


def test_centred_draws_have_zero_mean_in_each_group():
    draws = params.noncritical_draws(105, 20263)
    used = params.centred(draws, (100, 5))
    assert np.abs(used[:100].mean(axis=0)).max() < 1e-12
    assert np.abs(used[100:].mean(axis=0)).max() < 1e-12
    # each group moved by its own mean only
    assert np.allclose(used[:100] - draws[:100], -draws[:100].mean(axis=0), atol=1e-15)
    assert np.allclose(used[100:] - draws[100:], -draws[100:].mean(axis=0), atol=1e-15)
    # the centre group keeps its spread, so its replicates keep their four degrees of freedom for pure error
    assert np.allclose(used[100:].std(axis=0, ddof=1), draws[100:].std(axis=0, ddof=1), rtol=1e-12)


def test_centred_draws_before_centring_are_the_seeded_normal():
    rng = np.random.default_rng(20263)
    assert np.array_equal(params.noncritical_draws(105, 20263), 0.01 * rng.standard_normal((105, 2, 4)))


@pytest.mark.parametrize("groups", [(100, 4), (100, 6), (105, 0), (0, 105), ()])
def test_centred_refuses_groups_that_do_not_split_the_runs(groups):
    with pytest.raises(ValueError, match="do not split"):
        params.centred(np.zeros((105, 2, 4)), groups)
