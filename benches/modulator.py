#!/usr/bin/env python3
# ============================================================================
# modulator.py : whole modulator on transistors, bitstream means
# ============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import bitstream, measure, spice  # noqa: E402

BENCHES = spice.ROOT / "benches"


def grid():
    names = ["k_ua_per_v2"] + [measure.point_name(*p)
                               for sign in (+1, -1) for p in measure.HALF_SCALE_POINTS[sign]]
    figures = measure.parse_figures(spice.run(BENCHES / "mult_dc.sp", "grid"), names)
    return figures["k_ua_per_v2"] * 1e-6, figures


def dac_current():
    names = ["i_dac_bit1_ua", "i_dac_bit0_ua", "i_p_into_outp_bit1_ua", "i_n_from_outn_bit1_ua"]
    figures = measure.parse_figures(spice.run(BENCHES / "dac_op.sp", "dac"), names)
    return (figures["i_dac_bit1_ua"] - figures["i_dac_bit0_ua"]) / 2 * 1e-6, figures


def transient(point_a, point_b):
    params = {"xa": point_a[0], "ya": point_a[1], "xb": point_b[0], "yb": point_b[1]}
    spice.run(BENCHES / "modulator_tran.sp", "tran", params)
    data = np.loadtxt(pathlib.Path(spice.environment("SIGNOFF_DIR")) / "modulator_tran.dat")
    time = data[:, 0]
    return time, data[:, 1], data[:, 3] - data[:, 5], data[:, 7], data[:, 9]


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    dvdd = float(spice.environment("SIGNOFF_DVDD"))
    gain, grid_figures = grid()
    i_dac, dac_figures = dac_current()
    point_a, point_b = measure.test_points(grid_figures)
    time, bit, v1, i_avdd, i_dvdd = transient(point_a, point_b)

    figures = {"k_ua_per_v2": gain * 1e6, "i_dac_ua": i_dac * 1e6,
               "i_p_into_outp_bit1_ua": dac_figures["i_p_into_outp_bit1_ua"],
               "i_n_from_outn_bit1_ua": dac_figures["i_n_from_outn_bit1_ua"]}
    figures.update(bitstream.window_figures(time, bit, v1, (point_a, point_b), gain, i_dac, dvdd))
    figures["power_last20_mw"] = bitstream.average_power(time, (i_avdd, i_dvdd), (vdd, dvdd)) * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, OSError, ValueError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        sys.exit(1)
