# =============================================================================
# mult_replica.py : common-centroid layout of the replica multiplier core
# =============================================================================
# Run with the kit's Python, which has the klayout module:
#   $PYTHON_EXE layout/mult_replica.py
# It writes build/gds/mult_replica.gds and the picture layout/mult_replica.png.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Sheet  # noqa: E402
from mult_array import MultArray  # noqa: E402

# The replica is the array of mult_core without its compensators, so its
# mismatch follows the main core's.
NETS = ["da1", "da2", "da3", "da4", "db1", "db2", "db3", "db4",
        "xp", "xn", "yp", "yn", "outp", "outn", "avss"]

array = MultArray(Sheet("mult_replica"), NETS)
array.draw()
array.finish(["xp", "xn", "yp", "yn", "outp", "outn", "avss"], "mult_replica.py")
