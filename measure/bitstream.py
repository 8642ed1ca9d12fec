import numpy as np


def triangle_weights(count):
    """Triangle window of `count` taps, the response of two cascaded boxcars."""
    if count < 2:
        raise ValueError("a triangle needs at least two samples")
    index = np.arange(count)
    return np.minimum(index + 1, count - index).astype(float)


def signed_bits(bits):
    """A bitstream of 0/1 or -1/+1 values as -1/+1 floats."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size < 2:
        raise ValueError("bitstream must be a 1-D sequence of at least two bits")
    values = set(np.unique(bits))
    if values <= {0.0, 1.0}:
        return 2.0 * bits - 1.0
    if not values <= {-1.0, 1.0}:
        raise ValueError(f"bitstream holds values other than 0/1 or -1/+1: {sorted(values)[:4]}")
    return bits


def weighted_mean(bits):
    """Triangle-weighted mean of a bitstream of 0/1 or -1/+1 values, in full-scale units (-1 to 1)."""
    bits = signed_bits(bits)
    weights = triangle_weights(bits.size)
    return float(np.dot(weights, bits) / weights.sum())


def plain_mean(bits):
    """Unweighted mean of a bitstream of 0/1 or -1/+1 values, in full-scale units (-1 to 1)."""
    return float(signed_bits(bits).mean())


def sample_bits(times, volts, clock_period, first_edge, count, threshold):
    """Bits read from a logic waveform at `count` instants, one clock period apart."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.size < 2 or times.shape != volts.shape:
        raise ValueError("waveform needs matching time and voltage columns")
    if np.any(np.diff(times) < 0):
        raise ValueError("waveform time is not monotonic")
    instants = first_edge + clock_period * np.arange(count)
    if instants[0] < times[0] or instants[-1] > times[-1]:
        raise ValueError("sampling instants run past the waveform")
    return (np.interp(instants, times, volts) > threshold).astype(int)


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file (time, value pairs for each vector) as arrays."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            try:
                rows.append([float(field) for field in text.split()])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: not a number row") from error
    if not rows:
        raise ValueError(f"{path}: no data")
    widths = {len(row) for row in rows}
    if widths != {2 * columns}:
        raise ValueError(f"{path}: expected {2 * columns} fields a row, found {sorted(widths)}")
    data = np.array(rows)
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]


def in_band_sndr(bits, signal_bin, band_bins, signal_halfwidth=2, first_noise_bin=3):
    """SNDR in dB over bins first_noise_bin..band_bins, Hann window, signal in the bins around `signal_bin`.

    The signal takes signal_halfwidth bins each side of its own. Bins below
    first_noise_bin hold DC and its window leakage, so they are left out of the
    noise. A coherent tone in a short record keeps to one bin each side under
    the Hann window, so signal_halfwidth=1 and first_noise_bin=2 serve there.
    """
    bits = np.asarray(bits, dtype=float)
    low = signal_bin - signal_halfwidth
    high = signal_bin + signal_halfwidth
    if signal_halfwidth < 1 or first_noise_bin < 2:
        raise ValueError("the Hann window needs a signal half-width of 1 and two DC bins at least")
    if bits.size < 4 * band_bins or low < first_noise_bin or high >= band_bins:
        raise ValueError("signal bins must lie inside the band, and the record must be long enough")
    window = np.hanning(bits.size)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    signal = power[low:high + 1].sum()
    noise = power[first_noise_bin:band_bins + 1].sum() - signal
    if noise <= 0:
        raise ValueError("no noise in band: the record is not a bitstream")
    return float(10 * np.log10(signal / noise))


def longest_run(bits):
    """Length of the longest run of equal values in a sequence."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("a run needs a 1-D sequence of at least one bit")
    changes = np.flatnonzero(bits[1:] != bits[:-1])
    edges = np.concatenate(([-1], changes, [bits.size - 1]))
    return int(np.diff(edges).max())


def shortest_run(bits):
    """Length of the shortest run of equal values that starts and ends inside the sequence.

    The first and last runs may be cut by the ends of the record, so they are
    left out; a sequence with fewer than three runs has none to report.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError("a run needs a 1-D sequence")
    changes = np.flatnonzero(bits[1:] != bits[:-1])
    if changes.size < 2:
        raise ValueError("no whole run between two changes")
    return int(np.diff(changes).min())


def settled_from(bits, start, target, tolerance, window=32):
    """First index at or after `start` from which every `window`-bit mean lies within tolerance of target.

    Bits are 0/1 or -1/+1, the target is in full-scale units. Returns None when the
    record never settles.
    """
    bits = np.asarray(bits, dtype=float)
    if set(np.unique(bits)) <= {0.0, 1.0}:
        bits = 2.0 * bits - 1.0
    if bits.size < start + window:
        raise ValueError("record ends before one window after the start")
    means = np.convolve(bits, np.ones(window) / window, mode="valid")
    good = np.abs(means - target) <= tolerance
    for index in range(start, means.size):
        if good[index:].all():
            return index
    return None
