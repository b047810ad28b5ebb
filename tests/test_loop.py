# ============================================================================
# test_loop.py : return ratios and phase margins
# ============================================================================

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from dapwatt import loop

ROOT = pathlib.Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(1, 9, 321)


def two_pole(gain, pole1, pole2, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def two_pole_margin(gain, pole1, pole2):
    """Crossing and margin of gain/((1 + s/p1)(1 + s/p2)) in closed form."""
    # |T| = 1 gives u^2 + (p1^2 + p2^2) u + p1^2 p2^2 (1 - gain^2) = 0 with u = f^2
    b = pole1 ** 2 + pole2 ** 2
    c = pole1 ** 2 * pole2 ** 2 * (1 - gain ** 2)
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    margin = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    return margin, crossing


def shaped(frequency, magnitude_points, phase_points):
    """T with |T| and phase interpolated against log frequency."""
    logf = np.log10(frequency)
    knots = np.log10([point[0] for point in magnitude_points])
    magnitude = 10 ** np.interp(logf, knots, np.log10([point[1] for point in magnitude_points]))
    knots = np.log10([point[0] for point in phase_points])
    angle = np.interp(logf, knots, [point[1] for point in phase_points])
    return magnitude * np.exp(1j * np.radians(angle))


def write_sweep(path, frequency, vectors, names=("tv", "ti")):
    lines = [" ".join(["frequency"] + [name for name in names for _ in range(2)])]
    for i, value in enumerate(frequency):
        row = [f"{value:.8e}"]
        for name in names:
            row += [f"{vectors[name][i].real:.8e}", f"{vectors[name][i].imag:.8e}"]
        lines.append(" ".join(row))
    path.write_text("\n".join(lines) + "\n")


def injection_ratios(gain, impedance_ratio):
    """Tv and Ti of a loop T broken where Zs/Zl is the given ratio."""
    tv = gain + (gain + 1) * impedance_ratio
    ti = gain + (gain + 1) / impedance_ratio
    return tv, ti


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def test_two_pole_loop_has_closed_form_margin():
    margin, crossing = two_pole_margin(1000, 1e3, 1e6)
    measured, at = loop.phase_margin(FREQUENCY, two_pole(1000, 1e3, 1e6))
    assert margin == pytest.approx(51.9, abs=0.1)
    assert measured == pytest.approx(margin, abs=0.05)
    assert at == pytest.approx(crossing, rel=2e-3)


def test_lower_second_pole_gives_lower_margin():
    high, _ = loop.phase_margin(FREQUENCY, two_pole(1000, 1e3, 20e6))
    low, _ = loop.phase_margin(FREQUENCY, two_pole(1000, 1e3, 0.5e6))
    assert high == pytest.approx(two_pole_margin(1000, 1e3, 20e6)[0], abs=0.05)
    assert low == pytest.approx(two_pole_margin(1000, 1e3, 0.5e6)[0], abs=0.05)
    assert low < 40 < 85 < high


def test_phase_past_minus_180_gives_negative_margin():
    s = 2j * np.pi * FREQUENCY
    gain = two_pole(1000, 1e3, 5e6) * np.exp(-s * 300e-9)
    margin, _ = loop.phase_margin(FREQUENCY, gain)
    assert margin < -10


def test_positive_feedback_loop_has_no_margin_left():
    # -2/(1 + s/p) starts at 180 degrees, and its pole has turned it by 60
    # degrees where it crosses at sqrt(3)*p
    s = 2j * np.pi * FREQUENCY
    margin, at = loop.phase_margin(FREQUENCY, -2 / (1 + s / (2 * np.pi * 1e5)))
    assert at == pytest.approx(math.sqrt(3) * 1e5, rel=2e-3)
    assert margin == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(80.0, 30.0), (30.0, 80.0)])
def test_two_crossings_keep_the_worse_in_either_order(first, second):
    # |T| rises through 1 at 1.5 kHz and falls through 1 at 1.5 MHz
    magnitude = [(10, 0.1), (1.5e3, 1.0), (3e4, 30), (1.5e6, 1.0), (1e9, 1e-3)]
    phase = [(10, first - 180), (2e3, first - 180), (1e6, second - 180), (1e9, second - 180)]
    gain = shaped(FREQUENCY, magnitude, phase)
    found = loop.crossings(FREQUENCY, gain)
    assert [at for at, _ in found] == pytest.approx([1.5e3, 1.5e6], rel=5e-3)
    assert [margin for _, margin in found] == pytest.approx([first, second], abs=0.01)
    margin, at = loop.phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(30.0, abs=0.01)
    assert at == pytest.approx(1.5e6 if second < first else 1.5e3, rel=5e-3)


@pytest.mark.parametrize("gain", [
    two_pole(0.5, 1e3, 5e6),
    np.full(FREQUENCY.size, 10.0 + 0j),
])
def test_loop_that_never_crosses_has_no_margin(gain):
    assert loop.crossings(FREQUENCY, gain) == []
    with pytest.raises(loop.LoopError):
        loop.phase_margin(FREQUENCY, gain)


def test_peak_gain():
    gain = shaped(FREQUENCY, [(10, 0.08), (3e5, 0.35), (1e9, 1e-4)], [(10, 180), (1e9, 90)])
    assert loop.peak_gain(gain) == pytest.approx(0.35, rel=1e-3)
    with pytest.raises(loop.LoopError):
        loop.peak_gain([])


# ----------------------------------------------------------------------------
# Double injection
# ----------------------------------------------------------------------------

def test_combination_of_known_ratios():
    # T = 10 with equal impedances on both sides gives Tv = Ti = 21
    assert loop.combine([21.0], [21.0])[0] == pytest.approx(10.0)


@pytest.mark.parametrize("impedance_ratio", [1e-3, 0.7, 40.0, 2e4 * (1 + 1j)])
def test_combination_recovers_loop_at_any_loading(impedance_ratio):
    gain = two_pole(1000, 1e3, 5e6)
    tv, ti = injection_ratios(gain, impedance_ratio)
    assert np.allclose(loop.combine(tv, ti), gain, rtol=1e-9)
    assert np.allclose(loop.combine(ti, tv), gain, rtol=1e-9)
    if impedance_ratio == 0.7:
        assert not np.allclose(tv, gain, rtol=0.1)


def test_combination_refuses_unequal_lengths():
    with pytest.raises(loop.LoopError):
        loop.combine([1.0, 2.0], [1.0])


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def test_read_sweep_round_trip(tmp_path):
    gain = two_pole(1000, 1e3, 5e6)
    tv, ti = injection_ratios(gain, 3.0)
    path = tmp_path / "dm.dat"
    write_sweep(path, FREQUENCY, {"tv": tv, "ti": ti})
    frequency, vectors = loop.read_sweep(path, ["tv", "ti"], 10, 1e9)
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(loop.combine(vectors["tv"], vectors["ti"]), gain, rtol=1e-6)


@pytest.mark.parametrize("fault", ["missing", "empty", "short", "cut", "text", "nan", "columns",
                                   "header", "order", "falling", "coarse"])
def test_read_sweep_refuses_bad_files(tmp_path, fault):
    gain = two_pole(1000, 1e3, 5e6)
    vectors = {"tv": gain, "ti": gain}
    path = tmp_path / "dm.dat"
    write_sweep(path, FREQUENCY, vectors)
    lines = path.read_text().splitlines()
    if fault == "missing":
        path = tmp_path / "none.dat"
    elif fault == "empty":
        path.write_text("")
    elif fault == "short":
        path.write_text("\n".join(lines[:10]) + "\n")
    elif fault == "cut":
        path.write_text("\n".join(lines[:200]) + "\n")
    elif fault == "text":
        lines[50] = lines[50].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif fault == "nan":
        words = lines[50].split()
        words[1] = "nan"
        lines[50] = " ".join(words)
        path.write_text("\n".join(lines) + "\n")
    elif fault == "columns":
        lines[50] = " ".join(lines[50].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    elif fault == "header":
        lines[0] = "frequency tv tv"
        path.write_text("\n".join(lines) + "\n")
    elif fault == "order":
        lines[0] = "frequency ti ti tv tv"
        path.write_text("\n".join(lines) + "\n")
    elif fault == "coarse":
        path.write_text("\n".join(lines[:1] + lines[1::40]) + "\n")
    elif fault == "falling":
        lines[50], lines[51] = lines[51], lines[50]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loop.LoopError):
        loop.read_sweep(path, ["tv", "ti"], 10, 1e9)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def run_post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "loop_post.py"), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in output.splitlines() if " = " in line}


def test_post_prints_worst_margin_of_each_group(tmp_path):
    good = injection_ratios(two_pole(1000, 1e3, 20e6), 5.0)
    worse = injection_ratios(two_pole(1000, 1e3, 4e6), 0.2)
    for name, (tv, ti) in {"dm_a": good, "dm_b": worse, "cm_a": worse, "cm_b": good}.items():
        write_sweep(tmp_path / f"{name}.dat", FREQUENCY, {"tv": tv, "ti": ti})
    result = run_post(tmp_path, "--differential", "dm_a", "dm_b", "--common", "cm_a", "cm_b")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    expected = two_pole_margin(1000, 1e3, 4e6)
    assert printed["pm_deg"] == pytest.approx(expected[0], abs=0.05)
    assert printed["cm_pm_deg"] == pytest.approx(expected[0], abs=0.05)
    assert printed["ugf_mhz"] == pytest.approx(expected[1] / 1e6, rel=2e-3)
    assert printed["dc_gain_db"] == pytest.approx(20 * math.log10(abs(two_pole(1000, 1e3, 4e6)[0])),
                                                  abs=0.01)


def test_post_prints_no_margin_for_a_loop_below_unity(tmp_path):
    gain = shaped(FREQUENCY, [(10, 0.08), (3e5, 0.35), (1e9, 1e-4)], [(10, 180), (1e9, 90)])
    tv, ti = injection_ratios(gain, 30.0)
    write_sweep(tmp_path / "master.dat", FREQUENCY, {"tv": tv, "ti": ti})
    write_sweep(tmp_path / "cm_low.dat", FREQUENCY, {"tv": tv, "ti": ti})
    result = run_post(tmp_path, "--master", "master", "--common", "cm_low")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["master_peak_gain"] == pytest.approx(0.35, rel=1e-3)
    assert "master_pm_deg" not in printed
    assert "cm_pm_deg" not in printed


def test_post_fails_on_a_missing_or_cut_sweep(tmp_path):
    tv, ti = injection_ratios(two_pole(1000, 1e3, 5e6), 1.0)
    write_sweep(tmp_path / "dm.dat", FREQUENCY[:150], {"tv": tv, "ti": ti})
    result = run_post(tmp_path, "--differential", "dm")
    assert result.returncode != 0
    assert " = " not in result.stdout
    result = run_post(tmp_path, "--common", "absent")
    assert result.returncode != 0
