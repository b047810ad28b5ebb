#!/usr/bin/env python3
# ============================================================================
# startup.py : settling figures after the start-up deck
# ============================================================================

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import measure, startup  # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    unit = measure.parse_figures((folder / "run.log").read_text(), ["unit_current_ua"])
    figures = startup.evaluate(startup.load(folder / "startup.dat"), unit["unit_current_ua"] * 1e-6)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
