# ============================================================================
# test_swing.py : linear range from a swept OTA
# ============================================================================

import numpy as np
import pytest

from dapwatt import measure, swing


def sweep(gain=8000.0, edge=2.0, sharpness=0.1, span=2.6, step=0.02):
    """Output levels and inputs of an OTA whose gain halves at +-edge.

    The gain is gain / (1 + exp((|v| - edge)/sharpness)), so it is half of
    gain at |v| = edge, and the input is its integral from zero.
    """
    output = np.arange(-span, span + step / 2, step)
    fine = np.linspace(-span, span, 20001)
    slope = 1.0 / (gain / (1 + np.exp((np.abs(fine) - edge) / sharpness)))
    integral = np.concatenate([[0.0], np.cumsum(slope[1:] * np.diff(fine))])
    integral -= np.interp(0.0, fine, integral)
    return output, np.interp(output, fine, integral)


def test_known_edge_is_found():
    output, error = sweep(edge=2.0)
    result = swing.linear_range(output, error)
    assert result["gain_zero"] == pytest.approx(8000.0, rel=1e-3)
    assert result["range_v"] == pytest.approx(2.0, abs=0.01)
    assert result["range_neg_v"] == pytest.approx(result["range_pos_v"], abs=0.01)


def test_lesser_side_sets_the_range():
    output, error = sweep(edge=2.0)
    low_output, low_error = sweep(edge=1.5)
    negative = output < 0
    output = np.concatenate([low_output[negative], output[~negative]])
    error = np.concatenate([low_error[negative], error[~negative]])
    result = swing.linear_range(output, error)
    assert result["range_neg_v"] == pytest.approx(1.5, abs=0.01)
    assert result["range_v"] == pytest.approx(1.5, abs=0.01)


def test_sweep_that_ends_inside_the_range_fails():
    output, error = sweep(edge=3.0)
    with pytest.raises(measure.MeasureError, match="widen"):
        swing.linear_range(output, error)


def test_inverted_gain_fails():
    output, error = sweep()
    with pytest.raises(measure.MeasureError):
        swing.linear_range(output, -error)


def test_stuck_input_fails():
    output, error = sweep()
    error[40] = error[41]
    with pytest.raises(measure.MeasureError):
        swing.linear_range(output, error)


def test_sweep_file_is_read_without_its_first_row(tmp_path):
    path = tmp_path / "int_swing_up.dat"
    rows = ["v-sweep v1 e1 v2 e2"] + [f"{i * 0.1} {-i * 0.1} {i * 1e-5} {-i * 0.1} {i * 1e-5}" for i in range(12)]
    path.write_text("\n".join(rows) + "\n")
    data = swing.read_sweep(path)
    assert data["v1"][0] == pytest.approx(-0.1)
    path.write_text("\n".join(["v-sweep v1 e1 v2"] + rows[1:]) + "\n")
    with pytest.raises(measure.MeasureError):
        swing.read_sweep(path)


def write_sweeps(folder, first, second):
    """Both sweep files of int_swing.sp, int1 from first and int2 from second,
    each (output, error) split at zero into the upward and downward sweeps."""
    for name, keep in zip(swing.SWEEPS, (lambda v: v >= 0, lambda v: v <= 0)):
        (out1, err1), (out2, err2) = first, second
        inside1, inside2 = keep(out1), keep(out2)
        order1 = np.argsort(np.abs(out1[inside1]), kind="stable")
        order2 = np.argsort(np.abs(out2[inside2]), kind="stable")
        columns = [out1[inside1][order1], err1[inside1][order1], out2[inside2][order2], err2[inside2][order2]]
        rows = ["v-sweep v1 e1 v2 e2", "0 0 0 0 0"]
        rows += [" ".join(f"{value:.9g}" for value in [i] + [column[i] for column in columns])
                 for i in range(columns[0].size)]
        (folder / name).write_text("\n".join(rows) + "\n")


def test_figures_join_both_sweeps_and_name_each_stage(tmp_path):
    write_sweeps(tmp_path, sweep(gain=8000.0, edge=2.0), sweep(gain=4000.0, edge=1.5))
    result = swing.figures(tmp_path)
    assert result["int1_gain_zero"] == pytest.approx(8000.0, rel=0.02)
    assert result["int2_gain_zero"] == pytest.approx(4000.0, rel=0.02)
    assert result["int1_range_v"] == pytest.approx(2.0, abs=0.02)
    assert result["int2_range_v"] == pytest.approx(1.5, abs=0.02)
    assert result["int1_range_neg_v"] == pytest.approx(2.0, abs=0.02)
    assert result["int1_range_pos_v"] == pytest.approx(2.0, abs=0.02)


def test_figures_fail_without_the_downward_sweep(tmp_path):
    write_sweeps(tmp_path, sweep(), sweep())
    (tmp_path / swing.SWEEPS[1]).unlink()
    with pytest.raises(measure.MeasureError):
        swing.figures(tmp_path)
