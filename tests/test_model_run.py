import pytest

from benches.model_run import largest_passing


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
