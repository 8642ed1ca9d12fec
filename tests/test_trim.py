import pytest

from benches.engine_timing import timing_text
from measure.trim import (code_from_decisions, code_from_levels, decision_from_level, engine_parameters,
                          error_pct, mean_code, nominal_rc, offset_terms, parse_figures, rc_from_step,
                          read_coefficients)

COEFFICIENTS = """# written by model/loop_study.py --write; do not edit
R1 4e+04
C1 5.744e-12
Rtap 5.12e+05
"""

ENGINE = """module trim_engine #(
    parameter int RAMP_CLOCKS    = 16,  // N
    parameter int COMPARE_CLOCKS = 4,
    parameter int RESET_CLOCKS   = 2,
"""


def test_rc_from_known_step():
    # 0.125 V for 625 ns into 229.8 ns gives a 0.34 V step
    held = 0.125 * 625e-9 / 229.8e-9
    assert rc_from_step(0.125 * 625e-9, held) == pytest.approx(229.8e-9, rel=1e-9)


def test_rc_scales_with_drive_and_step():
    assert rc_from_step(2e-7, 0.2) == pytest.approx(2 * rc_from_step(1e-7, 0.2))
    assert rc_from_step(1e-7, 0.4) == pytest.approx(0.5 * rc_from_step(1e-7, 0.2))


def test_falling_step_fails():
    with pytest.raises(ValueError):
        rc_from_step(1e-7, -0.3)
    with pytest.raises(ValueError):
        rc_from_step(-1e-7, 0.3)
    with pytest.raises(ValueError):
        rc_from_step(1e-7, 0.0)


def test_error_sign():
    assert error_pct(252e-9, 240e-9) == pytest.approx(5.0)
    assert error_pct(228e-9, 240e-9) == pytest.approx(-5.0)
    with pytest.raises(ValueError):
        error_pct(0.0, 240e-9)


def test_nominal_from_coefficients():
    values = read_coefficients(COEFFICIENTS)
    assert values["Rtap"] == pytest.approx(512e3)
    assert nominal_rc(values) == pytest.approx(229.76e-9, rel=1e-6)


def test_coefficients_missing_or_garbled():
    with pytest.raises(ValueError):
        nominal_rc(read_coefficients("R1 4e+04\n"))
    with pytest.raises(ValueError):
        read_coefficients("R1 4e+04\nC1 five\n")
    with pytest.raises(ValueError):
        read_coefficients("R1 4e+04 ohm\n")
    with pytest.raises(ValueError):
        read_coefficients("R1 -4e+04\n")


def test_engine_parameters():
    assert engine_parameters(ENGINE, ["RESET_CLOCKS", "RAMP_CLOCKS"]) == {"RESET_CLOCKS": 2, "RAMP_CLOCKS": 16}
    with pytest.raises(ValueError):
        engine_parameters(ENGINE, ["RUN_LIMIT"])


def test_code_bit_order():
    assert code_from_levels([1.2, 0.0, 0.0, 0.0, 0.0], 1.2) == 1
    assert code_from_levels([0.0, 0.0, 0.0, 0.0, 1.2], 1.2) == 16
    assert code_from_levels([1.08, 0.02, 1.07, 0.01, 1.06], 1.08) == 21


def test_code_rejects_undefined_level():
    with pytest.raises(ValueError):
        code_from_levels([1.2, 0.6, 0.0, 0.0, 0.0], 1.2)
    with pytest.raises(ValueError):
        code_from_levels([1.2, 0.0, 0.0, 0.0], 1.2)


def test_parse_figures():
    text = "Circuit: ramp\nbefore_v = -1.25e-03\nafter_v = 3.2e-01\n meas tran x failed!\n"
    assert parse_figures(text, ["after_v", "before_v"]) == {"after_v": 0.32, "before_v": -0.00125}


def test_parse_figures_missing_or_garbled():
    with pytest.raises(ValueError):
        parse_figures("before_v = 0.1\n", ["before_v", "after_v"])
    with pytest.raises(ValueError):
        parse_figures("after_v = \n", ["after_v"])
    with pytest.raises(ValueError):
        parse_figures("after_v = failed\n", ["after_v"])
    with pytest.raises(ValueError):
        parse_figures("after_v = nan\n", ["after_v"])


def test_engine_timing_include():
    assert timing_text(ENGINE).splitlines()[1:] == [".param reset_clocks=2", ".param ramp_clocks=16"]
    with pytest.raises(ValueError):
        timing_text(ENGINE.replace("RESET_CLOCKS", "RESET_CYCLES"))


def test_decision_levels():
    assert decision_from_level(1.15, 1.2) is True
    assert decision_from_level(0.03, 1.2) is False
    with pytest.raises(ValueError):
        decision_from_level(0.6, 1.2)


def test_code_from_decisions_each_pass():
    # an overshoot is a high decision in the first pass and a low one in the second
    assert code_from_decisions([True, False, True, True, False], reversed_ramp=False) == 22
    assert code_from_decisions([False, True, False, False, True], reversed_ramp=True) == 22
    assert code_from_decisions([True, False, False, False, False], reversed_ramp=False) == 16
    assert code_from_decisions([False, False, False, False, True], reversed_ramp=False) == 1
    assert code_from_decisions([False] * 5, reversed_ramp=True) == 31


def test_code_from_decisions_garbled():
    with pytest.raises(ValueError):
        code_from_decisions([True, False, True, True], reversed_ramp=False)
    with pytest.raises(ValueError):
        code_from_decisions([True, False, 1.0, True, False], reversed_ramp=False)


def test_mean_code_ties_to_even():
    assert mean_code(13, 19) == 16
    assert mean_code(16, 17) == 16
    assert mean_code(17, 16) == 16
    assert mean_code(17, 18) == 18
    assert mean_code(18, 17) == 18
    assert mean_code(0, 1) == 0
    assert mean_code(31, 30) == 30
    assert mean_code(31, 31) == 31


def test_mean_code_out_of_range():
    for first, second in ((32, 0), (-1, 3), (16.0, 16), (None, 4)):
        with pytest.raises(ValueError):
            mean_code(first, second)


DESIGN = {"R1": 40e3, "Rtap": 512e3, "C1": 3.181e-12, "R2": 44.39e3, "C2": 3.7e-12, "Rc": 59.87e3,
          "Rth": 140.4e3, "Rpd": 84.22e3}
PERIOD = 39.0625e-9


def passes(ota1_v, ota2_v, ramp=0.35, threshold=0.34):
    # 1/R1 + 8/Rtap = 40.625 uS for 19.5 clocks into 3.181 pF, and OTA2's gain of 2.585 at VG2
    int1 = -ota1_v * 40.625e-6 * 19.5 * PERIOD / 3.181e-12
    int2 = -ota2_v * 2.5853
    gain2 = 17 * PERIOD / (44.39e3 * 3.7e-12)
    held = (ramp + int1, -ramp + int1)
    second = (gain2 * (held[0] - threshold + int2), gain2 * (held[1] + threshold + int2))
    return held, second


def test_offsets_known_answer():
    held, second = passes(1e-3, -2e-3)
    terms = offset_terms(held, second, DESIGN, 9, 17, PERIOD)
    # 1 mV on OTA1 moves the ramp by 9.73 mV, 2.78 % of 0.35 V
    assert terms["offset_int1_pct"] == pytest.approx(-2.779, abs=0.002)
    assert terms["offset_ota1_mv"] == pytest.approx(1.0, rel=1e-3)
    assert terms["offset_int2_pct"] == pytest.approx(100 * 2e-3 * 2.5853 / 0.35, rel=1e-3)
    assert terms["offset_ota2_mv"] == pytest.approx(-2.0, rel=1e-3)


def test_offsets_apart():
    terms = offset_terms(*passes(0.0, 3e-3), DESIGN, 9, 17, PERIOD)
    assert terms["offset_ota1_mv"] == pytest.approx(0.0, abs=1e-9)
    assert terms["offset_ota2_mv"] == pytest.approx(3.0, rel=1e-3)
    terms = offset_terms(*passes(-0.5e-3, 0.0), DESIGN, 9, 17, PERIOD)
    assert terms["offset_ota1_mv"] == pytest.approx(-0.5, rel=1e-3)
    assert terms["offset_ota2_mv"] == pytest.approx(0.0, abs=1e-9)


def test_offsets_garbled():
    held, second = passes(1e-3, 1e-3)
    with pytest.raises(ValueError):
        offset_terms((held[1], held[0]), second, DESIGN, 9, 17, PERIOD)
    with pytest.raises(ValueError):
        offset_terms(held[:1], second, DESIGN, 9, 17, PERIOD)
    with pytest.raises(ValueError):
        offset_terms(held, (second[0], float("nan")), DESIGN, 9, 17, PERIOD)
    with pytest.raises(ValueError):
        offset_terms(held, second, {k: v for k, v in DESIGN.items() if k != "Rth"}, 9, 17, PERIOD)
    with pytest.raises(ValueError):
        offset_terms(held, second, DESIGN, 9, 0, PERIOD)
