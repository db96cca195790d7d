import pytest

from levwake.figures import Report, add_search_range


@pytest.mark.parametrize("trials, in_range", [
    ([1, 0, 0, 1], 1),
    ([0, 0, 0, 0], 0),
    ([1, 1, 1, 1], 0),
    ([1, 1, 1, 1, 0], 0),
    ([1, 1, 1, 1, 1], 0),
    ([1, 1, 1, 0], 1),
])
def test_bit_trials_decide_the_range(trials, in_range):
    report = Report()
    add_search_range(report, [trials])
    assert report.figures == [("search_in_range", in_range)]


def test_every_search_must_be_in_range():
    report = Report()
    add_search_range(report, [[1, 0, 0, 1], [1, 1, 1, 1, 0]])
    assert report.figures == [("search_in_range", 0)]
