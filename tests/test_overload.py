# ============================================================================
# test_overload.py : recovery and phases of the full-scale bench
# ============================================================================

import pathlib
import re

import numpy as np
import pytest

from dapwatt import measure, overload, swing

ROOT = pathlib.Path(__file__).resolve().parent.parent


def record(count=130, out_until=None, bits=None):
    """Outputs inside the range, or outside it until out_until (a time)."""
    first = 270
    time = overload.FIRST_EDGE + overload.PERIOD * np.arange(first, first + count, 0.05)
    v1 = np.full(time.size, 0.5)
    v2 = np.full(time.size, 0.4)
    if out_until is not None:
        v2 = np.where(time < out_until, swing.INT2_RANGE_V + 0.3, v2)
    if bits is None:
        bits = (np.arange(count) % 4 != 0).astype(int)
    return time, v1, v2, np.asarray(bits), first, count


def test_recovered_from_the_first_clock():
    time, v1, v2, bits, first, count = record()
    assert overload.recovery(time, v1, v2, bits, 0.5, first, count) == 0


def test_recovery_waits_for_the_outputs():
    edge = overload.FIRST_EDGE + overload.PERIOD * (270 + 12)
    time, v1, v2, bits, first, count = record(out_until=edge - 0.3e-6)
    assert overload.recovery(time, v1, v2, bits, 0.5, first, count) == 12


def test_recovery_waits_for_the_bitstream():
    bits = np.concatenate([np.ones(40, int), (np.arange(90) % 4 != 0).astype(int)])
    time, v1, v2, bits, first, count = record(bits=bits)
    clocks = overload.recovery(time, v1, v2, bits, 0.5, first, count)
    assert 30 <= clocks <= 40


def test_never_recovered():
    time, v1, v2, bits, first, count = record(bits=np.ones(130, int))
    assert overload.recovery(time, v1, v2, bits, 0.5, first, count) is None
    time, v1, v2, bits, first, count = record(out_until=1.0)
    assert overload.recovery(time, v1, v2, bits, 0.5, first, count) is None


def test_short_bit_record_fails():
    time, v1, v2, bits, first, count = record()
    with pytest.raises(measure.MeasureError):
        overload.recovery(time, v1, v2, bits[:10], 0.5, first, count)


def test_deck_phase_times_follow_the_phases():
    deck = (ROOT / "benches" / "full_scale_tran.sp").read_text()
    times = dict(re.findall(r"\b(t[bcd])=([0-9.]+)u", deck))
    firsts = [first for _, first, *_ in overload.PHASES[1:]]
    assert [float(times[name]) for name in ("tb", "tc", "td")] == [first + 0.485 for first in firsts]
    stop = float(re.search(r"^tran \S+ ([0-9.]+)u", deck, re.M).group(1))
    assert stop >= overload.last_clock() + 0.5 + 0.9


def test_overload_is_one_and_a_half_full_scale():
    _, _, _, x, y = overload.phase("overload")
    assert x * y == pytest.approx(1.5 * measure.FULL_SCALE_V2)


def test_figures_of_an_ideal_loop():
    from ideal_loop import C1, I_DAC, ideal_loop

    gain = 0.7 * I_DAC / measure.FULL_SCALE_V2
    u = []
    for _, first, count, x, y in overload.PHASES:
        u += [gain * x * y / I_DAC] * count
    u += [u[-1]] * 2
    steps = 40
    bits, _, trace = ideal_loop(u, steps=steps)
    time = overload.FIRST_EDGE + overload.PERIOD / steps * np.arange(1, trace.size + 1)
    bit = 1.2 * np.repeat(bits, steps)
    time = np.concatenate([[0.0], time])
    trace = np.concatenate([[0.0], trace])
    bit = np.concatenate([[bit[0]], bit])
    result = overload.figures(time, bit, trace, trace, np.zeros_like(trace), gain, I_DAC, C1, 1.2)
    for name in ("pos_fs", "neg_fs", "after"):
        assert result[f"corrected_mean_{name}"] == pytest.approx(result[f"predicted_{name}"], abs=1e-6)
    assert result["predicted_overload"] == pytest.approx(1.05)
    assert result["mean_overload"] > 0.9
    # the ideal loop does not clip, so it winds up and recovers late
    assert result["recovered"] == 1
    assert 20 < result["recovery_clocks"] < 130
