import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..'))

from benches.integrator_stability_post import open_loops  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), 'cases')


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_schematic_breaks_once_per_device():
    text = open_loops(read('ota_break_schematic.spice'), 'ota1')
    assert 'XMP1 x1 vip_g tail tail' in text
    assert 'XMP2 x2 vin_g tail tail' in text
    assert 'XMN3 vop_d x1 vss vss' in text
    assert 'XCC1 z1 vop_d cap_cmim' in text
    # the CM sense stays on the outputs
    assert 'XRS1 vop cms vss rppd' in text
    assert 'XCS2 von cms cap_cmim' in text


def test_extraction_breaks_every_finger_either_way_round():
    text = open_loops(read('ota_break_extracted.spice'), 'ota1')
    assert 'X1 x1 vip_g tail tail' in text
    assert 'X2 tail vip_g x1 tail' in text
    assert 'X5 vdd ibias vop_d vdd' in text
    assert 'X6 von_d ibias vdd vdd' in text
    assert 'C1 vop 0 1.5f' in text


def test_one_sided_break_fails():
    text = read('ota_break_extracted.spice').replace('X2 tail vip x1 tail', 'X2 tail vcmref x1 tail')
    with pytest.raises(SystemExit):
        open_loops(text, 'ota1')


def test_missing_cell_fails():
    with pytest.raises(SystemExit):
        open_loops(read('ota_break_schematic.spice'), 'ota2')
