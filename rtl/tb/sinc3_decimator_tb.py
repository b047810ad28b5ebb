# ============================================================================
# sinc3_decimator_tb.py : self-checking cocotb testbench of the decimator
# ============================================================================

import json
import pathlib

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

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


# ----------------------------------------------------------------------------
# Drive and record
# ----------------------------------------------------------------------------

async def reset(dut, running=False):
    dut.rst_n.value = 0
    dut.bit_in.value = 0
    if not running:
        cocotb.start_soon(Clock(dut.clk, PERIOD_US, unit="us").start())
    for _ in range(RESET_CLOCKS):
        await FallingEdge(dut.clk)

    # release half a clock before edge 1
    dut.rst_n.value = 1


async def drive(dut, bits):
    """Drive one bit a clock and read valid and word after every edge.

    Returns valid as read after each edge and the words, {edge: value}, of
    the edges where valid read 1 (None for a word with an unknown bit).
    """
    levels, received = [], {}
    for edge, bit in enumerate(bits, start=1):
        dut.bit_in.value = int(bit)
        await RisingEdge(dut.clk)
        await ReadOnly()
        level = str(dut.valid.value)
        levels.append(level)
        if level == "1":
            word = dut.word.value
            received[edge] = word.to_signed() if word.is_resolvable else None
        await FallingEdge(dut.clk)
    return levels, received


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
