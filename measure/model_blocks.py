import math
import re

import numpy as np

# Names of the model's parameter file, in the order they are written
CONTRACT_NAMES = (
    ["OTA1_GAIN", "OTA2_GAIN", "OTA1_UNITY", "OTA2_UNITY", "OTA1_RANGE", "OTA2_RANGE", "COMPARATOR_DELAY"]
    + [f"TAP{index}" for index in range(8)]
    + ["NRZ", "RTH", "FIR_DELAY", "NRZ_DELAY", "R1_TRIM", "R1_RUN"]
    + ["C1_FIXED"] + [f"C1_BIT{index}" for index in range(5)] + ["C1_RUN_RATIO"]
    + ["R2", "RZ"]
    + ["C2_FIXED"] + [f"C2_BIT{index}" for index in range(5)] + ["C2_RUN_RATIO"]
    + ["NOISE1_WHITE", "NOISE1_FLICKER", "NOISE2_WHITE", "NOISE2_FLICKER"]
)

_TOKEN = re.compile(r"\S+")


# DECK TEXT
def instance_line(text, name, new_name, nodes):
    """The instance `name` of a SPICE file under `new_name`, with every node renamed by `nodes`.

    The instance's value and parameters stay as written in the file. A missing
    instance, one that is defined twice, or a node without a new name raises
    ValueError.
    """
    joined = re.sub(r"\n\+", " ", text)
    found = [line for line in joined.splitlines() if line.split() and line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise ValueError(f"{len(found)} instances named {name}, one expected")
    line = found[0]
    tokens = list(_TOKEN.finditer(line))
    first_parameter = next((k for k, token in enumerate(tokens) if "=" in token.group()), len(tokens))
    if first_parameter < 3:
        raise ValueError(f"{name} has no nodes: {line!r}")
    old_nodes = [token.group() for token in tokens[1:first_parameter - 1]]
    unmapped = [node for node in old_nodes if node not in nodes]
    if unmapped:
        raise ValueError(f"{name}: no new name for node {', '.join(unmapped)}")
    head = " ".join([new_name] + [nodes[node] for node in old_nodes])
    return f"{head} {line[tokens[first_parameter - 1].start():].rstrip()}"


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


def spice_number(text):
    """Value of a SPICE number with its scale suffix (44.39k, 1.0p, 2meg)."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    scale = _SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def spice_parameter(text, name):
    """Value of a .param that a SPICE file sets exactly once."""
    found = re.findall(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)", text, re.I | re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} .param lines set {name}, one expected")
    return spice_number(found[0])


# PICKING A WORST
def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("a worst needs finite values")
    return max(values, key=abs)


# OTA
def single_pole(frequency, gain, at):
    """DC gain and unity-gain frequency of the one-pole response through the lowest point and `at`.

    The lowest frequency must lie far below the dominant pole (its phase is
    checked), so that its magnitude is the DC gain. The pole follows from the
    magnitude at `at`. A gain that is not positive at DC means an inverted
    loop and raises ValueError.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise ValueError("frequency and gain must be matching vectors of three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise ValueError("the gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and rising")
    if not frequency[0] < at < frequency[-1]:
        raise ValueError(f"{at} Hz lies outside the sweep")
    dc = gain[0]
    if dc.real <= 0 or abs(math.degrees(np.angle(dc))) > 1.0:
        raise ValueError(f"the lowest point is no positive DC gain: {dc}")
    magnitude = float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.abs(gain)))))
    ratio = abs(dc) / magnitude
    if ratio < 1.5:
        raise ValueError(f"{at} Hz is too close to the DC gain for a pole")
    pole = at / math.sqrt(ratio ** 2 - 1)
    return float(abs(dc)), float(abs(dc) * pole)


def unity_crossing(frequency, gain):
    """Lowest frequency where |gain| falls through one, or None if it never does inside the sweep."""
    magnitude = np.log(np.abs(np.asarray(gain, dtype=complex)))
    falling = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if falling.size == 0:
        return None
    k = falling[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_f = np.log(np.asarray(frequency, dtype=float))
    return float(np.exp(log_f[k] + share * (log_f[k + 1] - log_f[k])))


# OTA OUTPUT RANGE
def output_range(drive, output, fraction):
    """Differential output range of an OTA from a DC sweep through its linear region.

    Each limit is the output where the incremental gain, walking outward from
    its peak, first falls to `fraction` of the peak. The range is the smaller
    magnitude of the two limits. A sweep that ends before either limit, or
    whose limits do not lie either side of zero, raises ValueError.
    """
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if drive.ndim != 1 or drive.shape != output.shape or drive.size < 5:
        raise ValueError("drive and output must be matching vectors of five points or more")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(output))):
        raise ValueError("the sweep holds a value that is not finite")
    if np.any(np.diff(drive) <= 0):
        raise ValueError("the drive must rise")
    if not 0 < fraction < 1:
        raise ValueError(f"the gain fraction must lie between 0 and 1, got {fraction}")
    gain = np.gradient(output, drive)
    peak = int(np.argmax(gain))
    if not gain[peak] > 0:
        raise ValueError("the output never rises with the drive")
    level = fraction * gain[peak]

    def limit(indices):
        previous = peak
        for k in indices:
            if gain[k] <= level:
                share = (gain[previous] - level) / (gain[previous] - gain[k])
                return float(output[previous] + share * (output[k] - output[previous]))
            previous = k
        raise ValueError("the sweep ends before the OTA reaches its limit")

    low = limit(range(peak - 1, -1, -1))
    high = limit(range(peak + 1, drive.size))
    if not low < 0 < high:
        raise ValueError(f"the limits {low:.4f} and {high:.4f} V do not lie either side of zero")
    return min(-low, high)


# NOISE
def noise_fit(frequency, density, low, high):
    """WHITE and FLICKER of S(f) = WHITE + FLICKER / f over low..high, and the worst error in dB.

    The fit minimises the relative error, so every decade weighs the same.
    Both terms must come out positive.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise ValueError("frequency and density must be matching vectors")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise ValueError("the noise density must be positive and finite")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(band) < 5:
        raise ValueError(f"fewer than five points between {low} and {high} Hz")
    f, s = frequency[band], density[band]
    rows = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(s), rcond=None)
    if not (white > 0 and flicker > 0):
        raise ValueError(f"the fit gives a term that is not positive: {white}, {flicker}")
    error_db = 10 * np.log10((white + flicker / f) / s)
    return float(white), float(flicker), worst(error_db)


# BANKS
def bank_fit(capacitance):
    """Fixed part, the five bit values and the worst residual of a least-squares fit over all 32 codes.

    capacitance maps every code 0..31 to its measured value.
    """
    if sorted(capacitance) != list(range(32)):
        raise ValueError("the bank needs exactly the codes 0 to 31")
    values = np.array([capacitance[code] for code in range(32)], dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise ValueError("every capacitance must be positive and finite")
    rows = np.array([[1.0] + [code >> bit & 1 for bit in range(5)] for code in range(32)])
    solution, *_ = np.linalg.lstsq(rows, values, rcond=None)
    residual = values - rows @ solution
    return float(solution[0]), [float(value) for value in solution[1:]], worst(residual)


def run_ratio(run, trim):
    """Mean over the codes of the capacitance at the corner's temperature over that at 27 C."""
    if sorted(run) != sorted(trim) or not run:
        raise ValueError("both temperatures need the same codes")
    return float(np.mean([run[code] / trim[code] for code in run]))


# RESISTORS
def slope_resistance(volts, amps):
    """Resistance from the least-squares slope of current against voltage."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.shape != amps.shape or volts.size < 3:
        raise ValueError("a resistance needs three points or more")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise ValueError("the sweep holds a value that is not finite")
    slope = np.polyfit(volts, amps, 1)[0]
    if not slope > 0:
        raise ValueError(f"the current must rise with the voltage, slope {slope}")
    return float(1 / slope)


# TRANSIENT STEPS
def falling_edges(time, clock, vdd):
    """Times where the clock falls through half the supply, interpolated."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(clock, dtype=float) - vdd / 2
    falling = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    return [float(time[k] + (time[k + 1] - time[k]) * level[k] / (level[k] - level[k + 1])) for k in falling]


def window_mean(time, values, start, stop):
    """Time average of values from start to stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start} to {stop} lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, values)
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start))


def half_crossing(time, values, start, before, after, end=None):
    """Time after start from which values stay past the middle of before and after, up to end.

    The last crossing is taken, not the first: a switching edge couples a
    spike into the summing node through the tap bodies, and the spike can
    pass the middle well before the step does."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    end = time[-1] if end is None else end
    middle = (before + after) / 2
    sign = 1.0 if after > before else -1.0
    level = sign * (values - middle)
    inside = (time[:-1] >= start) & (time[1:] <= end)
    candidates = np.nonzero(inside & (level[:-1] < 0) & (level[1:] >= 0))[0]
    if candidates.size == 0:
        raise ValueError(f"no crossing of {middle} between {start} and {end}")
    k = candidates[-1]
    return float(time[k] + (time[k + 1] - time[k]) * (-level[k]) / (level[k + 1] - level[k]))


def step_levels(time, values, edges, period, guard):
    """Settled value before the first edge and after every edge, each over the last part of its period."""
    levels = [window_mean(time, values, edges[0] - period / 2, edges[0] - guard)]
    for edge in edges:
        levels.append(window_mean(time, values, edge + period / 2, edge + period - guard))
    return levels


def step_delays(time, values, edges, levels):
    """Delay from each edge to the middle of the step that it makes, for the edges whose step is given."""
    delays = {}
    for index, edge in enumerate(edges):
        if index in levels:
            if index + 1 < len(edges):
                end = edges[index + 1]
            elif index > 0:
                end = edge + edge - edges[index - 1]
            else:
                end = None
            delays[index] = half_crossing(time, values, edge, *levels[index], end=end) - edge
    return delays


def tap_conductances(levels, vref):
    """Conductance of each FIR tap from the settled currents of the ones-then-zeros pattern.

    levels[n] is the differential current after n falling edges: edges 1 to 8
    move taps 0 to 7 from bit 0 to bit 1, edges 9 to 16 move them back, and a
    tap's move changes the current by twice its conductance times vref.
    """
    if len(levels) != 17:
        raise ValueError(f"17 levels expected, got {len(levels)}")
    if not vref > 0:
        raise ValueError(f"the reference difference must be positive, got {vref}")
    taps = []
    for k in range(8):
        down = levels[k] - levels[k + 1]
        up = levels[9 + k] - levels[8 + k]
        taps.append((down + up) / (4 * vref))
    if not all(tap > 0 for tap in taps):
        raise ValueError(f"a tap drives the wrong way: {taps}")
    return taps


def nrz_conductance(levels, vref):
    """The NRZ tap's conductance from the same pattern, which moves Q0 at edges 1 and 9."""
    if len(levels) != 17:
        raise ValueError(f"17 levels expected, got {len(levels)}")
    if not vref > 0:
        raise ValueError(f"the reference difference must be positive, got {vref}")
    value = ((levels[0] - levels[1]) + (levels[9] - levels[8])) / (4 * vref)
    if not value > 0:
        raise ValueError(f"the NRZ tap drives the wrong way: {value}")
    return value


# PARAMETER FILE
def format_params(params):
    """The parameter file's text, one 'NAME value' a line, every contract name exactly once."""
    missing = [name for name in CONTRACT_NAMES if name not in params]
    extra = [name for name in params if name not in CONTRACT_NAMES]
    if missing or extra:
        raise ValueError(f"missing {missing}, unknown {extra}")
    lines = []
    for name in CONTRACT_NAMES:
        value = float(params[name])
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        lines.append(f"{name} {value:.6e}")
    return "\n".join(lines) + "\n"
