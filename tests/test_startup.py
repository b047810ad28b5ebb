# ============================================================================
# test_startup.py : settling figures of a start-up record
# ============================================================================

import numpy as np
import pytest

from dapwatt import measure, startup, swing

VCMI, VCMO, UNIT = 2.0, 1.5, 5e-6
RAMP_90 = 9e-6


def record(settle=40e-6, dead=False, pattern=None, stuck_until=None, stuck_level=1):
    """A start-up record with a known settling time.

    The common modes and the unit current approach their targets and are
    exact from `settle` on. The bit follows a pattern with a mean of 0.35 (27
    ones in 40 clocks) once the clock runs, and holds stuck_level until
    stuck_until if that is given.
    """
    time = np.arange(0, 150e-6, 10e-9)
    ramp = np.clip(time / 10e-6, 0, 1)
    approach = np.where(time >= settle, 1.0, 0.5)
    scale = 0.0 if dead else 1.0
    rec = {
        "time": time, "avdd": 3.3 * ramp, "dvdd": 1.2 * ramp,
        "vgcm": scale * VCMI * approach, "v1cm": scale * VCMO * approach,
        "v2cm": scale * VCMO * approach, "v1d": np.zeros_like(time), "v2d": np.zeros_like(time),
        "vcmi": VCMI * ramp, "vcmo": VCMO * ramp, "iunit": scale * UNIT * approach,
    }
    if pattern is None:
        pattern = np.arange(40) * 27 // 40 != (np.arange(40) + 1) * 27 // 40
    clock = np.floor((time - startup.FIRST_EDGE) / 1e-6).astype(int)
    bit = np.where(clock >= 0, np.asarray(pattern)[clock % len(pattern)], 0)
    if stuck_until is not None:
        bit = np.where(time < stuck_until, stuck_level, bit)
    rec["bit"] = np.zeros_like(time) if dead else 1.2 * bit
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


# ----------------------------------------------------------------------------
# Each settling condition failing alone
# ----------------------------------------------------------------------------

def ripple(rec, name, amplitude):
    """A square wave on one signal that runs to the end of the record."""
    toggle = np.floor(rec["time"] / 3e-6) % 2
    rec[name] = rec[name] + amplitude * (2 * toggle - 1)


def with_ripple(name, amplitude):
    def build():
        rec = record()
        ripple(rec, name, amplitude)
        return rec, UNIT
    return build


def with_offset(name, offset):
    def build():
        rec = record()
        rec[name] = rec[name] + offset * (rec["time"] > 50e-6)
        return rec, UNIT
    return build


def low_unit_current():
    rec = record()
    rec["iunit"] = rec["iunit"] * 0.3
    return rec, 0.3 * UNIT


FAILING_ALONE = {
    "vgcm_moving": with_ripple("vgcm", 0.03),
    "v1cm_moving": with_ripple("v1cm", 0.03),
    "v2cm_moving": with_ripple("v2cm", 0.03),
    "v1d_out_of_bound": with_offset("v1d", swing.INT1_RANGE_V + 0.1),
    "v2d_out_of_bound": with_offset("v2d", swing.INT2_RANGE_V + 0.1),
    "unit_current_off": with_offset("iunit", 0.1 * UNIT),
    "vgcm_off_vcmi": with_offset("vgcm", 0.15),
    "v1cm_off_vcmo": with_offset("v1cm", 0.08),
    "v2cm_off_vcmo": with_offset("v2cm", 0.08),
    "bit_mean_wrong": lambda: (record(pattern=[1, 1, 1, 0]), UNIT),
    "bit_dead": lambda: (record(pattern=[0]), UNIT),
    "unit_current_low": low_unit_current,
}


def test_every_failing_case_starts_from_a_passing_record():
    assert startup.evaluate(record(), UNIT)["settled"] == 1


@pytest.mark.parametrize("case", sorted(FAILING_ALONE))
def test_condition_failing_alone_does_not_settle(case):
    rec, unit = FAILING_ALONE[case]()
    figures = startup.evaluate(rec, unit)
    assert figures["settled"] == 0
    assert figures["settle_us"] == pytest.approx((rec["time"][-1] - RAMP_90) * 1e6, abs=0.02)


def test_dead_circuit_does_not_pass():
    figures = startup.evaluate(record(dead=True), 0.0)
    assert figures["settled"] == 0
    assert figures["settle_us"] > 100


@pytest.mark.parametrize("level", [1, 0])
def test_bit_stuck_until_late_gives_the_late_time(level):
    # The common modes settle at 40 us and the bit is stuck until 95 us. A
    # 20-clock window holds up to about seven stuck ones or three stuck zeros
    # within the tolerance.
    figures = startup.evaluate(record(settle=40e-6, stuck_until=95e-6, stuck_level=level), UNIT)
    assert figures["settled"] == 1
    assert 95.0 - 9.0 - 8.0 <= figures["settle_us"] <= 95.0 - 9.0 + 1.0
    assert figures["bit_settle_us"] == pytest.approx(figures["settle_us"])


def test_bit_stuck_to_the_end_does_not_settle():
    figures = startup.evaluate(record(stuck_until=200e-6), UNIT)
    assert figures["settled"] == 0


def test_load_refuses_wrong_columns(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(measure.MeasureError):
        startup.load(path)
    with pytest.raises(OSError):
        startup.load(tmp_path / "missing.dat")


def test_swing_peaks_read_the_largest_sample():
    rec = record()
    # a start-up excursion before the last 50 clocks is left out
    rec["v1d"] = rec["v1d"] + 2.5 * (rec["time"] < 20e-6) + 1.3 * (rec["time"] > 110e-6) * (rec["time"] < 120e-6)
    rec["v2d"] = rec["v2d"] - 0.7 * (rec["time"] > 70e-6)
    figures = startup.evaluate(rec, UNIT)
    assert figures["v1d_peak_v"] == pytest.approx(1.3)
    assert figures["v2d_peak_v"] == pytest.approx(0.7)


def test_record_stopped_short_is_refused():
    whole = record()
    keep = whole["time"] <= 50.5e-6
    short = {name: values[keep] for name, values in whole.items()}
    with pytest.raises(measure.MeasureError, match="before"):
        startup.evaluate(short, UNIT)
