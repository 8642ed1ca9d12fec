import math
import re

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_COEFFICIENT = re.compile(r"^([A-Za-z][A-Za-z0-9_]*)\s+(\S+)$")
_PARAMETER = re.compile(r"parameter\s+int\s+([A-Z_]+)\s*=\s*(\d+)")


def parse_figures(text, names):
    """Values of the lines 'name = number' in a simulator log, for every name asked for.

    A name that is missing, or whose value is not a finite number (a failed
    measure), raises ValueError.
    """
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"no value for {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise ValueError(f"{name} is not a number: {found[name]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {value}")
        values[name] = value
    return values


def read_coefficients(text):
    """Component values of model/coefficients.txt as a dict of floats.

    Comment lines start with '#'. Any other line that is not 'NAME VALUE'
    with a positive finite value raises ValueError.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = _COEFFICIENT.match(line)
        if not match:
            raise ValueError(f"line {number} is not 'NAME VALUE': {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"line {number}: {match.group(2)!r} is not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"line {number}: {match.group(1)} must be positive, got {value}")
        values[match.group(1)] = value
    return values


def nominal_rc(coefficients):
    """R1 C1 of the loop study, in seconds."""
    for name in ("R1", "C1"):
        if name not in coefficients:
            raise ValueError(f"no {name} among the coefficients")
    return coefficients["R1"] * coefficients["C1"]


def engine_parameters(text, names):
    """Integer parameters of the trim engine's RTL, for every name asked for."""
    found = dict((name, int(value)) for name, value in _PARAMETER.findall(text))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no parameter {', '.join(missing)} in the engine")
    return {name: found[name] for name in names}


def code_from_levels(levels, vdd):
    """Capacitor code from the bank inputs' voltages, b0 first.

    A level in the middle half of the supply is no logic value and raises.
    """
    if len(levels) != 5:
        raise ValueError(f"five bank inputs expected, got {len(levels)}")
    if not vdd > 0:
        raise ValueError(f"supply must be positive, got {vdd}")
    code = 0
    for index, volts in enumerate(levels):
        if volts < 0.25 * vdd:
            continue
        if volts > 0.75 * vdd:
            code |= 1 << index
            continue
        raise ValueError(f"bank input b{index} sits at {volts:.3f} V, no logic level")
    return code


def rc_from_step(drive_volt_seconds, held_volts):
    """R1 C1 of integrator 1 from a differential input step through R1.

    The current through each R1 is half the differential drive (input minus
    virtual ground) over R1, and the differential output moves by twice that
    charge over C1, so R1 C1 is the drive's time integral over the output step.
    """
    if not drive_volt_seconds > 0:
        raise ValueError(f"the drive must be positive, got {drive_volt_seconds} Vs")
    if not held_volts > 0:
        raise ValueError(f"the output must rise, got {held_volts} V")
    return drive_volt_seconds / held_volts


def error_pct(value, nominal):
    """Relative deviation of value from nominal, in percent."""
    if not nominal > 0 or not value > 0:
        raise ValueError("RC products must be positive")
    return 100.0 * (value / nominal - 1.0)


def decision_from_level(volts, vdd):
    """Comparator decision from the latch output's voltage: True for a high level.

    A level in the middle half of the supply is no decision and raises.
    """
    if not vdd > 0:
        raise ValueError(f"supply must be positive, got {vdd}")
    if volts > 0.75 * vdd:
        return True
    if volts < 0.25 * vdd:
        return False
    raise ValueError(f"latch output sits at {volts:.3f} V, no decision")


def code_from_decisions(decisions, reversed_ramp):
    """Code of one five-trial pass from its decisions, MSB first.

    An overshoot keeps the trial's bit. It shows as a high decision in the
    first pass and, with the ramp reversed, as a low one in the second.
    """
    if len(decisions) != 5:
        raise ValueError(f"five decisions expected, got {len(decisions)}")
    code = 0
    for index, decision in enumerate(decisions):
        if decision is not True and decision is not False:
            raise ValueError(f"decision {index} is {decision!r}, not a bool")
        if decision != reversed_ramp:
            code |= 1 << (4 - index)
    return code


def mean_code(first, second):
    """The engine's rounded mean of the two passes' codes, ties to the even code."""
    for code in (first, second):
        if not (isinstance(code, int) and 0 <= code <= 31):
            raise ValueError(f"code {code!r} is not in 0 to 31")
    total = first + second
    if total % 2 == 0:
        return total // 2
    low = total // 2
    return low if low % 2 == 0 else low + 1


def offset_terms(held, second, design, ramp_clocks, compare_clocks, period):
    """Offset terms of trial 0 of both passes, both at code 16.

    held: integrator 1's differential output averaged over the compare
    window, first pass then second. second: integrator 2's differential
    output at the decision edge, first pass then second. design: R1, Rtap,
    C1 (per side, code 16), R2, C2, Rc, Rth and Rpd.

    Integrator 1's offset term is the half sum of the two held values over
    the half difference (the ramp). OTA1's input offset is that term's
    voltage, times C1, over the current an offset drives into the
    resistors (1/R1 + 8/Rtap) for the time from release to the middle of
    the compare window. Integrator 2 integrates (Vo1 -+ Vth + e2) for the
    compare window at M Ts / (R2 C2) per volt, so its half sum, less
    integrator 1's term, gives e2 in volts of Vo1, and OTA2's input offset
    is e2 over 1 + R2/Rc + R2/Rth + R2/Rpd. Both offsets are given as the
    virtual-ground voltage at which the OTA rests, so a positive one pulls
    the output negative. A comparator offset does not show in integrator 2.
    """
    if len(held) != 2 or len(second) != 2:
        raise ValueError("two passes expected")
    for value in list(held) + list(second):
        if not math.isfinite(value):
            raise ValueError(f"{value} is not a finite voltage")
    if not (held[0] > 0 > held[1]):
        raise ValueError(f"integrator 1 holds {held[0]} and {held[1]} V, not a ramp each way")
    missing = [name for name in ("R1", "Rtap", "C1", "R2", "C2", "Rc", "Rth", "Rpd") if name not in design]
    if missing:
        raise ValueError(f"no {', '.join(missing)} among the design values")
    if not (ramp_clocks > 0 and compare_clocks > 0 and period > 0):
        raise ValueError("ramp, compare and period must be positive")

    ramp = (held[0] - held[1]) / 2
    offset1 = (held[0] + held[1]) / 2
    free_time = (ramp_clocks + 2 + compare_clocks / 2) * period
    conductance1 = 1 / design["R1"] + 8 / design["Rtap"]
    gain2 = compare_clocks * period / (design["R2"] * design["C2"])
    offset2 = (second[0] + second[1]) / (2 * gain2) - offset1
    ota2_gain = 1 + design["R2"] / design["Rc"] + design["R2"] / design["Rth"] + design["R2"] / design["Rpd"]
    return {
        "offset_int1_pct": 100 * offset1 / ramp,
        "offset_ota1_mv": -1e3 * offset1 * design["C1"] / (conductance1 * free_time),
        "offset_int2_pct": 100 * offset2 / ramp,
        "offset_ota2_mv": -1e3 * offset2 / ota2_gain,
    }
