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

# first clock and count of the plain and the chopped window of chopped_tran.sp
WINDOWS = (20, 20, 41, 256)


def figures():
    dvdd = float(spice.environment("SIGNOFF_DVDD"))
    grid_figures = multiplier_grid.figures(spice.run_grid())
    gain = grid_figures["k_ua_per_v2"] * 1e-6
    i_dac, _ = spice.dac_current()
    c1 = spice.corner_c1()
    (x, y), _ = measure.test_points(grid_figures)

    record = spice.chopped_record(BENCHES / "chopped_tran.sp", x, y, WINDOWS)
    figures = {"x_v": x, "y_v": y}
    figures.update(bitstream.chopped_figures(record["time"], record["v(bit)"], spice.c1_voltage(record),
                                             record["v(chop)"], WINDOWS, (x, y), gain, i_dac, c1, dvdd))
    return figures


if __name__ == "__main__":
    spice.report("chopped", figures)
