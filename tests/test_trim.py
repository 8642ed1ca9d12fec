import pytest

from benches.engine_timing import timing_text
from measure.trim import (code_from_levels, engine_parameters, error_pct, nominal_rc, parse_figures,
                          rc_from_step, read_coefficients)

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
