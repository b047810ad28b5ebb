# ============================================================================
# model_fit.py : model parameters from the block simulations
# ============================================================================

import dataclasses
import math
import pathlib

import numpy as np

from dapwatt import comparator, grid, loop, measure, model, spice, swing
from dapwatt.measure import MeasureError

BENCHES = spice.ROOT / "benches"

# multiplier terms as (name, power of x, power of y)
TERMS = [
    ("offset",        0, 0),
    ("feedthrough_x", 1, 0),
    ("feedthrough_y", 0, 1),
    ("gain",          1, 1),
    ("x3",            3, 0),
    ("x2y",           2, 1),
    ("xy2",           1, 2),
    ("y3",            0, 3),
    ("x3y",           3, 1),
    ("xy3",           1, 3),
]

# second integrator sweep of benches/model_int2.sp
INT2_RECORD = "model_int2.dat"
INT2_START = 1e3
INT2_STOP = 300e3
INT2_MAX_ERROR = 0.02

# comparator staircase of benches/model_comp.sp
COMP_RECORD = "model_comp.dat"
COMP_COLUMNS = ["time", "clk", "bit", "vin", "dvdd"]
COMP_FIRST_EDGE = 0.5e-6
COMP_CLEAR_CLOCKS = {0: 0, 9: 1}
COMP_RISING = range(1, 9)
COMP_FALLING = range(10, 18)
COMP_LEVEL_LEAD = 10e-9
COMP_BIT_DELAY = 0.5e-6
COMP_EDGE_WINDOW = 50e-9

# printed names that differ from the fields of model.Parameters
PRINTED_NAMES = {"noise_a_rthz": "noise_estimate_a_rthz"}

# Each y pin settles after a chop swap through its 10 kOhm source and the
# core-side capacitance. The largest y pin capacitance over tt, slow and
# fast (14.93 pF on yp, bench bandwidth, commit 126f476, extracted) is all
# taken as core side at every corner, which bounds the settling loss from
# above.
SOURCE_OHM = 10e3
Y_PIN_F = 14.93e-12

INT1_FIGURES = ["int1_dc_gain", "vg_conductance_s", "noise_rms_a", "noise_start_hz",
                "noise_stop_hz"]


# ----------------------------------------------------------------------------
# Multiplier
# ----------------------------------------------------------------------------

def fit_multiplier(x, y, current):
    """Least-squares terms of the multiplier current over the grid, in A and V.

    Returns {name: coefficient} for every term of TERMS and the largest
    residual in % FS as residual_pct. The fit needs a grid that spans every
    term; a gain that is not positive is a swapped sign and raises.
    """
    x, y, current = (np.asarray(v, dtype=float) for v in (x, y, current))
    if not (x.shape == y.shape == current.shape) or x.ndim != 1:
        raise MeasureError("grid vectors must be one-dimensional and match")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.isfinite(current))):
        raise MeasureError("a grid value is not finite")
    columns = np.column_stack([x**i * y**j for _, i, j in TERMS])
    if x.size < 2 * len(TERMS) or np.linalg.matrix_rank(columns) < len(TERMS):
        raise MeasureError(f"{x.size} grid points do not span the {len(TERMS)} multiplier terms")
    coefficients = np.linalg.lstsq(columns, current, rcond=None)[0]
    terms = {name: float(value) for (name, _, _), value in zip(TERMS, coefficients)}
    if not terms["gain"] > 0:
        raise MeasureError(f"multiplier gain {terms['gain']:.4g} A/V2 is not positive: "
                           "the current runs the wrong way")
    residual = np.abs(current - columns @ coefficients)
    terms["residual_pct"] = float(residual.max() / (terms["gain"] * measure.FULL_SCALE_V2) * 100)
    return terms


def multiplier(folder):
    """Multiplier terms from the 9 by 9 grid file of mult_dc in folder."""
    name, columns, rows = grid.FILES["grid"]
    sweep = grid.snap_grid(grid.load_sweep(pathlib.Path(folder) / name, columns, rows))
    return fit_multiplier(sweep["xin"], sweep["yin"], sweep["idiff"])


# ----------------------------------------------------------------------------
# DAC and first integrator
# ----------------------------------------------------------------------------

def dac_terms(figures):
    """I_DAC and the DAC's offset current from the dac_op figures, in A.

    Bit 1 delivers i_dac_bit1 and bit 0 i_dac_bit0 into the positive side,
    so their half difference is I_DAC and their mean flows at either bit.
    """
    try:
        bit1, bit0 = figures["i_dac_bit1_ua"] * 1e-6, figures["i_dac_bit0_ua"] * 1e-6
    except KeyError as error:
        raise MeasureError(f"DAC figure {error} is missing") from None
    if not (math.isfinite(bit1) and math.isfinite(bit0)) or not bit1 > 0 > bit0:
        raise MeasureError(f"DAC currents {bit1:.4g} A at bit 1 and {bit0:.4g} A at bit 0 "
                           "do not reverse with the bit")
    return {"i_dac": (bit1 - bit0) / 2, "dac_offset": (bit1 + bit0) / 2}


def int1_figures(text):
    """Gain, load conductance and noise band printed by benches/model_int1.sp."""
    figures = measure.parse_figures(text, INT1_FIGURES)
    if not figures["int1_dc_gain"] > 1:
        raise MeasureError(f"int1 DC gain {figures['int1_dc_gain']:.4g} is not above 1")
    if figures["vg_conductance_s"] < 0:
        raise MeasureError(f"virtual-ground conductance {figures['vg_conductance_s']:.4g} S "
                           "is negative")
    if not figures["noise_rms_a"] > 0:
        raise MeasureError("the input noise is not positive")
    if not figures["noise_stop_hz"] > figures["noise_start_hz"] > 0:
        raise MeasureError("the noise band is empty")
    return figures


# ----------------------------------------------------------------------------
# Second integrator
# ----------------------------------------------------------------------------

def fit_int2(frequency, response):
    """Gain g, zero z, leak p and pole tau of v2/v1 = g(1 + s*z)/((s + p)(1 + s*tau)).

    (s + p)(1 + s*tau)H = g(1 + s*z) is linear in g, g*z, p and tau once the
    small p*tau term is dropped, and each point is weighted by 1/|s*H|. The
    fit must hold every point within 2%; a response of another shape, or
    with a sign or a term that no integrator has, raises.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.ndim != 1 or frequency.size < 8:
        raise MeasureError("the int2 sweep needs matching vectors of eight points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("an int2 response value is not finite")
    s = 2j * np.pi * frequency
    target = s * response
    columns = np.column_stack([np.ones_like(s), s, -response, -s * s * response])
    weight = 1 / np.maximum(np.abs(target), 1e-300)
    rows = columns * weight[:, None]
    solution = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                               np.concatenate([(target * weight).real, (target * weight).imag]),
                               rcond=None)[0]
    gain, gain_zero, leak, pole = (float(value) for value in solution)
    if not gain > 0:
        raise MeasureError(f"int2 gain {gain:.4g}/s is not positive")
    fitted = gain * (1 + s * gain_zero / gain) / ((s + leak) * (1 + s * pole))
    error = float(np.max(np.abs(fitted / response - 1)))
    if error > INT2_MAX_ERROR:
        raise MeasureError(f"the int2 response is {error:.1%} off an integrator with a zero")
    result = {"gain_per_s": gain, "zero_s": gain_zero / gain, "leak_per_s": leak,
              "pole_s": pole, "fit_error": error}
    for name in ("zero_s", "leak_per_s", "pole_s"):
        if result[name] < 0:
            raise MeasureError(f"int2 {name} {result[name]:.4g} is negative")
    return result


def int2(folder):
    """int2 response terms from the sweep of benches/model_int2.sp in folder."""
    frequency, vectors = loop.read_sweep(pathlib.Path(folder) / INT2_RECORD, ["h"],
                                         INT2_START, INT2_STOP)
    return fit_int2(frequency, vectors["h"])


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------

def _threshold(levels, decisions, rising):
    """Midpoint of the two levels where a monotonic staircase changes decision."""
    expected_first = 0 if rising else 1
    changes = [index for index in range(1, len(decisions))
               if decisions[index] != decisions[index - 1]]
    direction = "rising" if rising else "falling"
    if not changes and decisions[0] == expected_first:
        raise MeasureError(f"the {direction} staircase never changes the decision: "
                           "the threshold lies outside it")
    if decisions[0] != expected_first or len(changes) != 1:
        raise MeasureError(f"the decisions of the {direction} staircase, {decisions}, "
                           "do not change once")
    index = changes[0]
    return 0.5 * (levels[index - 1] + levels[index])


def comparator_thresholds(record):
    """Thresholds of the comparator input inp - inn on the rising and falling
    staircases, their mean (the offset) and difference (the hysteresis), in V.

    Each level is read 10 ns before its clock edge and each decision half a
    clock after it, from the bit. The clearing clocks must decide their
    large inputs, and every clock edge must lie within 50 ns of its place.
    """
    missing = [name for name in COMP_COLUMNS if name not in record]
    if missing:
        raise MeasureError("the comparator record has no " + ", ".join(missing))
    time = np.asarray(record["time"], dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("comparator record time must rise")
    dvdd = float(np.mean(record["dvdd"]))
    clocks = max(COMP_FALLING) + 1
    levels, decisions = [], []
    for clock in range(clocks):
        edge = COMP_FIRST_EDGE + clock * model.PERIOD
        if edge - COMP_LEVEL_LEAD < time[0] or edge + COMP_BIT_DELAY > time[-1]:
            raise MeasureError(f"the record does not hold clock {clock}")
        rise = comparator.crossing(time, record["clk"], dvdd / 2, edge - COMP_EDGE_WINDOW,
                                   rising=True)
        if rise is None or abs(rise - edge) > COMP_EDGE_WINDOW:
            raise MeasureError(f"the clock does not rise near {edge:.6g} s")
        levels.append(float(np.interp(edge - COMP_LEVEL_LEAD, time, record["vin"])))
        decisions.append(int(np.interp(edge + COMP_BIT_DELAY, time, record["bit"]) > dvdd / 2))
    for clock, decision in COMP_CLEAR_CLOCKS.items():
        if decisions[clock] != decision:
            raise MeasureError(f"the comparator decides {decisions[clock]} at "
                               f"{levels[clock] * 1e3:+.4g} mV")
    up = _threshold([levels[c] for c in COMP_RISING], [decisions[c] for c in COMP_RISING], True)
    down = _threshold([levels[c] for c in COMP_FALLING], [decisions[c] for c in COMP_FALLING], False)
    step = float(np.median(np.abs(np.diff([levels[c] for c in COMP_RISING]))))
    return {"threshold_up_v": up, "threshold_down_v": down, "offset_v": (up + down) / 2,
            "hysteresis_v": up - down, "step_v": step}


def comparator_record(folder):
    """Comparator thresholds from the staircase record of benches/model_comp.sp."""
    return comparator_thresholds(grid.load_sweep(pathlib.Path(folder) / COMP_RECORD,
                                                 COMP_COLUMNS))


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def parameters(multiplier_terms, dac, c1, int1, int2_terms, thresholds):
    """Model parameters and the block figures behind them.

    The first integrator loses charge through the conductance g that the
    multiplier and the DAC present at the virtual grounds: the OTA holds
    them at vc/(1 + A0) of the C1 voltage vc, so C1 leaks at g/((1 + A0)*C1).
    The comparator thresholds are referred to the model's units through the
    C1 voltage of one clock's DAC charge, I_DAC*T/C1, and the int2 gain g2*T,
    since inp - inn = -v2 = (I_DAC*T/C1)*g2*T*(q2 + z*q1). The same two
    scales turn the OTAs' linear range into the clipping limits. The noise
    is the .noise estimate spread evenly over its band, and the y settling
    is the pin RC of SOURCE_OHM and Y_PIN_F.
    """
    if not c1 > 0:
        raise MeasureError(f"C1 {c1} is not positive")
    period = model.PERIOD
    unit_v = dac["i_dac"] * period / c1
    comparator_scale = unit_v * int2_terms["gain_per_s"] * period
    band = int1["noise_stop_hz"] - int1["noise_start_hz"]
    try:
        fitted = model.Parameters(
            gain=multiplier_terms["gain"],
            i_dac=dac["i_dac"],
            offset=multiplier_terms["offset"],
            feedthrough_x=multiplier_terms["feedthrough_x"],
            feedthrough_y=multiplier_terms["feedthrough_y"],
            cubic=tuple(multiplier_terms[name] for name in ("x3", "x2y", "xy2", "y3")),
            product_cubic=(multiplier_terms["x3y"], multiplier_terms["xy3"]),
            dac_offset=dac["dac_offset"],
            int1_leak=period * int1["vg_conductance_s"] / ((1 + int1["int1_dc_gain"]) * c1),
            int2_leak=period * int2_terms["leak_per_s"],
            zero_clocks=int2_terms["zero_s"] / period,
            int2_pole_clocks=int2_terms["pole_s"] / period,
            comparator_offset=thresholds["offset_v"] / comparator_scale,
            comparator_hysteresis=max(thresholds["hysteresis_v"], 0.0) / comparator_scale,
            noise_a_rthz=int1["noise_rms_a"] / math.sqrt(band),
            int1_clip=swing.INT1_RANGE_V / unit_v,
            int2_clip=swing.INT2_RANGE_V / comparator_scale,
            y_settle_clocks=SOURCE_OHM * Y_PIN_F / period,
        )
    except (KeyError, TypeError) as error:
        raise MeasureError(f"block figure {error} is missing") from None
    except ValueError as error:
        raise MeasureError(str(error)) from None
    figures = {
        "multiplier_residual_pct": multiplier_terms["residual_pct"],
        "c1_pf": c1 * 1e12,
        "int1_dc_gain": int1["int1_dc_gain"],
        "vg_conductance_ns": int1["vg_conductance_s"] * 1e9,
        "noise_estimate_rms_na": int1["noise_rms_a"] * 1e9,
        "int2_gain_per_us": int2_terms["gain_per_s"] * 1e-6,
        "int2_fit_error_pct": int2_terms["fit_error"] * 100,
        "comparator_threshold_up_mv": thresholds["threshold_up_v"] * 1e3,
        "comparator_threshold_down_mv": thresholds["threshold_down_v"] * 1e3,
        "comparator_step_mv": thresholds["step_v"] * 1e3,
    }
    return fitted, figures


def printed(fitted):
    """Every parameter as a flat {name: value}, SI units, the noise named an estimate."""
    names = PRINTED_NAMES
    values = {}
    for name, value in vars(fitted).items():
        if name == "cubic":
            values.update(zip(("cubic_x3", "cubic_x2y", "cubic_xy2", "cubic_y3"), value))
        elif name == "product_cubic":
            values.update(zip(("product_cubic_x3y", "product_cubic_xy3"), value))
        else:
            values[names.get(name, name)] = value
    return values


def from_printed(values):
    """Parameters from the flat names of printed(), every name required."""
    fields = {}
    for field in dataclasses.fields(model.Parameters):
        if field.name == "cubic":
            keys = ["cubic_x3", "cubic_x2y", "cubic_xy2", "cubic_y3"]
        elif field.name == "product_cubic":
            keys = ["product_cubic_x3y", "product_cubic_xy3"]
        else:
            keys = [PRINTED_NAMES.get(field.name, field.name)]
        missing = [key for key in keys if key not in values]
        if missing:
            raise MeasureError("model parameters missing: " + ", ".join(missing))
        chosen = [values[key] for key in keys]
        fields[field.name] = tuple(chosen) if len(keys) > 1 else chosen[0]
    return model.Parameters(**fields)


# ----------------------------------------------------------------------------
# Block simulations at this corner
# ----------------------------------------------------------------------------

def run_grid():
    """Multiplier terms from a fresh mult_dc run in $SIGNOFF_DIR."""
    return multiplier(spice.run_grid())


def run_int2():
    folder = pathlib.Path(spice.environment("SIGNOFF_DIR"))
    (folder / INT2_RECORD).unlink(missing_ok=True)
    spice.run(BENCHES / "model_int2.sp", "model_int2")
    return int2(folder)


def run_comparator():
    folder = pathlib.Path(spice.environment("SIGNOFF_DIR"))
    (folder / COMP_RECORD).unlink(missing_ok=True)
    spice.run(BENCHES / "model_comp.sp", "model_comp")
    return comparator_record(folder)


def blocks(multiplier_terms=None, dac_figures=None, c1=None):
    """Parameters from the block simulations at this corner.

    A caller that has already run the grid, the DAC or C1 passes its
    results; the rest are simulated here.
    """
    if multiplier_terms is None:
        multiplier_terms = run_grid()
    if dac_figures is None:
        dac_figures = spice.dac_current()[1]
    if c1 is None:
        c1 = spice.corner_c1()
    int1 = int1_figures(spice.run(BENCHES / "model_int1.sp", "model_int1"))
    return parameters(multiplier_terms, dac_terms(dac_figures), c1, int1, run_int2(),
                      run_comparator())
