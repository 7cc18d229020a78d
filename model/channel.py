import dataclasses
import math
import random
import re
import statistics

# BOARD AND ARRAY
REFERENCE_STEP_V = 1.0         # VRH - VRL on the board
FIXED_UNITS = 48               # 4.8 pF of 0.1 pF units
CODE_BITS = 5
PLATES = 36                    # Ci, 36 units of 694.5 fF
TRIM_SENSOR_PF = 63.9
FULL_SCALE_SENSOR_PF = 321.3
CLOCK_PERIOD_US = 20.0
READ_MARGIN_US = 0.01          # VOUT is read this long before CLK rises, while phi2 holds it

# PARAMETERS AND THE DECKS THAT MEASURE THEM
# Every deck prints "name = value" lines. model/gain.spice includes benches/mim_scale.spice,
# so the MIM figures come with the gain sweep. The reset charge comes from the switches with
# the input node's own capacitance, not from the clocked channel that the step is read from.
GAIN_LEVELS = 9
SOURCES = {
    "vb_v": ("gain", "vb_level"),
    "plate_pf": ("gain", "plate_pf"),
    "slew_rise_v_per_us": ("slew", "slew_rise_v_per_us"),
    "slew_fall_v_per_us": ("slew", "slew_fall_v_per_us"),
    "loop_sensor_pf": ("loop", "loop_sensor_pf"),
    "loop_code": ("loop", "code"),
    "reference_gain": ("loop", "reference_gain"),
    "sensor_gain": ("loop", "sensor_gain"),
    "sensor_gain_low": ("loop", "sensor_gain_low"),
    "sensor_step_pf": ("loop", "sensor_step_pf"),
    "reference_gain_code0": ("loop", "reference_gain_code0"),
    "beta": ("loop", "beta"),
    "unity_integrate_hz": ("loop", "f_unity_int"),
    "unity_reset_hz": ("loop", "f_unity_rst"),
    "noise_mv": ("loop", "noise_out_mv"),
    "offset_mv": ("spread", "offset_mv"),
    "reset_charge_fc": ("switching", "reset_charge_fc"),
    "phi2_delay_us": ("switching", "phi2_delay_us"),
    "phi1_delay_us": ("switching", "phi1_delay_us"),
    "phi1_fall_us": ("switching", "phi1_fall_us"),
}
POSITIVE = {"vb_v", "plate_pf", "sensor_gain", "sensor_gain_low", "sensor_step_pf", "reference_gain_code0",
            "slew_rise_v_per_us", "slew_fall_v_per_us", "loop_sensor_pf", "reference_gain", "beta", "unity_integrate_hz", "unity_reset_hz", "noise_mv", "phi2_delay_us", "phi1_delay_us",
            "phi1_fall_us"}


class ModelError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    vb_v: float
    vexc_v: float
    plate_pf: float
    gain_levels_v: tuple
    gains: tuple
    slew_rise_v_per_us: float
    slew_fall_v_per_us: float
    loop_sensor_pf: float
    loop_code: float
    reference_gain: float
    sensor_gain: float
    sensor_gain_low: float
    sensor_step_pf: float
    reference_gain_code0: float
    beta: float
    unity_integrate_hz: float
    unity_reset_hz: float
    noise_mv: float
    offset_mv: float
    reset_charge_fc: float
    phi2_delay_us: float
    phi1_delay_us: float
    phi1_fall_us: float


@dataclasses.dataclass(frozen=True)
class Array:
    """Relative sizes of the MIM units: the fixed reference, each code bit, and each Ci plate."""

    fixed: float = float(FIXED_UNITS)
    bits: tuple = tuple(float(2 ** bit) for bit in range(CODE_BITS))
    plates: tuple = (1.0,) * PLATES


NOMINAL = Array()


# READING THE DECKS

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_values(text):
    """{name: last value} of a deck's 'name = value' lines. A garbled number is kept as nan."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                values[match[1].lower()] = math.nan
    return values


def need(values, deck, name):
    if name not in values:
        raise ModelError(f"the {deck} deck printed no {name}")
    value = values[name]
    if not math.isfinite(value):
        raise ModelError(f"the {deck} deck printed {name} that is not a number")
    return value


def parameters(decks, vexc_v):
    """Parameters from {deck: {name: value}}, each checked for presence and sign."""
    found = {}
    for field, (deck, name) in SOURCES.items():
        value = need(decks.get(deck, {}), deck, name)
        if field in POSITIVE and value <= 0:
            raise ModelError(f"the {deck} deck printed {name} = {value}, which must be positive")
        found[field] = value
    levels, gains = [], []
    for index in range(GAIN_LEVELS):
        levels.append(need(decks.get("gain", {}), "gain", f"gain_level_{index}"))
        gains.append(need(decks.get("gain", {}), "gain", f"gain_{index}"))
    if any(gain <= 1 for gain in gains):
        raise ModelError("the gain deck printed a gain of 1 or less")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise ModelError("the gain deck's levels do not rise")
    if found["loop_code"] != int(found["loop_code"]) or not 0 <= found["loop_code"] < 2 ** CODE_BITS:
        raise ModelError(f"the loop deck printed code {found['loop_code']}")
    if not 0 < vexc_v < 1:
        raise ModelError(f"vexc = {vexc_v} V is not a sensor drive step")
    return Parameters(vexc_v=vexc_v, gain_levels_v=tuple(levels), gains=tuple(gains), **found)


# CAPACITORS

def feedback_total_pf(p):
    """All that joins INN to VOUT: a step of the sensor over the step of VOUT/VEXL it makes."""
    step = p.sensor_gain - p.sensor_gain_low
    if step <= 0:
        raise ModelError("the loop deck's sensor gain does not grow with the sensor")
    return p.sensor_step_pf / step


def unit_pf(p):
    """The drawn array's unit: the reference gain's step from code 0 to the loop deck's code."""
    step = p.reference_gain - p.reference_gain_code0
    if step <= 0 or p.loop_code < 1:
        raise ModelError("the loop deck's reference gain does not grow with the code")
    return step * feedback_total_pf(p) / p.loop_code


def reference_pf(p, code, array=NOMINAL):
    if not 0 <= code < 2 ** CODE_BITS:
        raise ModelError(f"code {code} is outside the array")
    units = array.fixed + sum(size for bit, size in enumerate(array.bits) if code >> bit & 1)
    return unit_pf(p) * units


def coupling_pf(p):
    """What joins INN to VOUT besides the plates, mostly layout coupling in the drawn blocks."""
    return feedback_total_pf(p) - PLATES * p.plate_pf


def feedback_pf(p, array=NOMINAL):
    return p.plate_pf * sum(array.plates) + coupling_pf(p)


def injection_v(p, array=NOMINAL):
    """The switches' charge on the input node, moved onto the feedback capacitance."""
    return -p.reset_charge_fc / feedback_pf(p, array) / 1000


def node_pf(p, sensor_pf):
    """Input node besides Ci: the sensor plus what the loop deck's feedback factor leaves over."""
    others = feedback_pf(p) * (1 / p.beta - 1) - p.loop_sensor_pf
    if others < 0:
        raise ModelError(f"the loop deck's beta {p.beta} leaves a negative input node")
    return sensor_pf + others


def feedback_factor(p, sensor_pf, array=NOMINAL):
    ci = feedback_pf(p, array)
    return ci / (ci + node_pf(p, sensor_pf))


# OP-AMP

def gain_at(p, level_v):
    levels, gains = p.gain_levels_v, p.gains
    if not levels[0] <= level_v <= levels[-1]:
        raise ModelError(f"VOUT {level_v:.4f} V is outside the gain sweep, {levels[0]:.4f} to {levels[-1]:.4f} V")
    for index in range(len(levels) - 1):
        if level_v <= levels[index + 1]:
            share = (level_v - levels[index]) / (levels[index + 1] - levels[index])
            return gains[index] + share * (gains[index + 1] - gains[index])
    return gains[-1]


def input_shift_v(p, start_v, end_v, pieces=32):
    """Integral of dV/A(V) from start to end: the change of INN that moves VOUT that far."""
    width = (end_v - start_v) / pieces
    points = [1 / gain_at(p, start_v + index * width) for index in range(pieces + 1)]
    return width * (sum(points) - (points[0] + points[-1]) / 2)


def settling_left(distance_v, slew_v_per_us, tau_us, time_us):
    """What is left of a move after time: slewing until the error is slew*tau, then the loop's exponential."""
    size = abs(distance_v)
    linear = slew_v_per_us * tau_us
    if size <= linear:
        left = size * math.exp(-time_us / tau_us)
    else:
        slewing_us = (size - linear) / slew_v_per_us
        if time_us <= slewing_us:
            left = size - slew_v_per_us * time_us
        else:
            left = linear * math.exp(-(time_us - slewing_us) / tau_us)
    return math.copysign(left, distance_v)


def integrate_tau_us(p, sensor_pf, array=NOMINAL):
    """The loop's time constant in phi2. The gain-bandwidth product is taken as fixed, so the
    loop's unity-gain frequency scales with the feedback factor."""
    unity_hz = p.unity_integrate_hz * feedback_factor(p, sensor_pf, array) / p.beta
    return 1e6 / (2 * math.pi * unity_hz)


def reset_tau_us(p):
    return 1e6 / (2 * math.pi * p.unity_reset_hz)


# PHASES

def integrate_us(p):
    return CLOCK_PERIOD_US / 2 - p.phi2_delay_us - READ_MARGIN_US


def reset_us(p):
    return CLOCK_PERIOD_US / 2 - p.phi1_delay_us + p.phi1_fall_us


# ONE PERIOD

@dataclasses.dataclass(frozen=True)
class Step:
    charge_v: float       # (vexc Cs - 1.0 V Cref)/Ci
    reset_v: float        # reset left over, carried through 1/beta - 1
    gain_v: float         # finite gain
    settling_v: float     # integration left over
    offset_v: float
    injection_v: float

    @property
    def total_v(self):
        return self.charge_v + self.reset_v + self.gain_v + self.settling_v + self.offset_v + self.injection_v


def output_step(p, sensor_pf, code, previous_v=0.0, array=NOMINAL):
    """VOUT at the end of phi2 minus VB, for one period whose reset starts previous_v above the reset level.

    The first period of a run starts from the operating point in reset, so previous_v is 0 there.
    """
    ci = feedback_pf(p, array)
    beta = feedback_factor(p, sensor_pf, array)
    charge = (p.vexc_v * sensor_pf - REFERENCE_STEP_V * reference_pf(p, code, array)) / ci
    offset = p.offset_mv / 1000
    injection = injection_v(p, array)

    # reset
    left = settling_left(previous_v - offset, p.slew_fall_v_per_us, reset_tau_us(p), reset_us(p))
    start = p.vb_v + offset + left
    reset = -left * (1 / beta - 1)

    # integration, with the gain error found by iteration since it depends on the end level
    gain = 0.0
    for _ in range(4):
        end = p.vb_v + offset + reset + charge + injection + gain
        gain = -input_shift_v(p, start, end) / beta
    distance = end - start
    tau = integrate_tau_us(p, sensor_pf, array)
    slew = p.slew_rise_v_per_us if distance >= 0 else p.slew_fall_v_per_us
    settling = -settling_left(distance, slew, tau, integrate_us(p))
    return Step(charge, reset, gain, settling, offset, injection)


def output_noise_mv(p, sensor_pf, array=NOMINAL):
    """Output noise from the loop deck's .noise, scaled by the noise gain 1/beta."""
    return p.noise_mv * p.beta / feedback_factor(p, sensor_pf, array)


# TRIM SEARCH

def trim(p, sensor_pf=TRIM_SENSOR_PF, comparator_offset_mv=0.0, array=NOMINAL, noise=None):
    """Five decisions, MSB first. A bit is kept when VOUT is above VB plus the comparator's offset
    at the strobe, so the search ends on the largest code that leaves VOUT above that level.

    noise, if given, returns one sample of output noise in volts for each decision.
    Returns the code and the residual in volts.
    """
    code, previous = 0, 0.0
    for bit in reversed(range(CODE_BITS)):
        trial = code | 1 << bit
        step = output_step(p, sensor_pf, trial, previous, array).total_v
        seen = step + (noise() if noise else 0.0)
        if seen > comparator_offset_mv / 1000:
            code = trial
        previous = step
    return code, output_step(p, sensor_pf, code, previous, array).total_v


# AGREEMENT

def step_error_pct(model_v, transistor_v):
    for name, value in (("model", model_v), ("transistor", transistor_v)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"the {name} step {value!r} is not a number")
    if transistor_v == 0:
        raise ModelError("the transistor step is zero")
    return 100 * abs(model_v - transistor_v) / abs(transistor_v)


# MONTE CARLO
# The spreads are simulated by the mc bench in its own run, over mismatch samples of its own.

@dataclasses.dataclass(frozen=True)
class Spreads:
    offset_sigma_mv: float        # op-amp offset as a follower
    charge_sigma_fc: float        # reset charge
    comparator_mean_mv: float     # comparator trip point with the channel's source impedances
    comparator_sigma_mv: float
    unit_sigma: float             # one array unit, relative
    plate_sigma: float            # one of Ci's units, relative


RESIDUAL_LIMIT_MV = 20.0


def spread_of(values, what):
    """Mean and sample standard deviation of at least two finite values."""
    if len(values) < 2 or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ModelError(f"{what}: need at least two finite samples, got {values!r}")
    return statistics.fmean(values), statistics.stdev(values)


def spreads_from(samples):
    """Spreads from {name: [one value a sample, or a list of them]}: offset_mv, reset_charge_fc,
    trip_mv, unit_pf and plate_pf (the last two hold every replica of every sample)."""
    def values(name):
        if name not in samples:
            raise ModelError(f"no samples of {name}")
        return samples[name]

    unit_mean, unit_sigma = spread_of(values("unit_pf"), "unit_pf")
    plate_mean, plate_sigma = spread_of(values("plate_pf"), "plate_pf")
    trip_mean, trip_sigma = spread_of(values("trip_mv"), "trip_mv")
    return Spreads(offset_sigma_mv=spread_of(values("offset_mv"), "offset_mv")[1],
                   charge_sigma_fc=spread_of(values("reset_charge_fc"), "reset_charge_fc")[1],
                   comparator_mean_mv=trip_mean, comparator_sigma_mv=trip_sigma,
                   unit_sigma=unit_sigma / unit_mean, plate_sigma=plate_sigma / plate_mean)


def draw_array(rng, unit_sigma, plate_sigma):
    units = [rng.gauss(1.0, unit_sigma) for _ in range(FIXED_UNITS + 2 ** CODE_BITS - 1)]
    fixed = sum(units[:FIXED_UNITS])
    bits, start = [], FIXED_UNITS
    for bit in range(CODE_BITS):
        bits.append(sum(units[start:start + 2 ** bit]))
        start += 2 ** bit
    return Array(fixed, tuple(bits), tuple(rng.gauss(1.0, plate_sigma) for _ in range(PLATES)))


def monte_carlo(p, draws, seed, spreads):
    """Residuals in mV of draws channels, each trimmed and read at the trim sensor value."""
    rng = random.Random(seed)
    noise_v = output_noise_mv(p, TRIM_SENSOR_PF) / 1000
    residuals = []
    for _ in range(draws):
        comparator = rng.gauss(spreads.comparator_mean_mv, spreads.comparator_sigma_mv)
        channel = dataclasses.replace(p, offset_mv=rng.gauss(p.offset_mv, spreads.offset_sigma_mv),
                                      reset_charge_fc=rng.gauss(p.reset_charge_fc, spreads.charge_sigma_fc))
        array = draw_array(rng, spreads.unit_sigma, spreads.plate_sigma)
        _, residual = trim(channel, TRIM_SENSOR_PF, comparator, array, lambda: rng.gauss(0.0, noise_v))
        residuals.append(1000 * residual)
    return residuals


def yield_pct(residuals_mv, limit_mv=RESIDUAL_LIMIT_MV):
    if not residuals_mv:
        raise ModelError("no draws")
    return 100 * sum(abs(value) <= limit_mv for value in residuals_mv) / len(residuals_mv)


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise ModelError("no values")
    return max(values, key=abs)
