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
