# ============================================================================
# test_measure.py : fits, windows and figure parsing
# ============================================================================

import numpy as np
import pytest

from dapwatt import measure

GRID = np.arange(-0.5, 0.5001, 0.125)


def grid_points():
    x, y = np.meshgrid(GRID, GRID)
    return x.ravel(), y.ravel()


# ----------------------------------------------------------------------------
# Figure parsing
# ----------------------------------------------------------------------------

def test_parse_reads_wanted_figures():
    text = "title\nk_ua_per_v2 = 28.5\nother = 3\n  offset_pct =  -0.25 \n"
    assert measure.parse_figures(text, ["k_ua_per_v2", "offset_pct"]) == {
        "k_ua_per_v2": 28.5, "offset_pct": -0.25}


@pytest.mark.parametrize("text", [
    "k_ua_per_v2 = 28.5\n",
    "k_ua_per_v2 = 28.5\noffset_pct = nan\n",
    "k_ua_per_v2 = 28.5\noffset_pct = 0.1x\n",
    "k_ua_per_v2 = 28.5\noffset_pct = 0.1\noffset_pct = 0.2\n",
    "",
])
def test_parse_refuses_missing_or_garbled(text):
    with pytest.raises(measure.MeasureError):
        measure.parse_figures(text, ["k_ua_per_v2", "offset_pct"])


# ----------------------------------------------------------------------------
# Gain fit
# ----------------------------------------------------------------------------

def test_fit_gain_known_answer():
    x, y = grid_points()
    current = 3e-6 + 28e-6 * x * y
    gain, deviation = measure.fit_gain(x, y, current)
    assert gain == pytest.approx(28e-6, rel=1e-9)
    assert deviation == pytest.approx(0.0, abs=1e-9)


def test_fit_gain_sign_and_deviation():
    # x^2 is orthogonal to x*y on the grid, so k stays exact and the
    # deviation is the x^2 term at x = 0.5 over FS: exactly 1.0%
    x, y = grid_points()
    gain, deviation = measure.fit_gain(x, y, -28e-6 * x * y + 0.01 * 28e-6 * x ** 2)
    assert gain == pytest.approx(-28e-6, rel=1e-9)
    assert deviation == pytest.approx(1.0, rel=1e-9)


def test_fit_gain_refuses_bad_grid():
    with pytest.raises(measure.MeasureError):
        measure.fit_gain([0.5, 0.5, 0.25, 0.25], [0.5, 0.25, 0.5, 0.25], [1, 2, 3, 4])
    with pytest.raises(measure.MeasureError):
        measure.fit_gain([0, 0.5], [0, 0.5], [0, 1, 2])


# ----------------------------------------------------------------------------
# Windows and errors
# ----------------------------------------------------------------------------

def test_window_mean_and_sampling():
    time = np.linspace(0, 10e-6, 10001)
    pattern = np.array([1, 1, 1, 0, 1, 1, 1, 0, 1, 1])
    bit = 1.2 * pattern[np.minimum((time / 1e-6).astype(int), 9)]
    edges = np.arange(10) * 1e-6
    bits = measure.sample_bits(time, bit, edges, 0.5e-6, 0.6)
    assert list(bits) == list(pattern)
    assert measure.window_mean(bits) == pytest.approx(0.6)


def test_sampling_refuses_points_outside_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.sample_bits(time, np.zeros(11), [0.9e-6], 0.5e-6, 0.6)


def test_window_mean_refuses_empty_or_levels():
    with pytest.raises(measure.MeasureError):
        measure.window_mean([])
    with pytest.raises(measure.MeasureError):
        measure.window_mean([0, 1, 2])


def test_error_pct_sign_and_scale():
    assert measure.error_pct(0.40, 0.35, 0.70) == pytest.approx(7.142857, rel=1e-6)
    assert measure.error_pct(0.30, 0.35, 0.70) == pytest.approx(-7.142857, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.error_pct(0.3, 0.35, 0.0)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.5, -2.0]) == -2.0
    assert measure.worst([-2.0, 0.5]) == -2.0
    assert measure.worst([1.5, -0.2]) == 1.5
    assert measure.worst([-0.2, 1.5]) == 1.5
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_corrected_mean_sign():
    # v1 rising over the window means the DAC fed back more than the input
    corrected = measure.corrected_mean(0.40, 0.5, 20e-12, 10e-6, 200, 1e-6)
    assert corrected == pytest.approx(0.40 - 20e-12 * 0.5 / (10e-6 * 200e-6))
    with pytest.raises(measure.MeasureError):
        measure.corrected_mean(0.4, 0.5, 20e-12, 0.0, 200, 1e-6)


# ----------------------------------------------------------------------------
# Test points
# ----------------------------------------------------------------------------

def deviations(values):
    names = [measure.point_name(*p) for s in (+1, -1) for p in measure.HALF_SCALE_POINTS[s]]
    return dict(zip(names, values))


def test_point_names():
    assert measure.point_name(0.5, -0.25) == "dev_p50_m25_pct"
    assert measure.point_name(-0.125, 0.0) == "dev_m12_p00_pct"


def test_test_points_pick_least_deviation_in_both_orders():
    first = deviations([0.4, -0.1, 0.3, 0.2, -0.5, 0.6, 0.05, 0.7])
    assert measure.test_points(first) == [(0.25, 0.5), (-0.5, 0.25)]
    second = deviations([-0.1, 0.4, 0.3, 0.2, 0.05, 0.6, -0.5, 0.7])
    assert measure.test_points(second) == [(0.5, 0.25), (0.5, -0.25)]


def test_test_points_refuse_missing():
    partial = deviations([0.1] * 8)
    partial.pop("dev_p50_p25_pct")
    with pytest.raises(measure.MeasureError):
        measure.test_points(partial)
