import pytest

from measure import banks


def log(through, plate, bank=1):
    return "\n".join(f"bank{bank} code {code} through_ff {t} plate_ff {p}"
                     for code, (t, p) in enumerate(zip(through, plate)))


def linear(fixed=2200.0, unit=62.0):
    return [fixed + unit * code for code in range(32)]


# CODE STEPS
def test_steps_known_answer():
    through = linear()
    through[16:] = [value + 3.1 for value in through[16:]]   # 15 to 16 is 5% of a 62 fF unit long
    low, high, lsb = banks.code_steps(through)
    assert lsb == pytest.approx(62.1)
    assert high == pytest.approx(100 * 65.1 / 62.1)
    assert low == pytest.approx(100 * 62.0 / 62.1)


def test_steps_pick_the_worst_in_both_orders():
    short = linear()
    short[8:] = [value - 6.2 for value in short[8:]]
    short[24:] = [value + 12.4 for value in short[24:]]
    low, high, _ = banks.code_steps(short)
    lsb = (short[31] - short[0]) / 31
    assert low == pytest.approx(100 * 55.8 / lsb)
    assert high == pytest.approx(100 * 74.4 / lsb)
    flipped = linear()
    flipped[8:] = [value + 12.4 for value in flipped[8:]]
    flipped[24:] = [value - 6.2 for value in flipped[24:]]
    low2, high2, _ = banks.code_steps(flipped)
    assert low2 == pytest.approx(low)
    assert high2 == pytest.approx(high)


def test_falling_bank_fails():
    with pytest.raises(ValueError):
        banks.code_steps(linear()[::-1])


# PLATE
def test_plate_share_known_answer_and_worst():
    through = linear()
    plate = [100.0] * 32
    plate[3] = 250.0
    plate[30] = 300.0
    share, largest = banks.plate_share(through, plate)
    assert share == pytest.approx(100 * 250.0 / through[3])
    assert largest == pytest.approx(300.0)
    share2, _ = banks.plate_share(through[::-1], plate[::-1])
    assert share2 == pytest.approx(share)


# LOG
def test_figures_from_a_log():
    text = "noise\n" + log(linear(), [120.0] * 32, 1) + "\n" + log(linear(2600.0, 72.0), [130.0] * 32, 2)
    values = banks.figures(text)
    assert values["bank1_lsb_ff"] == pytest.approx(62.0)
    assert values["bank2_lsb_ff"] == pytest.approx(72.0)
    assert values["bank2_code0_ff"] == pytest.approx(2600.0)
    assert values["bank1_step_max_pct"] == pytest.approx(100.0)
    assert values["bank1_plate_pct"] == pytest.approx(100 * 120.0 / 2200.0)


def test_missing_code_fails():
    lines = log(linear(), [120.0] * 32).splitlines()
    with pytest.raises(ValueError, match="lacks"):
        banks.read_codes("\n".join(lines[:-1]))


def test_repeated_code_fails():
    lines = log(linear(), [120.0] * 32).splitlines()
    with pytest.raises(ValueError, match="twice"):
        banks.read_codes("\n".join(lines + lines[:1]))


def test_garbled_line_fails():
    text = log(linear(), [120.0] * 32).replace("bank1 code 5 through_ff 2510.0", "bank1 code 5 through_ff nan")
    with pytest.raises(ValueError):
        banks.read_codes(text)
    with pytest.raises(ValueError, match="unreadable"):
        banks.read_codes(text.replace("plate_ff 120.0", "plate 120", 1))


def test_empty_log_fails():
    with pytest.raises(ValueError):
        banks.read_codes("ngspice stopped\n")
