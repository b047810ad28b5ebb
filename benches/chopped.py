#!/usr/bin/env python3
# ============================================================================
# chopped.py : whole modulator in chopped mode against plain, at +0.5 FS
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import bitstream, measure, spice  # noqa: E402
from dapwatt import grid as multiplier_grid  # noqa: E402

BENCHES = spice.ROOT / "benches"
SIGNALS = ["v(bit)", "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.vgp)", "v(xdut.vgn)", "v(chop)"]

# clocks of the two windows in chopped_tran.sp
PLAIN_FIRST = 20
PLAIN_CLOCKS = 20
FIRST_CHOP = 41
CHOP_PERIOD = 256


def figures():
    dvdd = float(spice.environment("SIGNOFF_DVDD"))
    grid_figures = multiplier_grid.figures(spice.run_grid())
    gain = grid_figures["k_ua_per_v2"] * 1e-6
    i_dac, _ = spice.dac_current()
    c1 = spice.corner_c1()
    (x, y), _ = measure.test_points(grid_figures)

    spice.run(BENCHES / "chopped_tran.sp", "chopped", {"x": x, "y": y, "first_chop": FIRST_CHOP})
    stop = bitstream.last_read(FIRST_CHOP, CHOP_PERIOD)
    record = spice.load_record(pathlib.Path(spice.environment("SIGNOFF_DIR")) / "chopped_tran.dat",
                               SIGNALS, stop)
    time, vc = record["time"], spice.c1_voltage(record)

    # chop must change exactly at the clocks that the windows assume
    expected = [FIRST_CHOP, FIRST_CHOP + CHOP_PERIOD // 2, FIRST_CHOP + CHOP_PERIOD]
    found = bitstream.level_changes(time, record["v(chop)"], dvdd / 2, PLAIN_FIRST,
                                    FIRST_CHOP + CHOP_PERIOD - PLAIN_FIRST + 1)
    if found != expected:
        raise measure.MeasureError(f"chop changes at clocks {found}, not {expected}")

    plain = bitstream.window(time, record["v(bit)"], vc, PLAIN_FIRST, PLAIN_CLOCKS, c1, i_dac, dvdd)
    chopped = bitstream.window(time, record["v(bit)"], vc, FIRST_CHOP, CHOP_PERIOD, c1, i_dac, dvdd)
    fs_mean = gain * measure.FULL_SCALE_V2 / i_dac
    predicted = gain * x * y / i_dac
    return {
        "x_v": x, "y_v": y, "fs_mean": fs_mean, "predicted": predicted,
        "plain_mean": plain["mean"], "plain_corrected_mean": plain["corrected_mean"],
        "chopped_mean": chopped["mean"], "chopped_corrected_mean": chopped["corrected_mean"],
        "plain_error_pct": measure.error_pct(plain["corrected_mean"], predicted, fs_mean),
        "chopped_error_pct": measure.error_pct(chopped["corrected_mean"], predicted, fs_mean),
        "chopped_difference_pct": (chopped["corrected_mean"] - plain["corrected_mean"]) / fs_mean * 100.0,
        "chopped_switch_delay_ns": chopped["switch_delay_ns"],
    }


if __name__ == "__main__":
    spice.report("chopped", figures)
