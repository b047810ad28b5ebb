#!/usr/bin/env python3
# ============================================================================
# comp_post.py : delay, decision and current figures of comp_delay
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import comparator, measure, spice  # noqa: E402


def main():
    folder = spice.environment("SIGNOFF_DIR")
    for name, value in comparator.figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, OSError, ValueError) as error:
        print(f"comp_delay: {error}", file=sys.stderr)
        sys.exit(1)
