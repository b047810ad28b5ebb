#!/usr/bin/env python3
# ============================================================================
# bandwidth_post.py : product response and pin capacitance figures
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import bandwidth, spice  # noqa: E402

if __name__ == "__main__":
    spice.report("bandwidth", lambda: bandwidth.figures(spice.environment("SIGNOFF_DIR")))
