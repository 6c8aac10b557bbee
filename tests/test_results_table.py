import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import results_table  # noqa: E402


def test_worst_is_nearest_the_limit_in_both_orders():
    assert results_table.worst([1.0, 2.5], -3, 3) == 2.5
    assert results_table.worst([2.5, 1.0], -3, 3) == 2.5
    assert results_table.worst([-2.9, 2.5], -3, 3) == -2.9


def test_worst_of_a_lower_bound_is_the_least():
    assert results_table.worst([87.0, 64.0], 65, None) == 64.0
    assert results_table.worst([64.0, 87.0], 65, None) == 64.0


def test_worst_of_an_upper_bound_is_the_greatest():
    assert results_table.worst([0.02, 1.8], None, 0.5) == 1.8
    assert results_table.worst([1.8, 0.02], None, 0.5) == 1.8
