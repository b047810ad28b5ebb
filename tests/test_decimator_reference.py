# ============================================================================
# test_decimator_reference.py : reference sinc3 words and decimator checks
# ============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "rtl" / "tb"))

import sinc3_reference as reference  # noqa: E402

FULL_SCALE = 2 ** 24


def cic_words(bits, width=26):
    """Words of an integrator-comb decimator clocked like the RTL, {edge: word}.

    Every register takes its new value from the values before the edge, and
    sums wrap at width bits, as in hardware.
    """
    def wrap(value):
        value &= (1 << width) - 1
        return value - (1 << width) if value >> (width - 1) else value

    bit_q = primed = count = 0
    integrators = [0, 0, 0]
    delays = [0, 0, 0]
    received = {}
    for edge, bit in enumerate(bits, start=1):
        combs = [wrap(integrators[2] - delays[0])]
        combs.append(wrap(combs[0] - delays[1]))
        combs.append(wrap(combs[1] - delays[2]))
        if count == reference.RATIO - 1:
            delays = [integrators[2], combs[0], combs[1]]
            received[edge] = combs[2]
        sample = (1 if bit_q else -1) if primed else 0
        integrators = [wrap(integrators[0] + sample), wrap(integrators[1] + integrators[0]),
                       wrap(integrators[2] + integrators[1])]
        count = (count + 1) % reference.RATIO
        bit_q, primed = int(bit), 1
    return received


def random_bits(words, seed=1):
    return np.random.default_rng(seed).integers(0, 2, words * reference.RATIO)


# ----------------------------------------------------------------------------
# Kernel and known answers
# ----------------------------------------------------------------------------

def test_kernel_has_the_sinc3_shape_and_dc_gain():
    response = reference.kernel()
    assert response.size == 3 * 255 + 1
    assert response.sum() == 256 ** 3
    assert list(response[:4]) == [1, 3, 6, 10]
    assert np.array_equal(response, response[::-1])


@pytest.mark.parametrize("pattern, word", [
    ([1], FULL_SCALE),
    ([0], -FULL_SCALE),
    ([1, 1, 1, 0], FULL_SCALE // 2),
    ([0, 1], 0),
])
def test_constant_mean_gives_constant_word_after_start_up(pattern, word):
    bits = np.resize(pattern, 8 * reference.RATIO)
    words = reference.words(bits)
    assert words.size == 8
    assert list(words[reference.ORDER:]) == [word] * 5


def test_first_word_holds_a_zero_reset_sample_and_the_latency():
    # ones from edge 1 give the kernel summed over the 252 taps that meet
    # them; the zero sample of the first edge adds nothing
    words = reference.words(np.ones(4 * reference.RATIO, dtype=int))
    assert words[0] == math.comb(254, 3)
    assert words[reference.ORDER] == FULL_SCALE


def test_mean_words_follow_a_constant_mean():
    means = reference.mean_words(np.full(6 * reference.RATIO, 0.35))
    assert means[reference.ORDER:] == pytest.approx(0.35, abs=1e-12)


# ----------------------------------------------------------------------------
# Against an integrator-comb decimator
# ----------------------------------------------------------------------------

def test_reference_matches_an_integrator_comb_decimator():
    bits = random_bits(16)
    received = cic_words(bits)
    assert sorted(received) == list(reference.word_edges(16))
    assert reference.word_failures(received, reference.words(bits)) == 0


@pytest.mark.parametrize("response", [
    reference.kernel(ratio=255),
    reference.kernel(order=2) * 256,
    np.convolve(reference.kernel(ratio=256, order=2), np.ones(257, dtype=np.int64)),
])
def test_wrong_kernel_is_caught(response):
    bits = random_bits(16)
    expected = reference.words(bits, response=response)
    assert reference.word_failures(cic_words(bits), expected) >= 12


@pytest.mark.parametrize("latency", [3, 5])
def test_off_by_one_alignment_is_caught(latency):
    bits = random_bits(16)
    expected = reference.words(bits, latency=latency)
    assert reference.word_failures(cic_words(bits), expected) >= 12


def test_word_one_bit_short_is_caught_at_full_scale():
    bits = np.ones(8 * reference.RATIO, dtype=int)
    assert reference.word_failures(cic_words(bits, width=26), reference.words(bits)) == 0
    assert reference.word_failures(cic_words(bits, width=25), reference.words(bits)) == 5


def test_missing_or_unknown_word_fails():
    bits = random_bits(4)
    expected = reference.words(bits)
    received = cic_words(bits)
    received.pop(512)
    received[768] = None
    assert reference.word_failures(received, expected) == 2


# ----------------------------------------------------------------------------
# valid and mean checks
# ----------------------------------------------------------------------------

def frames(count):
    return (["0"] * (reference.RATIO - 1) + ["1"]) * count


def test_valid_once_a_frame_passes():
    assert reference.valid_failures(frames(4)) == 0


@pytest.mark.parametrize("edge, level", [
    (255, "0"),     # missing
    (254, "1"),     # extra
    (100, "x"),     # unknown
    (0, "1"),       # right after the frame before
])
def test_valid_faults_fail_their_frame(edge, level):
    levels = frames(4)
    levels[256 + edge] = level
    assert reference.valid_failures(levels) == 1


def test_valid_a_clock_late_fails_two_frames():
    levels = frames(4)
    levels[511], levels[512] = "0", "1"
    assert reference.valid_failures(levels) == 2


def test_valid_beyond_the_last_frame_fails():
    assert reference.valid_failures(frames(4) + ["0"]) == 1


def test_mean_check_counts_words_off_the_model():
    means = np.full(8, 0.5)
    received = {int(edge): FULL_SCALE // 2 for edge in reference.word_edges(8)}
    assert reference.mean_failures(received, means, 0.01) == 0

    received[256] = 0                                   # start-up, not checked
    received[1024] = int(FULL_SCALE * 0.52)
    received[1280] = int(FULL_SCALE * 0.48)
    received.pop(1536)
    assert reference.mean_failures(received, means, 0.01) == 3


# ----------------------------------------------------------------------------
# Chop
# ----------------------------------------------------------------------------

def chopped(count):
    """chop and valid after each edge for count frames, chop_en high throughout."""
    chops = ["0"] * (reference.RATIO - 1)
    for _ in range(count - 1):
        chops += ["1"] * reference.HALF + ["0"] * reference.HALF
    return chops + ["1"], frames(count)


def test_chop_levels_rise_at_frame_edges_and_follow_enable_there_only():
    enables = np.zeros(4 * reference.RATIO, dtype=int)
    enables[100:700] = 1
    levels = reference.chop_levels(enables)
    high = [index + 1 for index, level in enumerate(levels) if level == "1"]
    assert high == list(range(256, 384)) + list(range(512, 640))


def test_chop_with_one_period_a_frame_passes():
    chops, valid = chopped(5)
    rises, failures = reference.chop_shape(chops, valid)
    assert failures == 0
    assert rises == [255, 511, 767, 1023, 1279]
    assert reference.chop_failures(chops, reference.chop_levels([1] * len(chops))) == 0


@pytest.mark.parametrize("index, level", [
    (511 + 127, "0"),      # a clock short
    (511 + 128, "1"),      # a clock long
    (600, "x"),            # unknown
])
def test_chop_shape_faults_fail(index, level):
    chops, valid = chopped(5)
    chops[index] = level
    assert reference.chop_shape(chops, valid)[1] >= 1
    assert reference.chop_failures(chops, reference.chop_levels([1] * len(chops))) == 1


def test_chop_a_clock_late_fails_its_alignment():
    chops, valid = chopped(5)
    chops[511], chops[511 + 128] = "0", "1"
    rises, failures = reference.chop_shape(chops, valid)
    assert 512 in rises
    assert failures == 2


def test_error_feedback_stream_is_its_input_plus_shaped_error():
    values = 0.4 * np.sin(2 * np.pi * np.arange(4096) / 2000)
    modulator = reference.ErrorFeedback()
    bits, errors = [], []
    for value in values:
        bits.append(modulator.step(value))
        errors.append(modulator.errors[0])
    shaped = np.convolve(errors, [1, -2, 1])[:values.size]
    assert np.allclose(2 * np.array(bits) - 1, values + shaped)
    assert 0 < modulator.largest < 4


def test_chopped_offset_is_nulled_and_a_clock_of_duty_error_is_not():
    clocks = 12 * reference.RATIO
    values = 0.4 * np.sin(2 * np.pi * np.arange(clocks) / 2000)
    phase = np.arange(clocks) % reference.RATIO
    signs = np.where(phase < reference.HALF, 1, -1)
    long_signs = np.where(phase < reference.HALF + 1, 1, -1)
    plain_bits, plain = reference.modulate(values)
    chopped_bits, chopped_modulator = reference.modulate(values + 0.1 * signs)
    skewed_bits, skewed = reference.modulate(values + 0.1 * long_signs)
    plain_words = reference.words(plain_bits)[4:]
    change = np.abs(reference.words(chopped_bits)[4:] - plain_words)
    assert change.max() <= reference.rounding_bound(chopped_modulator, plain)
    skew = np.abs(reference.words(skewed_bits)[4:] - plain_words)
    assert skew.min() > reference.rounding_bound(skewed, plain)


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bits", [
    [],
    np.ones(reference.RATIO - 1, dtype=int),
    np.resize([0, 2], 2 * reference.RATIO),
    np.resize([0.5], 2 * reference.RATIO),
    np.ones((2, reference.RATIO), dtype=int),
])
def test_garbled_bits_are_refused(bits):
    with pytest.raises(ValueError):
        reference.words(bits)


def test_garbled_means_are_refused():
    with pytest.raises(ValueError):
        reference.mean_words(np.resize([0.1, np.nan], 2 * reference.RATIO))
    with pytest.raises(ValueError):
        reference.valid_failures(["0"] * 10)
