# ============================================================================
# test_startup.py : settling figures of a start-up record
# ============================================================================

import numpy as np
import pytest

from dapwatt import measure, startup

VCMI, VCMO, UNIT = 2.0, 1.5, 5e-6


def record(settle=40e-6, dead=False, ones_per_clock=None):
    """A start-up record with known settling time.

    The common modes and the unit current approach their targets and are
    exact from `settle` on. The bit follows a pattern of ones and zeros with
    a known mean (0.35 by default) once the clock runs.
    """
    time = np.arange(0, 150e-6, 10e-9)
    ramp = np.clip(time / 10e-6, 0, 1)
    late = time >= settle
    approach = np.where(late, 1.0, 0.5)
    scale = 0.0 if dead else 1.0
    rec = {
        "time": time, "avdd": 3.3 * ramp, "dvdd": 1.2 * ramp,
        "vgcm": scale * VCMI * approach, "v1cm": scale * VCMO * approach,
        "v2cm": scale * VCMO * approach, "v1d": np.zeros_like(time), "v2d": np.zeros_like(time),
        "vcmi": VCMI * ramp, "vcmo": VCMO * ramp, "iunit": scale * UNIT * approach,
    }
    # 27 ones in 40 clocks gives a mean of 0.35
    pattern = ones_per_clock if ones_per_clock is not None else (np.arange(40) * 27 // 40
                                                                 != (np.arange(40) + 1) * 27 // 40)
    clock = np.floor((time - startup.FIRST_EDGE) / 1e-6).astype(int)
    bit = np.where(clock >= 0, np.asarray(pattern)[clock % len(pattern)], 0)
    rec["bit"] = 1.2 * bit if not dead else np.zeros_like(time)
    return rec


def test_settled_from():
    assert startup.settled_from([False, True, False, True, True]) == 3
    assert startup.settled_from([True, True]) == 0
    assert startup.settled_from([True, False]) is None
    with pytest.raises(measure.MeasureError):
        startup.settled_from([])


def test_live_record_settles_at_known_time():
    figures = startup.evaluate(record(settle=40e-6), UNIT)
    assert figures["settled"] == 1
    assert figures["bit_mean"] == pytest.approx(0.35, abs=0.03)
    # first sample at or after 40 us is 40.45 us, the supplies reach 90% at 9 us
    assert figures["settle_us"] == pytest.approx(40.45 - 9.0, abs=0.02)


def test_later_settling_gives_later_time():
    early = startup.evaluate(record(settle=40e-6), UNIT)["settle_us"]
    late = startup.evaluate(record(settle=80e-6), UNIT)["settle_us"]
    assert late - early == pytest.approx(40.0, abs=0.02)


def test_dead_circuit_does_not_pass():
    figures = startup.evaluate(record(dead=True), 0.0)
    assert figures["settled"] == 0
    assert figures["settle_us"] > 100


def test_wrong_bitstream_mean_does_not_pass():
    figures = startup.evaluate(record(ones_per_clock=[1]), UNIT)
    assert figures["settled"] == 0
    assert figures["bit_mean"] == pytest.approx(1.0)


def test_unit_current_away_from_operating_point_does_not_pass():
    figures = startup.evaluate(record(), 1.2 * UNIT)
    assert figures["settled"] == 0


def test_load_refuses_wrong_columns(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(measure.MeasureError):
        startup.load(path)
    with pytest.raises(OSError):
        startup.load(tmp_path / "missing.dat")
