# ============================================================================
# test_grid.py : multiplier figures from the mult_dc sweeps
# ============================================================================

import pathlib

import numpy as np
import pytest

from dapwatt import grid, measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"

GAIN = 28e-6
FS = GAIN * 0.25
STEPS = np.arange(-4, 5) * 0.125


def write_sweep(path, columns, rows):
    lines = [" v-sweep " + " ".join(columns)]
    for index, row in enumerate(rows):
        lines.append(" ".join(f"{value:.10e}" for value in (index, *row)))
    path.write_text("\n".join(lines) + "\n")


def multiplier(x, y, offset=0.0, square=0.0, feedthrough=(0.0, 0.0)):
    """Known answer: offset, k*x*y, a square term in x and linear feedthrough."""
    return offset + GAIN * x * y + square * x ** 2 + feedthrough[0] * x + feedthrough[1] * y


def write_run(folder, i_dac=10e-6, **terms):
    x, y = np.meshgrid(STEPS, STEPS)
    x, y = x.ravel(), y.ravel()
    write_sweep(folder / "mult_dc_grid.dat", grid.SWEEP_COLUMNS,
                zip(x, y, multiplier(x, y, **terms)))
    # the bench's x line runs from -0.55 to 0.55 V in 50 mV steps, its y line
    # holds -0.5, 0 and 0.5 V
    xline = np.arange(-11, 12) * 0.05
    line = np.array([-0.5, 0.0, 0.5])
    write_sweep(folder / "mult_dc_xline.dat", grid.SWEEP_COLUMNS,
                zip(xline, 0 * xline, multiplier(xline, 0 * xline, **terms)))
    write_sweep(folder / "mult_dc_yline.dat", grid.SWEEP_COLUMNS,
                zip(0 * line, line, multiplier(0 * line, line, **terms)))
    write_sweep(folder / "mult_dc_dac.dat", grid.DAC_COLUMNS,
                [(0.0, -i_dac / 2, i_dac / 2), (1.0, i_dac / 2, -i_dac / 2)])


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset_pct", [0.4, -0.6])
def test_offset_keeps_sign_and_scale(tmp_path, offset_pct):
    write_run(tmp_path, offset=offset_pct / 100 * FS)
    figures = grid.figures(tmp_path)
    assert figures["k_ua_per_v2"] == pytest.approx(28.0, rel=1e-9)
    assert figures["offset_pct"] == pytest.approx(offset_pct, rel=1e-9)
    assert figures["feedthrough_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["deviation_pct"] == pytest.approx(0.0, abs=1e-9)


def test_square_term_gives_deviation_and_feedthrough(tmp_path):
    # x^2 is orthogonal to x*y on the grid: k stays exact, and 0.01*FS/0.25
    # of square gives 1% FS at x = +-0.5 in both the deviation and feedthrough
    write_run(tmp_path, offset=0.002 * FS, square=0.01 * FS / 0.25)
    figures = grid.figures(tmp_path)
    assert figures["k_ua_per_v2"] == pytest.approx(28.0, rel=1e-9)
    assert figures["deviation_pct"] == pytest.approx(1.0, rel=1e-9)
    assert figures["feedthrough_pct"] == pytest.approx(1.0, rel=1e-9)
    assert figures["offset_pct"] == pytest.approx(0.2, rel=1e-9)
    assert figures["dev_p50_p25_pct"] == pytest.approx(1.0, rel=1e-9)
    assert figures["dev_p25_p50_pct"] == pytest.approx(0.25, rel=1e-9)


def test_half_scale_deviation_sign(tmp_path):
    # feedthrough of y alone: +0.25*f at y = +0.25, -0.25*f at y = -0.25
    write_run(tmp_path, feedthrough=(0.0, 0.04 * FS))
    figures = grid.figures(tmp_path)
    assert figures["dev_p50_p25_pct"] == pytest.approx(1.0, rel=1e-9)
    assert figures["dev_p50_m25_pct"] == pytest.approx(-1.0, rel=1e-9)
    assert figures["dev_m25_m50_pct"] == pytest.approx(-2.0, rel=1e-9)


def test_gain_sign_is_refused(tmp_path):
    x, y = np.meshgrid(STEPS, STEPS)
    write_run(tmp_path)
    write_sweep(tmp_path / "mult_dc_grid.dat", grid.SWEEP_COLUMNS,
                zip(x.ravel(), y.ravel(), -GAIN * x.ravel() * y.ravel()))
    with pytest.raises(measure.MeasureError):
        grid.figures(tmp_path)


def test_dac_mapping(tmp_path):
    write_run(tmp_path, i_dac=10e-6)
    figures = grid.figures(tmp_path)
    assert figures["i_dac_ua"] == pytest.approx(10.0, rel=1e-9)
    assert figures["dac_mapping"] == pytest.approx(0.70, rel=1e-9)


def test_dac_current_from_deck_output():
    # the DAC sweep of mult_dc at tt, nominal
    sweep = grid.load_sweep(CASES / "mult_dc_dac.dat", grid.DAC_COLUMNS, 2)
    assert grid.dac_current(sweep) == pytest.approx(10.0494e-6, rel=1e-4)


def test_dac_current_refuses_swapped_bits(tmp_path):
    write_sweep(tmp_path / "dac.dat", grid.DAC_COLUMNS,
                [(0.0, 5e-6, -5e-6), (1.0, -5e-6, 5e-6)])
    sweep = grid.load_sweep(tmp_path / "dac.dat", grid.DAC_COLUMNS, 2)
    with pytest.raises(measure.MeasureError):
        grid.dac_current(sweep)


# ----------------------------------------------------------------------------
# Worst feedthrough
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("terms, expected", [
    ({"feedthrough": (0.008 * FS, -0.012 * FS)}, 0.6),
    ({"feedthrough": (-0.012 * FS, 0.008 * FS)}, 0.6),
    ({"feedthrough": (0.004 * FS, 0.0), "square": 0.004 * FS / 0.25}, 0.6),
])
def test_feedthrough_picks_worst_in_both_orders(tmp_path, terms, expected):
    write_run(tmp_path, offset=0.003 * FS, **terms)
    assert grid.figures(tmp_path)["feedthrough_pct"] == pytest.approx(expected, rel=1e-9)


def test_feedthrough_against_own_line_zero():
    xline = {"xin": np.array([-0.5, 0.0, 0.5]), "yin": np.zeros(3),
             "idiff": np.array([1.0, 1.1, 1.3]) * 1e-7}
    yline = {"xin": np.zeros(3), "yin": np.array([-0.5, 0.0, 0.5]),
             "idiff": np.array([2.05, 2.0, 1.9]) * 1e-7}
    assert grid.feedthrough_pct([xline, yline], GAIN) == pytest.approx(0.2e-7 / FS * 100)
    assert grid.feedthrough_pct([yline, xline], GAIN) == pytest.approx(0.2e-7 / FS * 100)


# ----------------------------------------------------------------------------
# Missing, short and garbled input
# ----------------------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    write_run(tmp_path)
    (tmp_path / "mult_dc_yline.dat").unlink()
    with pytest.raises(measure.MeasureError):
        grid.figures(tmp_path)


def test_short_grid_raises(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "mult_dc_grid.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(measure.MeasureError):
        grid.figures(tmp_path)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("idiff", "ifoo"),
    lambda text: text.replace("e-06", "e-0x", 1),
    lambda text: text.replace("7.0000000000e-06", "nan", 1),
    lambda text: "",
])
def test_garbled_grid_raises(tmp_path, damage):
    write_run(tmp_path)
    path = tmp_path / "mult_dc_grid.dat"
    path.write_text(damage(path.read_text()))
    with pytest.raises(measure.MeasureError):
        grid.figures(tmp_path)


def test_grid_with_repeated_point_raises(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "mult_dc_grid.dat"
    lines = path.read_text().splitlines()
    lines[2] = lines[1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        grid.figures(tmp_path)


def test_clear_removes_earlier_sweeps(tmp_path):
    write_run(tmp_path)
    grid.clear(tmp_path)
    assert not list(tmp_path.glob("mult_dc_*.dat"))
    with pytest.raises(measure.MeasureError):
        grid.figures(tmp_path)
