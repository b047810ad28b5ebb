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


def overdrive(x):
    """Known answer: vgt of the four cells, least in cell 3 at x = -0.55 V."""
    vgt = np.full((x.size, 4), 0.05)
    vgt[np.isclose(x, -0.55)] = [0.26, 0.25, 0.21, 0.24]
    vgt[np.isclose(x, 0.55)] = [0.23, 0.27, 0.28, 0.22]
    return vgt


def saturation(x, y):
    """Known answer: VDS - VDSAT of the four cells, least in cell 2 at (0.55, -0.55).

    The edge and centre rows hold lower values, which the figure must not read.
    """
    vsat = np.full((x.size, 4), 0.01)
    for (cx, cy), values in {(-0.55, -0.55): [0.14, 0.15, 0.16, 0.17],
                             (-0.55, 0.55): [0.18, 0.19, 0.13, 0.16],
                             (0.55, -0.55): [0.15, 0.12, 0.17, 0.18],
                             (0.55, 0.55): [0.16, 0.14, 0.15, 0.13]}.items():
        vsat[np.isclose(x, cx) & np.isclose(y, cy)] = values
    return vsat


def chopped(x, y, swap_output=True, **terms):
    """Phase B of the chopper: y swapped into the core and, if wired right,
    the outputs swapped after it."""
    current = multiplier(x, -y, **terms)
    return -current if swap_output else current


def write_run(folder, i_dac=10e-6, vgt=overdrive, vsat=saturation, swap_output=True, **terms):
    x, y = np.meshgrid(STEPS, STEPS)
    x, y = x.ravel(), y.ravel()
    write_sweep(folder / "mult_dc_grid.dat", grid.SWEEP_COLUMNS,
                zip(x, y, multiplier(x, y, **terms)))
    # the x and y lines hold -0.5, 0 and 0.5 V; mult_sat.sp's overdrive
    # points are x = -0.55 and 0.55 V
    line = np.array([-0.5, 0.0, 0.5])
    write_sweep(folder / "mult_dc_xline.dat", grid.SWEEP_COLUMNS,
                zip(line, 0 * line, multiplier(line, 0 * line, **terms)))
    edge = np.array([-0.55, 0.55])
    write_sweep(folder / "mult_dc_overdrive.dat", ["xin", "yin"] + grid.VGT_COLUMNS,
                [(a, 0.0, *cells) for a, cells in zip(edge, vgt(edge))])
    sx, sy = np.meshgrid([-0.55, 0.0, 0.55], [-0.55, 0.0, 0.55])
    sx, sy = sx.ravel(), sy.ravel()
    write_sweep(folder / "mult_dc_sat.dat", ["xin", "yin"] + grid.VSAT_COLUMNS,
                [(a, b, *cells) for a, b, cells in zip(sx, sy, vsat(sx, sy))])
    write_sweep(folder / "mult_dc_yline.dat", grid.SWEEP_COLUMNS,
                zip(0 * line, line, multiplier(0 * line, line, **terms)))
    write_sweep(folder / "mult_dc_dac.dat", grid.DAC_COLUMNS,
                [(0.0, -i_dac / 2, i_dac / 2), (1.0, i_dac / 2, -i_dac / 2)])
    write_sweep(folder / "mult_dc_zero.dat", grid.SWEEP_COLUMNS,
                [(0.0, 0.0, multiplier(0.0, 0.0, **terms))])
    for name, (px, py) in (("mult_dc_chop_zero.dat", (0.0, 0.0)),
                           ("mult_dc_chop_point.dat", grid.CHOP_POINT)):
        write_sweep(folder / name, grid.CHOP_COLUMNS,
                    [(px, py, 0.0, multiplier(px, py, **terms)),
                     (px, py, 1.0, chopped(px, py, swap_output, **terms))])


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


def test_chopping_removes_offset_and_x_feedthrough(tmp_path):
    # at x = 0.5 V the x feedthrough adds 1% FS to the plain step of 50% FS,
    # and chopping takes it out together with the offset and the square term
    write_run(tmp_path, offset=0.005 * FS, square=0.01 * FS, feedthrough=(0.02 * FS, 0.0))
    figures = grid.chop_sweep_figures(tmp_path)
    plain = 0.125 * GAIN + 0.01 * FS + 0.0025 * FS
    assert figures["chopped_gain_pct"] == pytest.approx((0.125 * GAIN / plain - 1) * 100, rel=1e-9)
    assert figures["chopped_offset_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["phase_a_offset_pct"] == pytest.approx(0.005 * FS / (2 * plain) * 100, rel=1e-9)
    assert figures["phase_b_offset_pct"] == pytest.approx(-0.005 * FS / (2 * plain) * 100, rel=1e-9)


def test_chopping_keeps_y_feedthrough(tmp_path):
    write_run(tmp_path, feedthrough=(0.0, 0.04 * FS))
    figures = grid.chop_sweep_figures(tmp_path)
    assert figures["chopped_gain_pct"] == pytest.approx(0.0, abs=1e-9)


def test_chopper_offset_is_read_against_full_scale(tmp_path):
    # a chopper mismatch that adds 0.2% FS in phase B alone leaves 0.1% FS
    write_run(tmp_path)
    write_sweep(tmp_path / "mult_dc_chop_zero.dat", grid.CHOP_COLUMNS,
                [(0.0, 0.0, 0.0, 0.0), (0.0, 0.0, 1.0, 0.002 * FS)])
    figures = grid.chop_sweep_figures(tmp_path)
    assert figures["chopped_offset_pct"] == pytest.approx(0.1, rel=1e-9)


def test_chopper_that_does_not_swap_its_outputs_loses_the_product(tmp_path):
    write_run(tmp_path, offset=0.005 * FS, swap_output=False)
    figures = grid.chop_sweep_figures(tmp_path)
    assert figures["chopped_gain_pct"] == pytest.approx(-100.0, rel=1e-9)
    assert figures["chopped_offset_pct"] == pytest.approx(0.5, rel=1e-9)


def test_chopper_sweep_off_its_point_raises(tmp_path):
    write_run(tmp_path)
    write_sweep(tmp_path / "mult_dc_chop_point.dat", grid.CHOP_COLUMNS,
                [(0.25, 0.5, 0.0, 1e-6), (0.25, 0.5, 1.0, 1e-6)])
    with pytest.raises(measure.MeasureError):
        grid.chop_sweep_figures(tmp_path)


def test_chopper_sweep_missing_raises(tmp_path):
    write_run(tmp_path)
    (tmp_path / "mult_dc_chop_zero.dat").unlink()
    with pytest.raises(measure.MeasureError):
        grid.chop_sweep_figures(tmp_path)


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
# M_A overdrive and saturation margin
# ----------------------------------------------------------------------------

def test_device_figures_take_the_least_cell_at_their_points(tmp_path):
    write_run(tmp_path)
    result = grid.device_figures(tmp_path)
    assert result["ma_overdrive_v"] == pytest.approx(0.21)
    assert result["ma_sat_margin_v"] == pytest.approx(0.12)


def test_device_figures_follow_a_doubled_value(tmp_path):
    write_run(tmp_path, vgt=lambda x: 2 * overdrive(x),
              vsat=lambda x, y: 2 * saturation(x, y))
    result = grid.device_figures(tmp_path)
    assert result["ma_overdrive_v"] == pytest.approx(0.42)
    assert result["ma_sat_margin_v"] == pytest.approx(0.24)


def test_triode_margin_keeps_its_sign(tmp_path):
    def triode(x, y):
        vsat = saturation(x, y)
        vsat[np.isclose(x, -0.55) & np.isclose(y, 0.55), 3] = -0.02
        return vsat
    write_run(tmp_path, vsat=triode)
    assert grid.device_figures(tmp_path)["ma_sat_margin_v"] == pytest.approx(-0.02)


def test_device_sweep_missing_raises(tmp_path):
    write_run(tmp_path)
    (tmp_path / "mult_dc_sat.dat").unlink()
    with pytest.raises(measure.MeasureError):
        grid.device_figures(tmp_path)


def test_device_figure_without_its_point_raises():
    sweep = {"xin": np.array([-0.5, 0.5]), "yin": np.zeros(2),
             "vgt1": np.array([0.2, 0.3])}
    with pytest.raises(measure.MeasureError):
        grid.least_at(sweep, ["vgt1"], grid.OVERDRIVE_POINTS)


# ----------------------------------------------------------------------------
# Missing, short and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset_pct", [0.4, -0.6])
def test_offset_deck_gives_the_same_offset_and_gain(tmp_path, offset_pct):
    write_run(tmp_path, offset=offset_pct / 100 * FS, square=0.02 * FS)
    full = grid.figures(tmp_path)
    lean = grid.figures(tmp_path, grid.OFFSET)
    assert lean["offset_pct"] == pytest.approx(offset_pct, rel=1e-6)
    for name in ("offset_pct", "k_ua_per_v2", "deviation_pct"):
        assert lean[name] == pytest.approx(full[name], rel=1e-12)
    assert "feedthrough_pct" not in lean and "dac_mapping" not in lean


def test_offset_deck_without_its_zero_point_raises(tmp_path):
    write_run(tmp_path)
    (tmp_path / "mult_dc_zero.dat").unlink()
    with pytest.raises(measure.MeasureError):
        grid.figures(tmp_path, grid.OFFSET)


def test_sweeps_without_grid_or_zero_are_refused(tmp_path):
    write_run(tmp_path)
    for sweeps in (("zero",), ("grid", "dac"), ("grid", "zero", "line")):
        with pytest.raises(measure.MeasureError):
            grid.figures(tmp_path, sweeps)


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


# ----------------------------------------------------------------------------
# Reference span
# ----------------------------------------------------------------------------

def write_span(folder, span, gain, i_dac):
    x, y = np.meshgrid(STEPS, STEPS)
    x, y = x.ravel(), y.ravel()
    write_sweep(folder / f"ref_{span}_grid.dat", grid.SWEEP_COLUMNS,
                zip(x, y, 1e-9 + gain * x * y))
    write_sweep(folder / f"ref_{span}_dac.dat", grid.DAC_COLUMNS,
                [(0.0, -i_dac / 2, i_dac / 2), (1.0, i_dac / 2, -i_dac / 2)])


def test_inverse_square_of_the_span_gives_minus_two(tmp_path):
    for span, volts in grid.REFERENCE_SPANS_V.items():
        write_span(tmp_path, span, GAIN, 10e-6 * (volts / 1.2) ** 2)
    figures = grid.reference_figures(tmp_path)
    assert figures["ref_sensitivity"] == pytest.approx(-2.0, abs=1e-9)
    assert figures["i_dac_sensitivity"] == pytest.approx(2.0, abs=1e-9)
    assert figures["k_sensitivity"] == pytest.approx(0.0, abs=1e-9)
    assert figures["mapping_span_low"] == pytest.approx(FS / (10e-6 * (1.188 / 1.2) ** 2))


def test_gain_that_follows_the_span_lowers_the_sensitivity(tmp_path):
    for span, volts in grid.REFERENCE_SPANS_V.items():
        write_span(tmp_path, span, GAIN * (volts / 1.2) ** 0.25, 10e-6 * (volts / 1.2) ** 2)
    assert grid.reference_figures(tmp_path)["ref_sensitivity"] == pytest.approx(-1.75, abs=1e-9)


def test_missing_span_raises(tmp_path):
    write_span(tmp_path, "low", GAIN, 10e-6)
    with pytest.raises(measure.MeasureError):
        grid.reference_figures(tmp_path)
