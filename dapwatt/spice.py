# ============================================================================
# spice.py : decks and records of command benches under signoff
# ============================================================================

import os
import pathlib
import subprocess
import sys

import numpy as np

from dapwatt import bitstream, dac, grid, measure

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ngspice can stop a transient, print these and still exit 0
ABORT_MARKS = ("timestep too small", "simulation(s) aborted", "simulation interrupted")


class SimulationError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def compose(deck, params=None):
    """Title line, corner header, cells, parameters, then the deck's body."""
    lines = pathlib.Path(deck).read_text().splitlines()
    header = pathlib.Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    extra = "".join(f".param {name}={value!r}\n" for name, value in (params or {}).items())
    return f"{lines[0]}\n{header}\n.include {netlist}\n{extra}{body}\n"


def check_log(output, name="ngspice"):
    """Raise on an error line or on a stopped or aborted analysis."""
    for line in output.splitlines():
        low = line.strip().lower()
        if low.startswith(("error", "fatal")) or any(mark in low for mark in ABORT_MARKS):
            raise SimulationError(f"{name}: {line.strip()}")


def run(deck, name, params=None):
    """Run a composed deck in $SIGNOFF_DIR and return ngspice's output.

    An error line, a stopped or aborted analysis and a non-zero exit raise.
    """
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, params))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    check_log(output, name)
    if result.returncode != 0:
        raise SimulationError(f"{name}: exit code {result.returncode}")
    return output


def guarded(bench, action):
    """Run action; a failed simulation or read prints its reason and exits 1,
    so that the bench gives no figure."""
    try:
        return action()
    except (measure.MeasureError, SimulationError, OSError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)


def report(bench, compute):
    """Print the figures that compute() returns as name = value lines."""
    for name, value in guarded(bench, compute).items():
        print(f"{name} = {value:.6g}")


def corner_c1():
    """C1 of the first integrator per side at this corner, from benches/cap_c1.sp."""
    figures = measure.parse_figures(run(ROOT / "benches" / "cap_c1.sp", "c1"), ["c1_pf"])
    return figures["c1_pf"] * 1e-12


def run_grid():
    """Run the grid of benches/mult_dc.sp afresh in $SIGNOFF_DIR and return
    that folder, whose sweep files the caller reads."""
    folder = environment("SIGNOFF_DIR")
    grid.clear(folder)
    run(ROOT / "benches" / "mult_dc.sp", "grid")
    return folder


# traces of the chopped decks, which write them to a file named after the deck
CHOPPED_SIGNALS = ["v(bit)", "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.vgp)", "v(xdut.vgn)", "v(chop)"]


def chopped_record(deck, x, y, windows):
    """Run a deck of the whole modulator in chopped mode at inputs x and y,
    with chop first changing at windows[2], and return its record, which
    must reach the last read of the chopped window."""
    deck = pathlib.Path(deck)
    run(deck, deck.stem, {"x": x, "y": y, "first_chop": windows[2]})
    stop = bitstream.last_read(windows[2], windows[3])
    return load_record(pathlib.Path(environment("SIGNOFF_DIR")) / f"{deck.stem}.dat", CHOPPED_SIGNALS, stop)


def dac_current():
    """I_DAC of the real DAC at this corner, from benches/dac_op.sp, and its figures.

    I_DAC is half the difference of the differential output current between
    bit 1 and bit 0, the current that one bit puts on each side.
    """
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    dac.clear(folder)
    run(ROOT / "benches" / "dac_op.sp", "dac")
    figures = dac.figures(folder)
    return figures["i_dac_ua"] * 1e-6, figures


# ----------------------------------------------------------------------------
# wrdata records
# ----------------------------------------------------------------------------

def load_record(path, names, stop):
    """Columns of a wrdata file written with wr_vecnames, by name.

    The header must name exactly the expected vectors in order, each with its
    own time column, and the record must reach the stop time (within 1 ps).
    Returns {"time": ..., name: ...}.
    """
    path = pathlib.Path(path)
    with path.open() as handle:
        header = handle.readline().split()
    expected = [entry for name in names for entry in ("time", name)]
    if [word.lower() for word in header] != [name.lower() for name in expected]:
        raise SimulationError(f"{path.name}: columns {header}, expected {expected}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(expected) or data.shape[0] < 2:
        raise SimulationError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} columns")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path.name}: time does not rise")
    if time[-1] < stop - 1e-12:
        raise SimulationError(f"{path.name}: record ends at {time[-1]:.6g} s, before {stop:.6g} s")
    record = {"time": time}
    for index, name in enumerate(names):
        record[name] = data[:, 2 * index + 1]
    return record


def c1_voltage(record):
    """Differential voltage across C1 from a record of the dapwatt level.

    C1 runs from vgp to v1n and from vgn to v1p, so the voltage that holds
    its charge is (v1p - vgn) - (v1n - vgp) = v1 + (vgp - vgn).
    """
    return (record["v(xdut.v1p)"] - record["v(xdut.v1n)"]
            + record["v(xdut.vgp)"] - record["v(xdut.vgn)"])
