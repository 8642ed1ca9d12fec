import numpy as np


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the two injections at one break point.

    voltage_ratio is -v_return / v_drive with a series voltage source, and
    current_ratio is i_return / i_drive with a shunt current source, both
    currents flowing away from the injection node. Negative feedback gives a
    positive loop gain at the frequencies where the loop is closed.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise ValueError('voltage and current injections must have the same, non-empty length')
    denominator = tv + ti + 2.0
    if np.any(denominator == 0):
        raise ValueError('injections give a singular loop gain')
    return (tv * ti - 1.0) / denominator


def _check(frequency, loop):
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 3:
        raise ValueError('frequency and loop gain must be matching vectors of three points or more')
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise ValueError('loop gain holds a value that is not finite')
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError('frequency must be positive and rising')
    return frequency, loop


def _falling_crossings(frequency, loop):
    """Index and fraction of every point where the magnitude falls through one."""
    magnitude = np.log(np.abs(loop))
    falling = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if falling.size == 0:
        raise ValueError('loop gain never falls through unity inside the sweep')
    return [(k, magnitude[k] / (magnitude[k] - magnitude[k + 1])) for k in falling]


def crossover(frequency, loop):
    """Lowest frequency where the loop gain magnitude falls through one."""
    frequency, loop = _check(frequency, loop)
    k, share = _falling_crossings(frequency, loop)[0]
    log_f = np.log(frequency)
    return float(np.exp(log_f[k] + share * (log_f[k + 1] - log_f[k])))


def _closed_loop_stable(loop):
    """Nyquist test on the sweep: 1 + T must not wind around the origin."""
    distance = 1.0 + loop
    if distance[0].real <= 0 or distance[-1].real <= 0:
        return False
    turns = (np.unwrap(np.angle(distance))[-1] - np.angle(distance[0])) / (2 * np.pi)
    return abs(turns) < 0.5


def phase_margin(frequency, loop):
    """Smallest angle in degrees between the loop gain and -1 at its unity crossings.

    The margin is negative when the closed loop is unstable by the Nyquist
    test. The angle is read at each crossing itself, not from a phase
    unwrapped across the sweep, because a sharp notch between two crossings
    (a zero pair near the axis) makes an unwrapped phase jump by 360 degrees
    at random. Parasitic paths can lift the gain above one again near a
    gigahertz, and every falling crossing is judged.
    """
    frequency, loop = _check(frequency, loop)
    margins = []
    for k, share in _falling_crossings(frequency, loop):
        at_crossing = loop[k] + share * (loop[k + 1] - loop[k])
        margins.append(180.0 - abs(np.degrees(np.angle(at_crossing))))
    margin = float(min(margins))
    return margin if _closed_loop_stable(loop) else -margin


def worst(values):
    """Smallest margin of several runs; a missing run is an error."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError('a margin is missing or not finite')
    return min(values)


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f'{path} is empty')
    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f'{path} lacks {", ".join(missing)}')
    if not rows or any(len(row) != len(header) for row in rows):
        raise ValueError(f'{path} has a garbled row')
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f'{path} has a value that is not a number') from error
    return {name: data[:, header.index(name)] for name in names}
