import numpy as np
import pytest

from krel import ota_figures

CODES = np.arange(64)


def power_law(alpha):
    return 1e-4 * ((ota_figures.OFFSET_UNITS + CODES) / ota_figures.OFFSET_UNITS) ** alpha


# CODE SWEEP

def test_power_law_gives_its_exponent_and_first_step():
    figures = ota_figures.code_figures(power_law(0.7), cap_scale=1.0)
    assert figures["alpha_code0"] == pytest.approx(0.7, abs=1e-6)
    assert figures["alpha_mean"] == pytest.approx(0.7, abs=1e-6)
    # The DAC's offset is 28 units, so code 0 to 1 is 28 to 29 units and code 63 is 91.
    first = 100 * ((29 / 28) ** 0.7 - 1)
    assert figures["step_pct"] == pytest.approx(first, rel=1e-6)
    assert figures["gm_range"] == pytest.approx((91 / 28) ** 0.7, rel=1e-6)


def test_coverage_follows_the_capacitor_corner():
    gm = power_law(0.7)
    nominal = ota_figures.code_figures(gm, cap_scale=1.0)
    large = ota_figures.code_figures(gm, cap_scale=2.0)
    assert nominal["coverage_top"] == pytest.approx(gm[63] / ota_figures.GU, rel=1e-9)
    assert large["coverage_top"] == pytest.approx(nominal["coverage_top"] / 2, rel=1e-9)
    assert large["coverage_bottom"] == pytest.approx(nominal["coverage_bottom"] / 2, rel=1e-9)


@pytest.mark.parametrize("places", [(10, 50), (50, 10)])
def test_largest_step_is_found_in_either_order(places):
    gm = np.full(64, 1e-4)
    big, small = places
    gm[big:] *= 1.03
    gm[small:] *= 1.025
    figures = ota_figures.code_figures(gm, cap_scale=1.0)
    assert figures["step_pct"] == pytest.approx(3.0, rel=1e-9)


def test_a_falling_step_counts_by_its_size():
    gm = np.full(64, 1e-4)
    gm[20:] *= 0.96
    assert ota_figures.code_figures(gm, cap_scale=1.0)["step_pct"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("garble", ["short", "negative", "nan"])
def test_garbled_sweep_fails(garble):
    gm = power_law(0.7)
    if garble == "short":
        gm = gm[:63]
    elif garble == "negative":
        gm[5] = -gm[5]
    else:
        gm[40] = np.nan
    with pytest.raises(ValueError):
        ota_figures.code_figures(gm, cap_scale=1.0)


# COMMON-MODE LOOP

def two_pole_loop(crossing_over_pole, sign=1.0):
    """Integrator times one real pole. The unity-gain frequency of the integrator is
    sqrt(2) times the pole, so the loop crosses at the pole with 45 degrees left."""
    frequency = np.logspace(3, 10, 2801)
    pole = 10e6
    s = 2j * np.pi * frequency
    unity = np.sqrt(2) * 2 * np.pi * pole * crossing_over_pole
    drive = sign * unity * 1e-12 / (1 + s / (2 * np.pi * pole))
    load = 1 / (s * 1e-12)
    return frequency, drive, load


def test_margin_of_a_known_loop():
    frequency, drive, load = two_pole_loop(1.0)
    margin, crossing = ota_figures.phase_margin(frequency, drive, load)
    assert margin == pytest.approx(45.0, abs=0.2)
    assert crossing == pytest.approx(10e6, rel=0.01)


def test_margin_grows_when_the_crossing_falls_below_the_pole():
    frequency, drive, load = two_pole_loop(0.25)
    margin, crossing = ota_figures.phase_margin(frequency, drive, load)
    expected = 180 - 90 - np.degrees(np.arctan(crossing / 10e6))
    assert margin == pytest.approx(expected, abs=0.2)
    assert margin > 70


def test_positive_feedback_fails():
    frequency, drive, load = two_pole_loop(1.0, sign=-1.0)
    with pytest.raises(ValueError):
        ota_figures.phase_margin(frequency, drive, load)


def test_loop_without_a_crossing_fails():
    frequency, drive, load = two_pole_loop(1.0)
    with pytest.raises(ValueError):
        ota_figures.phase_margin(frequency[:1000], drive[:1000], load[:1000])
