# ============================================================================
# sinc3_reference.py : reference sinc3 words and decimator checks
# ============================================================================

import numpy as np

RATIO = 256
ORDER = 3
GAIN = RATIO ** ORDER

# The newest bit in a word is the one sampled four clocks before the edge
# that registers the word: input register, three integrators, then the word.
LATENCY = 4

# The first integrator takes a zero at the first edge after reset is
# released, before any bit of the stream, while the input register still
# holds its reset value.
RESET_SAMPLE = 0


# ----------------------------------------------------------------------------
# Reference words
# ----------------------------------------------------------------------------

def kernel(ratio=RATIO, order=ORDER):
    """Impulse response of sinc^order by ratio: ratio ones convolved order times."""
    response = np.ones(1, dtype=np.int64)
    for _ in range(order):
        response = np.convolve(response, np.ones(ratio, dtype=np.int64))
    return response


def decimate(samples, response=None, latency=LATENCY):
    """Words registered at edges RATIO, 2*RATIO, ... from one sample a clock.

    samples[i] is the value that the first integrator takes at edge i, with
    samples[0] at the first edge after reset. A word registered at edge E is
    the filtered sequence at E - latency, and only edges within the record
    give a word.
    """
    samples = np.asarray(samples)
    if samples.ndim != 1 or samples.size <= RATIO:
        raise ValueError("the record must be one-dimensional and hold a whole word")
    response = kernel() if response is None else np.asarray(response)
    filtered = np.convolve(samples, response)
    return filtered[word_edges((samples.size - 1) // RATIO) - latency]


def word_edges(count):
    """Clock edges after reset release at which words 0 .. count-1 are registered."""
    return RATIO * (np.arange(count) + 1)


def words(bits, response=None, latency=LATENCY):
    """Exact words for bits sampled at edges 1, 2, ... after reset release."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("the bits must be a one-dimensional record")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("every bit must be 0 or 1")
    samples = np.concatenate(([RESET_SAMPLE], 2 * bits.astype(np.int64) - 1))
    return decimate(samples, response, latency)


def mean_words(means):
    """Mean of d over each word's window, for one mean a clock in bit order."""
    means = np.asarray(means, dtype=float)
    if means.ndim != 1 or not np.all(np.isfinite(means)):
        raise ValueError("the means must be a finite one-dimensional record")
    return decimate(np.concatenate(([0.0], means))) / GAIN


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def word_failures(received, expected):
    """Failed checks of the words received, {edge: value or None}, one a word.

    Word m must be registered at edge RATIO*(m+1) with exactly its expected
    value; a missing word and an unknown one (None) fail.
    """
    failures = 0
    for edge, value in zip(word_edges(len(expected)), expected):
        got = received.get(int(edge))
        if got is None or got != int(value):
            failures += 1
    return failures


def valid_failures(levels):
    """Failed checks of valid, one a frame of RATIO clocks.

    levels[i] is valid as read after edge i + 1, as '0', '1' or an unknown
    level. A frame passes when valid reads '1' at its last edge alone and '0'
    at every other. A clock beyond the last whole frame is a failure.
    """
    frames, rest = divmod(len(levels), RATIO)
    if frames == 0:
        raise ValueError("the record must hold a whole frame")
    expected = ["0"] * (RATIO - 1) + ["1"]
    failures = sum(list(levels[RATIO * frame:RATIO * (frame + 1)]) != expected
                   for frame in range(frames))
    return failures + (1 if rest else 0)


def mean_failures(received, means, bound, skip=ORDER):
    """Failed checks of the word means against the model, one a word after skip.

    A word over GAIN must lie within bound of the mean of d over its window.
    A missing or unknown word fails.
    """
    failures = 0
    for edge, mean in list(zip(word_edges(len(means)), means))[skip:]:
        got = received.get(int(edge))
        if got is None or not abs(got / GAIN - mean) <= bound:
            failures += 1
    return failures
