#!/usr/bin/env python3
# ============================================================================
# chop_post.py : switch resistance and edge figures of the choppers
# ============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import chopper, measure, spice  # noqa: E402


def switch(folder):
    path = pathlib.Path(folder) / "chop_switch.dat"
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}") from None
    header, rows = lines[0].split(), [line.split() for line in lines[1:] if line.strip()]
    if header != chopper.SWITCH_COLUMNS or any(len(row) != len(header) for row in rows):
        raise measure.MeasureError(f"{path}: not the columns {chopper.SWITCH_COLUMNS}")
    data = np.array(rows, float)
    return chopper.switch_figures({name: data[:, index] for index, name in enumerate(header)})


def edge(folder):
    path = pathlib.Path(folder) / "chop_edge.dat"
    record = spice.load_record(path, chopper.EDGE_COLUMNS, chopper.CHARGE_WINDOWS["fall"][1])
    return chopper.edge_figures(record)


if __name__ == "__main__":
    folder = spice.environment("SIGNOFF_DIR")
    if sys.argv[1:] == ["--switch"]:
        spice.report("chop_switch", lambda: switch(folder))
    elif sys.argv[1:] == ["--edge"]:
        spice.report("chop_edge", lambda: edge(folder))
    else:
        sys.exit("usage: chop_post.py --switch | --edge")
