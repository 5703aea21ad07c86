import pytest

from boctrim.search import SearchError, bisect_crossing, bisect_threshold, widen_and_bisect


def step_at(threshold, calls=None):
    def trips(charge):
        if calls is not None:
            calls.append(charge)
        return charge >= threshold
    return trips


def test_bisection_finds_known_threshold():
    assert bisect_threshold(step_at(1234.0), 0.0, 4000.0, 10.0) == pytest.approx(1234.0, abs=10.0)


def test_bisection_resolution_is_kept():
    calls = []
    bisect_threshold(step_at(700.0, calls), 0.0, 1280.0, 10.0)
    assert len(calls) == 2 + 7


def test_swapped_sense_fails():
    with pytest.raises(SearchError):
        bisect_threshold(lambda charge: charge < 500.0, 0.0, 4000.0, 10.0)


def test_bracket_without_crossing_fails():
    with pytest.raises(SearchError):
        bisect_threshold(step_at(5000.0), 0.0, 4000.0, 10.0)
    with pytest.raises(SearchError):
        bisect_threshold(step_at(-1.0), 0.0, 4000.0, 10.0)


def test_garbled_bracket_fails():
    with pytest.raises(SearchError):
        bisect_threshold(step_at(100.0), 400.0, 100.0, 10.0)
    with pytest.raises(SearchError):
        bisect_threshold(step_at(100.0), 0.0, 400.0, 0.0)


@pytest.mark.parametrize("threshold", [150.0, 2600.0, 9000.0])
def test_widening_reaches_far_thresholds(threshold):
    found = widen_and_bisect(step_at(threshold), 1000.0, 300.0, 10.0, 20000.0)
    assert found == pytest.approx(threshold, abs=10.0)


def test_widening_stops_at_limit():
    with pytest.raises(SearchError):
        widen_and_bisect(step_at(30000.0), 1000.0, 300.0, 10.0, 20000.0)


def test_hit_without_charge_fails():
    with pytest.raises(SearchError):
        widen_and_bisect(step_at(0.0), 200.0, 300.0, 10.0, 20000.0)


def test_widening_grows_geometrically():
    calls = []
    widen_and_bisect(step_at(5000.0, calls), 1000.0, 100.0, 10.0, 30000.0)
    assert len(calls) <= 20


def side_of(crossing, calls=None, at_crossing=0.0):
    def side(x):
        if calls is not None:
            calls.append(x)
        if abs(x - crossing) < at_crossing:
            return 0
        return 1 if x > crossing else -1
    return side


@pytest.mark.parametrize("crossing", [-3.3, -0.21, 0.0, 0.37, 7.9])
def test_crossing_found_on_either_side_of_zero(crossing):
    found = bisect_crossing(side_of(crossing), 0.0, 0.5, 0.02, -20.0, 20.0)
    assert found == pytest.approx(crossing, abs=0.02)


def test_crossing_probe_at_the_crossing_ends_the_search():
    calls = []
    assert bisect_crossing(side_of(0.25, calls, 0.005), 0.0, 0.5, 0.02, -20.0, 20.0) == 0.25
    assert calls == [-0.5, 0.5, 0.0, 0.25]


def test_crossing_search_never_probes_twice():
    calls = []
    bisect_crossing(side_of(-3.3, calls), 0.0, 0.5, 0.02, -20.0, 20.0)
    assert len(calls) == len(set(calls))


def test_reversed_test_or_no_crossing_fails():
    with pytest.raises(SearchError):
        bisect_crossing(lambda x: -1 if x > 1.0 else 1, 0.0, 0.5, 0.02, -20.0, 20.0)
    with pytest.raises(SearchError):
        bisect_crossing(side_of(30.0), 0.0, 0.5, 0.02, -20.0, 20.0)
    with pytest.raises(SearchError):
        bisect_crossing(side_of(0.0), 30.0, 0.5, 0.02, -20.0, 20.0)
