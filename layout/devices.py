# =============================================================================
# devices.py : kit PCells as gdstk cells
# =============================================================================

import os
import sys
import tempfile

import gdstk

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def device(pcell, name, **params):
    """Draw one kit PCell and return it as a flat gdstk cell called name."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    library = db.Library.library_by_name("SG13_dev")
    variant = layout.create_cell(pcell, library.name(), {k: str(v) for k, v in params.items()})
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "device.gds")
        layout.write(path)
        cell = gdstk.read_gds(path).cells
    return [c for c in cell if c.name == name][0]
