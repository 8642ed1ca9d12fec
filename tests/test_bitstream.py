import numpy as np
import pytest

from measure import bitstream


def pattern(mean, count=128):
    """First-order modulator of a constant: the bits whose running mean tracks `mean`."""
    bits, accumulator = [], 0.0
    for _ in range(count):
        bit = 1.0 if accumulator >= 0 else -1.0
        accumulator += mean - bit
        bits.append(bit)
    return np.array(bits)


def test_weighted_mean_known_answer():
    assert bitstream.weighted_mean(pattern(0.5)) == pytest.approx(0.5, abs=0.02)
    assert bitstream.weighted_mean(pattern(-0.25)) == pytest.approx(-0.25, abs=0.02)


def test_weighted_mean_zero_one_bits_match_signed_bits():
    signed = pattern(0.5)
    assert bitstream.weighted_mean((signed + 1) / 2) == pytest.approx(bitstream.weighted_mean(signed))


def test_triangle_weights_favour_the_middle():
    bits = np.array([1, 1, -1, -1, -1, -1, 1, 1], dtype=float)
    # the middle four are weighted 4,5,... against 1,2 at the ends, so the mean is negative
    assert bitstream.weighted_mean(bits) < 0
    assert bitstream.weighted_mean(-bits) > 0
    assert bitstream.triangle_weights(4).tolist() == [1, 2, 2, 1]


def test_weighted_mean_rejects_garbage():
    with pytest.raises(ValueError):
        bitstream.weighted_mean([1, 0, 2, 1])
    with pytest.raises(ValueError):
        bitstream.weighted_mean([])


def test_sample_bits_reads_levels_at_instants():
    times = np.array([0.0, 1.0, 1.1, 2.0, 2.1, 3.0])
    volts = np.array([1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    bits = bitstream.sample_bits(times, volts, 1.0, 0.5, 3, 0.6)
    assert bits.tolist() == [1, 0, 1]
    with pytest.raises(ValueError):
        bitstream.sample_bits(times, volts, 1.0, 0.5, 4, 0.6)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 -2.0\n")
    time, first, second = bitstream.read_wrdata(good, 2)
    assert time.tolist() == [0.0, 1e-9]
    assert first.tolist() == [1.0, 1.5]
    assert second.tolist() == [2.0, -2.0]
    bad = tmp_path / "bad.txt"
    bad.write_text(" 0.0 1.0 0.0 x\n")
    with pytest.raises(ValueError):
        bitstream.read_wrdata(bad, 2)
    short = tmp_path / "short.txt"
    short.write_text(" 0.0 1.0\n")
    with pytest.raises(ValueError):
        bitstream.read_wrdata(short, 2)
    with pytest.raises(FileNotFoundError):
        bitstream.read_wrdata(tmp_path / "missing.txt", 1)


def test_in_band_sndr_known_answer():
    count, signal_bin, band = 16384, 21, 256
    time = np.arange(count)
    tone = 0.5 * np.sin(2 * np.pi * signal_bin * time / count)
    rng = np.random.default_rng(3)
    noise = rng.normal(0, 1e-3, count)
    # white noise of 1e-3 rms over count/2 bins; the band keeps bins 3..band less five
    expected = 10 * np.log10((0.5 ** 2 / 2) / (1e-6 * (band - 7) / (count / 2)))
    assert bitstream.in_band_sndr(tone + noise, signal_bin, band) == pytest.approx(expected, abs=1.0)
    assert bitstream.in_band_sndr(tone + 2 * noise, signal_bin, band) == pytest.approx(expected - 6.02, abs=1.0)
    offset = 10 * np.log10((0.5 ** 2 / 2) / (1e-6 * (band - 7) / (count / 2)))
    assert bitstream.in_band_sndr(tone + noise + 0.01, signal_bin, band) == pytest.approx(offset, abs=1.0)
    with pytest.raises(ValueError):
        bitstream.in_band_sndr(tone, 300, band)
    with pytest.raises(ValueError):
        bitstream.in_band_sndr(tone, 3, band)


def test_in_band_sndr_short_coherent_record():
    count, signal_bin, band = 2048, 3, 8
    time = np.arange(count)
    short = dict(signal_halfwidth=1, first_noise_bin=2)

    def tone(amplitude, cycles):
        return amplitude * np.sin(2 * np.pi * cycles * time / count)

    # coherent tones under the Hann window keep to one bin each side, so a
    # tone at bin 7 (bins 6..8) and the second harmonic (bins 5..7) are read whole
    signal = tone(0.5, signal_bin)
    assert bitstream.in_band_sndr(signal + tone(0.005, 7), signal_bin, band, **short) == pytest.approx(40.0, abs=0.05)
    assert bitstream.in_band_sndr(signal + tone(0.01, 7), signal_bin, band, **short) == pytest.approx(33.98, abs=0.05)
    assert bitstream.in_band_sndr(signal + tone(0.005, 6), signal_bin, band, **short) == pytest.approx(40.0, abs=0.05)
    # the signal's own bins never count as noise, and DC stays out
    assert bitstream.in_band_sndr(signal + tone(0.005, 7) + 0.2, signal_bin, band, **short) == pytest.approx(
        40.0, abs=0.01)
    with pytest.raises(ValueError):
        bitstream.in_band_sndr(signal, 2, band, **short)
    with pytest.raises(ValueError):
        bitstream.in_band_sndr(signal, 7, band, **short)
    with pytest.raises(ValueError):
        bitstream.in_band_sndr(signal, signal_bin, band, signal_halfwidth=0, first_noise_bin=2)


def test_longest_run():
    assert bitstream.longest_run([1, 1, 0, 0, 0, 1]) == 3
    assert bitstream.longest_run([0, 0, 0, 1, 1, 0]) == 3
    assert bitstream.longest_run([1, 0, 0, 0, 0, 1, 1]) == 4
    assert bitstream.longest_run([-1, -1, 1, 1, 1, 1, 1]) == 5
    assert bitstream.longest_run([1]) == 1
    with pytest.raises(ValueError):
        bitstream.longest_run([])
    with pytest.raises(ValueError):
        bitstream.longest_run([[0, 1], [1, 0]])


def test_settled_from_finds_the_end_of_a_disturbance():
    steady = pattern(0.5, 200)
    disturbed = steady.copy()
    disturbed[100:130] = 1.0
    index = bitstream.settled_from(disturbed, 90, 0.5, 0.05)
    assert 125 <= index <= 130
    assert bitstream.settled_from(steady, 90, 0.5, 0.15) == 90
    assert bitstream.settled_from(steady, 90, -0.5, 0.15) is None
    with pytest.raises(ValueError):
        bitstream.settled_from(steady, 190, 0.5, 0.15)
