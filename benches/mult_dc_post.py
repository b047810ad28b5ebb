#!/usr/bin/env python3
# ============================================================================
# mult_dc_post.py : grid, offset and mapping figures of mult_dc
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import grid, spice  # noqa: E402

# mult_offset.sp writes only the zero point and the grid (--offset)
if __name__ == "__main__":
    sweeps = grid.OFFSET if sys.argv[1:] == ["--offset"] else grid.FULL
    if sys.argv[1:] not in ([], ["--offset"]):
        sys.exit("usage: mult_dc_post.py [--offset]")
    spice.report("mult_dc", lambda: grid.figures(spice.environment("SIGNOFF_DIR"), sweeps))
