"""bhamix behavioural model"""

import json
import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SOURCE_OHMS = 100.0
HARMONICS = 63
POINTS = 128

# The kit's mismatch library gives every npn13G2 instance a 10 % area spread whatever its Nx.
AREA_SPREAD = 0.10

# Every parameter: its unit and the block bench that produces it
PARAMETERS = {
    "temp_c": ("C", "corner"),
    "frf_hz": ("Hz", "plan"),
    "flo_hz": ("Hz", "plan"),
    "lo_dbm": ("dBm", "plan"),
    "upper_units": ("", "plan"),
    "follower_units": ("", "plan"),
    "load_spread": ("", "plan"),
    "tail_a": ("A", "bias"),
    "sink_a": ("A", "bias"),
    "gm_s": ("S", "transconductor"),
    "gm_large_s": ("S", "transconductor"),
    "gm_large_dbm": ("dBm", "transconductor"),
    "lo_i_v": ("V", "switching"),
    "lo_q_v": ("V", "switching"),
    "iq_phase_deg": ("deg", "switching"),
    "lo_common_a": ("A", "switching"),
    "core_ohm": ("ohm", "switching"),
    "core_large_ohm": ("ohm", "switching"),
    "core_large_a": ("A", "switching"),
    "pad_2lo_common_v": ("V", "switching"),
    "load_ohm": ("ohm", "load"),
    "follower_gain": ("", "load"),
    "noise_rf_v2": ("V2/Hz", "noise"),
    "noise_source_share": ("", "noise"),
    "noise_gm_share": ("", "noise"),
    "noise_switching_share": ("", "noise"),
    "noise_if_v2": ("V2/Hz", "noise"),
    "band_hz": ("Hz", "transconductor"),
    "band_gm_s": ("S", "transconductor"),
}

# parameters that hold a list, one value a frequency
LISTS = {"band_hz", "band_gm_s"}


class ParameterError(Exception):
    pass


# parameter file
def load(path):
    """Parameters by name from a JSON file of {name: {"value", "unit", "bench"}}. A missing file or
    parameter, a unit or bench other than PARAMETERS names, or a value that is not a finite number fails."""
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    if not isinstance(table, dict):
        raise ParameterError(f"{path} holds no table of parameters")
    values = {}
    for name, (unit, bench) in PARAMETERS.items():
        entry = table.get(name)
        if not isinstance(entry, dict) or "value" not in entry:
            raise ParameterError(f"{path}: parameter {name} is missing")
        if entry.get("bench") != bench or entry.get("unit") != unit:
            raise ParameterError(f"{path}: {name} must come from bench {bench} in '{unit}', "
                                 f"not from {entry.get('bench')!r} in {entry.get('unit')!r}")
        value = entry["value"]
        numbers = value if name in LISTS and isinstance(value, list) and len(value) > 1 else [value]
        if name in LISTS and numbers is not value:
            raise ParameterError(f"{path}: {name} must be a list of at least two numbers")
        if any(isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number)
               for number in numbers):
            raise ParameterError(f"{path}: {name} = {value!r} is not a finite number")
        values[name] = np.array(numbers, dtype=float) if name in LISTS else float(value)
    if len(values["band_hz"]) != len(values["band_gm_s"]) or np.any(np.diff(values["band_hz"]) <= 0):
        raise ParameterError(f"{path}: band_hz must rise and pair with band_gm_s")
    unknown = sorted(set(table) - set(PARAMETERS))
    if unknown:
        raise ParameterError(f"{path}: unknown parameters {', '.join(unknown)}")
    return values


def save(path, values):
    """Write {name: (value, bench)} in the form that load reads."""
    table = {name: {"value": value, "unit": PARAMETERS[name][0], "bench": bench} for name, (value, bench) in values.items()}
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


# units
def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def available_volts(dbm, ohms=SOURCE_OHMS):
    """Peak voltage that a matched load takes from a source of this power, half its EMF."""
    return math.sqrt(2 * ohms * 1e-3 * 10 ** (dbm / 10))


def available_dbm(volts, ohms=SOURCE_OHMS):
    return 10 * math.log10(volts ** 2 / (2 * ohms) / 1e-3)


def fundamental(wave):
    """Peak amplitude of the first harmonic of one period sampled evenly."""
    return 2 * abs(np.mean(wave * np.exp(-1j * 2 * np.pi * np.arange(wave.size) / wave.size)))


def phases(count=POINTS * HARMONICS):
    return 2 * np.pi * (np.arange(count) + 0.5) / count


# commutation
def switching_harmonics(amplitude, scale, phase_deg=0.0):
    """Complex Fourier coefficients c[k], k = -HARMONICS..HARMONICS, of one quad's switching function
    tanh(amplitude cos(theta - phase) / scale); a scale of 0 gives the ideal square wave."""
    drive = amplitude * np.cos(phases() - math.radians(phase_deg))
    wave = np.sign(drive) if scale == 0 else np.tanh(drive / scale)
    spectrum = np.fft.fft(wave) / wave.size
    return {k: spectrum[k] for k in range(-HARMONICS, HARMONICS + 1)}


def commutation(lower, upper):
    """IF current per unit RF current through both quads: every lower-quad harmonic k meets the
    upper-quad harmonic m = -2 - k, because the IF is RF - 2 LO. Ideal quads in quadrature give 2/pi."""
    return abs(sum(lower[k] * upper[-2 - k] for k in lower if -2 - k in upper))


def efficiency(amplitude, scale):
    """A quad's commutation efficiency at this LO amplitude: its share of 2/pi with the other quad ideal."""
    ideal = switching_harmonics(1.0, 0, 90.0)
    return commutation(switching_harmonics(amplitude, scale), ideal) / (2 / math.pi)


# gain
def quad_efficiencies(params):
    """Commutation efficiency of the lower quad (LO I) and the upper quad (LO Q) at their LO overdrive."""
    scale = 2 * thermal_voltage(params["temp_c"])
    return efficiency(params["lo_i_v"], scale), efficiency(params["lo_q_v"], scale)


def core_transfer(params):
    """Share of the commutated current that reaches the load: the switching bench's IF voltage per RF
    current, over the ideal commutator, both quads' efficiencies and the load."""
    lower, upper = quad_efficiencies(params)
    return params["core_ohm"] / ((2 / math.pi) * lower * upper * params["load_ohm"])


def conversion_gain(params):
    """IF amplitude over the available RF voltage: effective transconductance, 2/pi, both quads'
    efficiencies, the core's transfer to the load, the load and the follower into the IF load."""
    lower, upper = quad_efficiencies(params)
    return (params["gm_s"] * (2 / math.pi) * lower * upper * core_transfer(params)
            * params["load_ohm"] * params["follower_gain"])


# compression
def tanh_fundamental(volts, gm, saturation):
    """Fundamental of saturation * tanh(gm v / saturation) driven by a sine of peak volts."""
    return fundamental(saturation * np.tanh(gm * volts * np.cos(phases()) / saturation))


def fit_saturation(gm, large_gm, large_volts):
    """The saturation current of a tanh transconductor of small-signal gm that gives large_gm at large_volts.
    A stage that does not compress at all gets an infinite saturation current."""
    if not 0 < large_gm <= gm * (1 + 1e-3):
        raise ParameterError(f"large-signal transconductance {large_gm:.4g} S must lie below the small-signal {gm:.4g} S")
    if large_gm >= gm * (1 - 1e-6):
        return math.inf
    low, high = 1e-9, gm * large_volts * 1e3
    for _ in range(80):
        middle = math.sqrt(low * high)
        if tanh_fundamental(large_volts, gm, middle) / large_volts < large_gm:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def limit(current, saturation):
    return current if math.isinf(saturation) else saturation * np.tanh(current / saturation)


def quad_current(volts, params, saturation, core=math.inf, beats=64):
    """Fundamental RF current through the quads at an available RF voltage of volts peak.
    Each lower-quad emitter carries its sink current plus the RF current and the LO-driven common
    current at 2 LO, and cuts off at zero. The 2 LO current slips against the RF by the IF, so the
    result is averaged over one beat. The switching core then limits as a tanh of current core."""
    theta = phases(POINTS * 4)
    rf = limit(params["gm_s"] * volts * np.cos(theta), saturation)
    sink = params["sink_a"]
    total = 0.0
    for slip in 2 * np.pi * np.arange(beats) / beats:
        common = params["lo_common_a"] * np.cos(theta - slip)
        positive = np.maximum(sink + rf + common, 0.0) - sink
        negative = np.maximum(sink - rf + common, 0.0) - sink
        total += 2 * np.mean(limit((positive - negative) / 2, core) * np.cos(theta - slip)) * np.cos(slip)
    return 2 * total / beats


def limits(params):
    """Saturation currents of the transconductor and of the switching core, each from its own bench's
    large-signal figure."""
    key = tuple(params[name] for name in ("gm_s", "gm_large_s", "gm_large_dbm", "core_ohm", "core_large_ohm", "core_large_a"))
    if key not in _LIMITS:
        gm = fit_saturation(params["gm_s"], params["gm_large_s"], available_volts(params["gm_large_dbm"]))
        core = fit_saturation(1.0, params["core_large_ohm"] / params["core_ohm"], params["core_large_a"])
        _LIMITS[key] = gm, core
    return _LIMITS[key]


_LIMITS = {}


def compression_db(dbm, params):
    """Gain lost at this RF input power against the small-signal gain."""
    volts = available_volts(dbm)
    return -20 * math.log10(quad_current(volts, params, *limits(params)) / (params["gm_s"] * volts))


def p1db_dbm(params, low=-40.0, high=10.0):
    """Input power at which the gain has fallen by 1 dB."""
    if compression_db(high, params) < 1:
        raise ParameterError(f"the gain compresses by less than 1 dB up to {high} dBm")
    if compression_db(low, params) > 1:
        raise ParameterError(f"the gain is already 1 dB compressed at {low} dBm")
    for _ in range(50):
        middle = (low + high) / 2
        if compression_db(middle, params) < 1:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def gain_db(params, dbm=-30.0):
    return 20 * math.log10(conversion_gain(params)) - compression_db(dbm, params)


def gain_across_band(params, frequencies, dbm=-30.0):
    """Gain at each RF frequency, LO at half of it less the IF: the transconductance follows the
    transconductor bench's band sweep, and the switching core keeps its figures at the test point."""
    band = np.interp(frequencies, params["band_hz"], params["band_gm_s"])
    here = np.interp(params["frf_hz"], params["band_hz"], params["band_gm_s"])
    return gain_db(params, dbm) + 20 * np.log10(band / here)


# offset
def offset_sigma(params):
    """Sigma of the differential IF offset (V) from unit mismatch, by contributor.

    upper quad: a Vbe step dv between the two devices of a pair moves its crossing and the duty
    cycle by dv / (pi V_LO), which puts (dv / (pi V_LO)) I_mid on the load; two pairs.
    followers: their Vbe difference reaches the output directly.
    load: the resistor spread times the drop on each side."""
    unit = AREA_SPREAD * thermal_voltage(params["temp_c"])
    mid = params["sink_a"]
    upper_pair = unit * math.sqrt(2 / params["upper_units"])
    upper = math.sqrt(2) * params["load_ohm"] * mid * upper_pair / (math.pi * params["lo_q_v"]) * params["follower_gain"]
    follower = unit * math.sqrt(2 / params["follower_units"])
    load = math.sqrt(2) * params["load_spread"] * mid * params["load_ohm"] / 2 * params["follower_gain"]
    parts = {"upper_quad": upper, "followers": follower, "load": load}
    return math.sqrt(sum(part ** 2 for part in parts.values())), parts


# 2LO leakage
def lo2_dbc(params):
    """2 LO power at the RF port against the LO drive, from the common 2 LO voltage at the pads that the
    quads' LO ripple drives back through the transconductor, into both 50 ohm halves of the source."""
    power = 2 * params["pad_2lo_common_v"] ** 2 / (2 * SOURCE_OHMS / 2)
    return 10 * math.log10(power / (1e-3 * 10 ** (params["lo_dbm"] / 10)))


def self_mixing_v(params):
    """Largest IF offset that the 2 LO at the pads can mix down, if all of it were differential."""
    return conversion_gain(params) * params["pad_2lo_common_v"]


# noise
def noise_factors(params):
    """Double-sideband noise factor split into source, transconductor, switching, the rest of the RF side
    (bias and supplies) and the IF side, from .noise with the quads frozen.

    Every RF-side part reaches the IF from both sidebands with the signal's own gain, so it keeps its
    frozen share of the EMF-referred density. The IF side is referred through the model's gain."""
    source = BOLTZMANN * (params["temp_c"] + 273.15) * SOURCE_OHMS
    rf = params["noise_rf_v2"] / (4 * source)
    shares = {"source": params["noise_source_share"], "transconductor": params["noise_gm_share"],
              "switching": params["noise_switching_share"]}
    if any(not 0 <= share <= 1 for share in shares.values()) or sum(shares.values()) > 1 + 1e-9:
        raise ParameterError(f"noise shares {shares} must lie in 0 to 1 and add up to at most 1")
    parts = {name: rf * share for name, share in shares.items()}
    parts["bias"] = rf * (1 - sum(shares.values()))
    parts["if_side"] = params["noise_if_v2"] / (2 * conversion_gain(params) ** 2 * source)
    return parts


def nf_dsb_db(params):
    parts = noise_factors(params)
    return 10 * math.log10(sum(parts.values())), parts
