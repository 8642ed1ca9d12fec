import numpy as np
import pytest

from measure.bitstream import weighted_mean
from model import loop_study as study

FIRST_CUT = (0.17, 0.88, 0.8, 0.6)


def test_dc_input_comes_back_as_the_bit_mean():
    for level in (0.3, -0.55):
        bits = study.simulate(np.full(4096, level), *FIRST_CUT)["bits"][0]
        assert np.mean(bits[256:]) == pytest.approx(level, abs=0.01)


def test_rows_run_apart_in_either_order():
    other = (0.307, 0.88, 1.044, 0.248)
    u = np.vstack([np.full(600, 0.4), np.full(600, -0.2)])
    both = study.simulate(u, *np.array([FIRST_CUT, other]).T)
    swapped = study.simulate(u[::-1], *np.array([other, FIRST_CUT]).T)
    alone = study.simulate(u[0], *FIRST_CUT)
    assert np.array_equal(both["bits"][0], alone["bits"][0])
    assert np.array_equal(both["bits"], swapped["bits"][::-1])
    assert not np.array_equal(both["bits"][0], both["bits"][1])


def test_clip_holds_both_integrators():
    u = np.full(800, 1.3)                   # beyond full scale: the loop overloads
    free = study.simulate(u, *FIRST_CUT, keep=True)
    held = study.simulate(u, *FIRST_CUT, clip=(1.2, 0.8), keep=True)
    assert free["peak1"][0] > 1.2 and free["peak2"][0] > 0.8
    assert held["peak1"][0] == pytest.approx(1.2)
    assert np.abs(held["y1"]).max() <= 1.2 + 1e-12
    assert np.abs(held["y2"]).max() <= 0.8 + 1e-12


def test_integrator_2_scale_leaves_the_bits():
    u = 0.5 * np.sin(2 * np.pi * 7 * np.arange(2048) / 2048)
    base = study.simulate(u, *FIRST_CUT, keep=True)
    scaled = study.simulate(u, *study.int2_scaled(FIRST_CUT, 3.0), keep=True)
    assert np.array_equal(base["bits"], scaled["bits"])
    assert scaled["y2"] == pytest.approx(base["y2"] / 3.0)
    assert scaled["gain"][0] == pytest.approx(3.0 * base["gain"][0])


def test_longest_run_and_overload_reset():
    u = np.full(2000, 0.85)
    free = study.simulate(u, *FIRST_CUT)
    longest = int(free["longest"][0])
    bits = free["bits"][0]
    edges = np.flatnonzero(np.diff(bits)) + 1
    runs = np.diff(np.concatenate(([0], edges, [bits.size])))
    assert longest == runs.max()
    assert free["resets"][0] == 0
    assert study.simulate(u, *FIRST_CUT, ovf_run=longest + 1)["resets"][0] == 0
    assert study.simulate(u, *FIRST_CUT, ovf_run=longest)["resets"][0] > 0


def test_first_cut_values_come_back(monkeypatch):
    monkeypatch.setattr(study, "RAMP_SHORTFALL", 0.014)
    values = study.components(FIRST_CUT, 1.0, 16)
    assert values["C1"] == pytest.approx(5.744e-12, rel=1e-3)
    assert values["R2"] == pytest.approx(44.39e3, rel=1e-3)
    assert values["Rc"] == pytest.approx(78.13e3, rel=1e-3)
    assert values["Rz"] == pytest.approx(23.44e3, rel=1e-3)
    assert values["Rth"] == pytest.approx(300e3, rel=0.01)
    assert values["Rpd"] == pytest.approx(96e3, rel=0.01)
    assert study.ramp_v(16, values["C1"]) == pytest.approx(0.340, abs=0.002)


def test_scale_of_integrator_2_moves_only_c2_and_rz():
    one = study.components(FIRST_CUT, 1.0, 16)
    two = study.components(FIRST_CUT, 2.0, 16)
    assert two["C2"] == pytest.approx(2 * one["C2"])
    assert two["Rz"] == pytest.approx(one["Rz"] / 2)
    for name in ("R1", "C1", "R2", "Rc", "Rth", "Rpd"):
        assert two[name] == pytest.approx(one[name])


def test_loop_polynomial_of_a_plain_loop():
    # taps switch at the sampling edge and there is no NRZ tap or zero: the
    # pulse ramps integrator 1 for eight clocks, after which integrator 2 ramps
    # at -k1 k2 a clock, so P sums to -k1 k2 and ends after ten terms
    k1, k2 = 0.5, 0.8
    poly = study.loop_polynomial(k1, k2, 0.0, 0.0, delay=(0.0, 0.0), length=16)
    assert poly[0] == 0.0
    assert poly[1] == pytest.approx(-k1 * k2 / 16)
    assert poly.sum() == pytest.approx(-k1 * k2)
    assert np.abs(poly[10:]).max() < 1e-12


def test_engine_parameters_come_from_the_rtl():
    parts = study.engine()
    assert set(parts) == {"RAMP_CLOCKS", "COMPARE_CLOCKS", "RESET_CLOCKS", "RUN_LIMIT"}
    assert all(value > 0 for value in parts.values())


def test_weighted_mean_of_the_chosen_loop_at_half_scale():
    coef = study.int2_scaled((study.K1, study.K2, study.KC, study.Z), study.INT2_SCALE)
    bits = study.simulate(np.full(192, 0.5), *coef, clip=study.clip_fs())["bits"][0]
    assert weighted_mean(bits[64:]) == pytest.approx(0.5, abs=0.02)
