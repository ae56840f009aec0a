import sys
from pathlib import Path

import numpy as np
import pytest
from pytest import approx

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from lane import UI  # noqa: E402
from measure import MeasureError  # noqa: E402
from supply import (  # noqa: E402
    BALANCED,
    alternation,
    label_crossings,
    least_alternation,
    strobe_phase,
    transitions,
    worst_alternation,
)

PS = 1e-12
START = 200 * PS
LATENCY = 68 * PS


# SYNTHETIC CROSSINGS

def parked(periods=2):
    """Crossings of the balanced pattern with a rise-fall skew and some pattern-bound offsets."""
    expected = transitions(BALANCED * periods)
    boundaries = np.array([n for n, _ in expected])
    rising = np.array([rise for _, rise in expected])
    offsets = 0.3 * PS * np.sin(boundaries * 1.7)
    times = START + LATENCY + boundaries * UI + np.where(rising, -0.6 * PS, 0.6 * PS) + offsets
    return times, boundaries, rising


def with_strobe(times, boundaries, rising, rise, fall, common=0.2 * PS, polarity=0.35 * PS):
    """The parked crossings moved so that the even UIs last longer than the odd ones by rise between rising
    crossings and by fall between falling crossings."""
    sign = np.where(boundaries % 2 == 0, 1.0, -1.0)
    alternating = np.where(rising, rise, fall) / 4
    return times + common + np.where(rising, polarity, -polarity) - sign * alternating


# ALTERNATION

def test_transitions_of_the_balanced_pattern():
    expected = transitions(BALANCED * 2)
    boundaries = [n for n, _ in expected]
    assert 8 not in boundaries and 16 not in boundaries and 24 not in boundaries
    assert expected[:3] == [(1, False), (2, True), (3, False)]
    assert expected[7:10] == [(9, True), (10, False), (11, True)]
    # each parity holds as many rising as falling crossings over a period
    for parity in (0, 1):
        rises = [rise for n, rise in expected if n % 2 == parity and n < 16]
        assert len(rises) == 2 * sum(rises)


@pytest.mark.parametrize("rise, fall", [(0.5 * PS, -0.3 * PS), (-0.5 * PS, 0.3 * PS), (1.4 * PS, 1.4 * PS)])
def test_alternation_known_values_both_signs(rise, fall):
    times, boundaries, rising = parked()
    shifted = with_strobe(times, boundaries, rising, rise, fall)
    result = alternation(boundaries, rising, times, shifted)
    assert result["rise"] == approx(rise, abs=1e-6 * PS)
    assert result["fall"] == approx(fall, abs=1e-6 * PS)


def test_alternation_scales_with_the_shift():
    times, boundaries, rising = parked()
    single = alternation(boundaries, rising, times, with_strobe(times, boundaries, rising, 0.4 * PS, 0.1 * PS))
    double = alternation(boundaries, rising, times, with_strobe(times, boundaries, rising, 0.8 * PS, 0.2 * PS))
    assert double["rise"] == approx(2 * single["rise"], abs=1e-6 * PS)
    assert double["fall"] == approx(2 * single["fall"], abs=1e-6 * PS)
    assert single["rise"] == approx(0.4 * PS, abs=1e-6 * PS)


def test_alternation_ignores_what_both_runs_share():
    times, boundaries, rising = parked()
    result = alternation(boundaries, rising, times, times + 0.7 * PS)
    assert result["rise"] == approx(0.0, abs=1e-6 * PS)
    assert result["fall"] == approx(0.0, abs=1e-6 * PS)
    # a polarity-bound shift moves both parities alike
    result = alternation(boundaries, rising, times, with_strobe(times, boundaries, rising, 0.0, 0.0))
    assert result["rise"] == approx(0.0, abs=1e-6 * PS)


def test_alternation_too_few_crossings_raises():
    times, boundaries, rising = parked(periods=1)
    keep = boundaries < 8
    # the first half period holds three even rises but no odd ones
    with pytest.raises(MeasureError):
        alternation(boundaries[keep], rising[keep], times[keep], times[keep])
    with pytest.raises(MeasureError):
        alternation(boundaries, rising, times, times, minimum=5)


@pytest.mark.parametrize("case", ["nan", "short", "float_labels", "moved", "list_polarity"])
def test_alternation_garbled_input_raises(case):
    times, boundaries, rising = parked()
    shifted = times.copy()
    if case == "nan":
        shifted[4] = np.nan
    elif case == "short":
        shifted = shifted[:-1]
    elif case == "float_labels":
        boundaries = boundaries + 0.5
    elif case == "moved":
        shifted[6] += UI
    elif case == "list_polarity":
        rising = rising.astype(int)
    with pytest.raises(MeasureError):
        alternation(boundaries, rising, times, shifted)


# PAIRING THE PAD'S CROSSINGS WITH THE BITS SENT

def test_label_crossings_pairs_in_time_order():
    times, boundaries, rising = parked()
    found_times, found, found_rising = label_crossings(times[rising], times[~rising],
                                                       transitions(BALANCED * 2))
    assert np.array_equal(found, boundaries)
    assert np.array_equal(found_rising, rising)
    assert found_times == approx(times)


@pytest.mark.parametrize("case", ["missing", "extra", "swapped"])
def test_label_crossings_bad_count_or_polarity_raises(case):
    times, _, rising = parked()
    rises, falls = times[rising], times[~rising]
    if case == "missing":
        rises = rises[1:]
    elif case == "extra":
        falls = np.append(falls, times[-1] + UI)
    else:
        rises, falls = falls, rises
    with pytest.raises(MeasureError):
        label_crossings(rises, falls, transitions(BALANCED * 2))


def test_label_crossings_nan_raises():
    times, _, rising = parked()
    rises = times[rising].copy()
    rises[2] = np.nan
    with pytest.raises(MeasureError):
        label_crossings(rises, times[~rising], transitions(BALANCED * 2))


# STROBE PHASE AND WORST CASE

@pytest.mark.parametrize("delay", [5 * PS, 70 * PS, 120 * PS])
def test_strobe_phase_within_two_ui(delay):
    even = START + LATENCY
    rises = even + delay + 2 * UI * np.arange(12)
    assert strobe_phase(rises, even) == approx(delay, abs=1e-6 * PS)
    # the same rises read against an odd boundary lie one UI later in the strobe's period
    assert strobe_phase(rises, even + UI) == approx((delay - UI) % (2 * UI), abs=1e-6 * PS)


def test_strobe_phase_garbled_input_raises():
    with pytest.raises(MeasureError):
        strobe_phase([], 0.0)
    with pytest.raises(MeasureError):
        strobe_phase([1 * PS, np.nan], 0.0)


def test_worst_and_least_alternation_either_order():
    small = (10 * PS, {"rise": 0.1 * PS, "fall": -0.2 * PS})
    large = (40 * PS, {"rise": 0.3 * PS, "fall": -0.9 * PS})
    for results in ([small, large], [large, small]):
        assert worst_alternation(results) == approx(0.9 * PS)
        assert least_alternation(results) == (10 * PS, approx(0.2 * PS))
    # the worse polarity of a phase decides, whatever its sign
    results = [(5 * PS, {"rise": -0.5 * PS, "fall": 0.1 * PS}), (20 * PS, {"rise": 0.3 * PS, "fall": 0.4 * PS})]
    assert least_alternation(results) == (20 * PS, approx(0.4 * PS))
    assert least_alternation(results[::-1]) == (20 * PS, approx(0.4 * PS))
    for judge in (worst_alternation, least_alternation):
        with pytest.raises(MeasureError):
            judge([])
