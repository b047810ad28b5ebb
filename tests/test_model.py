# ============================================================================
# test_model.py : behavioural model, its fits and its figures
# ============================================================================

import dataclasses
import hashlib
import math

import numpy as np
import pytest

from dapwatt import measure, model, model_fit, swing

NOMINAL = model.Parameters.nominal()
FS_MEAN = 0.7
MEAN_CLOCKS = 4096
# A constant input u gives a mean of d within the change of the C1 state
# over the record, which stays below 3 clock charges in a stable loop.
MEAN_BOUND = 3 / MEAN_CLOCKS


def expected_mean(x, y):
    return FS_MEAN * x * y / measure.FULL_SCALE_V2


def theory_sqnr_db(amplitude, order=2):
    """Linear-model SQNR of a 1-bit loop with NTF (1 - z^-1)^order, in dB.

    The quantization error of +-1 levels is taken as white with variance
    1/3, and the band is bins 2 to 262 of 2^17 clocks.
    """
    osr = (model.SNDR_CLOCKS / 2) / model.BAND_BINS[1]
    in_band = (1 / 3) * math.pi ** (2 * order) / ((2 * order + 1) * osr ** (2 * order + 1))
    return 10 * math.log10(amplitude ** 2 / 2 / in_band)


def near_theory(sndr, amplitude):
    """The 1-bit loop loses a few dB against the linear model, never gains."""
    theory = theory_sqnr_db(amplitude)
    return theory - 8 <= sndr <= theory


# ----------------------------------------------------------------------------
# Ideal loop
# ----------------------------------------------------------------------------

def test_nominal_is_the_design_without_error_terms():
    assert NOMINAL.gain * measure.FULL_SCALE_V2 / NOMINAL.i_dac == pytest.approx(FS_MEAN)
    assert NOMINAL.zero_clocks == 1.5
    for name in ("offset", "feedthrough_x", "feedthrough_y", "dac_offset", "int1_leak",
                 "int2_leak", "int2_pole_clocks", "comparator_offset",
                 "comparator_hysteresis", "noise_a_rthz", "y_settle_clocks"):
        assert getattr(NOMINAL, name) == 0
    assert not any(NOMINAL.cubic) and not any(NOMINAL.product_cubic)


@pytest.mark.parametrize("x, y", [(0.5, 0.5), (-0.5, 0.25), (0.25, -0.5), (-0.125, -0.375),
                                  (0.0, 0.0), (0.3, 0.0)])
def test_ideal_loop_mean_follows_the_product(x, y):
    mean = model.mean(NOMINAL, x, y, clocks=MEAN_CLOCKS)
    assert abs(mean - expected_mean(x, y)) <= MEAN_BOUND


def test_ideal_loop_sndr_lies_below_the_linear_theory():
    amplitude = FS_MEAN * model.SINE_X_V * model.HELD_Y_V / measure.FULL_SCALE_V2
    assert amplitude == pytest.approx(0.49)
    assert near_theory(model.sndr(NOMINAL), amplitude)


def test_sndr_check_fails_on_a_loop_without_its_zero():
    wrong = dataclasses.replace(NOMINAL, zero_clocks=0.15)
    assert not near_theory(model.sndr(wrong), 0.49)


def test_simulate_returns_bits_and_repeats_with_its_seed():
    noisy = dataclasses.replace(NOMINAL, noise_a_rthz=2e-9)
    x, y = model.sine_inputs(2048)
    first = model.simulate(noisy, x, y, seed=3)
    assert first.dtype == np.int8 and set(np.unique(first)) <= {0, 1}
    assert np.array_equal(first, model.simulate(noisy, x, y, seed=3))
    assert not np.array_equal(first, model.simulate(noisy, x, y, seed=4))


def test_simulate_rejects_unequal_or_empty_inputs():
    with pytest.raises(ValueError):
        model.simulate(NOMINAL, np.zeros(10), np.zeros(9))
    with pytest.raises(ValueError):
        model.simulate(NOMINAL, np.zeros(0), np.zeros(0))
    with pytest.raises(ValueError):
        model.simulate(NOMINAL, np.array([0.1, np.nan]), np.zeros(2))


def test_dac_offset_current_into_the_positive_side_lowers_the_mean():
    shifted = dataclasses.replace(NOMINAL, dac_offset=0.1e-6)
    mean = model.mean(shifted, 0.25, 0.5, clocks=MEAN_CLOCKS)
    assert abs(mean - (expected_mean(0.25, 0.5) - 0.01)) <= MEAN_BOUND


def test_product_cubic_terms_enter_the_current():
    bent = dataclasses.replace(NOMINAL, product_cubic=(-2e-6, -1e-6))
    current = model.multiplier_current(bent, 0.5, 0.4)
    assert current == pytest.approx(28e-6 * 0.2 - 2e-6 * 0.125 * 0.4 - 1e-6 * 0.5 * 0.064)


# ----------------------------------------------------------------------------
# SNDR arithmetic
# ----------------------------------------------------------------------------

def tones(*pairs, clocks=model.SNDR_CLOCKS):
    """Sum of sines, each given as (bin, amplitude)."""
    n = np.arange(clocks)
    return sum(amplitude * np.sin(2 * np.pi * bin_ * n / clocks + 0.3 * bin_)
               for bin_, amplitude in pairs)


def test_sndr_of_a_tone_and_its_third_harmonic():
    samples = tones((65, 0.5), (195, 0.005))
    assert model.band_sndr_db(samples) == pytest.approx(40.0, abs=1e-6)


def test_sndr_leaves_out_dc_and_tones_above_the_band():
    samples = tones((65, 0.5), (195, 0.005), (400, 0.2)) + 0.3
    assert model.band_sndr_db(samples) == pytest.approx(40.0, abs=1e-6)


def test_sndr_of_a_tone_in_white_noise():
    sigma = 0.01
    samples = tones((65, 0.5)) + np.random.default_rng(5).normal(0, sigma, model.SNDR_CLOCKS)
    noise_bins = model.BAND_BINS[1] - model.BAND_BINS[0] + 1 - 3
    expected = 10 * math.log10(0.5 ** 2 / 2 / (sigma ** 2 * 2 * noise_bins / model.SNDR_CLOCKS))
    assert model.band_sndr_db(samples) == pytest.approx(expected, abs=1.0)


def test_sndr_uses_the_last_clocks_of_a_longer_record():
    samples = np.concatenate([np.full(1000, 5.0), tones((65, 0.5), (195, 0.005))])
    assert model.band_sndr_db(samples) == pytest.approx(40.0, abs=1e-6)


def test_sndr_rejects_short_garbled_or_misplaced_records():
    with pytest.raises(ValueError):
        model.sndr_db(np.ones(1000, dtype=int))
    with pytest.raises(ValueError):
        model.sndr_db(np.full(model.SNDR_CLOCKS, 2))
    with pytest.raises(ValueError):
        model.band_sndr_db(np.full(model.SNDR_CLOCKS, np.nan))
    with pytest.raises(ValueError):
        model.band_sndr_db(tones((65, 0.5)), signal_bin=300)
    with pytest.raises(ValueError):
        model.band_sndr_db(tones((65, 0.5)))


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

TRUE_MODEL = model.Parameters(gain=28.3e-6, i_dac=10.07e-6, product_cubic=(-1.9e-6, -1.0e-6))
POINTS = ((-0.5, -0.25), (-0.5, 0.25))


def agreement(candidate):
    transistor = [model.mean(TRUE_MODEL, x, y, clocks=MEAN_CLOCKS) for x, y in POINTS]
    means = [model.mean(candidate, x, y, clocks=MEAN_CLOCKS) for x, y in POINTS]
    fs_mean = TRUE_MODEL.gain * measure.FULL_SCALE_V2 / TRUE_MODEL.i_dac
    return model.agreement_pct(means, transistor, fs_mean)


def test_agreement_of_the_model_with_itself():
    assert agreement(TRUE_MODEL) <= 0.1


@pytest.mark.parametrize("change", [{"gain": 2 * 28.3e-6}, {"i_dac": 2 * 10.07e-6},
                                    {"gain": 28.3e-6 / 2}])
def test_agreement_fails_on_a_factor_of_two(change):
    assert agreement(dataclasses.replace(TRUE_MODEL, **change)) > 2.0


def test_a_swapped_gain_sign_is_refused():
    with pytest.raises(ValueError, match="sign"):
        dataclasses.replace(TRUE_MODEL, gain=-28.3e-6)


def test_agreement_picks_the_larger_difference_in_either_order():
    assert model.agreement_pct([0.36, -0.35], [0.35, -0.35], 0.7) == pytest.approx(1 / 0.7)
    assert model.agreement_pct([0.35, -0.36], [0.35, -0.35], 0.7) == pytest.approx(1 / 0.7)
    assert model.agreement_pct([0.352, -0.36], [0.35, -0.35], 0.7) == pytest.approx(1 / 0.7)


def test_agreement_rejects_missing_or_garbled_means():
    with pytest.raises(measure.MeasureError):
        model.agreement_pct([0.35], [0.35, -0.35], 0.7)
    with pytest.raises(measure.MeasureError):
        model.agreement_pct([0.35, float("nan")], [0.35, -0.35], 0.7)
    with pytest.raises(measure.MeasureError):
        model.agreement_pct([0.35, -0.35], [0.35, -0.35], 0.0)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change", [{"gain": float("nan")}, {"i_dac": 0.0}, {"i_dac": "10u"},
                                    {"cubic": (0.0, 0.0, 0.0)}, {"int1_leak": -1e-6},
                                    {"noise_a_rthz": float("inf")}, {"y_settle_clocks": -0.1}])
def test_garbled_parameters_are_refused(change):
    with pytest.raises(ValueError):
        dataclasses.replace(NOMINAL, **change)


# ----------------------------------------------------------------------------
# Multiplier fit
# ----------------------------------------------------------------------------

TRUE_TERMS = {"offset": 3e-9, "feedthrough_x": 2e-9, "feedthrough_y": -4e-9, "gain": 28.8e-6,
              "x3": 1e-8, "x2y": 2e-10, "xy2": -3e-10, "y3": 5e-9, "x3y": -1.9e-6,
              "xy3": -1.0e-6}


def grid_points():
    values = np.arange(-4, 5) * 0.125
    y, x = np.meshgrid(values, values, indexing="ij")
    return x.ravel(), y.ravel()


def grid_current(x, y, terms=TRUE_TERMS):
    return sum(terms[name] * x**i * y**j for name, i, j in model_fit.TERMS)


def test_fit_multiplier_recovers_every_term():
    x, y = grid_points()
    fitted = model_fit.fit_multiplier(x, y, grid_current(x, y))
    for name, value in TRUE_TERMS.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-15)
    assert fitted["residual_pct"] < 1e-6


def test_fit_multiplier_catches_a_swapped_sign():
    x, y = grid_points()
    with pytest.raises(measure.MeasureError, match="wrong way"):
        model_fit.fit_multiplier(x, y, -grid_current(x, y))


def test_fit_multiplier_rejects_short_or_garbled_grids():
    x, y = grid_points()
    current = grid_current(x, y)
    with pytest.raises(measure.MeasureError):
        model_fit.fit_multiplier(x[:9], y[:9], current[:9])
    current[40] = np.nan
    with pytest.raises(measure.MeasureError):
        model_fit.fit_multiplier(x, y, current)


def test_multiplier_from_a_garbled_grid_file_raises(tmp_path):
    x, y = grid_points()
    lines = [" v-sweep xin yin idiff"]
    lines += [f" {a:.6e} {a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(x, y, grid_current(x, y))]
    lines[30] = " 0.1 0.1 0.2 abc"
    (tmp_path / "mult_dc_grid.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        model_fit.multiplier(tmp_path)
    with pytest.raises(measure.MeasureError):
        model_fit.multiplier(tmp_path / "missing")


# ----------------------------------------------------------------------------
# DAC and first integrator
# ----------------------------------------------------------------------------

def test_dac_terms_split_the_bit_currents():
    terms = model_fit.dac_terms({"i_dac_bit1_ua": 10.1, "i_dac_bit0_ua": -9.9})
    assert terms["i_dac"] == pytest.approx(10.0e-6)
    assert terms["dac_offset"] == pytest.approx(0.1e-6)


def test_dac_terms_reject_swapped_or_missing_bits():
    with pytest.raises(measure.MeasureError):
        model_fit.dac_terms({"i_dac_bit1_ua": -10.0, "i_dac_bit0_ua": 10.0})
    with pytest.raises(measure.MeasureError):
        model_fit.dac_terms({"i_dac_bit1_ua": 10.0})


INT1_OUTPUT = """\
int1_dc_gain = 7421.68
int1_dc_gain_imag = -62.8719
vg_conductance_s = 4.77311E-08
noise_rms_a = 2.51163E-10
noise_start_hz = 15.26
noise_stop_hz = 2000
"""


def test_int1_figures_read_the_deck_output():
    figures = model_fit.int1_figures(INT1_OUTPUT)
    assert figures["int1_dc_gain"] == pytest.approx(7421.68)
    assert figures["vg_conductance_s"] == pytest.approx(4.77311e-8)


@pytest.mark.parametrize("old, new", [("noise_rms_a = 2.51163E-10\n", ""),
                                      ("7421.68", "abc"),
                                      ("4.77311E-08", "-4.77311E-08"),
                                      ("7421.68", "0.5")])
def test_int1_figures_reject_missing_or_garbled_lines(old, new):
    with pytest.raises(measure.MeasureError):
        model_fit.int1_figures(INT1_OUTPUT.replace(old, new))


def test_int1_deck_prints_every_figure_that_is_read():
    deck = (model_fit.BENCHES / "model_int1.sp").read_text()
    for name in model_fit.INT1_FIGURES:
        assert f'echo "{name} = ' in deck


# ----------------------------------------------------------------------------
# Second integrator fit
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(3, math.log10(3e5), 25)
INT2 = {"gain_per_s": 4.0e5, "zero_s": 1.5e-6, "leak_per_s": 11.0, "pole_s": 35e-9}


def int2_response(gain=4.0e5, zero=1.5e-6, leak=11.0, pole=35e-9, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain * (1 + s * zero) / ((s + leak) * (1 + s * pole))


def test_fit_int2_recovers_gain_zero_leak_and_pole():
    fitted = model_fit.fit_int2(FREQUENCY, int2_response())
    assert fitted["gain_per_s"] == pytest.approx(INT2["gain_per_s"], rel=1e-4)
    assert fitted["zero_s"] == pytest.approx(INT2["zero_s"], rel=1e-4)
    assert fitted["pole_s"] == pytest.approx(INT2["pole_s"], rel=1e-3)
    assert fitted["leak_per_s"] == pytest.approx(INT2["leak_per_s"], rel=0.05)
    assert fitted["fit_error"] < 1e-3


def test_fit_int2_finds_a_zero_ten_times_short():
    fitted = model_fit.fit_int2(FREQUENCY, int2_response(zero=0.15e-6))
    assert fitted["zero_s"] == pytest.approx(0.15e-6, rel=1e-3)


def test_fit_int2_catches_a_swapped_sign():
    with pytest.raises(measure.MeasureError):
        model_fit.fit_int2(FREQUENCY, -int2_response())


def test_fit_int2_rejects_a_response_of_another_shape():
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(measure.MeasureError, match="off an integrator"):
        model_fit.fit_int2(FREQUENCY, int2_response() * np.exp(-s * 0.3e-6))
    with pytest.raises(measure.MeasureError):
        model_fit.fit_int2(FREQUENCY, 4e11 / (s * s))


def test_fit_int2_rejects_garbled_sweeps(tmp_path):
    response = int2_response()
    response[3] = np.nan
    with pytest.raises(measure.MeasureError):
        model_fit.fit_int2(FREQUENCY, response)
    (tmp_path / model_fit.INT2_RECORD).write_text("frequency h\n1e3 1 2\n")
    with pytest.raises(measure.MeasureError):
        model_fit.int2(tmp_path)


# ----------------------------------------------------------------------------
# Comparator staircase
# ----------------------------------------------------------------------------

STEPS = [-1.75e-3, -1.25e-3, -0.75e-3, -0.25e-3, 0.25e-3, 0.75e-3, 1.25e-3, 1.75e-3]
LEVELS = [-0.1] + STEPS + [0.1] + STEPS[::-1]


def staircase_record(offset=0.0, hysteresis=0.0, sign=1, levels=LEVELS):
    """The model_comp record of an ideal comparator with offset and hysteresis.

    The bit is 1 when sign*(inp - inn) exceeds the threshold, which sits
    hysteresis/2 away from the offset, against the previous decision.
    """
    time = np.arange(0, 18.1e-6, 2e-9)
    phase = (time - 0.5e-6) % 1e-6
    clk = np.where(phase < 0.5e-6, 1.2, 0.0)
    clk[time < 0.5e-6] = 0.0
    clock = np.clip(np.floor(time / 1e-6 - 0.1).astype(int), 0, len(levels) - 1)
    vin = np.array(levels)[clock]
    decisions, previous = [], 0
    for level in levels:
        threshold = offset + (hysteresis / 2 if previous == 0 else -hysteresis / 2)
        previous = int(sign * level > threshold)
        decisions.append(previous)
    held = np.clip(np.floor((time - 0.5e-6 - 3e-9) / 1e-6).astype(int), -1, len(levels) - 1)
    bit = np.where(held >= 0, 1.2 * np.array(decisions)[held], 0.0)
    return {"time": time, "clk": clk, "bit": bit, "vin": vin, "dvdd": np.full(time.size, 1.2)}


@pytest.mark.parametrize("offset, expected", [(0.3e-3, 0.5e-3), (-0.3e-3, -0.5e-3), (0.0, 0.0)])
def test_comparator_offset_within_half_a_step(offset, expected):
    thresholds = model_fit.comparator_thresholds(staircase_record(offset))
    assert thresholds["offset_v"] == pytest.approx(expected, abs=1e-9)
    assert thresholds["hysteresis_v"] == pytest.approx(0.0, abs=1e-9)
    assert thresholds["step_v"] == pytest.approx(0.5e-3)


def test_comparator_hysteresis_from_both_staircases():
    thresholds = model_fit.comparator_thresholds(staircase_record(0.0, 1.0e-3))
    assert thresholds["threshold_up_v"] == pytest.approx(0.5e-3, abs=1e-9)
    assert thresholds["threshold_down_v"] == pytest.approx(-0.5e-3, abs=1e-9)
    assert thresholds["hysteresis_v"] == pytest.approx(1.0e-3, abs=1e-9)


def test_comparator_with_swapped_inputs_fails():
    with pytest.raises(measure.MeasureError, match="decides"):
        model_fit.comparator_thresholds(staircase_record(sign=-1))


def test_comparator_threshold_outside_the_staircase_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        model_fit.comparator_thresholds(staircase_record(5e-3))


def test_comparator_staircase_that_changes_twice_fails():
    levels = list(LEVELS)
    levels[3] = 1e-3
    with pytest.raises(measure.MeasureError, match="change once"):
        model_fit.comparator_thresholds(staircase_record(levels=levels))


def test_comparator_record_without_a_column_or_a_clock_fails():
    record = staircase_record()
    del record["vin"]
    with pytest.raises(measure.MeasureError):
        model_fit.comparator_thresholds(record)
    record = staircase_record()
    record["clk"] = np.zeros(record["time"].size)
    with pytest.raises(measure.MeasureError, match="clock"):
        model_fit.comparator_thresholds(record)


# ----------------------------------------------------------------------------
# Parameters from the block figures
# ----------------------------------------------------------------------------

BLOCKS = {
    "multiplier_terms": dict(TRUE_TERMS, residual_pct=0.01),
    "dac": {"i_dac": 10e-6, "dac_offset": 0.0},
    "c1": 20e-12,
    "int1": {"int1_dc_gain": 7421.0, "vg_conductance_s": 4.77e-8, "noise_rms_a": 2.5e-10,
             "noise_start_hz": 15.26, "noise_stop_hz": 2000.0},
    "int2_terms": dict(INT2, fit_error=1e-3),
    "thresholds": {"threshold_up_v": 2.5e-3, "threshold_down_v": 1.5e-3, "offset_v": 2e-3,
                   "hysteresis_v": 1e-3, "step_v": 0.5e-3},
}


def test_parameters_follow_from_the_block_figures():
    fitted, figures = model_fit.parameters(**BLOCKS)
    assert fitted.gain == TRUE_TERMS["gain"]
    assert fitted.product_cubic == (TRUE_TERMS["x3y"], TRUE_TERMS["xy3"])
    assert fitted.int1_leak == pytest.approx(1e-6 * 4.77e-8 / (7422.0 * 20e-12))
    assert fitted.int2_leak == pytest.approx(11e-6)
    assert fitted.zero_clocks == pytest.approx(1.5)
    assert fitted.int2_pole_clocks == pytest.approx(0.035)
    # 0.5 V of C1 per clock charge and an int2 gain of 0.4 a clock: 0.2 V a unit
    assert fitted.comparator_offset == pytest.approx(0.01)
    assert fitted.comparator_hysteresis == pytest.approx(0.005)
    assert fitted.noise_a_rthz == pytest.approx(2.5e-10 / math.sqrt(2000 - 15.26))
    assert fitted.int1_clip == pytest.approx(swing.INT1_RANGE_V / 0.5)
    assert fitted.int2_clip == pytest.approx(swing.INT2_RANGE_V / 0.2)
    assert fitted.y_settle_clocks == pytest.approx(0.1493)
    assert figures["c1_pf"] == pytest.approx(20.0)


def test_parameters_reject_missing_or_garbled_block_figures():
    missing = dict(BLOCKS, int1={k: v for k, v in BLOCKS["int1"].items() if k != "int1_dc_gain"})
    with pytest.raises(measure.MeasureError):
        model_fit.parameters(**missing)
    garbled = dict(BLOCKS, multiplier_terms=dict(TRUE_TERMS, residual_pct=0.01, gain=float("nan")))
    with pytest.raises(measure.MeasureError):
        model_fit.parameters(**garbled)
    with pytest.raises(measure.MeasureError):
        model_fit.parameters(**dict(BLOCKS, c1=0.0))


def test_printed_names_every_parameter_and_labels_the_noise():
    values = model_fit.printed(model.Parameters.nominal())
    assert "noise_estimate_a_rthz" in values and "noise_a_rthz" not in values
    assert len(values) == len(dataclasses.fields(model.Parameters)) + 4
    assert all(isinstance(value, float) for value in values.values())


def test_printed_parameters_read_back_and_refuse_a_missing_name():
    fitted, _ = model_fit.parameters(**BLOCKS)
    values = model_fit.printed(fitted)
    assert model_fit.from_printed(values) == fitted
    del values["zero_clocks"]
    with pytest.raises(measure.MeasureError):
        model_fit.from_printed(values)


# ----------------------------------------------------------------------------
# Clipping and overload
# ----------------------------------------------------------------------------

# tt scales: one clock's DAC charge is 0.5 V on C1, and int2 gives 0.2 V per
# unit at the comparator, so a 2.05 V range is 4.1 and 10.25 units
CLIPPED = model.Parameters(gain=28e-6, i_dac=10e-6, zero_clocks=1.5, int1_clip=4.1, int2_clip=10.25)


def overload_inputs(before=300, overload=30, after=300):
    """+0.5 FS, then 1.5 FS for 30 clocks, then +0.5 FS again."""
    high = 0.5 * math.sqrt(1.5)
    x = np.concatenate([np.full(before, 0.5), np.full(overload, high), np.full(after, 0.5)])
    y = np.concatenate([np.full(before, 0.25), np.full(overload, high), np.full(after, 0.25)])
    return x, y


def test_overload_clips_and_the_loop_recovers():
    x, y = overload_inputs()
    bits, q1, output = model.simulate(CLIPPED, x, y, states=True)
    assert np.max(np.abs(output)) == pytest.approx(CLIPPED.int2_clip)
    assert np.max(np.abs(output[:300])) < CLIPPED.int2_clip / 2
    assert np.max(np.abs(q1)) <= CLIPPED.int1_clip
    means = np.convolve(2.0 * bits - 1.0, np.ones(20) / 20, mode="valid")
    assert np.all(np.abs(means[330:] - 0.35) <= 0.2)
    assert 2.0 * bits[430:].mean() - 1.0 == pytest.approx(0.35, abs=0.02)

    free = dataclasses.replace(CLIPPED, int1_clip=math.inf, int2_clip=math.inf)
    bits, _, output = model.simulate(free, x, y, states=True)
    assert np.max(np.abs(output)) > 3 * CLIPPED.int2_clip
    means = np.convolve(2.0 * bits - 1.0, np.ones(20) / 20, mode="valid")
    assert np.any(np.abs(means[330:] - 0.35) > 0.2)


def test_first_integrator_clips():
    tight = dataclasses.replace(CLIPPED, int1_clip=2.0)
    x, y = overload_inputs()
    _, q1, _ = model.simulate(tight, x, y, states=True)
    assert np.max(np.abs(q1)) == pytest.approx(2.0)


def test_clipping_leaves_a_signal_in_range_alone():
    x, y = model.sine_inputs(4096)
    free = dataclasses.replace(CLIPPED, int1_clip=math.inf, int2_clip=math.inf)
    assert np.array_equal(model.simulate(CLIPPED, x, y), model.simulate(free, x, y))


def test_clip_limits_must_be_positive():
    for name in ("int1_clip", "int2_clip"):
        with pytest.raises(ValueError):
            dataclasses.replace(CLIPPED, **{name: 0.0})
        with pytest.raises(ValueError):
            dataclasses.replace(CLIPPED, **{name: float("nan")})


# ----------------------------------------------------------------------------
# Chopped mode
# ----------------------------------------------------------------------------

FRAME = 2 * model.CHOP_HALF_CLOCKS
WORD_FRAMES = 32
SINC3 = np.convolve(np.convolve(np.ones(FRAME), np.ones(FRAME)), np.ones(FRAME)) / FRAME ** 3
HALF_FS = (0.5, 0.25)
TAU = 0.1493

# every error term of the model, with the bits that commit ce6c997 gave for
# them over 8192 clocks of sine_inputs at seed 7
ALL_TERMS = model.Parameters(
    gain=28.3e-6, i_dac=10.07e-6, offset=40e-9, feedthrough_x=30e-9, feedthrough_y=-20e-9,
    cubic=(1e-8, 2e-10, -3e-10, 5e-9), product_cubic=(-1.9e-6, -1.0e-6), dac_offset=15e-9,
    int1_leak=2e-4, int2_leak=1e-5, zero_clocks=1.5, int2_pole_clocks=0.035,
    comparator_offset=0.01, comparator_hysteresis=0.005, noise_a_rthz=2e-9, int1_clip=4.1,
    int2_clip=10.25)
PLAIN_DIGEST = "5bbd4d88e35dbdcd16f74b37e1b4e45360bbe5144fcc524e5bb93c5eb9adc855"


def sinc3_words(bits):
    """sinc3 by 256 of d, one word at the end of each frame that the
    filter has filled, frames aligned with the chop."""
    filtered = np.convolve(2.0 * np.asarray(bits) - 1.0, SINC3)[:len(bits)]
    return filtered[3 * FRAME - 1::FRAME]


def word_mean(parameters, x, y, chopped):
    clocks = model.SETTLE_CLOCKS + WORD_FRAMES * FRAME
    bits = model.simulate(parameters, np.full(clocks, float(x)), np.full(clocks, float(y)),
                          chopped=chopped)
    return float(np.mean(sinc3_words(bits[model.SETTLE_CLOCKS:])))


def test_plain_mode_keeps_its_bits():
    x, y = model.sine_inputs(8192)
    for parameters in (ALL_TERMS, dataclasses.replace(ALL_TERMS, y_settle_clocks=TAU)):
        bits = model.simulate(parameters, x, y, seed=7)
        assert hashlib.sha256(bits.tobytes()).hexdigest() == PLAIN_DIGEST
    assert not np.array_equal(model.simulate(ALL_TERMS, x, y, seed=7, chopped=True), bits)


def test_chop_is_a_square_wave_of_one_frame():
    sign = model.chop_sign(3 * FRAME)
    assert np.all(sign[:128] == 1) and np.all(sign[128:256] == -1)
    assert np.array_equal(sign[FRAME:], sign[:2 * FRAME])


def test_settling_is_the_mean_of_the_exponential_over_each_clock():
    target = np.concatenate([[-1.0], np.ones(4)])
    means = model.settled(target, TAU)
    edges = np.arange(5.0)
    exact = 1 - 2 * TAU * (np.exp(-edges[:4] / TAU) - np.exp(-edges[1:] / TAU))
    assert means[0] == -1.0
    assert means[1:] == pytest.approx(exact, abs=1e-12)
    assert np.array_equal(model.settled(target, 0.0), target)


@pytest.mark.parametrize("x, y", [(0.0, 0.0), HALF_FS])
def test_offset_leaves_the_words_in_chopped_mode(x, y):
    shifted = dataclasses.replace(NOMINAL, offset=0.2e-6)
    for chopped in (False, True):
        assert word_mean(NOMINAL, x, y, chopped) == pytest.approx(expected_mean(x, y), abs=1e-5)
    assert word_mean(shifted, x, y, False) - expected_mean(x, y) == pytest.approx(0.02, abs=1e-5)
    assert abs(word_mean(shifted, x, y, True) - expected_mean(x, y)) <= 1e-5


def test_x_feedthrough_leaves_the_words_and_y_feedthrough_stays():
    x, y = HALF_FS
    for name in ("feedthrough_x", "feedthrough_y"):
        fed = dataclasses.replace(NOMINAL, **{name: 0.4e-6})
        plain = word_mean(fed, x, y, False) - expected_mean(x, y)
        chopped = word_mean(fed, x, y, True) - expected_mean(x, y)
        assert plain == pytest.approx(0.4e-6 * (x if name == "feedthrough_x" else y) / 10e-6,
                                      abs=1e-5)
        if name == "feedthrough_x":
            assert abs(chopped) <= 1e-5
        else:
            assert chopped == pytest.approx(plain, abs=1e-5)


@pytest.mark.parametrize("x, y", [HALF_FS, (-0.5, 0.5)])
def test_y_settling_costs_twice_tau_over_a_half_period(x, y):
    slow = dataclasses.replace(NOMINAL, y_settle_clocks=TAU)
    loss = 1 - word_mean(slow, x, y, True) / word_mean(NOMINAL, x, y, True)
    assert loss == pytest.approx(2 * TAU / model.CHOP_HALF_CLOCKS, rel=0.01)
    assert 1 - model.chopped_gain(slow) == pytest.approx(loss, rel=0.01)
    assert word_mean(slow, x, y, False) == word_mean(NOMINAL, x, y, False)


def test_chopped_sndr_of_the_ideal_loop_lies_below_the_linear_theory():
    assert near_theory(model.sndr(dataclasses.replace(NOMINAL, y_settle_clocks=TAU),
                                  chopped=True), 0.49)
