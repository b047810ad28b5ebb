# =============================================================================
# chop_in.py : layout of the input chopper
# =============================================================================
# Run with the kit's Python: $PYTHON_EXE layout/chop_in.py

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import NWELL, Board  # noqa: E402

board = Board("chop_in", ["yp", "yn", "cyp", "cyn", "ga", "gb", "avdd"])

# one row in one well, the cyp switches left and the cyn switches right,
# gates ga gb gb ga; the pin side takes the outer strips
SWITCH = board.cell("pmosHV", "switch", w="60u", l="0.4u", ng=4)


def strips(pin, core):
    return [pin, core, pin, core, pin]


row = [(SWITCH, strips("yp", "cyp"), "ga"),     # XMA1
       (SWITCH, strips("yn", "cyp"), "gb"),     # XMB2
       (SWITCH, strips("yp", "cyn"), "gb"),     # XMB1
       (SWITCH, strips("yn", "cyn"), "ga")]     # XMA2
ceiling, end = board.mos_row(0.0, row, pmos=True, tie="avdd")
board.rect(NWELL, -1.0, -1.0, end + 1.0, ceiling + 2.0)

board.columns()
board.write()
board.picture("chop_in.py")
