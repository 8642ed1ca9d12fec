import math

import numpy as np
import pytest

from measure import bitstream, dc


def repeated(pattern, count=256):
    return np.resize(np.array(pattern), count)


def test_plain_mean_known_patterns():
    # 3 ones in 4 is +0.5 of full scale, 1 in 4 is -0.5, and 10 is zero
    assert bitstream.plain_mean(repeated([1, 1, 1, 0])) == pytest.approx(0.5, abs=1e-12)
    assert bitstream.plain_mean(repeated([1, 0, 0, 0])) == pytest.approx(-0.5, abs=1e-12)
    assert bitstream.plain_mean(repeated([1, 0])) == pytest.approx(0.0, abs=1e-12)
    assert bitstream.plain_mean(repeated([1, -1, -1, -1])) == pytest.approx(-0.5, abs=1e-12)


def test_plain_mean_rejects_garbage():
    with pytest.raises(ValueError):
        bitstream.plain_mean([1, 0, 2, 1])
    with pytest.raises(ValueError):
        bitstream.plain_mean([])
    with pytest.raises(ValueError):
        bitstream.plain_mean([1, float("nan"), 0])


def test_offset_and_gain_error_known_answer():
    # 32-bit patterns: 9 ones read -0.4375, 17 read +0.0625 and 24 read +0.5
    means = {}
    for level, ones in ((-0.5, 9), (0.0, 17), (0.5, 24)):
        means[level] = bitstream.plain_mean(repeated([1] * ones + [0] * (32 - ones)))
    assert dc.offset(means) == pytest.approx(0.0625, abs=1e-12)
    assert dc.gain_error(means) == pytest.approx(-0.0625, abs=1e-12)
    assert dc.gain_error({-0.5: -0.51, 0.5: 0.52}) == pytest.approx(0.03, abs=1e-12)
    assert dc.gain_error({-0.25: -0.25, 0.25: 0.25}, low=-0.25, high=0.25) == pytest.approx(0.0, abs=1e-12)


def test_missing_or_garbled_mean_fails():
    with pytest.raises(ValueError, match="no mean"):
        dc.offset({-0.5: -0.5, 0.5: 0.5})
    with pytest.raises(ValueError, match="no mean"):
        dc.gain_error({0.0: 0.0, 0.5: 0.5})
    with pytest.raises(ValueError, match="not a number"):
        dc.offset({0.0: "x"})
    with pytest.raises(ValueError, match="out of range"):
        dc.offset({0.0: math.nan})
    with pytest.raises(ValueError, match="out of range"):
        dc.gain_error({-0.5: -0.5, 0.5: 2.0})
    with pytest.raises(ValueError):
        dc.gain_error({-0.5: -0.5, 0.5: 0.5}, low=0.5, high=-0.5)


def test_shortest_run_leaves_out_the_cut_ends():
    assert bitstream.shortest_run([1, 1, 0, 0, 0, 1]) == 3
    assert bitstream.shortest_run([1, 1, 1, 0, 1, 1, 1, 0, 1]) == 1
    assert bitstream.shortest_run([0, 1, 1, 0, 0, 0, 1]) == 2
    with pytest.raises(ValueError):
        bitstream.shortest_run([1, 1, 0, 0])
