import re
from pathlib import Path

import pytest

from measure.power import parse_annotation, parse_power_report

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_power_report_known_answer():
    rows = parse_power_report(case("power_engine_typ.rpt"))
    assert rows["Total"]["total"] == pytest.approx(8.0997e-05)
    assert rows["Sequential"]["internal"] == pytest.approx(5.7793e-05)
    assert rows["Clock"]["switching"] == pytest.approx(8.0968e-06)
    assert rows["Combinational"]["leakage"] == pytest.approx(2.3476e-08)
    assert rows["Macro"]["total"] == 0.0


def test_power_report_groups_must_add_up():
    text = case("power_engine_typ.rpt").replace("8.0997e-05 100.0%", "1.6199e-04 100.0%")
    with pytest.raises(ValueError):
        parse_power_report(text)
    text = case("power_engine_typ.rpt").replace("5.7793e-05 1.5969e-06", "1.5969e-06 5.7793e-06")
    with pytest.raises(ValueError):
        parse_power_report(text)


def test_power_report_garbled_or_missing_fails():
    with pytest.raises(ValueError):
        parse_power_report(case("power_garbled.rpt"))
    with pytest.raises(ValueError):
        parse_power_report("")
    without_pad = "\n".join(line for line in case("power_engine_typ.rpt").splitlines() if not line.startswith("Pad"))
    with pytest.raises(ValueError):
        parse_power_report(without_pad)
    zero = re.sub(r"\d\.\d{4}e[-+]\d\d", "0.0000e+00", case("power_engine_typ.rpt"))
    with pytest.raises(ValueError, match="zero"):
        parse_power_report(zero)


def test_annotation_known_answer():
    assert parse_annotation(case("power_annotation.rpt")) == (812, 0)
    assert parse_annotation("vcd 700\nuser 12\nunannotated 100\n") == (712, 100)


def test_annotation_garbled_or_missing_fails():
    with pytest.raises(ValueError):
        parse_annotation("")
    with pytest.raises(ValueError):
        parse_annotation("vcd 812\n")
    with pytest.raises(ValueError):
        parse_annotation("unannotated 812\n")
    with pytest.raises(ValueError):
        parse_annotation("vcd 8l2\nunannotated 0\n")
