# =============================================================================
# devices.py : kit PCells as gdstk cells
# =============================================================================

import atexit
import os
import shutil
import sys
import tempfile

import gdstk

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes its preprocessed modules under fixed names
# in the temporary folder while it loads, so two layout builds at once (two
# planted layout faults, or two worktrees) removed each other's files. Each
# process loads it from a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="dapwatt-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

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
