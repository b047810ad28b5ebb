# =============================================================================
# mult_tail.py : layout of the multiplier tail current source
# =============================================================================
# Run with the kit's Python: $PYTHON_EXE layout/mult_tail.py

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Board  # noqa: E402

board = Board("mult_tail", ["vs", "ntail", "avss"])

# one row of 28 fingers, sources outermost
TAIL = board.cell("nmosHV", "tail", w="336u", l="2u", ng=28)
strips = ["avss" if i % 2 == 0 else "vs" for i in range(29)]
board.mos_row(0.0, [(TAIL, strips, "ntail")])

board.columns()
board.write()
board.picture("mult_tail.py")
