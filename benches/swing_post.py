#!/usr/bin/env python3
# ============================================================================
# swing_post.py : linear range of both integrator OTAs
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import spice, swing  # noqa: E402

if __name__ == "__main__":
    spice.report("int_swing", lambda: swing.figures(spice.environment("SIGNOFF_DIR")))
