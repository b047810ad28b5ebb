# ============================================================================
# dac.py : DAC currents from the dac_op operating points
# ============================================================================

import math
import pathlib

from dapwatt import grid
from dapwatt.measure import MeasureError

COLUMNS = ["ioutp", "ioutn"]
FILES = {
    "bit1": "dac_op_bit1.dat",
    "bit0": "dac_op_bit0.dat",
    "high": "dac_op_high.dat",
}


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load(folder):
    """{state: (ioutp, ioutn)} in A, the currents that Voutp and Voutn take."""
    folder = pathlib.Path(folder)
    states = {}
    for state, name in FILES.items():
        point = grid.load_sweep(folder / name, COLUMNS, 1)
        states[state] = (float(point["ioutp"][0]), float(point["ioutn"][0]))
    return states


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def currents(states):
    """The dac_op figures, in uA and %, from the output currents of each state.

    At bit 1 the P half drives outp and the N half sinks from outn, and at
    bit 0 the two trade outputs. A half that runs the other way raises, as
    it does when the bit states are swapped.
    """
    missing = [state for state in FILES if state not in states]
    if missing:
        raise MeasureError("no operating point at " + ", ".join(missing))
    ioutp1, ioutn1 = (value * 1e6 for value in states["bit1"])
    ioutp0, ioutn0 = (value * 1e6 for value in states["bit0"])
    ioutp_high, ioutn_high = (value * 1e6 for value in states["high"])

    halves = {
        "i_p_into_outp_bit1_ua": ioutp1,
        "i_n_from_outn_bit1_ua": -ioutn1,
        "i_p_into_outn_bit0_ua": ioutn0,
        "i_n_from_outp_bit0_ua": -ioutp0,
    }
    reversed_halves = [name for name, value in halves.items() if not value > 0]
    if reversed_halves:
        raise MeasureError("DAC current runs the wrong way: " + ", ".join(reversed_halves))

    bit1 = ioutp1 - ioutn1
    bit0 = ioutp0 - ioutn0
    high = ioutp_high - ioutn_high
    result = {
        "i_p_into_outp_bit1_ua": halves["i_p_into_outp_bit1_ua"],
        "i_n_from_outn_bit1_ua": halves["i_n_from_outn_bit1_ua"],
        "i_dac_bit1_ua":         bit1,
        "i_p_into_outn_bit0_ua": halves["i_p_into_outn_bit0_ua"],
        "i_n_from_outp_bit0_ua": halves["i_n_from_outp_bit0_ua"],
        "i_dac_bit0_ua":         bit0,
        "i_dac_ua":              (bit1 - bit0) / 2,
        "i_dac_high_drop_pct":   abs(1 - high / bit0) * 100,
    }
    for name, value in result.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return result


def figures(folder):
    """Every dac_op figure of the run whose files are in folder."""
    return currents(load(folder))


def clear(folder):
    """Remove the files of an earlier run, so none is read again."""
    for name in FILES.values():
        (pathlib.Path(folder) / name).unlink(missing_ok=True)
