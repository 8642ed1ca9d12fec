import os

import pytest

from model import params

CASE = os.path.join(os.path.dirname(__file__), "cases", "model_params_tt.txt")


def lines(values):
    return "".join(f"{name} {values[name]!r}\n" for name in params.NAMES)


def distinct_values():
    return {name: 1.0 + index / 7 for index, name in enumerate(params.NAMES)}


def test_reads_every_name_known_answer(tmp_path):
    values = distinct_values()
    path = tmp_path / "model_params.txt"
    path.write_text("# corner tt\n" + lines(values).replace("OTA2_GAIN", "  OTA2_GAIN", 1) + "\n")
    assert params.read_params(path) == values


def test_include_carries_each_value(tmp_path):
    values = distinct_values()
    path = tmp_path / "model_params.svh"
    params.write_include(values, path)
    text = path.read_text()
    for name in params.NAMES:
        assert f".{name}({values[name]!r}),\n" in text
    assert ".PULLDOWN_RATIO(" in text


def replaced(text, name, line):
    return "".join(line if old.split()[0] == name else old for old in text.splitlines(True))


def test_garbled_lines_raise(tmp_path):
    good = lines(distinct_values())
    for name, line in (("R1_RUN", "R1_RUN 40k\n"), ("R2", "R2 nan\n"), ("RZ", "RZ = 23e3\n"),
                       ("NRZ", "NRZ\n"), ("TAP0", "TAP0 2e-6 2e-6\n")):
        path = tmp_path / "bad.txt"
        path.write_text(replaced(good, name, line))
        with pytest.raises(ValueError):
            params.read_params(path)


def test_missing_unknown_or_repeated_name_raises(tmp_path):
    good = lines(distinct_values())
    cases = ["".join(line for line in good.splitlines(True) if not line.startswith("C2_BIT3 ")),
             good + "C3_FIXED 1e-12\n",
             good + "TAP5 2e-6\n"]
    for text in cases:
        path = tmp_path / "bad.txt"
        path.write_text(text)
        with pytest.raises(ValueError):
            params.read_params(path)
    with pytest.raises(FileNotFoundError):
        params.read_params(tmp_path / "absent.txt")


def test_spice_numbers():
    assert params.spice_number("40k") == pytest.approx(4e4)
    assert params.spice_number("5.744p") == pytest.approx(5.744e-12)
    assert params.spice_number("1meg") == pytest.approx(1e6)
    assert params.spice_number("51.7u") == pytest.approx(51.7e-6)
    with pytest.raises(ValueError):
        params.spice_number("{int1_r1}")


def test_nominal_design_values():
    values = params.nominal()
    assert values["R1_RUN"] == pytest.approx(40e3)
    assert values["TAP3"] == pytest.approx(1 / 512e3)
    assert values["NRZ"] == pytest.approx(1 / 59.87e3)
    assert values["R2"] == pytest.approx(44.39e3)
    assert values["NRZ_DELAY"] == pytest.approx(0.04 * 39.0625e-9)
    assert values["FIR_DELAY"] == pytest.approx(0.25 * 39.0625e-9)
    # banks: binary bits, and the mid code at the loop study's C
    for bank, mid in ((1, 3.181e-12), (2, 3.7e-12)):
        bit0 = values[f"C{bank}_BIT0"]
        assert values[f"C{bank}_BIT4"] == pytest.approx(16 * bit0)
        assert values[f"C{bank}_FIXED"] + 15.5 * bit0 == pytest.approx(mid, rel=0.01)
        assert bit0 == pytest.approx(0.6 * mid / 31, rel=0.01)
    assert values["NOISE1_WHITE"] == 0.0


def test_case_file_is_complete():
    values = params.read_params(CASE)
    assert values["OTA1_GAIN"] == pytest.approx(1000)
