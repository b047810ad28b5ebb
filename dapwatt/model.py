# ============================================================================
# model.py : behavioural model of the Dapwatt modulator
# ============================================================================

import dataclasses
import math

import numpy as np

from dapwatt import measure

PERIOD = 1e-6

# SNDR record: a Hann window over 2^17 clocks after 1024 settling clocks. The
# sine sits on bin 65 (495.9 Hz), the odd bin nearest 500 Hz, so the record
# holds a whole number of periods and every clock sees a new phase. The band
# runs from bin 2 to bin 262 (15.3 Hz to 1998.9 Hz); bins 0 and 1 hold the DC
# term and its window leakage.
SNDR_CLOCKS = 2 ** 17
SETTLE_CLOCKS = 1024
SIGNAL_BIN = 65
BAND_BINS = (2, 262)
SINE_X_V = 0.35
HELD_Y_V = 0.5

# mean of d at a constant input
MEAN_CLOCKS = 2 ** 16

# Chopped mode swaps y and the multiplier outputs every 128 clocks, so one
# chop period fills one decimator frame of 256 clocks. The model starts in
# phase A, the rest state of plain mode, at its first clock. The decimator
# starts each chopped frame in phase B instead; the frame's boxcar nulls the
# chop in either phase, so the model does not follow the frame edges.
CHOP_HALF_CLOCKS = 128


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Parameters:
    gain: float                                # k, A/V2
    i_dac: float                               # DAC current per bit, differential, A
    offset: float = 0.0                        # multiplier current at x = y = 0, A
    feedthrough_x: float = 0.0                 # A/V
    feedthrough_y: float = 0.0                 # A/V
    cubic: tuple = (0.0, 0.0, 0.0, 0.0)        # x3, x2y, xy2, y3 in A/V3
    product_cubic: tuple = (0.0, 0.0)          # x3y, xy3 in A/V4
    dac_offset: float = 0.0                    # DAC current into the positive side at either bit, A
    int1_leak: float = 0.0                     # first-integrator loss per clock
    int2_leak: float = 0.0                     # second-integrator loss per clock
    zero_clocks: float = 1.5                   # Rz*C2 over T
    int2_pole_clocks: float = 0.0              # parasitic pole of int2 over T
    comparator_offset: float = 0.0             # threshold in units of one clock's DAC charge
    comparator_hysteresis: float = 0.0         # same units
    noise_a_rthz: float = 0.0                  # input current noise, an estimate from .noise
    int1_clip: float = math.inf                # limit of |q1|, the OTA's linear range
    int2_clip: float = math.inf                # limit of |int2 output| in the comparator's units
    y_settle_clocks: float = 0.0               # y pin RC over T, chopped mode only

    def __post_init__(self):
        for name in ("cubic", "product_cubic"):
            object.__setattr__(self, name, tuple(float(value) for value in getattr(self, name)))
        if len(self.cubic) != 4 or len(self.product_cubic) != 2:
            raise ValueError("cubic holds four terms and product_cubic two")
        for field in dataclasses.fields(self):
            values = getattr(self, field.name)
            for value in values if isinstance(values, tuple) else (values,):
                if not isinstance(value, (int, float)) or math.isnan(value):
                    raise ValueError(f"parameter {field.name} is {value!r}, not a number")
                if math.isinf(value) and field.name not in ("int1_clip", "int2_clip"):
                    raise ValueError(f"parameter {field.name} is {value!r}, not a finite number")
        if not self.gain > 0:
            raise ValueError(f"gain {self.gain} is not positive: the multiplier sign is swapped")
        if not self.i_dac > 0:
            raise ValueError(f"I_DAC {self.i_dac} is not positive")
        for name in ("int1_leak", "int2_leak", "zero_clocks", "int2_pole_clocks",
                     "comparator_hysteresis", "noise_a_rthz", "y_settle_clocks"):
            if getattr(self, name) < 0:
                raise ValueError(f"parameter {name} is negative")
        for name in ("int1_clip", "int2_clip"):
            if not getattr(self, name) > 0:
                raise ValueError(f"parameter {name} is not positive")

    @classmethod
    def nominal(cls):
        """The design values: k*0.25 V2 over I_DAC is 0.70, with no error term."""
        return cls(gain=28e-6, i_dac=10e-6)


# ----------------------------------------------------------------------------
# Multiplier
# ----------------------------------------------------------------------------

def multiplier_current(parameters, x, y):
    """i_m = k*x*y + offset + feedthrough + cubic terms, in A."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    x3, x2y, xy2, y3 = parameters.cubic
    x3y, xy3 = parameters.product_cubic
    return (parameters.gain * x * y + parameters.offset
            + parameters.feedthrough_x * x + parameters.feedthrough_y * y
            + x3 * x**3 + x2y * x**2 * y + xy2 * x * y**2 + y3 * y**3
            + x3y * x**3 * y + xy3 * x * y**3)


# ----------------------------------------------------------------------------
# Chopper
# ----------------------------------------------------------------------------

def chop_sign(clocks):
    """+1 in phase A and -1 in phase B for each clock, phase A first."""
    return np.where(np.arange(clocks) // CHOP_HALF_CLOCKS % 2 == 0, 1.0, -1.0)


def settled(target, tau):
    """Mean over each clock of a first-order lag with time constant tau in
    clocks, driven by target held over each clock, starting settled.

    Over a clock with target v from the state s at its start,

        s' = v + (s - v)*e                 e = exp(-1/tau)
        mean = v + (s - v)*tau*(1 - e)
    """
    target = np.asarray(target, float)
    if tau == 0 or target.size == 0:
        return target.copy()
    decay = math.exp(-1.0 / tau)
    share = tau * (1.0 - decay)
    means = np.empty(target.size)
    state = float(target[0])
    for n, value in enumerate(target.tolist()):
        means[n] = value + (state - value) * share
        state = value + (state - value) * decay
    return means


def chopped_gain(parameters):
    """Product gain in chopped mode over plain mode, which the y settling
    lowers, from one chop period in steady state."""
    sign = chop_sign(2 * CHOP_HALF_CLOCKS)
    y_core = settled(np.concatenate(([-1.0], sign)), parameters.y_settle_clocks)[1:]
    return float(np.mean(sign * y_core))


def chopped_current(parameters, x, y):
    """Multiplier current at int1 in chopped mode, in A.

    With c = +-1 the chop state, the core sees y_core, the lag of c*y
    through the y pin RC, and chop_out returns c times its current:

        i = c*i_m(x, y_core)

    so k*x*y and g_y*y keep their sign while the offset and g_x*x follow c.
    """
    x, y = np.asarray(x, float), np.asarray(y, float)
    sign = chop_sign(x.size)
    y_core = settled(sign * y, parameters.y_settle_clocks)
    return sign * multiplier_current(parameters, x, y_core)


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def expm(matrix):
    """Matrix exponential by scaling, a Taylor series and squaring."""
    matrix = np.asarray(matrix, float)
    norm = float(np.max(np.sum(np.abs(matrix), axis=1)))
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def clock_step(parameters):
    """State transition over one clock, Phi and Gamma, for a held input.

    The states, in units of one clock's DAC charge and with time in clocks,
    are q1 (C1), q2 (the integral of q1 in int2) and q3 (the comparator
    input behind the parasitic pole of int2):

        dq1/dt = (u - d) - a1*q1
        dq2/dt = q1 - a2*q2
        dq3/dt = ((1 - z*a2)*q2 + z*q1 - q3)/r

    a1 and a2 are the integrator losses, z = Rz*C2/T and r the pole over T.
    The comparator input (1 - z*a2)*q2 + z*q1 is int2's
    (1 + s*z)/((s + a2)*T) acting on q1. With r = 0 the comparator reads it
    directly, and q3 is not used.
    """
    a1, a2 = parameters.int1_leak, parameters.int2_leak
    z, r = parameters.zero_clocks, parameters.int2_pole_clocks
    system = np.zeros((4, 4))
    system[0, 0] = -a1
    system[0, 3] = 1.0
    system[1, 0] = 1.0
    system[1, 1] = -a2
    if r > 0:
        system[2] = [z / r, (1 - z * a2) / r, -1.0 / r, 0.0]
    step = expm(system)
    return step[:3, :3], step[:3, 3]


def simulate(parameters, x, y, seed=1, states=False, chopped=False):
    """Bits (0 or 1) of the loop for inputs x and y held over each clock, in V.

    Each clock starts at a rising edge, where the comparator decides d from
    the state and the DAC then holds d for the clock. The input u is
    (i_m - dac_offset)/I_DAC, plus noise drawn once a clock (seeded). The
    comparator's decision delay, about 1% of a clock, is left out.

    Each integrator is clipped at its OTA's linear range at the end of every
    clock: q1 at int1_clip, and q2 so that int2's output (1 - z*a2)*q2 + z*q1
    stays within int2_clip. With states, the bits come back with q1 and that
    output at each edge.

    With chopped, the multiplier current is chopped_current(), with the chop
    starting in phase A at the first clock. The DAC and the noise sit behind
    chop_out and are not chopped. Plain mode leaves the y pin RC out.
    """
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1 or x.size == 0:
        raise ValueError("x and y must be equal one-dimensional records")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("x and y must be finite")
    current = chopped_current(parameters, x, y) if chopped else multiplier_current(parameters, x, y)
    u = (current - parameters.dac_offset) / parameters.i_dac
    if parameters.noise_a_rthz:
        rng = np.random.default_rng(seed)
        sigma = parameters.noise_a_rthz * math.sqrt(0.5 / PERIOD) / parameters.i_dac
        u = u + sigma * rng.standard_normal(u.size)

    (p11, p12, p13), (p21, p22, p23), (p31, p32, p33) = clock_step(parameters)[0].tolist()
    g1, g2, g3 = clock_step(parameters)[1].tolist()
    z = parameters.zero_clocks
    weight = 1.0 - z * parameters.int2_leak
    filtered = parameters.int2_pole_clocks > 0
    offset = parameters.comparator_offset
    half = parameters.comparator_hysteresis / 2
    limit1, limit2 = parameters.int1_clip, parameters.int2_clip

    bits = np.empty(u.size, dtype=np.int8)
    q1_trace = np.empty(u.size)
    output_trace = np.empty(u.size)
    q1 = q2 = q3 = 0.0
    d = 1.0
    for n, drive in enumerate(u.tolist()):
        output = weight * q2 + z * q1
        seen = q3 if filtered else output
        d = 1.0 if seen > offset - half * d else -1.0
        bits[n] = 1 if d > 0 else 0
        q1_trace[n] = q1
        output_trace[n] = output
        drive -= d
        q1, q2, q3 = (p11 * q1 + p12 * q2 + p13 * q3 + g1 * drive,
                      p21 * q1 + p22 * q2 + p23 * q3 + g2 * drive,
                      p31 * q1 + p32 * q2 + p33 * q3 + g3 * drive)
        q1 = min(max(q1, -limit1), limit1)
        output = weight * q2 + z * q1
        if abs(output) > limit2:
            q2 = (math.copysign(limit2, output) - z * q1) / weight
    if states:
        return bits, q1_trace, output_trace
    return bits


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def sine_inputs(clocks=SNDR_CLOCKS + SETTLE_CLOCKS):
    """x as the 0.7 FS sine on the signal bin and y held at full scale, in V."""
    phase = 2 * np.pi * SIGNAL_BIN / SNDR_CLOCKS * np.arange(clocks)
    return SINE_X_V * np.sin(phase), np.full(clocks, HELD_Y_V)


def band_sndr_db(samples, signal_bin=SIGNAL_BIN, band=BAND_BINS, clocks=SNDR_CLOCKS):
    """In-band SNDR of the last clocks of a record, in dB.

    The record is weighted by a periodic Hann window, so a sine on a whole
    bin falls into exactly that bin and its two neighbours. The signal is
    those three bins, and noise and distortion are every other bin of the
    band.
    """
    samples = np.asarray(samples, dtype=float)
    low, high = band
    if samples.ndim != 1 or samples.size < clocks:
        raise ValueError(f"the record holds {samples.size} clocks, fewer than {clocks}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("a sample is not finite")
    if not (1 <= low < signal_bin - 1 and signal_bin + 1 < high < clocks // 2):
        raise ValueError(f"bin {signal_bin} does not lie inside the band {low} to {high}")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(clocks) / clocks)
    power = np.abs(np.fft.rfft(samples[-clocks:] * window)) ** 2
    signal = float(np.sum(power[signal_bin - 1:signal_bin + 2]))
    rest = float(np.sum(power[low:high + 1])) - signal
    if not rest > 0:
        raise ValueError("the band holds nothing but the signal")
    return 10 * math.log10(signal / rest)


def sndr_db(bits, signal_bin=SIGNAL_BIN, band=BAND_BINS, clocks=SNDR_CLOCKS):
    """In-band SNDR of d = 2*bit - 1 over the last clocks of a bitstream, in dB."""
    bits = np.asarray(bits)
    if bits.size and not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a bitstream holds 0 and 1 only")
    return band_sndr_db(2.0 * bits - 1.0, signal_bin, band, clocks)


def sndr(parameters, seed=1, chopped=False):
    """SNDR of the model with x a 0.7 FS sine and y at full scale, in dB."""
    return sndr_db(simulate(parameters, *sine_inputs(), seed=seed, chopped=chopped))


def mean(parameters, x, y, clocks=MEAN_CLOCKS, seed=1, chopped=False):
    """Mean of d over a long record at constant inputs, after settling."""
    bits = simulate(parameters, np.full(clocks + SETTLE_CLOCKS, float(x)),
                    np.full(clocks + SETTLE_CLOCKS, float(y)), seed=seed, chopped=chopped)
    return measure.window_mean(bits[SETTLE_CLOCKS:])


def agreement_pct(model_means, transistor_means, fs_mean):
    """Largest |model mean - transistor mean| over the points, in % FS."""
    model_means = np.asarray(model_means, float)
    transistor_means = np.asarray(transistor_means, float)
    if model_means.shape != transistor_means.shape or model_means.ndim != 1 or model_means.size == 0:
        raise measure.MeasureError("model and transistor means must pair up")
    if not (np.all(np.isfinite(model_means)) and np.all(np.isfinite(transistor_means))):
        raise measure.MeasureError("a mean is not finite")
    if not fs_mean > 0:
        raise measure.MeasureError("full scale in units of d must be positive")
    return float(np.max(np.abs(model_means - transistor_means))) / fs_mean * 100.0
