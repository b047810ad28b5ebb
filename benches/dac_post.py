#!/usr/bin/env python3
# ============================================================================
# dac_post.py : DAC current figures of dac_op
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import dac, spice  # noqa: E402

if __name__ == "__main__":
    spice.report("dac_op", lambda: dac.figures(spice.environment("SIGNOFF_DIR")))
