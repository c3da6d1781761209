import dataclasses

import pytest

from nequa import kit, nldm

THRESHOLD_ATTRS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                   "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                   "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library")


@pytest.fixture(scope="module")
def real_header():
    return kit.header("INVx1", "R", "tt")


def altered(hdr, **values):
    return dataclasses.replace(hdr, attrs={**hdr.attrs, **values})


def test_thresholds_of_the_kit_header(real_header):
    assert nldm.thresholds(real_header) == nldm.Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9)


@pytest.mark.parametrize("derate", ["1", "1.0", "1.000"])
def test_slew_derate_of_one_passes(real_header, derate):
    assert nldm.thresholds(altered(real_header, slew_derate_from_library=derate)).slew_upper_rise == 0.9


@pytest.mark.parametrize("derate", ["1.001", "0.999", "0", "0.5", "nan"])
def test_slew_derate_other_than_one_fails(real_header, derate):
    with pytest.raises(nldm.NldmError, match=f"{real_header.source}: slew_derate_from_library {derate}; the ramp"):
        nldm.thresholds(altered(real_header, slew_derate_from_library=derate))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper", [("89.9", "90"), ("0.1", "90"), ("10", "99.9"), ("49.999", "50")])
def test_slew_thresholds_inside_the_range_pass(real_header, edge, lower, upper):
    th = nldm.thresholds(altered(real_header, **{f"slew_lower_threshold_pct_{edge}": lower,
                                                 f"slew_upper_threshold_pct_{edge}": upper}))
    assert (getattr(th, f"slew_lower_{edge}"), getattr(th, f"slew_upper_{edge}")) == (float(lower) / 100,
                                                                                      float(upper) / 100)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper", [
    ("90", "90"), ("90.1", "90"), ("50.001", "50"), ("90", "10"),
    ("0", "90"), ("-10", "90"), ("10", "100"), ("10", "100.1"), ("0", "100"), ("nan", "90"),
])
def test_slew_thresholds_out_of_order_or_range_fail(real_header, edge, lower, upper):
    hdr = altered(real_header, **{f"slew_lower_threshold_pct_{edge}": lower,
                                  f"slew_upper_threshold_pct_{edge}": upper})
    with pytest.raises(nldm.NldmError, match=f"{hdr.source}: slew thresholds are not 0 < lower < upper < 100"):
        nldm.thresholds(hdr)


@pytest.mark.parametrize("attr", THRESHOLD_ATTRS)
def test_header_without_a_threshold_fails(real_header, attr):
    hdr = dataclasses.replace(real_header, attrs={k: v for k, v in real_header.attrs.items() if k != attr})
    with pytest.raises(nldm.NldmError, match=attr):
        nldm.thresholds(hdr)


@pytest.mark.parametrize("attr", THRESHOLD_ATTRS)
def test_header_with_a_garbled_threshold_fails(real_header, attr):
    with pytest.raises(nldm.NldmError, match=attr):
        nldm.thresholds(altered(real_header, **{attr: "fifty"}))


@pytest.mark.parametrize("attr", [a for a in THRESHOLD_ATTRS if not a.startswith("slew_")])
@pytest.mark.parametrize("value, fails", [("0", True), ("0.1", False), ("99.9", False), ("100", True), ("150", True)])
def test_delay_threshold_outside_the_swing_fails(real_header, attr, value, fails):
    hdr = altered(real_header, **{attr: value})
    if fails:
        with pytest.raises(nldm.NldmError, match="delay thresholds"):
            nldm.thresholds(hdr)
    else:
        nldm.thresholds(hdr)
