import math
import re

GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
COLUMNS = ("internal", "switching", "leakage", "total")

_ROW = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%$")
_COUNT = re.compile(r"^(\w+)\s+(\d+)$")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{where}: {text!r} is not a power")
    return value


def parse_power_report(text):
    """Rows of an OpenSTA report_power table, in watts: {group: {internal, switching, leakage, total}}.

    Every group row and the Total row must be there once. A row that does not
    parse, a total that is not the sum of its columns or of the groups, or a
    total that is not above zero raises ValueError.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    header = next((k for k, line in enumerate(lines) if line.split() == ["Group", "Internal", "Switching",
                                                                          "Leakage", "Total"]), None)
    if header is None:
        raise ValueError("no power table in the report")
    rules = [k for k in range(header, len(lines)) if set(lines[k]) == {"-"}]
    if len(rules) < 2:
        raise ValueError("the power table is not closed")
    body = lines[rules[0] + 1:rules[1]] + lines[rules[1] + 1:rules[1] + 2]

    rows = {}
    for line in body:
        match = _ROW.match(line)
        if not match:
            raise ValueError(f"unparsed power row: {line!r}")
        name = match.group(1)
        if name in rows:
            raise ValueError(f"{name} appears twice")
        rows[name] = {column: _number(match.group(k + 2), name) for k, column in enumerate(COLUMNS)}
    missing = [name for name in GROUPS + ("Total",) if name not in rows]
    if missing:
        raise ValueError(f"no row for {', '.join(missing)}")

    # the table prints three digits, so sums agree to a few counts in the last
    for name, row in rows.items():
        parts = row["internal"] + row["switching"] + row["leakage"]
        if abs(parts - row["total"]) > 0.01 * row["total"] + 1e-12:
            raise ValueError(f"{name}: columns add up to {parts:.3e}, not {row['total']:.3e}")
    groups = sum(rows[name]["total"] for name in GROUPS)
    total = rows["Total"]["total"]
    if total <= 0:
        raise ValueError("the report's total power is zero")
    if abs(groups - total) > 0.01 * total:
        raise ValueError(f"groups add up to {groups:.3e}, not the total {total:.3e}")
    return rows


def parse_annotation(text):
    """Pin counts of an OpenSTA report_activity_annotation: (annotated, unannotated).

    Each line is a source of activity (vcd, saif, user, ...) and its pin count.
    A report without the unannotated line or without any source, or with a
    line of another form, raises ValueError.
    """
    counts = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = _COUNT.match(line)
        if not match:
            raise ValueError(f"unparsed annotation line: {line!r}")
        if match.group(1) in counts:
            raise ValueError(f"{match.group(1)} appears twice")
        counts[match.group(1)] = int(match.group(2))
    if "unannotated" not in counts:
        raise ValueError("no unannotated count in the report")
    unannotated = counts.pop("unannotated")
    if not counts:
        raise ValueError("no annotated source in the report")
    return sum(counts.values()), unannotated
