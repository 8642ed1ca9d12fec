import os

import pytest

from model import rppd_segments as segments

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def rppd(name, w="0.5u", l="68.845u", b="0"):
    return f"C {{sg13g2_pr/rppd.sym}} 0 0 0 0 {{name={name}\nw={w}\nl={l}\nmodel=rppd\nbody=vss\nb={b}\nm=1\n}}\n"


def int1_text(lengths, **changes):
    text = ""
    for member in ("p", "n"):
        name = f"R1_{member}_s0"
        text += rppd(name, w="1u", l=changes.get(name, f"{lengths['1']}u"))
    return text


LENGTHS = {"tap": 251.785, "c": 58.675, "th": 68.845, "1": 155.42, "2": 172.505, "z": 9.92, "pd": 327.54}


def test_schematic_sizes_known_answer():
    found = segments.schematic_resistors(rppd("Rth_p_s0") + rppd("R1_n_s0", w="1e-6", l="155.42u"))
    assert found["Rth_p_s0"] == pytest.approx({"w": 0.5, "l": 68.845, "b": 0})
    assert found["R1_n_s0"] == pytest.approx({"w": 1.0, "l": 155.42, "b": 0})


def test_schematic_with_expression_or_twice_named_raises():
    with pytest.raises(ValueError):
        segments.schematic_resistors(rppd("R1_p_s0", l="{rppd_length(int1_r1)}"))
    with pytest.raises(ValueError):
        segments.schematic_resistors(rppd("R1_p_s0") + rppd("R1_p_s0"))


def test_check_flags_each_wrong_instance():
    assert segments.check_schematic("int1_resistors", int1_text(LENGTHS), LENGTHS) == []
    # a length within half a grid step passes, a whole step or a factor of 2 does not
    assert segments.check_schematic("int1_resistors", int1_text(LENGTHS, R1_n_s0="155.422u"), LENGTHS) == []
    assert segments.check_schematic("int1_resistors", int1_text(LENGTHS, R1_n_s0="155.425u"), LENGTHS) == ["R1_n_s0"]
    assert segments.check_schematic("int1_resistors", int1_text(LENGTHS, R1_p_s0="77.71u"), LENGTHS) == ["R1_p_s0"]
    missing = rppd("R1_p_s0", w="1u", l="155.42u")
    assert segments.check_schematic("int1_resistors", missing, LENGTHS) == ["R1_n_s0"]
    extra = int1_text(LENGTHS) + rppd("R1_p_s1", w="1u", l="155.42u")
    assert segments.check_schematic("int1_resistors", extra, LENGTHS) == ["R1_p_s1"]
    bent = int1_text(LENGTHS).replace("b=0", "b=1", 1)
    assert segments.check_schematic("int1_resistors", bent, LENGTHS) == ["R1_p_s0"]


def test_chain_output_parsed_and_checked():
    output = "Circuit: rppd chains\nchain tap = 5.12e+05\nchain 1 = 4.0e+04\n"
    assert segments.parse_chains(output, ["tap", "1"]) == {"tap": 512e3, "1": 40e3}
    with pytest.raises(RuntimeError):
        segments.parse_chains(output, ["tap", "1", "z"])
    with pytest.raises(RuntimeError):
        segments.parse_chains("chain tap = -5.12e+05\n", ["tap"])
    with pytest.raises(ValueError):
        segments.parse_chains("chain tap = garbled\n", ["tap"])


def test_leaves_hold_the_solved_segments():
    lengths, totals = segments.solve()
    values = segments.design_values()
    for group, (name, _, _) in segments.GROUPS.items():
        assert totals[group] == pytest.approx(values[name], rel=3e-4)
    for cell in segments.LEAVES:
        with open(os.path.join(ROOT, "xschem", f"{cell}.sch")) as handle:
            assert segments.check_schematic(cell, handle.read(), lengths) == [], cell
