import math

import numpy as np
import pytest

from measure import model_blocks as blocks

INTEGRATOR = """.param int1_r1 = 40k         ; R1 per side
.subckt integrator1 vdd vss inp inn vgp vgn outp outn b0 b1 b2 b3 b4 rst ibias vcm
XR1P inp r1p vss rppd w=1u l={(int1_r1 - 70) * 1.006u / 260} m=1 b=0
XDSP vdd vss r1p vgp dummy_switch
CwGP vgp vss 5f
.ends integrator1
"""


# OTA
def one_pole(gain, pole, frequency):
    return gain / (1 + 1j * frequency / pole)


def test_single_pole_known_answer():
    frequency = np.logspace(0, 9, 181)
    gain, unity = blocks.single_pole(frequency, one_pole(756.0, 120e3, frequency), 1e6)
    assert gain == pytest.approx(756.0, rel=1e-6)
    assert unity == pytest.approx(756.0 * 120e3, rel=1e-3)


def test_single_pole_inverted_gain_fails():
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(ValueError):
        blocks.single_pole(frequency, -one_pole(756.0, 120e3, frequency), 1e6)


def test_single_pole_garbled_input_fails():
    frequency = np.logspace(0, 9, 181)
    gain = one_pole(756.0, 120e3, frequency)
    gain[40] = np.nan
    with pytest.raises(ValueError):
        blocks.single_pole(frequency, gain, 1e6)
    with pytest.raises(ValueError):
        blocks.single_pole(frequency[:-1], one_pole(756.0, 120e3, frequency), 1e6)
    with pytest.raises(ValueError):
        blocks.single_pole(frequency, one_pole(756.0, 120e3, frequency), 1e10)


def test_unity_crossing():
    frequency = np.logspace(0, 9, 181)
    assert blocks.unity_crossing(frequency, one_pole(1000.0, 1e5, frequency)) == pytest.approx(1e8, rel=1e-3)
    assert blocks.unity_crossing(frequency, one_pole(1000.0, 1e9, frequency)) is None


# NOISE
def test_noise_fit_known_answer():
    frequency = np.logspace(1, 6, 51)
    white, flicker, error_db = blocks.noise_fit(frequency, 2.3e-15 + 7.7e-12 / frequency, 100, 100e3)
    assert white == pytest.approx(2.3e-15, rel=1e-6)
    assert flicker == pytest.approx(7.7e-12, rel=1e-6)
    assert abs(error_db) < 1e-6


def test_noise_fit_reports_a_bump():
    frequency = np.logspace(1, 6, 51)
    density = 2.3e-15 + 7.7e-12 / frequency
    density[30] *= 2
    _, _, error_db = blocks.noise_fit(frequency, density, 100, 100e3)
    assert error_db < -1.0


def test_noise_fit_garbled_input_fails():
    frequency = np.logspace(1, 6, 51)
    density = 2.3e-15 + 7.7e-12 / frequency
    with pytest.raises(ValueError):
        blocks.noise_fit(frequency, -density, 100, 100e3)
    with pytest.raises(ValueError):
        blocks.noise_fit(frequency, density[:-1], 100, 100e3)
    with pytest.raises(ValueError):
        blocks.noise_fit(frequency, density, 2e6, 3e6)


# WORST
def test_worst_in_both_orders():
    assert blocks.worst([0.1, -0.5]) == -0.5
    assert blocks.worst([-0.5, 0.1]) == -0.5
    assert blocks.worst([0.3, 0.2]) == 0.3
    assert blocks.worst([0.2, 0.3]) == 0.3
    with pytest.raises(ValueError):
        blocks.worst([])
    with pytest.raises(ValueError):
        blocks.worst([0.1, math.nan])


# OUTPUT RANGE
# A tanh stage's gain falls to a tenth of its peak where cosh^2 = 10, at
# tanh = sqrt(0.9) of its plateau.
TANH_TENTH = math.sqrt(0.9)


def tanh_sweep(plateau, offset, span=20e-3, points=4001):
    drive = np.linspace(-span, span, points)
    return drive, plateau * np.tanh(drive / 1e-3) + offset


def test_output_range_known_answer():
    drive, output = tanh_sweep(0.9, 0.0)
    assert blocks.output_range(drive, output, 0.1) == pytest.approx(0.9 * TANH_TENTH, rel=1e-3)
    drive, output = tanh_sweep(0.45, 0.0)
    assert blocks.output_range(drive, output, 0.1) == pytest.approx(0.45 * TANH_TENTH, rel=1e-3)


def test_output_range_smaller_limit_in_both_orders():
    drive, output = tanh_sweep(0.9, -0.1)
    expected = 0.9 * TANH_TENTH - 0.1
    assert blocks.output_range(drive, output, 0.1) == pytest.approx(expected, rel=1e-3)
    assert blocks.output_range(-drive[::-1], -output[::-1], 0.1) == pytest.approx(expected, rel=1e-3)


def test_output_range_garbled_input_fails():
    drive, output = tanh_sweep(0.9, 0.0)
    narrow_drive, narrow_output = tanh_sweep(0.9, 0.0, span=1e-3, points=201)
    cases = [
        (narrow_drive, narrow_output, 0.1),             # the sweep ends before the limits
        (drive, -output, 0.1),                          # falling output
        (drive[::-1], output[::-1], 0.1),               # falling drive
        (drive, output + 1.0, 0.1),                     # both limits above zero
        (drive, np.where(drive > 0.01, np.nan, output), 0.1),
        (drive[:-1], output, 0.1),
        (drive, output, 1.5),
    ]
    for case_drive, case_output, fraction in cases:
        with pytest.raises(ValueError):
            blocks.output_range(case_drive, case_output, fraction)


# BANKS
def bank(fixed, unit):
    return {code: fixed + unit * code for code in range(32)}


def test_bank_fit_known_answer():
    fixed, bits, residual = blocks.bank_fit(bank(4.0e-12, 0.111e-12))
    assert fixed == pytest.approx(4.0e-12, rel=1e-9)
    assert bits == pytest.approx([0.111e-12 * 2 ** bit for bit in range(5)], rel=1e-9)
    assert abs(residual) < 1e-24


def test_bank_fit_worst_residual_keeps_its_sign():
    capacitance = bank(4.0e-12, 0.111e-12)
    capacitance[5] -= 4e-15
    capacitance[20] += 1e-15
    _, _, residual = blocks.bank_fit(capacitance)
    assert residual < -2e-15


def test_bank_fit_missing_code_fails():
    capacitance = bank(4.0e-12, 0.111e-12)
    del capacitance[7]
    with pytest.raises(ValueError):
        blocks.bank_fit(capacitance)
    capacitance[7] = -1e-12
    with pytest.raises(ValueError):
        blocks.bank_fit(capacitance)


def test_run_ratio():
    assert blocks.run_ratio(bank(4.4e-12, 0.1221e-12), bank(4.0e-12, 0.111e-12)) == pytest.approx(1.1)
    with pytest.raises(ValueError):
        blocks.run_ratio({0: 1e-12}, {1: 1e-12})


# RESISTORS
def test_slope_resistance():
    volts = np.linspace(0.0, 0.5, 51)
    assert blocks.slope_resistance(volts, (volts - 0.346) / 39.8e3) == pytest.approx(39.8e3, rel=1e-9)
    with pytest.raises(ValueError):
        blocks.slope_resistance(volts, -(volts - 0.346) / 39.8e3)
    with pytest.raises(ValueError):
        blocks.slope_resistance(volts[:2], volts[:2] / 1e3)


# TRANSIENT STEPS
def square_clock(period, count, step):
    time = np.arange(0, period * count, step)
    return time, np.where((time % period) < period / 2, 1.2, 0.0)


def test_falling_edges_and_delays():
    period, step = 40e-9, 0.05e-9
    time, clock = square_clock(period, 5, step)
    edges = blocks.falling_edges(time, clock, 1.2)
    assert edges == pytest.approx([20e-9, 60e-9, 100e-9, 140e-9, 180e-9], abs=step)
    edges = edges[1:]

    # a step that ramps over 1 ns and reaches its middle 0.8 ns after each edge
    values = np.zeros_like(time)
    for index, edge in enumerate(edges[:3]):
        sign = 1.0 if index % 2 == 0 else -1.0
        values += sign * np.clip((time - edge - 0.3e-9) / 1e-9, 0, 1)
    levels = blocks.step_levels(time, values, edges[:3], period, 1e-9)
    assert levels == pytest.approx([0.0, 1.0, 0.0, 1.0], abs=1e-9)
    delays = blocks.step_delays(time, values, edges[:3], {k: (levels[k], levels[k + 1]) for k in range(3)})
    assert list(delays.values()) == pytest.approx([0.8e-9] * 3, abs=0.06e-9)


def test_missing_step_fails():
    time = np.linspace(0, 40e-9, 801)
    with pytest.raises(ValueError):
        blocks.half_crossing(time, np.zeros_like(time), 10e-9, 0.0, 1.0)
    with pytest.raises(ValueError):
        blocks.window_mean(time, np.zeros_like(time), 30e-9, 50e-9)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-9, 11)
    assert blocks.window_mean(time, time * 1e9, 2.5e-9, 7.5e-9) == pytest.approx(5.0)


def pattern_levels(taps, nrz, vref):
    """Differential currents of the ones-then-zeros pattern for known conductances."""
    fir, second = [], []
    for n in range(17):
        ones = n if n <= 8 else 16 - n
        first_one = 0 if n <= 8 else n - 8
        bits = [1 if first_one <= k < first_one + ones else 0 for k in range(8)] if n <= 8 else \
            [0 if k < n - 8 else 1 for k in range(8)]
        fir.append(sum((-1 if bit else 1) * tap * vref for bit, tap in zip(bits, taps)))
        second.append((-1 if bits[0] else 1) * nrz * vref)
    return fir, second


def test_tap_conductances_known_answer():
    taps = [1.95e-6 * (1 + 0.01 * k) for k in range(8)]
    fir, second = pattern_levels(taps, 12.7e-6, 0.8)
    assert blocks.tap_conductances(fir, 0.8) == pytest.approx(taps, rel=1e-9)
    assert blocks.nrz_conductance(second, 0.8) == pytest.approx(12.7e-6, rel=1e-9)


def test_tap_conductances_wrong_sign_or_length_fails():
    fir, second = pattern_levels([1.95e-6] * 8, 12.7e-6, 0.8)
    with pytest.raises(ValueError):
        blocks.tap_conductances([-level for level in fir], 0.8)
    with pytest.raises(ValueError):
        blocks.nrz_conductance([-level for level in second], 0.8)
    with pytest.raises(ValueError):
        blocks.tap_conductances(fir[:16], 0.8)
    with pytest.raises(ValueError):
        blocks.tap_conductances(fir, 0.0)


# DECK TEXT
def test_instance_line_renames_nodes_and_keeps_values():
    line = blocks.instance_line(INTEGRATOR, "XR1P", "xr1p", {"inp": "r1_in", "r1p": "mid", "vss": "0"})
    assert line == "xr1p r1_in mid 0 rppd w=1u l={(int1_r1 - 70) * 1.006u / 260} m=1 b=0"
    line = blocks.instance_line(INTEGRATOR, "XDSP", "xdsp", {"vdd": "vdd", "vss": "0", "r1p": "mid", "vgp": "vg"})
    assert line == "xdsp vdd 0 mid vg dummy_switch"
    assert blocks.instance_line(INTEGRATOR, "CwGP", "cwgp", {"vgp": "vg", "vss": "0"}) == "cwgp vg 0 5f"


def test_instance_line_missing_fails():
    with pytest.raises(ValueError):
        blocks.instance_line(INTEGRATOR, "XR1N", "xr1n", {"inn": "a", "r1n": "b", "vss": "0"})
    with pytest.raises(ValueError):
        blocks.instance_line(INTEGRATOR, "XR1P", "xr1p", {"inp": "a", "vss": "0"})
    with pytest.raises(ValueError):
        blocks.instance_line(INTEGRATOR + INTEGRATOR, "XR1P", "xr1p", {"inp": "a", "r1p": "b", "vss": "0"})


def test_spice_numbers():
    assert blocks.spice_number("44.39k") == pytest.approx(44.39e3)
    assert blocks.spice_number("1.0p") == pytest.approx(1e-12)
    assert blocks.spice_number("2meg") == pytest.approx(2e6)
    assert blocks.spice_number("3e-3") == pytest.approx(3e-3)
    assert blocks.spice_parameter(".param int2_rth = 300k\n", "int2_rth") == pytest.approx(300e3)
    with pytest.raises(ValueError):
        blocks.spice_number("4x4")
    with pytest.raises(ValueError):
        blocks.spice_parameter(".param int2_rz = 23.44k\n", "int2_rth")


# PARAMETER FILE
def test_format_params_every_name_once():
    params = {name: 1.0 + index for index, name in enumerate(blocks.CONTRACT_NAMES)}
    lines = blocks.format_params(params).splitlines()
    assert len(lines) == len(blocks.CONTRACT_NAMES) == len(set(blocks.CONTRACT_NAMES))
    assert lines[0] == "OTA1_GAIN 1.000000e+00"


def test_format_params_missing_extra_or_not_finite_fails():
    params = {name: 1.0 for name in blocks.CONTRACT_NAMES}
    with pytest.raises(ValueError):
        blocks.format_params({name: value for name, value in params.items() if name != "RTH"})
    with pytest.raises(ValueError):
        blocks.format_params(dict(params, TAP8=1.0))
    with pytest.raises(ValueError):
        blocks.format_params(dict(params, NRZ=math.inf))


def test_a_spike_ahead_of_the_step_does_not_set_its_delay():
    period, step = 40e-9, 0.05e-9
    time, clock = square_clock(period, 5, step)
    edges = blocks.falling_edges(time, clock, 1.2)[1:4]

    # each edge kicks past the middle for 0.2 ns, then the step reaches its
    # middle 7 ns after the edge
    values = np.zeros_like(time)
    for index, edge in enumerate(edges):
        sign = 1.0 if index % 2 == 0 else -1.0
        values += sign * np.clip((time - edge - 6.5e-9) / 1e-9, 0, 1)
        values += sign * 3.0 * ((time > edge + 0.4e-9) & (time < edge + 0.6e-9))
    levels = blocks.step_levels(time, values, edges, period, 1e-9)
    assert levels == pytest.approx([0.0, 1.0, 0.0, 1.0], abs=1e-9)
    delays = blocks.step_delays(time, values, edges, {k: (levels[k], levels[k + 1]) for k in range(3)})
    assert list(delays.values()) == pytest.approx([7e-9] * 3, abs=0.06e-9)

    first = blocks.half_crossing(time, values, edges[0], 0.0, 1.0, end=edges[0] + 2e-9)
    assert first == pytest.approx(edges[0] + 0.4e-9, abs=0.06e-9)
