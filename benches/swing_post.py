#!/usr/bin/env python3
# ============================================================================
# swing_post.py : linear range of both integrator OTAs
# ============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import measure, swing  # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    sweeps = [swing.read_sweep(folder / name) for name in ("int_swing_up.dat", "int_swing_down.dat")]
    for stage in ("1", "2"):
        output = np.concatenate([sweep["v" + stage] for sweep in sweeps])
        error = np.concatenate([sweep["e" + stage] for sweep in sweeps])
        for name, value in swing.linear_range(output, error).items():
            print(f"int{stage}_{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"swing_post: {error}", file=sys.stderr)
        sys.exit(1)
