import math


def mean_at(means, level):
    """The mean (full-scale units) measured at an input level, checked."""
    try:
        value = float(means[level])
    except KeyError:
        raise ValueError(f"no mean at {level:+g} of full scale") from None
    except (TypeError, ValueError):
        raise ValueError(f"the mean at {level:+g} of full scale is not a number: {means[level]!r}") from None
    if not math.isfinite(value) or abs(value) > 1:
        raise ValueError(f"the mean at {level:+g} of full scale is out of range: {value}")
    return value


def offset(means):
    """Mean at zero input, in full-scale units."""
    return mean_at(means, 0.0)


def gain_error(means, low=-0.5, high=0.5):
    """Slope of the mean between two inputs, less one (0.01 reads 1% high)."""
    if not high > low:
        raise ValueError("the gain needs a high input above the low one")
    return (mean_at(means, high) - mean_at(means, low)) / (high - low) - 1.0
