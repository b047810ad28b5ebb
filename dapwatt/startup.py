# ============================================================================
# startup.py : settling figures of the start-up record
# ============================================================================

import numpy as np

from dapwatt import measure, swing

PERIOD = 1e-6
FIRST_EDGE = 30.5e-6
SAMPLE_PHASE = 0.45e-6
DESIGN_MEAN = 0.35
LAST_CLOCKS = 50
FINAL_SAMPLES = 10
BIT_WINDOW = 20
BIT_TOLERANCE = 0.2

# end of the deck's power window; a record that stops short of it is refused
RECORD_END = 149.5e-6

SIGNALS = ["avdd", "dvdd", "vgcm", "v1cm", "v2cm", "v1d", "v2d", "vcmi", "vcmo", "iunit", "bit"]


def load(path):
    """Columns of the deck's wrdata, one time column per signal, as a dict."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(SIGNALS):
        raise measure.MeasureError(f"{path}: {data.shape[1]} columns, not {2 * len(SIGNALS)}")
    record = {name: data[:, 2 * i + 1] for i, name in enumerate(SIGNALS)}
    record["time"] = data[:, 0]
    return record


def settled_from(ok):
    """First index from which every check holds to the end, or None."""
    ok = np.asarray(ok, dtype=bool)
    if ok.size == 0:
        raise measure.MeasureError("no samples to judge")
    if not ok[-1]:
        return None
    bad = np.flatnonzero(~ok)
    return 0 if bad.size == 0 else int(bad[-1]) + 1


def bit_settled_time(time, bit, dvdd):
    """Start of the first clock from which every 20-clock mean of d stays near design.

    Each window starting at that clock or later, up to the last whole one,
    must lie within 0.2 of the design mean, so a dead, stuck or wrong
    bitstream never settles, and a bit that starts late settles late.
    Returns None if it never settles.
    """
    edges = np.arange(FIRST_EDGE, time[-1] - PERIOD, PERIOD)
    if edges.size < BIT_WINDOW:
        raise measure.MeasureError("the record holds fewer clocks than one bit window")
    bits = measure.sample_bits(time, bit, edges, PERIOD / 2, dvdd / 2)
    d = 2.0 * bits - 1.0
    means = np.convolve(d, np.ones(BIT_WINDOW) / BIT_WINDOW, mode="valid")
    index = settled_from(np.abs(means - DESIGN_MEAN) <= BIT_TOLERANCE)
    return None if index is None else edges[index]


def evaluate(record, unit_op):
    """Settling time after the supply ramp and the figures behind it.

    Each node is sampled once a clock, 50 ns before the rising edge, so that
    switching ripple inside the clock is not judged. Settled means: the three
    common modes within 20 mV of their final values, those final values at
    their targets, both integrator outputs within their OTAs' linear range, the unit
    current within 5% of its operating-point value, the bitstream running
    near its design mean in every 20-clock window, and the mean of the last
    50 clocks within 0.1 of the design value. The settling time is the later
    of the analog nodes and the bitstream. A record that never settles gets
    the whole time after the ramp. The swing peaks are the largest samples
    of the integrator outputs over the last 50 clocks, the running loop.
    """
    time = record["time"]
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise measure.MeasureError("the record's time must rise")
    if time[-1] < RECORD_END:
        raise measure.MeasureError(f"the record ends at {time[-1] * 1e6:.2f} us, before {RECORD_END * 1e6:.1f} us")
    points = np.arange(SAMPLE_PHASE, time[-1], PERIOD)
    sample = {name: np.interp(points, time, record[name]) for name in SIGNALS}
    final = {name: sample[name][-FINAL_SAMPLES:].mean() for name in ("vgcm", "v1cm", "v2cm", "vcmi", "vcmo")}

    ok = np.ones(points.size, dtype=bool)
    for name in ("vgcm", "v1cm", "v2cm"):
        ok &= np.abs(sample[name] - final[name]) <= 0.02
    ok &= np.abs(sample["v1d"]) <= swing.INT1_RANGE_V
    ok &= np.abs(sample["v2d"]) <= swing.INT2_RANGE_V
    ok &= np.abs(sample["iunit"] - unit_op) <= 0.05 * abs(unit_op)

    dvdd = record["dvdd"][-1]
    edges = np.arange(FIRST_EDGE, time[-1] - PERIOD, PERIOD)[-LAST_CLOCKS:]
    mean = measure.window_mean(measure.sample_bits(time, record["bit"], edges, PERIOD / 2, dvdd / 2))
    bit_time = bit_settled_time(time, record["bit"], dvdd)
    targets = (abs(final["vgcm"] - final["vcmi"]) <= 0.1
               and abs(final["v1cm"] - final["vcmo"]) <= 0.05
               and abs(final["v2cm"] - final["vcmo"]) <= 0.05
               and abs(mean - DESIGN_MEAN) <= 0.1
               and unit_op >= 2e-6)

    avdd = record["avdd"]
    ramp = np.flatnonzero(avdd >= 0.9 * avdd[-1])
    if ramp.size == 0:
        raise measure.MeasureError("the supply never reaches 90% of its final value")
    t90 = time[ramp[0]]
    index = settled_from(ok)
    settled = targets and index is not None and bit_time is not None
    end = max(points[index], bit_time) if settled else time[-1]
    return {"settle_us": (end - t90) * 1e6, "settled": int(settled), "bit_mean": mean,
            "bit_settle_us": (bit_time - t90) * 1e6 if bit_time is not None else (time[-1] - t90) * 1e6,
            "vgcm_end_v": final["vgcm"], "v1cm_end_v": final["v1cm"], "v2cm_end_v": final["v2cm"],
            "v1d_peak_v": float(np.abs(sample["v1d"][-LAST_CLOCKS:]).max()),
            "v2d_peak_v": float(np.abs(sample["v2d"][-LAST_CLOCKS:]).max())}
