# ============================================================================
# sinc3_decimator_tb.py : self-checking cocotb testbench of the decimator
# ============================================================================

import json
import pathlib

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import sinc3_reference as reference
from dapwatt import model

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

PERIOD_US        = 1
RESET_CLOCKS     = 4

AMPLITUDE_V      = 0.35         # x peak, 0.7 of full scale
FREQUENCY_HZ     = 500.0
Y_V              = 0.5
SINE_WORDS       = 72           # the first three carry the start-up
SEED             = 1

FULL_SCALE_WORDS = 8            # of ones, then as many of zeros

# Design mapping of the loop. The bound is loose because it only shows that
# the words carry the product, not how well the loop makes it.
MAPPING          = 0.70
FULL_SCALE_V2    = 0.25
MEAN_BOUND       = 0.01


RESET_WORDS      = 4            # of each level after each reset

# chop_en from reset release, as (first edge, level)
CHOP_SCHEDULE    = ((1, 1), (4 * reference.RATIO + 60, 0), (6 * reference.RATIO + 200, 1))
CHOP_FRAMES      = 9
CHOP_LOW_FRAMES  = 4

# Input and offset of the chopped stream, in units of d. The offset is far
# above the design's so that one clock of duty or phase error in chop moves a
# word beyond the rounding bound.
CHOP_SINE        = 0.4
CHOP_OFFSET      = 0.1
CHOP_WORDS       = 12
CHOP_SETTLE      = reference.ORDER + 1


# ----------------------------------------------------------------------------
# Drive and record
# ----------------------------------------------------------------------------

async def reset(dut, running=False, chop_en=0, chops=None):
    """Hold reset for RESET_CLOCKS, appending chop as read at each falling edge to chops."""
    dut.rst_n.value = 0
    dut.bit_in.value = 0
    dut.chop_en.value = chop_en
    if not running:
        cocotb.start_soon(Clock(dut.clk, PERIOD_US, unit="us").start())
    for _ in range(RESET_CLOCKS):
        await FallingEdge(dut.clk)
        if chops is not None:
            chops.append(str(dut.chop.value))

    # release half a clock before edge 1
    dut.rst_n.value = 1


async def read_edge(dut, edge, levels, received):
    """Wait for a rising edge and keep valid after it, and the word if valid."""
    await RisingEdge(dut.clk)
    await ReadOnly()
    level = str(dut.valid.value)
    levels.append(level)
    if level == "1":
        word = dut.word.value
        received[edge] = word.to_signed() if word.is_resolvable else None


async def drive(dut, bits, enables=None, chops=None):
    """Drive one bit a clock and read valid and word after every edge.

    Returns valid as read after each edge and the words, {edge: value}, of
    the edges where valid read 1 (None for a word with an unknown bit).
    enables, when given, drives chop_en with the bits, and chops collects
    chop as read after each edge.
    """
    levels, received = [], {}
    for edge, bit in enumerate(bits, start=1):
        dut.bit_in.value = int(bit)
        if enables is not None:
            dut.chop_en.value = int(enables[edge - 1])
        await read_edge(dut, edge, levels, received)
        if chops is not None:
            chops.append(str(dut.chop.value))
        await FallingEdge(dut.clk)
    return levels, received


async def drive_chopped(dut, values, offset):
    """Drive an ErrorFeedback modulator whose offset follows chop.

    The input is values[n] + offset while chop is low and values[n] - offset
    while it is high. The bit decided at edge n integrates the clock before
    it, so it takes chop as held after edge n - 1, and it is sampled at edge
    n + 1 (bits[n]). Returns valid after each edge, the words, the bits, the
    modulator and chop after each edge.
    """
    modulator = reference.ErrorFeedback()
    chops = [str(dut.chop.value)]
    levels, received, bits = [], {}, []
    for edge, value in enumerate(values, start=1):
        held = chops[max(edge - 2, 0)]
        bit = modulator.step(value - offset if held == "1" else value + offset)
        bits.append(bit)
        dut.bit_in.value = bit
        await read_edge(dut, edge, levels, received)
        chops.append(str(dut.chop.value))
        await FallingEdge(dut.clk)
    return levels, received, np.array(bits, dtype=np.int8), modulator, chops[1:]


def record(dut, name, checks, failures):
    """Leave the counts for the command bench, then fail the test on any failure."""
    path = pathlib.Path.cwd() / f"{name}.checks.json"
    path.write_text(json.dumps({"checks": checks, "failures": failures}))
    dut._log.info("%s: %d of %d checks failed", name, failures, checks)
    assert failures == 0, f"{failures} of {checks} checks failed"


def report_words(dut, received, expected, limit=5):
    shown = 0
    for edge, value in zip(reference.word_edges(len(expected)), expected):
        got = received.get(int(edge))
        if got != int(value) and shown < limit:
            dut._log.error("word at edge %d: %s, expected %d", edge, got, value)
            shown += 1


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

@cocotb.test()
async def sine_words(dut):
    """x a 500 Hz sine at 0.7 FS, y at full scale, bits from the model."""
    clocks = SINE_WORDS * reference.RATIO
    time = np.arange(clocks) * PERIOD_US * 1e-6
    x = AMPLITUDE_V * np.sin(2 * np.pi * FREQUENCY_HZ * time)
    y = np.full(clocks, Y_V)
    bits = model.simulate(model.Parameters.nominal(), x, y, seed=SEED)

    await reset(dut)
    levels, received = await drive(dut, bits)

    expected = reference.words(bits)
    means = reference.mean_words(MAPPING * x * y / FULL_SCALE_V2)
    report_words(dut, received, expected)
    deviations = [abs(received[edge] / reference.GAIN - mean)
                  for edge, mean in zip(reference.word_edges(len(means)), means)
                  if edge > reference.ORDER * reference.RATIO and received.get(edge) is not None]
    dut._log.info("largest word deviation from the model mean: %.5f",
                  max(deviations, default=float("nan")))

    failures = (reference.word_failures(received, expected)
                + reference.valid_failures(levels)
                + reference.mean_failures(received, means, MEAN_BOUND))
    checks = len(expected) + len(levels) // reference.RATIO + len(means) - reference.ORDER
    record(dut, "sine_words", checks, failures)


@cocotb.test()
async def full_scale_words(dut):
    """A run of ones, then of zeros, as an overloaded loop gives at start."""
    half = FULL_SCALE_WORDS * reference.RATIO
    bits = np.concatenate((np.ones(half, dtype=np.int8), np.zeros(half, dtype=np.int8)))

    await reset(dut)
    levels, received = await drive(dut, bits)

    expected = reference.words(bits)
    report_words(dut, received, expected)
    failures = reference.word_failures(received, expected) + reference.valid_failures(levels)
    checks = len(expected) + len(levels) // reference.RATIO
    record(dut, "full_scale_words", checks, failures)


@cocotb.test()
async def words_after_reset(dut):
    """Constant bits after reset, once from power-up and once mid-stream.

    The first edge after reset must add nothing to the first integrator, so
    a run of ones gives words of +sum(kernel[:E - 4]) at edge E, and the
    fourth word on is exactly +-2^24. The expected words are summed from the
    kernel here, apart from the reference's words().
    """
    partial = np.cumsum(reference.kernel())
    edges = reference.word_edges(RESET_WORDS)
    checks = failures = 0
    running = False
    for level in (1, 0, 1):
        await reset(dut, running)
        running = True
        levels, received = await drive(dut, np.full(RESET_WORDS * reference.RATIO, level))
        sign = 1 if level else -1
        for edge in edges:
            expected = sign * int(partial[min(edge - reference.LATENCY, partial.size) - 1])
            got = received.get(int(edge))
            checks += 1
            if got != expected:
                failures += 1
                dut._log.error("level %d, word at edge %d after reset: %s, expected %d",
                               level, edge, got, expected)
        failures += reference.valid_failures(levels)
        checks += len(levels) // reference.RATIO
    record(dut, "words_after_reset", checks, failures)


@cocotb.test()
async def chop_timing(dut):
    """chop_en high from reset, dropped and raised again in mid-frame.

    chop must rise with valid, stay high for half a frame, and follow chop_en
    only from the next frame edge. The words must not change with chop.
    """
    clocks = CHOP_FRAMES * reference.RATIO
    enables = np.zeros(clocks, dtype=np.int8)
    for first, level in CHOP_SCHEDULE:
        enables[first - 1:] = level
    bits = np.random.default_rng(SEED).integers(0, 2, clocks, dtype=np.int8)

    await reset(dut, chop_en=1)
    chops = []
    levels, received = await drive(dut, bits, enables, chops)

    expected = reference.words(bits)
    report_words(dut, received, expected)
    failures = reference.word_failures(received, expected) + reference.valid_failures(levels)
    checks = len(expected) + CHOP_FRAMES

    failures += reference.chop_failures(chops, reference.chop_levels(enables))
    checks += CHOP_FRAMES

    rises, shape = reference.chop_shape(chops, levels)
    frame_edges = reference.word_edges(CHOP_FRAMES)
    wanted = [int(edge) - 1 for edge in frame_edges if enables[edge - 1]]
    if rises != wanted:
        dut._log.error("chop rose after edges %s, expected %s",
                       [rise + 1 for rise in rises], [rise + 1 for rise in wanted])
    failures += shape + (rises != wanted)
    checks += len(rises) + 2
    record(dut, "chop_timing", checks, failures)


@cocotb.test()
async def chop_low(dut):
    """chop stays low in reset and while chop_en is low.

    chop_en is held high through both resets. The words with chop_en low are
    those of the decimator without chop. Reset asserted while chop is high
    must clear it at once.
    """
    clocks = CHOP_LOW_FRAMES * reference.RATIO
    bits = np.random.default_rng(SEED + 1).integers(0, 2, clocks, dtype=np.int8)
    checks = failures = 0

    def judge(condition, message, *arguments):
        nonlocal checks, failures
        checks += 1
        if not condition:
            failures += 1
            dut._log.error(message, *arguments)

    # chop_en low
    held = []
    await reset(dut, chop_en=1, chops=held)
    chops = []
    levels, received = await drive(dut, bits, np.zeros(clocks, dtype=np.int8), chops)
    for level in held:
        judge(level == "0", "chop read %s in the first reset", level)
    expected = reference.words(bits)
    report_words(dut, received, expected)
    failures += reference.word_failures(received, expected) + reference.valid_failures(levels)
    checks += len(expected) + CHOP_LOW_FRAMES
    failures += reference.chop_failures(chops, ["0"] * clocks)
    checks += CHOP_LOW_FRAMES

    # chop high when reset is asserted
    running = reference.RATIO + reference.HALF // 2
    chops = []
    await drive(dut, np.zeros(running, dtype=np.int8), np.ones(running, dtype=np.int8), chops)
    judge(chops[-1] == "1", "chop read %s before the second reset, expected 1", chops[-1])

    # Assert reset a quarter clock after a rising edge and read chop 1 ns
    # later, so only the asynchronous clear can have acted.
    await RisingEdge(dut.clk)
    await Timer(PERIOD_US * 250, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    judge(str(dut.chop.value) == "0", "chop read %s 1 ns after reset", dut.chop.value)

    held = []
    await reset(dut, running=True, chop_en=1, chops=held)
    for level in held:
        judge(level == "0", "chop read %s in the second reset", level)

    # first frame after reset
    chops = []
    await drive(dut, np.zeros(reference.RATIO, dtype=np.int8),
                np.ones(reference.RATIO, dtype=np.int8), chops)
    judge(reference.chop_failures(chops, reference.chop_levels([1] * reference.RATIO)) == 0,
          "chop after reset: %s", "".join(chops))
    record(dut, "chop_low", checks, failures)


@cocotb.test()
async def chopped_offset_words(dut):
    """An offset that follows chop leaves the settled words as without it.

    The stream comes from a second-order modulator whose input carries
    +-CHOP_OFFSET, its sign taken from the decimator's chop at each clock. Its
    words from the fifth on must lie within the rounding bound of those of
    the same modulator without the offset, while the same offset held
    constant must move them by the offset itself.
    """
    clocks = CHOP_WORDS * reference.RATIO
    time = np.arange(clocks) * PERIOD_US * 1e-6
    values = CHOP_SINE * np.sin(2 * np.pi * FREQUENCY_HZ * time)

    await reset(dut, chop_en=1)
    levels, received, bits, chopped, chops = await drive_chopped(dut, values, CHOP_OFFSET)

    expected = reference.words(bits)
    report_words(dut, received, expected)
    failures = reference.word_failures(received, expected) + reference.valid_failures(levels)
    checks = len(expected) + CHOP_WORDS

    unknown = sum(level not in ("0", "1") for level in chops)
    failures += unknown > 0
    checks += 1

    # chopped against plain
    plain_bits, plain = reference.modulate(values)
    plain_words = reference.words(plain_bits)
    bound = reference.rounding_bound(chopped, plain)
    edges = reference.word_edges(CHOP_WORDS)[CHOP_SETTLE:]
    deviations = []
    for edge, value in zip(edges, plain_words[CHOP_SETTLE:]):
        got = received.get(int(edge))
        checks += 1
        if got is None or abs(got - int(value)) > bound:
            failures += 1
            dut._log.error("chopped word at edge %d: %s, plain %d, bound %.0f",
                           edge, got, value, bound)
        else:
            deviations.append(abs(got - int(value)))
    dut._log.info("largest chopped word change %d LSB, bound %.0f LSB",
                  max(deviations, default=-1), bound)

    # the same offset unchopped
    held_bits, held = reference.modulate(values + CHOP_OFFSET)
    shifts = (reference.words(held_bits) - plain_words)[CHOP_SETTLE:]
    held_bound = reference.rounding_bound(held, plain)
    seen = np.all(np.abs(shifts - CHOP_OFFSET * reference.GAIN) <= held_bound)
    dut._log.info("unchopped offset moves the words by %.0f to %.0f LSB",
                  shifts.min(), shifts.max())
    failures += not seen
    checks += 1
    record(dut, "chopped_offset_words", checks, failures)
