#!/usr/bin/env python3
# ============================================================================
# model.py : behavioural model SNDR from this corner's blocks
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import model, model_fit, spice  # noqa: E402


def summary(fitted, figures):
    """A short account of the record and the sources of the figures."""
    band_low, band_high = (bin_ * 1e6 / model.SNDR_CLOCKS for bin_ in model.BAND_BINS)
    return "\n".join([
        "",
        "Model summary (parameters from block simulations at this corner: drawn",
        "cells as extracted, the others as schematics)",
        f"  x {model.SINE_X_V} V sine at {model.SIGNAL_BIN * 1e6 / model.SNDR_CLOCKS:.1f} Hz"
        f" (bin {model.SIGNAL_BIN}), y {model.HELD_Y_V} V, {model.SNDR_CLOCKS} clocks after"
        f" {model.SETTLE_CLOCKS}, Hann window, band {band_low:.1f} to {band_high:.1f} Hz",
        f"  input at x = y = 0.5 V {float(model.multiplier_current(fitted, 0.5, 0.5)) / fitted.i_dac:.4f}"
        f" of I_DAC, zero {fitted.zero_clocks:.4f} T,"
        f" int1 loss {fitted.int1_leak:.3g} a clock",
        f"  input noise {fitted.noise_a_rthz * 1e12:.3f} pA/rtHz, an estimate from .noise",
        f"  SNDR {figures['sndr_db']:.2f} dB, with the noise estimate (limit 40, stretch 50)",
        f"  chopped SNDR {figures['sndr_chopped_db']:.2f} dB, chop period"
        f" {2 * model.CHOP_HALF_CLOCKS} clocks, y settling {fitted.y_settle_clocks:.3f} T"
        f" after each swap, which costs {figures['chop_settling_loss_pct']:.3f}% of the gain",
    ])


def main():
    fitted, block_figures = model_fit.blocks()
    figures = model_fit.printed(fitted)
    figures.update(block_figures)
    figures["sndr_db"] = model.sndr(fitted)
    figures["sndr_chopped_db"] = model.sndr(fitted, chopped=True)
    figures["chop_settling_loss_pct"] = (1 - model.chopped_gain(fitted)) * 100
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(summary(fitted, figures))


if __name__ == "__main__":
    spice.guarded("model", main)
