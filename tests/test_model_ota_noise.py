import math

import pytest

from orchardcells.model import point

BOLTZMANN = 1.380649e-23
TT = 300.15
SIZING_POINT = dict(gbw=13.54e6, cc=0.8e-12, pair_area=40.0, feedback=0.755, temperature=TT)


# HAND CALCULATIONS
def test_terms_at_the_sizing_point_by_hand():
    terms = point.ota_noise_terms(**SIZING_POINT)
    gm1 = 2 * math.pi * 13.54e6 * 0.8e-12
    white = 8 * BOLTZMANN * TT * (2 / 3) * 1.5 / gm1
    # 57.5 nV/rtHz at 1 kHz for 160 um2, two devices of 40 um2
    flicker = 2 * (57.5e-9) ** 2 * 160 / 40
    assert terms.white_density == pytest.approx(white, rel=1e-12)
    assert math.sqrt(terms.white_density) == pytest.approx(22.1e-9, rel=0.005)
    assert terms.flicker_density_1khz == pytest.approx(flicker, rel=1e-12)
    assert terms.in_band == pytest.approx(flicker * 1e3 * math.log(16) + white * 7500, rel=1e-12)
    # One pole at beta GBW leaves 2kT gamma (1 + r) beta / Cc, whatever the GBW
    assert terms.sampled == pytest.approx(2 * BOLTZMANN * TT * 0.755 / 0.8e-12, rel=1e-12)


def test_sampled_term_is_the_budget_term_times_the_osr():
    terms = point.ota_noise_terms(13.54e6, point.MILLER_CAP, point.PAIR_AREA, point.beta(0.25), TT)
    budget = point.budget(0.25, 1.5, 13.54e6, 9.5e6, "tt", point.quantization(1.5))
    assert terms.sampled / point.OSR == pytest.approx(budget["ota_thermal"], rel=1e-12)
    assert terms.in_band - terms.white_density * 7500 == pytest.approx(budget["ota_flicker"], rel=1e-12)


def test_built_ota_halves_cc_and_keeps_the_sampled_gbw_free():
    half = point.ota_noise_terms(**(SIZING_POINT | {"cc": 0.4e-12}))
    faster = point.ota_noise_terms(**(SIZING_POINT | {"gbw": 2 * 13.54e6}))
    terms = point.ota_noise_terms(**SIZING_POINT)
    assert half.white_density == pytest.approx(2 * terms.white_density, rel=1e-12)
    assert half.sampled == pytest.approx(2 * terms.sampled, rel=1e-12)
    assert faster.white_density == pytest.approx(terms.white_density / 2, rel=1e-12)
    assert faster.sampled == pytest.approx(terms.sampled, rel=1e-12)


def test_pair_area_sets_the_flicker_alone():
    small = point.ota_noise_terms(**(SIZING_POINT | {"pair_area": 20.0}))
    terms = point.ota_noise_terms(**SIZING_POINT)
    assert small.flicker_density_1khz == pytest.approx(2 * terms.flicker_density_1khz, rel=1e-12)
    assert small.white_density == terms.white_density


def test_band_edges_move_the_in_band_term():
    terms = point.ota_noise_terms(**SIZING_POINT, low=1.0)
    assert terms.in_band == pytest.approx(terms.flicker_density_1khz * 1e3 * math.log(8000) + terms.white_density * 7999,
                                          rel=1e-12)


# REFUSED INPUTS
@pytest.mark.parametrize("name, value", [("gbw", 0.0), ("gbw", -1e6), ("gbw", math.nan), ("cc", 0.0), ("cc", math.inf),
                                         ("pair_area", -40.0), ("temperature", 0.0), ("feedback", 0.0),
                                         ("feedback", 1.01), ("feedback", math.nan)])
def test_refuses(name, value):
    with pytest.raises(ValueError):
        point.ota_noise_terms(**(SIZING_POINT | {name: value}))


def test_refuses_a_falling_band():
    with pytest.raises(ValueError):
        point.ota_noise_terms(**SIZING_POINT, low=8e3, high=500.0)
