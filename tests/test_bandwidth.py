# ============================================================================
# test_bandwidth.py : product response and pin capacitance
# ============================================================================

import math

import numpy as np
import pytest

from dapwatt import bandwidth, measure

FREQUENCY = np.logspace(0, 7, 141)
SOURCE = 10e3


def sweep(corner, capacitance, gain=7e-6, sign=1.0):
    """Vectors of one path: a single pole at corner, each pin a capacitance
    behind the 10 kOhm source, driven with +-0.5 V."""
    s = 2j * math.pi * FREQUENCY
    vectors = {"idiff": sign * gain / (1 + s / (2 * math.pi * corner))}
    for side, drive in (("p", 0.5), ("n", -0.5)):
        pin = drive / (1 + s * SOURCE * capacitance)
        vectors[f"vpin_{side}"] = pin
        vectors[f"ipin_{side}"] = (drive - pin) / SOURCE
    return FREQUENCY, vectors


def expected(corner, frequency):
    return 1 / math.sqrt(1 + (frequency / corner) ** 2)


def test_known_poles_give_product_and_loss():
    result = bandwidth.responses(*sweep(800e3, 18e-12), *sweep(1.2e6, 14e-12))
    for label, point in bandwidth.POINTS.items():
        product = expected(800e3, point) * expected(1.2e6, point)
        assert result[f"product_{label}"] == pytest.approx(product, rel=2e-3)
    assert result["loss_100k_pct"] == pytest.approx((1 - expected(800e3, 1e5) * expected(1.2e6, 1e5)) * 100, rel=0.01)
    assert result["x_gain_ua_per_v"] == pytest.approx(7.0)


def test_pin_capacitance_is_read_on_each_pin():
    result = bandwidth.responses(*sweep(800e3, 18e-12), *sweep(1.2e6, 14e-12))
    assert result["c_xp_pf"] == pytest.approx(18.0, rel=1e-3)
    assert result["c_xn_pf"] == pytest.approx(18.0, rel=1e-3)
    assert result["c_yp_pf"] == pytest.approx(14.0, rel=1e-3)


def test_phase_between_paths_lowers_the_ripple_power():
    result = bandwidth.responses(*sweep(300e3, 18e-12), *sweep(3e6, 14e-12))
    phase = math.atan(1e6 / 300e3) - math.atan(1e6 / 3e6)
    assert result["ripple_power_1meg"] == pytest.approx(result["product_1meg"] * math.cos(phase), rel=0.01)
    assert result["ripple_power_1meg"] < result["product_1meg"]


def test_corner_of_equal_poles():
    result = bandwidth.responses(*sweep(1e6, 18e-12), *sweep(1e6, 14e-12))
    # |H|^2 = 1/2 at f = corner * sqrt(sqrt(2) - 1)
    assert result["product_3db_khz"] == pytest.approx(1e3 * math.sqrt(math.sqrt(2) - 1), rel=0.01)


def test_inverted_path_keeps_its_magnitude():
    plain = bandwidth.responses(*sweep(800e3, 18e-12), *sweep(1.2e6, 14e-12))
    inverted = bandwidth.responses(*sweep(800e3, 18e-12, sign=-1.0), *sweep(1.2e6, 14e-12))
    assert inverted["loss_100k_pct"] == pytest.approx(plain["loss_100k_pct"])


def test_response_that_never_falls_fails():
    with pytest.raises(measure.MeasureError):
        bandwidth.responses(*sweep(1e9, 1e-15), *sweep(1e9, 1e-15))


def test_sweeps_of_different_frequency_fail():
    frequency, vectors = sweep(1e6, 18e-12)
    with pytest.raises(measure.MeasureError):
        bandwidth.responses(frequency * 1.01, vectors, *sweep(1e6, 14e-12))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bandwidth.figures(tmp_path)
