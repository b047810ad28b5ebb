#!/usr/bin/env python3
# ============================================================================
# modulator.py : whole modulator on transistors, bitstream means
# ============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import measure, spice  # noqa: E402

BENCHES = spice.ROOT / "benches"
PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
PHASE_CLOCKS = 220
SETTLE_CLOCKS = 20
COUNT_CLOCKS = 200
BIT_DELAY = 0.5e-6
V1_DELAY = 40e-9
C1_FARAD = 20e-12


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

    fs_mean = gain * measure.FULL_SCALE_V2 / i_dac
    figures = {"k_ua_per_v2": gain * 1e6, "i_dac_ua": i_dac * 1e6,
               "i_p_into_outp_bit1_ua": dac_figures["i_p_into_outp_bit1_ua"],
               "i_n_from_outn_bit1_ua": dac_figures["i_n_from_outn_bit1_ua"],
               "fs_mean": fs_mean}
    errors = []
    for phase, (x, y) in (("a", point_a), ("b", point_b)):
        first = (0 if phase == "a" else PHASE_CLOCKS) + SETTLE_CLOCKS
        edges = FIRST_EDGE + PERIOD * np.arange(first, first + COUNT_CLOCKS)
        bits = measure.sample_bits(time, bit, edges, BIT_DELAY, dvdd / 2)
        mean = measure.window_mean(bits)
        v1_ends = np.interp([edges[0] + V1_DELAY, edges[-1] + PERIOD + V1_DELAY], time, v1)
        predicted = gain * x * y / i_dac
        error = measure.error_pct(mean, predicted, fs_mean)
        corrected = measure.corrected_mean(mean, v1_ends[1] - v1_ends[0], C1_FARAD, i_dac,
                                           COUNT_CLOCKS, PERIOD)
        errors.append(error)
        figures.update({
            f"x_{phase}_v": x, f"y_{phase}_v": y, f"ones_{phase}": int(bits.sum()),
            f"mean_{phase}": mean, f"predicted_{phase}": predicted,
            f"error_{phase}_pct": error, f"corrected_mean_{phase}": corrected,
            f"corrected_error_{phase}_pct": measure.error_pct(corrected, predicted, fs_mean),
            f"v1_start_{phase}_v": v1_ends[0], f"v1_end_{phase}_v": v1_ends[1],
        })
    figures["mean_error_pct"] = abs(measure.worst(errors))

    last = time >= time[-1] - 20 * PERIOD
    figures["power_last20_mw"] = float(-(np.trapezoid(i_avdd[last], time[last]) * vdd
                                         + np.trapezoid(i_dvdd[last], time[last]) * dvdd)
                                       / (time[last][-1] - time[last][0]) * 1e3)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, OSError, ValueError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        sys.exit(1)
