#!/usr/bin/env python3
# ============================================================================
# modulator.py : transistor bitstream means and their model agreement
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import bitstream, measure, model, model_fit, spice  # noqa: E402
from dapwatt import grid as multiplier_grid  # noqa: E402

BENCHES = spice.ROOT / "benches"


def grid():
    figures = multiplier_grid.figures(spice.run_grid())
    return figures["k_ua_per_v2"] * 1e-6, figures


SIGNALS = ["v(bit)", "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.vgp)", "v(xdut.vgn)",
           "i(vavdd)", "i(vdvdd)"]


def transient(point_a, point_b):
    params = {"xa": point_a[0], "ya": point_a[1], "xb": point_b[0], "yb": point_b[1]}
    spice.run(BENCHES / "modulator_tran.sp", "tran", params)
    stop = bitstream.last_read(bitstream.PHASE_CLOCKS + bitstream.SETTLE_CLOCKS,
                               bitstream.COUNT_CLOCKS)
    record = spice.load_record(pathlib.Path(spice.environment("SIGNOFF_DIR")) / "modulator_tran.dat",
                               SIGNALS, stop)
    return (record["time"], record["v(bit)"], spice.c1_voltage(record),
            record["i(vavdd)"], record["i(vdvdd)"])


def model_means(fitted, points, figures):
    """Model means at the two test points and their distance from the
    charge-corrected transistor means, in % FS."""
    result = {}
    for phase, (x, y) in zip("ab", points):
        result[f"model_mean_{phase}"] = model.mean(fitted, x, y)
        result[f"model_error_{phase}_pct"] = measure.error_pct(
            result[f"model_mean_{phase}"], figures[f"corrected_mean_{phase}"], figures["fs_mean"])
    result["agreement_pct"] = model.agreement_pct(
        [result["model_mean_a"], result["model_mean_b"]],
        [figures["corrected_mean_a"], figures["corrected_mean_b"]], figures["fs_mean"])
    return result


def summary(figures):
    """A short table of the two windows, the model and the power, for the reader."""
    lines = ["", "Modulator summary (drawn cells as extracted, the others as schematics,"
             " this corner)",
             f"  full-scale mean {figures['fs_mean']:.4f}, k {figures['k_ua_per_v2']:.2f} uA/V2,"
             f" I_DAC {figures['i_dac_ua']:.3f} uA, C1 {figures['c1_pf']:.2f} pF",
             "  phase      x       y      mean   predicted   error   corrected  corrected error"
             "   model   model - corrected"]
    for phase in "ab":
        lines.append(f"  {phase:>5}  {figures[f'x_{phase}_v']:+.3f}  {figures[f'y_{phase}_v']:+.3f}"
                     f"  {figures[f'mean_{phase}']:+.4f}   {figures[f'predicted_{phase}']:+.4f}"
                     f"   {figures[f'error_{phase}_pct']:+.2f}%   {figures[f'corrected_mean_{phase}']:+.4f}"
                     f"       {figures[f'corrected_error_{phase}_pct']:+.3f}%"
                     f"       {figures[f'model_mean_{phase}']:+.4f}   {figures[f'model_error_{phase}_pct']:+.3f}%")
    lines.append(f"  largest error {figures['mean_error_pct']:.2f}% FS (limit 3.0),"
                 f" worst corrected error {figures['corrected_error_pct']:+.3f}% FS")
    lines.append(f"  model agreement {figures['agreement_pct']:.3f}% FS (limit 2.0), model means over"
                 f" {model.MEAN_CLOCKS} clocks with parameters from this bench's block simulations")
    lines.append(f"  supply power over the last 20 clocks {figures['power_last20_mw']:.3f} mW")
    return "\n".join(lines)


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    dvdd = float(spice.environment("SIGNOFF_DVDD"))
    gain, grid_figures = grid()
    i_dac, dac_figures = spice.dac_current()
    c1 = spice.corner_c1()
    point_a, point_b = measure.test_points(grid_figures)
    fitted, model_figures = model_fit.blocks(
        model_fit.multiplier(spice.environment("SIGNOFF_DIR")), dac_figures, c1)
    time, bit, vc, i_avdd, i_dvdd = transient(point_a, point_b)

    figures = {"k_ua_per_v2": gain * 1e6, "i_dac_ua": i_dac * 1e6,
               "i_p_into_outp_bit1_ua": dac_figures["i_p_into_outp_bit1_ua"],
               "i_n_from_outn_bit1_ua": dac_figures["i_n_from_outn_bit1_ua"]}
    figures.update(bitstream.window_figures(time, bit, vc, (point_a, point_b), gain, i_dac, c1, dvdd))
    figures["power_last20_mw"] = bitstream.average_power(time, (i_avdd, i_dvdd), (vdd, dvdd)) * 1e3
    figures.update({f"model_{name}": value for name, value in model_fit.printed(fitted).items()})
    figures.update({f"model_{name}": value for name, value in model_figures.items()})
    figures.update(model_means(fitted, (point_a, point_b), figures))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(summary(figures))


if __name__ == "__main__":
    spice.guarded("modulator", main)
