import os

import pytest

from model import rppd_segments as segments

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def rppd(name, w="0.5u", l="68.845u", b="0"):
    return f"C {{sg13g2_pr/rppd.sym}} 0 0 0 0 {{name={name}\nw={w}\nl={l}\nmodel=rppd\nbody=vss\nb={b}\nm=1\n}}\n"


def int1_text(lengths, **changes):
    text = ""
    for member in ("p", "n"):
        for copy in range(3):
            name = f"R1_{member}_s0_{copy}"
            text += rppd(name, w="0.5u", l=changes.get(name, f"{lengths['1']}u"))
    return text


LENGTHS = {"tap": 251.785, "c": 58.675, "th": 68.845, "1": 236.03, "2": 261.965, "z": 15.19, "pd": 248.495}


def test_schematic_sizes_known_answer():
    found = segments.schematic_resistors(rppd("Rth_p_s0") + rppd("R2_n_s0", w="1e-6", l="172.505u"))
    assert found["Rth_p_s0"] == pytest.approx({"w": 0.5, "l": 68.845, "b": 0})
    assert found["R2_n_s0"] == pytest.approx({"w": 1.0, "l": 172.505, "b": 0})


def test_schematic_with_expression_or_twice_named_raises():
    with pytest.raises(ValueError):
        segments.schematic_resistors(rppd("R1_p_s0", l="{rppd_length(int1_r1)}"))
    with pytest.raises(ValueError):
        segments.schematic_resistors(rppd("R1_p_s0") + rppd("R1_p_s0"))


def test_check_flags_each_wrong_instance():
    assert segments.check_schematic("int1_resistors", int1_text(LENGTHS), LENGTHS) == []
    # a length within half a grid step passes, a whole step or a factor of 2 does not
    assert segments.check_schematic("int1_resistors", int1_text(LENGTHS, R1_n_s0_1="236.032u"), LENGTHS) == []
    assert segments.check_schematic("int1_resistors", int1_text(LENGTHS, R1_n_s0_1="236.035u"),
                                    LENGTHS) == ["R1_n_s0_1"]
    assert segments.check_schematic("int1_resistors", int1_text(LENGTHS, R1_p_s0_2="118.015u"),
                                    LENGTHS) == ["R1_p_s0_2"]
    missing = int1_text(LENGTHS).split("C {", 3)
    assert segments.check_schematic("int1_resistors", "C {" + "C {".join(missing[2:]), LENGTHS) == ["R1_p_s0_0"]
    extra = int1_text(LENGTHS) + rppd("R1_p_s0_3", w="0.5u", l="236.03u")
    assert segments.check_schematic("int1_resistors", extra, LENGTHS) == ["R1_p_s0_3"]
    single = rppd("R1_p_s0", w="0.5u", l="236.03u") + int1_text(LENGTHS)
    assert segments.check_schematic("int1_resistors", single, LENGTHS) == ["R1_p_s0"]
    wide = int1_text(LENGTHS).replace("w=0.5u", "w=1u", 1)
    assert segments.check_schematic("int1_resistors", wide, LENGTHS) == ["R1_p_s0_0"]
    bent = int1_text(LENGTHS).replace("b=0", "b=1", 1)
    assert segments.check_schematic("int1_resistors", bent, LENGTHS) == ["R1_p_s0_0"]


def test_segment_names_known_answer():
    assert segments.segment_names("tap", "p0", 2, 1) == ["Rtap_p0_s0", "Rtap_p0_s1"]
    assert segments.segment_names("1", "n", 2, 2) == ["R1_n_s0_0", "R1_n_s0_1", "R1_n_s1_0", "R1_n_s1_1"]


def test_chain_deck_puts_parallel_segments_between_one_pair_of_nodes():
    deck = segments.chain_deck({"1": (0.5, [236.03], 3)})
    lines = [line for line in deck.splitlines() if line.startswith("xr")]
    assert len(lines) == 3
    assert {tuple(line.split()[1:3]) for line in lines} == {("a0", "0")}


# RATIOS
def test_every_ratio_shares_one_width():
    assert segments.RATIOS
    assert segments.ratio_width_errors() == []


def test_ratio_of_two_widths_is_reported():
    groups = {"tap": ("fir_rtap", 0.5, 4, 1), "1": ("int1_r1", 1.0, 1, 1), "c": ("fir_rc", 0.5, 2, 1)}
    errors = segments.ratio_width_errors({"full_scale": ("tap", "1"), "nrz": ("tap", "c")}, groups)
    assert len(errors) == 1 and errors[0].startswith("full_scale: widths differ")


def test_threshold_and_zero_ratios_are_declared():
    declared = {tuple(sorted(members)) for members in segments.RATIOS.values()}
    for members in (("2", "c"), ("2", "th"), ("c", "th"), ("2", "z"), ("1", "tap")):
        assert tuple(sorted(members)) in declared, members


def test_r2_at_another_width_breaks_every_ratio_it_is_in():
    groups = dict(segments.GROUPS, **{"2": ("int2_r2", 1.0, 1, 1)})
    failed = {error.split(":")[0] for error in segments.ratio_width_errors(groups=groups)}
    assert failed == {ratio for ratio, members in segments.RATIOS.items() if "2" in members}
    assert {"threshold_scale", "threshold_pair", "zero"} <= failed


def test_ratio_with_a_missing_group_fails():
    groups = {"tap": ("fir_rtap", 0.5, 4, 1)}
    assert segments.ratio_width_errors({"full_scale": ("tap", "1")}, groups) == ["full_scale: no group 1"]
    assert segments.ratio_width_errors({"alone": ("tap",)}, groups) == ["alone: fewer than two groups"]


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
    for group, (name, _, _, _) in segments.GROUPS.items():
        assert totals[group] == pytest.approx(values[name], rel=3e-4)
    for cell in segments.LEAVES:
        with open(os.path.join(ROOT, "xschem", f"{cell}.sch")) as handle:
            assert segments.check_schematic(cell, handle.read(), lengths) == [], cell
