import math
import re

LINE = re.compile(r"^bank(\d+) code (\d+) through_ff (\S+) plate_ff (\S+)\s*$")
CODES = 32


def read_codes(text):
    """Through and plate capacitance (fF) of every bank at every code, from the deck's log.

    Returns {bank: {code: (through, plate)}}. A bank with a code missing, a
    code given twice or a value that is not a finite number raises ValueError.
    """
    banks = {}
    for line in text.splitlines():
        if not line.startswith("bank"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unreadable bank line: {line!r}")
        bank, code = int(match.group(1)), int(match.group(2))
        try:
            through, plate = float(match.group(3)), float(match.group(4))
        except ValueError as error:
            raise ValueError(f"unreadable bank line: {line!r}") from error
        if not (math.isfinite(through) and math.isfinite(plate)):
            raise ValueError(f"bank {bank} code {code} is not finite")
        codes = banks.setdefault(bank, {})
        if code in codes:
            raise ValueError(f"bank {bank} code {code} given twice")
        codes[code] = (through, plate)
    if not banks:
        raise ValueError("no bank lines found")
    for bank, codes in banks.items():
        if sorted(codes) != list(range(CODES)):
            raise ValueError(f"bank {bank} lacks codes {sorted(set(range(CODES)) - set(codes))}")
    return banks


def code_steps(through):
    """Smallest and largest code step in % of the mean step from code 0 to code 31.

    through lists the capacitance at codes 0 to 31. The mean step is the
    trim's LSB at this corner, so a process spread of the unit moves neither.
    """
    if len(through) != CODES:
        raise ValueError(f"{CODES} codes expected, got {len(through)}")
    lsb = (through[-1] - through[0]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError(f"the capacitance must rise with the code, mean step {lsb}")
    steps = [100.0 * (later - earlier) / lsb for earlier, later in zip(through, through[1:])]
    return min(steps), max(steps), lsb


def plate_share(through, plate):
    """Largest virtual-ground plate parasitic in % of the capacitance at the same code, and its fF."""
    if len(through) != len(plate) or not through:
        raise ValueError("through and plate need the same, non-empty codes")
    if min(through) <= 0:
        raise ValueError("the through capacitance must be positive")
    share = max(100.0 * p / t for t, p in zip(through, plate))
    return share, max(plate)


def figures(text):
    """The bench's figures, name to value."""
    values = {}
    for bank, codes in sorted(read_codes(text).items()):
        through = [codes[code][0] for code in range(CODES)]
        plate = [codes[code][1] for code in range(CODES)]
        low, high, lsb = code_steps(through)
        share, largest = plate_share(through, plate)
        values[f"bank{bank}_step_min_pct"] = low
        values[f"bank{bank}_step_max_pct"] = high
        values[f"bank{bank}_lsb_ff"] = lsb
        values[f"bank{bank}_code0_ff"] = through[0]
        values[f"bank{bank}_plate_pct"] = share
        values[f"bank{bank}_plate_ff"] = largest
    return values
