#!/usr/bin/env python3
# ============================================================================
# comp_post.py : delay, decision and current figures of comp_delay
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import comparator, spice  # noqa: E402

if __name__ == "__main__":
    spice.report("comp_delay", lambda: comparator.figures(spice.environment("SIGNOFF_DIR")))
