# ============================================================================
# grid.py : multiplier figures from the mult_dc sweeps
# ============================================================================

import math
import pathlib

import numpy as np

from dapwatt import measure
from dapwatt.measure import MeasureError

GRID_VALUES = np.arange(-4, 5) * 0.125
FEEDTHROUGH_POINTS = [(-0.5, 0.0), (0.5, 0.0), (0.0, -0.5), (0.0, 0.5)]
TOLERANCE_V = 1e-9

# M_A of the four cells: vgt of the bottom segment along the x line, VDS -
# VDSAT of the top segment in the saturation sweep
OVERDRIVE_POINTS = [(-0.55, 0.0), (0.55, 0.0)]
SATURATION_POINTS = [(x, y) for x in (-0.55, 0.55) for y in (-0.55, 0.55)]
VGT_COLUMNS = ["vgt1", "vgt2", "vgt3", "vgt4"]
VSAT_COLUMNS = ["vsat1", "vsat2", "vsat3", "vsat4"]

SWEEP_COLUMNS = ["xin", "yin", "idiff"]
DAC_COLUMNS = ["bitin", "ioutp", "ioutn"]
CHOP_COLUMNS = ["xin", "yin", "chopin", "idiff"]
FILES = {
    "grid":  ("mult_dc_grid.dat", SWEEP_COLUMNS, 81),
    "xline": ("mult_dc_xline.dat", SWEEP_COLUMNS, 3),
    "yline": ("mult_dc_yline.dat", SWEEP_COLUMNS, 3),
    "dac":   ("mult_dc_dac.dat", DAC_COLUMNS, 2),
    "zero":  ("mult_dc_zero.dat", SWEEP_COLUMNS, 1),
    "overdrive": ("mult_dc_overdrive.dat", ["xin", "yin"] + VGT_COLUMNS, 2),
    "sat":   ("mult_dc_sat.dat", ["xin", "yin"] + VSAT_COLUMNS, 9),
    "chop_zero":  ("mult_dc_chop_zero.dat", CHOP_COLUMNS, 2),
    "chop_point": ("mult_dc_chop_point.dat", CHOP_COLUMNS, 2),
}
# sweeps of mult_dc.sp and of the offset deck mult_offset.sp; the nominal
# device deck mult_sat.sp writes overdrive and sat (device_figures), and
# mult_chop.sp the two chopper sweeps (chop_sweep_figures)
FULL = ("grid", "xline", "yline", "dac")
OFFSET = ("zero", "grid")

# chopper states of mult_chop.sp, and the +0.5 FS test point that they hold
CHOP_STATES = (0.0, 1.0)
CHOP_POINT = (0.5, 0.25)

# reference spans of ref_span.sp, 1.20 V +-1% about the 1.95 V mid level
REFERENCE_SPANS_V = {"low": 1.188, "high": 1.212}

HALF_SCALE_NAMES = [measure.point_name(*point)
                    for sign in (+1, -1) for point in measure.HALF_SCALE_POINTS[sign]]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load_sweep(path, columns, rows=None):
    """Named columns of a wrdata file with a header line, exactly rows long if given."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header, body = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column " + ", ".join(missing))
    if not body:
        raise MeasureError(f"{path}: no rows")
    if rows is not None and len(body) != rows:
        raise MeasureError(f"{path}: {len(body)} rows, not {rows}")
    if any(len(line) != len(header) for line in body):
        raise MeasureError(f"{path}: a row does not match the header")
    try:
        values = np.array(body, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: values[:, header.index(name)] for name in columns}


def point_row(sweep, x, y):
    """Index of the one sweep point at (x, y)."""
    hits = np.flatnonzero((np.abs(sweep["xin"] - x) < TOLERANCE_V)
                          & (np.abs(sweep["yin"] - y) < TOLERANCE_V))
    if hits.size != 1:
        raise MeasureError(f"the sweep holds ({x}, {y}) {hits.size} times, not once")
    return hits[0]


def point_current(sweep, x, y):
    """Current of the one sweep point at (x, y)."""
    return float(sweep["idiff"][point_row(sweep, x, y)])


def least_at(sweep, columns, points):
    """Least value of columns over the sweep points, sign kept."""
    return float(min(sweep[name][point_row(sweep, x, y)]
                     for x, y in points for name in columns))


def snap_grid(sweep):
    """The grid with x and y on their exact values.

    A grid that does not hold each 9 by 9 point exactly once raises.
    """
    for y in GRID_VALUES:
        for x in GRID_VALUES:
            point_current(sweep, x, y)
    step = GRID_VALUES[1] - GRID_VALUES[0]
    return {"xin": np.round(sweep["xin"] / step) * step,
            "yin": np.round(sweep["yin"] / step) * step,
            "idiff": sweep["idiff"]}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def full_scale(gain):
    if not gain > 0:
        raise MeasureError(f"gain {gain} is not positive")
    return gain * measure.FULL_SCALE_V2


def offset_pct(zero_current, gain):
    """Current at zero inputs in % FS, sign kept."""
    return zero_current / full_scale(gain) * 100.0


def feedthrough_pct(lines, gain):
    """Largest |i(point) - i(0, 0)| of the four feedthrough points, in % FS.

    Each point is taken from the line that holds it, against the zero point
    of that same line.
    """
    values = []
    for x, y in FEEDTHROUGH_POINTS:
        holders = [line for line in lines if _holds(line, x, y)]
        if len(holders) != 1:
            raise MeasureError(f"({x}, {y}) lies on {len(holders)} lines, not one")
        line = holders[0]
        values.append(point_current(line, x, y) - point_current(line, 0.0, 0.0))
    return abs(measure.worst(values)) / full_scale(gain) * 100.0


def _holds(sweep, x, y):
    return bool(np.any((np.abs(sweep["xin"] - x) < TOLERANCE_V)
                       & (np.abs(sweep["yin"] - y) < TOLERANCE_V)))


def half_scale_deviations(sweep, gain):
    """Signed deviation from gain*x*y at the eight half-scale points, % FS."""
    zero = point_current(sweep, 0.0, 0.0)
    deviation = {}
    for sign in (+1, -1):
        for x, y in measure.HALF_SCALE_POINTS[sign]:
            excess = point_current(sweep, x, y) - zero
            deviation[measure.point_name(x, y)] = (excess - gain * x * y) / full_scale(gain) * 100.0
    return deviation


def dac_current(sweep):
    """I_DAC: half the change of ioutp - ioutn from bit 0 to bit 1."""
    levels = {}
    for level in (0.0, 1.0):
        hits = np.flatnonzero(np.abs(sweep["bitin"] - level) < TOLERANCE_V)
        if hits.size != 1:
            raise MeasureError(f"the DAC sweep holds bit {level:g} {hits.size} times, not once")
        levels[level] = sweep["ioutp"][hits[0]] - sweep["ioutn"][hits[0]]
    current = float(levels[1.0] - levels[0.0]) / 2
    if not current > 0:
        raise MeasureError(f"I_DAC {current} is not positive")
    return current


def chop_currents(sweep, x, y):
    """Current at (x, y) in phase A and in phase B of one chopper sweep."""
    if not (np.all(np.abs(sweep["xin"] - x) < TOLERANCE_V)
            and np.all(np.abs(sweep["yin"] - y) < TOLERANCE_V)):
        raise MeasureError(f"the chopper sweep is not held at ({x:g}, {y:g})")
    currents = []
    for state in CHOP_STATES:
        hits = np.flatnonzero(np.abs(sweep["chopin"] - state) < TOLERANCE_V)
        if hits.size != 1:
            raise MeasureError(f"the chopper sweep holds state {state:g} {hits.size} times, not once")
        currents.append(float(sweep["idiff"][hits[0]]))
    return currents


def chop_figures(zero_sweep, point_sweep):
    """Chopped gain against plain and the static chopped offset.

    Chopped mode averages the two phases. The gain compares the step from
    zero to the +0.5 FS test point, averaged over both phases, with the same
    step in phase A alone, in %. The offsets are in % of the full scale that
    twice the plain step gives, since the sweeps hold no grid.
    """
    zero = chop_currents(zero_sweep, 0.0, 0.0)
    point = chop_currents(point_sweep, *CHOP_POINT)
    plain_step = point[0] - zero[0]
    if not plain_step > 0:
        raise MeasureError(f"the plain step to the test point {plain_step} is not positive")
    full = 2 * plain_step
    chopped_step = (point[0] + point[1]) / 2 - (zero[0] + zero[1]) / 2
    return {
        "chopped_gain_pct":   (chopped_step / plain_step - 1) * 100.0,
        "chopped_offset_pct": (zero[0] + zero[1]) / 2 / full * 100.0,
        "phase_a_offset_pct": zero[0] / full * 100.0,
        "phase_b_offset_pct": zero[1] / full * 100.0,
    }


def figures(folder, sweeps=FULL):
    """Every figure that the sweeps of one run give, from the files in folder.

    Each named sweep must be there. The grid gives the gain, and the offset
    comes from the x line or from a zero point of its own.
    """
    folder = pathlib.Path(folder)
    if (any(key not in FULL + OFFSET for key in sweeps) or "grid" not in sweeps
            or not {"xline", "zero"} & set(sweeps)):
        raise MeasureError(f"no figures from the sweeps {', '.join(sweeps)}")
    data = {key: load(folder, key) for key in sweeps}
    grid = snap_grid(data["grid"])

    gain, deviation = measure.fit_gain(grid["xin"], grid["yin"], grid["idiff"])
    zero = data["xline"] if "xline" in data else data["zero"]
    result = {
        "k_ua_per_v2":     gain * 1e6,
        "offset_pct":      offset_pct(point_current(zero, 0.0, 0.0), gain),
        "deviation_pct":   deviation,
    }
    if "yline" in data and "xline" in data:
        result["feedthrough_pct"] = feedthrough_pct([data["xline"], data["yline"]], gain)
    if "dac" in data:
        i_dac = dac_current(data["dac"])
        result["i_dac_ua"] = i_dac * 1e6
        result["dac_mapping"] = full_scale(gain) / i_dac
    result.update(half_scale_deviations(grid, gain))
    return finite(result)


def span_figures(folder, span):
    """Gain k, I_DAC and mapping from the grid and DAC sweeps of one reference span."""
    folder = pathlib.Path(folder)
    grid = snap_grid(load_sweep(folder / f"ref_{span}_grid.dat", SWEEP_COLUMNS, 81))
    gain, _ = measure.fit_gain(grid["xin"], grid["yin"], grid["idiff"])
    i_dac = dac_current(load_sweep(folder / f"ref_{span}_dac.dat", DAC_COLUMNS, 2))
    return gain, i_dac, full_scale(gain) / i_dac


def reference_figures(folder):
    """Gain, I_DAC and mapping at both spans of ref_span.sp, and the
    sensitivity of each to the span, d ln(figure) / d ln(span) between them."""
    found = {span: span_figures(folder, span) for span in ("low", "high")}
    span_log = math.log(REFERENCE_SPANS_V["high"] / REFERENCE_SPANS_V["low"])
    result = {}
    for span, (gain, i_dac, mapping) in found.items():
        result[f"k_span_{span}_ua_per_v2"] = gain * 1e6
        result[f"i_dac_span_{span}_ua"] = i_dac * 1e6
        result[f"mapping_span_{span}"] = mapping
    for index, name in enumerate(("k", "i_dac", "ref")):
        ratio = found["high"][index] / found["low"][index]
        result[f"{name}_sensitivity"] = math.log(ratio) / span_log
    return finite(result)


def device_figures(folder):
    """Least M_A overdrive and saturation margin from the sweeps of mult_sat.sp."""
    folder = pathlib.Path(folder)
    return finite({
        "ma_overdrive_v":  least_at(load(folder, "overdrive"), VGT_COLUMNS, OVERDRIVE_POINTS),
        "ma_sat_margin_v": least_at(load(folder, "sat"), VSAT_COLUMNS, SATURATION_POINTS),
    })


def chop_sweep_figures(folder):
    """Chopper figures from the two sweeps of mult_chop.sp."""
    folder = pathlib.Path(folder)
    return finite(chop_figures(load(folder, "chop_zero"), load(folder, "chop_point")))


def load(folder, key):
    name, columns, rows = FILES[key]
    return load_sweep(pathlib.Path(folder) / name, columns, rows)


def finite(result):
    for name, value in result.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return result


def clear(folder):
    """Remove the sweep files of an earlier run, so none is read again."""
    for name, _, _ in FILES.values():
        (pathlib.Path(folder) / name).unlink(missing_ok=True)
