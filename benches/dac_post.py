#!/usr/bin/env python3
# ============================================================================
# dac_post.py : DAC current figures of dac_op
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import dac, measure, spice  # noqa: E402


def main():
    folder = spice.environment("SIGNOFF_DIR")
    for name, value in dac.figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, OSError, ValueError) as error:
        print(f"dac_op: {error}", file=sys.stderr)
        sys.exit(1)
