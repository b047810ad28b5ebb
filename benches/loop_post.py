#!/usr/bin/env python3
# ============================================================================
# loop_post.py : phase margins of the loop benches
# ============================================================================

import argparse
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import loop, measure  # noqa: E402


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--start", type=float, default=10.0)
    parser.add_argument("--stop", type=float, default=1e9)
    parser.add_argument("--differential", nargs="*", default=[])
    parser.add_argument("--common", nargs="*", default=[])
    parser.add_argument("--master", nargs="*", default=[])
    return parser.parse_args()


def gains(folder, names, start, stop):
    """Return ratio of each named loop from its file NAME.dat."""
    result = {}
    for name in names:
        frequency, vectors = loop.read_sweep(folder / f"{name}.dat", ["tv", "ti"], start, stop)
        result[name] = (frequency, loop.combine(vectors["tv"], vectors["ti"]))
    return result


def worst(loops):
    """Worst margin over loops that all cross unity, or None."""
    margins = {}
    for name, (frequency, gain) in loops.items():
        try:
            margins[name] = loop.phase_margin(frequency, gain)
        except loop.LoopError:
            margins[name] = None
        peak = loop.peak_gain(gain)
        text = ("no unity crossing" if margins[name] is None
                else f"margin {margins[name][0]:.2f} deg at {margins[name][1]:.4g} Hz")
        print(f"loop {name}: {text}, peak |T| {peak:.4g}, |T| at {frequency[0]:g} Hz {abs(gain[0]):.4g}")
    if not margins or any(value is None for value in margins.values()):
        return None
    return min(margins.values(), key=lambda item: item[0])


def main():
    options = arguments()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}

    # differential loops
    if options.differential:
        loops = gains(folder, options.differential, options.start, options.stop)
        margin = worst(loops)
        if margin is not None:
            figures["pm_deg"] = margin[0]
            figures["ugf_mhz"] = margin[1] / 1e6
        figures["dc_gain_db"] = min(20 * math.log10(abs(gain[0])) for _, gain in loops.values())

    # common-mode loops
    if options.common:
        margin = worst(gains(folder, options.common, options.start, options.stop))
        if margin is not None:
            figures["cm_pm_deg"] = margin[0]

    # bias master loop
    if options.master:
        loops = gains(folder, options.master, options.start, options.stop)
        margin = worst(loops)
        if margin is not None:
            figures["master_pm_deg"] = margin[0]
        figures["master_peak_gain"] = max(loop.peak_gain(gain) for _, gain in loops.values())

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
