#!/usr/bin/env python3
# ============================================================================
# mult_dc_post.py : grid, offset and mapping figures of mult_dc
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import grid, spice  # noqa: E402

# mult_offset.sp writes the zero point and the grid alone (--offset),
# mult_sat.sp the device sweeps (--device), mult_chop.sp the chopper states
# (--chop) and ref_span.sp a grid and a DAC sweep at each of two reference
# spans (--reference)
if __name__ == "__main__":
    folder = spice.environment("SIGNOFF_DIR")
    if sys.argv[1:] == []:
        spice.report("mult_dc", lambda: grid.figures(folder))
    elif sys.argv[1:] == ["--offset"]:
        spice.report("mult_dc", lambda: grid.figures(folder, grid.OFFSET))
    elif sys.argv[1:] == ["--device"]:
        spice.report("mult_sat", lambda: grid.device_figures(folder))
    elif sys.argv[1:] == ["--chop"]:
        spice.report("mult_chop", lambda: grid.chop_sweep_figures(folder))
    elif sys.argv[1:] == ["--reference"]:
        spice.report("ref_span", lambda: grid.reference_figures(folder))
    else:
        sys.exit("usage: mult_dc_post.py [--offset | --device | --chop | --reference]")
