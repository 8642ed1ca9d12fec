import pytest

from benches.model_run import Resets, largest_inputs, largest_passing, sweep_levels


def test_largest_passing_stops_at_the_first_failure():
    levels = [0.85, 0.86, 0.87, 0.88, 0.89]
    assert largest_passing(levels, lambda level: level < 0.875) == 0.87
    # a pass above a failure never counts
    assert largest_passing(levels, lambda level: level != 0.86) == 0.85
    assert largest_passing(levels, lambda level: True) == 0.89
    assert largest_passing(levels, lambda level: False) is None


def test_largest_passing_runs_no_level_past_a_failure():
    tried = []

    def passes(level):
        tried.append(level)
        return level < 0.87

    largest_passing([0.85, 0.86, 0.87, 0.88], passes)
    assert tried == [0.85, 0.86, 0.87]


def test_largest_passing_needs_rising_levels():
    for levels in ([], [0.9, 0.85], [0.85, 0.85]):
        with pytest.raises(ValueError):
            largest_passing(levels, lambda level: True)


def test_sweep_stops_at_the_first_reset_in_the_record():
    resets = {0.85: Resets(0, 0), 0.86: Resets(1, 0), 0.87: Resets(1, 0), 0.88: Resets(2, 1), 0.89: Resets(0, 0)}
    levels = sorted(resets)
    found = sweep_levels(levels, resets.get)
    assert sorted(found) == [0.85, 0.86, 0.87, 0.88]
    # a start-up reset counts from enable, not in the record
    assert largest_inputs(levels, found) == (0.85, 0.87)


def test_largest_inputs_when_the_first_level_fails():
    levels = [0.85, 0.86]
    found = sweep_levels(levels, lambda level: Resets(3, 2))
    assert largest_inputs(levels, found) == (None, None)
