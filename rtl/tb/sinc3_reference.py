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


# ----------------------------------------------------------------------------
# Chop
# ----------------------------------------------------------------------------

HALF = RATIO // 2


def chop_levels(enables):
    """Expected chop after edges 1, 2, ... after reset release.

    enables[i] is chop_en as sampled at edge i + 1. chop takes chop_en at
    every edge that registers a word and falls HALF edges later.
    """
    level, levels = 0, []
    for edge, enable in enumerate(enables, start=1):
        if edge % RATIO == 0:
            level = int(enable)
        elif edge % RATIO == HALF:
            level = 0
        levels.append(str(level))
    return levels


def chop_failures(chops, expected):
    """Failed checks of chop against chop_levels(), one a frame of RATIO clocks."""
    if len(chops) != len(expected) or not chops:
        raise ValueError("the record and the expected levels must match and not be empty")
    return sum(list(chops[start:start + RATIO]) != list(expected[start:start + RATIO])
               for start in range(0, len(chops), RATIO))


def chop_shape(chops, levels):
    """Rising edges of chop, and failed checks of its shape, one a rising edge.

    chops and levels are chop and valid as read after each edge, starting
    from reset release with chop low. Every rise must come with valid high,
    be followed by exactly HALF clocks high and lie a whole number of frames
    after the rise before it. A rise whose high time runs past the record is
    judged on the rest alone. Unknown levels add one failure.
    """
    if len(chops) != len(levels):
        raise ValueError("chop and valid must be read at the same edges")
    rises = [index for index, level in enumerate(chops)
             if level == "1" and (index == 0 or chops[index - 1] == "0")]
    failures = 0 if all(level in ("0", "1") for level in chops) else 1
    previous = None
    for rise in rises:
        high = 0
        while rise + high < len(chops) and chops[rise + high] == "1":
            high += 1
        complete = rise + high < len(chops)
        if (levels[rise] != "1"
                or (complete and high != HALF)
                or (previous is not None and (rise - previous) % RATIO != 0)):
            failures += 1
        previous = rise
    return rises, failures


# ----------------------------------------------------------------------------
# Second-order modulator
# ----------------------------------------------------------------------------

class ErrorFeedback:
    """Second-order modulator, d = u + (1 - z^-1)^2 e, with a 1-bit quantizer.

    Its signal transfer is exactly one, so the sinc3 word of d differs from
    that of u by the filtered quantization error alone, at most
    4 * RATIO * max|e| (see rounding_bound).
    """

    def __init__(self):
        self.errors = [0.0, 0.0]
        self.largest = 0.0

    def step(self, value):
        quantizer = value - 2 * self.errors[0] + self.errors[1]
        bit = 1 if quantizer >= 0 else 0
        error = (2 * bit - 1) - quantizer
        self.errors = [error, self.errors[0]]
        self.largest = max(self.largest, abs(error))
        return bit


def rounding_bound(*modulators):
    """Largest difference, in LSB, between words of streams with equal filtered input.

    The sinc3 turns (1 - z^-1)^2 e into a boxcar of (1 - z^-RATIO)^2 e,
    whose magnitude is at most 4 * RATIO * max|e| for each stream.
    """
    return 4 * RATIO * sum(modulator.largest for modulator in modulators)


def modulate(values):
    """Bits of an ErrorFeedback modulator for one input a clock, and the modulator."""
    modulator = ErrorFeedback()
    bits = np.array([modulator.step(value) for value in values], dtype=np.int8)
    return bits, modulator
