# =============================================================================
# chop_out.py : layout of the output chopper
# =============================================================================
# Run with the kit's Python: $PYTHON_EXE layout/chop_out.py

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import NWELL, Board  # noqa: E402

board = Board("chop_out", ["outp", "outn", "vgp", "vgn", "ga", "gb", "avdd"])

# one row in one well, the vgp switches left and the vgn switches right,
# gates ga gb gb ga; the core side takes the outer strips
SWITCH = board.cell("pmosHV", "switch", w="60u", l="0.4u", ng=4)


def strips(core, ground):
    return [core, ground, core, ground, core]


row = [(SWITCH, strips("outp", "vgp"), "ga"),   # XMA1
       (SWITCH, strips("outn", "vgp"), "gb"),   # XMB2
       (SWITCH, strips("outp", "vgn"), "gb"),   # XMB1
       (SWITCH, strips("outn", "vgn"), "ga")]   # XMA2
ceiling, end = board.mos_row(0.0, row, pmos=True, tie="avdd")
board.rect(NWELL, -1.0, -1.0, end + 1.0, ceiling + 2.0)

board.columns()
board.write()
board.picture("chop_out.py")
