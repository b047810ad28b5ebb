#!/usr/bin/env python3
# ============================================================================
# idle.py : loop offset of the whole modulator at zero inputs
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import bitstream, spice  # noqa: E402

BENCHES = spice.ROOT / "benches"
SIGNALS = ["v(bit)", "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.vgp)", "v(xdut.vgn)"]


def figures():
    dvdd = float(spice.environment("SIGNOFF_DVDD"))
    c1 = spice.corner_c1()
    i_dac, _ = spice.dac_current()

    spice.run(BENCHES / "idle_tran.sp", "idle")
    stop = bitstream.last_read(bitstream.SETTLE_CLOCKS, bitstream.IDLE_CLOCKS)
    record = spice.load_record(pathlib.Path(spice.environment("SIGNOFF_DIR")) / "idle_tran.dat",
                               SIGNALS, stop)
    return bitstream.idle_figures(record["time"], record["v(bit)"], spice.c1_voltage(record),
                                  i_dac, c1, dvdd)


if __name__ == "__main__":
    spice.report("idle", figures)
