#!/usr/bin/env python3
# ============================================================================
# mult_dc_post.py : grid, offset and mapping figures of mult_dc
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import grid, spice  # noqa: E402

if __name__ == "__main__":
    spice.report("mult_dc", lambda: grid.figures(spice.environment("SIGNOFF_DIR")))
