#!/usr/bin/env python3
# ============================================================================
# full_scale.py : full scale, overload and recovery of the modulator
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import overload, spice, swing  # noqa: E402
from dapwatt import grid as multiplier_grid  # noqa: E402

BENCHES = spice.ROOT / "benches"
SIGNALS = ["v(bit)", "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.vgp)", "v(xdut.vgn)",
           "v(xdut.v2p)", "v(xdut.v2n)"]


def summary(figures):
    lines = ["", "Full-scale summary (drawn cells as extracted, the others as schematics,"
             " this corner)",
             f"  full-scale mean {figures['fs_mean']:.4f}, k {figures['k_ua_per_v2']:.2f} uA/V2,"
             f" I_DAC {figures['i_dac_ua']:.3f} uA, C1 {figures['c1_pf']:.2f} pF,"
             f" linear range {swing.INT1_RANGE_V} V (int1), {swing.INT2_RANGE_V} V (int2)",
             "  phase       predicted   mean     corrected  corrected error   |v1| max  |v2| max"]
    for name, *_ in overload.PHASES:
        corrected = figures.get(f"corrected_mean_{name}")
        error = figures.get(f"corrected_error_{name}_pct")
        lines.append(f"  {name:<10}  {figures[f'predicted_{name}']:+.4f}   {figures[f'mean_{name}']:+.4f}"
                     f"   {'' if corrected is None else f'{corrected:+.4f}':>7}"
                     f"    {'' if error is None else f'{error:+.3f}%':>9}"
                     f"        {figures[f'v1_peak_{name}_v']:.3f}     {figures[f'v2_peak_{name}_v']:.3f}")
    state = "recovered" if figures["recovered"] else "not recovered by the end of the record"
    lines.append(f"  {state}, {figures['recovery_clocks']:.0f} clocks after the overload")
    return "\n".join(lines)


def main():
    dvdd = float(spice.environment("SIGNOFF_DVDD"))
    folder = spice.run_grid()
    gain = multiplier_grid.figures(folder)["k_ua_per_v2"] * 1e-6
    i_dac, _ = spice.dac_current()
    c1 = spice.corner_c1()

    params = {}
    for (name, first, count, x, y), letter in zip(overload.PHASES, "abcd"):
        params[f"x{letter}"] = x
        params[f"y{letter}"] = y
    spice.run(BENCHES / "full_scale_tran.sp", "tran", params)
    stop = overload.FIRST_EDGE + overload.PERIOD * (overload.last_clock() + 0.9)
    record = spice.load_record(pathlib.Path(folder) / "full_scale_tran.dat", SIGNALS, stop)
    v1 = record["v(xdut.v1p)"] - record["v(xdut.v1n)"]
    v2 = record["v(xdut.v2p)"] - record["v(xdut.v2n)"]

    figures = {"k_ua_per_v2": gain * 1e6, "i_dac_ua": i_dac * 1e6}
    figures.update(overload.figures(record["time"], record["v(bit)"], spice.c1_voltage(record),
                                    v1, v2, gain, i_dac, c1, dvdd))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(summary(figures))


if __name__ == "__main__":
    spice.guarded("full_scale", main)
