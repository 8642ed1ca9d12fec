import pytest

from layout.merge_parallel import merge, rppd_bodies, value

CASE = "tests/cases/merge_fingers.spice"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def test_fingers_merge_into_one_device_with_summed_geometry():
    text, counts = merge(open(CASE).read())
    pair = [words for words in devices(text) if params(words).get("l") == "1u"]
    assert len(pair) == 1
    found = params(pair[0])
    assert value(found["w"]) == pytest.approx(6e-6)
    assert found["ng"] == "3"
    # the flipped finger's drain is the others' source
    assert value(found["ad"]) == pytest.approx(1e-12 + 5e-12 + 1e-12)
    assert value(found["as"]) == pytest.approx(2e-12 + 3e-12 + 2e-12)
    assert value(found["pd"]) == pytest.approx(4e-6 + 10e-6 + 4e-6)
    assert (counts["read"], counts["dropped"], counts["written"]) == (10, 3, 4)


def test_a_device_of_other_length_stays_apart_with_its_drain_area_on_its_drain():
    text, _ = merge(open(CASE).read())
    short = [words for words in devices(text) if params(words).get("l") == "0.5u"]
    assert len(short) == 1
    assert short[0][1:5] == ["a", "g", "b", "vdd"]
    found = params(short[0])
    assert value(found["w"]) == pytest.approx(3e-6)
    assert value(found["ad"]) == pytest.approx(1e-12)
    assert value(found["as"]) == pytest.approx(4e-12)


def test_units_merge_and_shorted_units_drop():
    text, _ = merge(open(CASE).read())
    mims = [words for words in devices(text) if "cap_cmim" in words]
    assert len(mims) == 1
    assert mims[0][1:3] == ["a", "b"]
    assert params(mims[0])["m"] == "2"


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            _, first, second, farads = line.split()
            found[tuple(sorted((first, second)))] = value(farads)
    return found


def test_resistors_pass_through():
    text, _ = merge(open(CASE).read())
    assert "X7 a b vss rppd l=10u w=0.5u" in text
    assert text.count(".subckt") == 1 and text.count(".ends") == 1


def test_a_capacitor_only_node_keeps_its_capacitors_and_is_held_to_vss():
    text, counts = merge(open(CASE).read())
    found = capacitors(text)
    assert counts["floating_nodes"] == 1
    assert found[("a", "body")] == pytest.approx(2e-15)
    assert found[("b", "body")] == pytest.approx(2e-15)
    assert found[("a", "b")] == pytest.approx(1.5e-15)
    holds = [line.split() for line in text.splitlines() if line.startswith("R")]
    assert holds == [["Rf0", "body", "vss", "1e+09"]]


def test_a_capacitor_only_node_without_vss_fails():
    with pytest.raises(ValueError, match="no vss"):
        merge(".subckt c a b\nX0 a b cap_cmim l=6u w=6u\nC0 a f 1f\nC1 f b 1f\n.ends\n")


def test_a_small_coupling_goes_to_ground_at_both_ends():
    found = capacitors(merge(open(CASE).read())[0])
    assert ("a", "g") not in found
    # 0.5 fF is under 1% of a's 54 fF, the smaller total, so each end keeps it to vss
    assert found[("g", "vss")] == pytest.approx(200.5e-15)
    assert found[("a", "vss")] == pytest.approx(50.5e-15)
    assert found[("b", "vss")] == pytest.approx(30e-15)


def test_an_unknown_model_fails():
    with pytest.raises(ValueError, match="unknown model"):
        merge(".subckt c a b\nX0 a b npn13G2 le=1u\n.ends\n")


def test_a_garbled_line_fails():
    with pytest.raises(ValueError):
        merge(".subckt c a b\nX0 a b a b sg13_lv_nmos w=2q l=1u\n.ends\n")
    with pytest.raises(ValueError, match="unexpected line"):
        merge(".subckt c a b\nM0 a b a b nmos\n.ends\n")
    with pytest.raises(ValueError, match="no .ends"):
        merge(".subckt c a b\nX0 a b cap_cmim l=6u w=6u\n")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge(open(tmp_path / "absent.spice").read())


# RESISTOR BODIES
SEGMENTS = """.subckt pair a b c d e vss
X1 a b vss rppd l=100u w=0.5u
X2 c d vss rppd l=100u w=0.5u
C0 body1 body2 4f
C1 body1 vss 10f
C2 body1 e 2f
C3 body2 vss 12f
C4 a vss 20f
C5 b vss 20f
C6 c vss 20f
C7 d vss 20f
C8 e vss 20f
.ends
"""
BODIES = {"body1": ("a", "b"), "body2": ("c", "d")}


def test_body_couplings_split_between_their_own_terminals():
    text, counts = merge(SEGMENTS, bodies=BODIES)
    found = capacitors(text)
    for pair in (("a", "c"), ("a", "d"), ("b", "c"), ("b", "d")):
        assert found[pair] == pytest.approx(1e-15)
    assert found[("a", "e")] == pytest.approx(1e-15)
    assert found[("b", "e")] == pytest.approx(1e-15)
    assert ("a", "b") not in found and ("c", "d") not in found and ("c", "e") not in found
    # the substrate part stays on the body, which no longer loads anything
    assert found[("body1", "vss")] == pytest.approx(10e-15)
    assert found[("body2", "vss")] == pytest.approx(12e-15)
    assert ("body1", "body2") not in found and ("body1", "e") not in found
    assert counts["bodies"] == 2 and counts["floating_nodes"] == 2


def test_a_body_on_a_device_or_without_capacitance_fails():
    with pytest.raises(ValueError, match="on device terminals"):
        merge(SEGMENTS, bodies={**BODIES, "a": ("c", "d")})
    with pytest.raises(ValueError, match="no capacitance"):
        merge(SEGMENTS, bodies={**BODIES, "body3": ("a", "b")})


EXT = """scale 1000 1 0.5
device rsubckt rppd 200 400 201 401 w=100 l=2000 "label9x" "a_200_400#" 0 0 "a_200_9000#" 100 8600,372 "label0x" 100 8600,372
device rsubckt rppd 400 400 401 401 w=100 l=2000 "label9x" "a_400_400#" 0 0 "label9x" 200 8600,372 "label9x" 0 0
"""
MAGIC = """.subckt flat
X0 a_200_9000# label0x label9x rppd l=10u w=0.5u
X1 label9x label9x label9x rppd l=10u w=0.5u
C0 a_200_400# a_400_400# 1f
.ends
"""
EXTRACTED = """.subckt cell t vss
X0 net_1_45 t vss rppd l=10u w=0.5u
X1 vss vss vss rppd l=10u w=0.5u
Cw0 net_1_2 net_2_2 1e-15
.ends
"""


def test_bodies_are_found_from_their_resistors_in_the_ext():
    assert rppd_bodies(EXT, MAGIC, EXTRACTED) == {"net_1_2": ("net_1_45", "t"), "net_2_2": ("vss", "vss")}


def test_inconsistent_extraction_files_fail():
    with pytest.raises(ValueError, match="not net_1_45"):
        rppd_bodies(EXT, MAGIC, EXTRACTED.replace("net_1_45", "net_1_46"))
    with pytest.raises(ValueError, match="resistors in Magic's netlist"):
        rppd_bodies(EXT, MAGIC, EXTRACTED.replace("X1 vss vss vss rppd l=10u w=0.5u\n", ""))
    with pytest.raises(ValueError, match="differs"):
        rppd_bodies(EXT, MAGIC, EXTRACTED.replace("X1 vss vss vss rppd l=10u", "X1 vss vss vss rppd l=12u"))
    with pytest.raises(ValueError, match="substrate, a body and two terminals"):
        rppd_bodies(EXT.replace(' "label9x" 0 0\n', "\n"), MAGIC, EXTRACTED)
    with pytest.raises(ValueError, match="no scale"):
        rppd_bodies(EXT.replace("scale 1000 1 0.5\n", ""), MAGIC, EXTRACTED)
    with pytest.raises(ValueError, match="share the body"):
        rppd_bodies(EXT.replace("a_400_400#", "a_200_400#"), MAGIC, EXTRACTED)
    with pytest.raises(ValueError, match="on no resistor"):
        rppd_bodies(EXT.replace('"label0x"', '"label5x"'), MAGIC, EXTRACTED)
