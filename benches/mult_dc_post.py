#!/usr/bin/env python3
# ============================================================================
# mult_dc_post.py : grid, offset and mapping figures of mult_dc
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import grid, measure, spice  # noqa: E402


def main():
    folder = spice.environment("SIGNOFF_DIR")
    for name, value in grid.figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, OSError, ValueError) as error:
        print(f"mult_dc: {error}", file=sys.stderr)
        sys.exit(1)
