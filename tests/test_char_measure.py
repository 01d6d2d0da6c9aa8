# Measurement tests

import math

import pytest

from char.measure import (FALL, RISE, MeasureError, bisect, charge, crossing, delay, greatest, index_at, least,
                          mean, settled, transition, value_at)

NS, PS = 1e-9, 1e-12

# A rail-to-rail rise of 1.2 V from 1 ns to 2 ns and its fall from 3 ns to 4 ns
RAMP_TIME = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS, 5 * NS]
RAMP_VALUES = [0.0, 0.0, 1.2, 1.2, 0.0, 0.0]


def peak(top):
    # Make a wave that rises to top at 1 ns and falls back
    return [0.0, 1 * NS, 2 * NS], [0.0, top, 0.0]


@pytest.mark.parametrize("top, found", [(0.6 - 1e-6, False), (0.6 + 1e-6, True)], ids=["short", "past"])
def test_crossing_needs_the_wave_to_reach_the_level(top, found):
    time, values = peak(top)
    if found:
        assert 0 < crossing(time, values, 0.6, RISE) < 1 * NS
        assert 1 * NS < crossing(time, values, 0.6, FALL) < 2 * NS
    else:
        with pytest.raises(MeasureError):
            crossing(time, values, 0.6, RISE)
        with pytest.raises(MeasureError):
            crossing(time, values, 0.6, FALL)


def test_crossing_is_interpolated_between_points():
    assert crossing(RAMP_TIME, RAMP_VALUES, 0.6, RISE) == pytest.approx(1.5 * NS)
    assert crossing(RAMP_TIME, RAMP_VALUES, 0.3, FALL) == pytest.approx(3.75 * NS)


@pytest.mark.parametrize("before, found", [(1.5 * NS - 1 * PS, False), (1.5 * NS + 1 * PS, True)],
                         ids=["ends-1ps-before", "ends-1ps-after"])
def test_crossing_past_the_window_end_is_not_found(before, found):
    if found:
        assert crossing(RAMP_TIME, RAMP_VALUES, 0.6, RISE, before=before) == pytest.approx(1.5 * NS)
    else:
        with pytest.raises(MeasureError):
            crossing(RAMP_TIME, RAMP_VALUES, 0.6, RISE, before=before)


@pytest.mark.parametrize("after, found", [(1.5 * NS - 1 * PS, True), (1.5 * NS + 1 * PS, False)],
                         ids=["starts-1ps-before", "starts-1ps-after"])
def test_crossing_before_the_window_start_is_not_found(after, found):
    if found:
        assert crossing(RAMP_TIME, RAMP_VALUES, 0.6, RISE, after=after) == pytest.approx(1.5 * NS)
    else:
        with pytest.raises(MeasureError):
            crossing(RAMP_TIME, RAMP_VALUES, 0.6, RISE, after=after)


@pytest.mark.parametrize("time, values, sense", [([0.0, 1.0], [0.0, 1.0], "up"), ([0.0], [0.0], RISE),
                                                 ([0.0, 1.0], [0.0], RISE)],
                         ids=["no-such-sense", "one-point", "values-short"])
def test_crossing_of_a_bad_wave_fails(time, values, sense):
    with pytest.raises(MeasureError):
        crossing(time, values, 0.5, sense)


def test_delay_runs_from_source_to_the_next_target_crossing():
    # Make the target fall 1 ns after the source rises
    time = [0.0, 1 * NS, 2 * NS, 3 * NS]
    source = [0.0, 0.0, 1.2, 1.2]
    target = [3.3, 3.3, 3.3, 0.0]
    taken, start = delay(time, source, target, 0.6, 1.65, RISE, FALL)
    assert taken == pytest.approx(1 * NS)
    assert start == pytest.approx(1.5 * NS)


def test_delay_is_negative_when_the_target_leads_the_source():
    # Make the target fall 0.5 ns before the source's midpoint, as a down-shifter does on a slow input
    time = [0.0, 1 * NS, 2 * NS, 3 * NS]
    source = [0.0, 0.0, 0.0, 1.2]
    target = [3.3, 3.3, 0.0, 0.0]
    taken, start = delay(time, source, target, 0.6, 1.65, RISE, FALL)
    assert start == pytest.approx(2.5 * NS)
    assert taken == pytest.approx(-1 * NS)


def test_delay_ignores_a_target_crossing_before_the_window():
    time = [0.0, 1 * NS, 2 * NS, 3 * NS]
    source = [0.0, 0.0, 0.0, 1.2]
    target = [3.3, 0.0, 0.0, 0.0]
    with pytest.raises(MeasureError):
        delay(time, source, target, 0.6, 1.65, RISE, FALL, after=1.5 * NS)


@pytest.mark.parametrize("sense", [RISE, FALL])
def test_transition_of_a_ramp_is_twenty_to_eighty_percent(sense):
    # Take 0.24 V to 0.96 V of a 1.2 V swing over 1 ns: 0.6 ns either way
    assert transition(RAMP_TIME, RAMP_VALUES, 0.0, 1.2, sense) == pytest.approx(0.6 * NS)


def test_transition_uses_the_window():
    # Keep the window to the fall, so that the rise before it is not taken
    assert transition(RAMP_TIME, RAMP_VALUES, 0.0, 1.2, FALL, after=2.5 * NS) == pytest.approx(0.6 * NS)
    with pytest.raises(MeasureError):
        transition(RAMP_TIME, RAMP_VALUES, 0.0, 1.2, RISE, after=2.5 * NS)


def test_transition_of_a_swing_without_height_fails():
    with pytest.raises(MeasureError):
        transition(RAMP_TIME, RAMP_VALUES, 1.2, 1.2, RISE)


@pytest.mark.parametrize("when, index", [(0.0, 0), (1.5 * NS, 1), (2 * NS, 2), (5 * NS, 5), (5 * NS + 1e-15, 5)],
                         ids=["start", "between", "on-a-point", "end", "within-end-slack"])
def test_index_at_gives_the_last_point_at_or_before(when, index):
    assert index_at(RAMP_TIME, when) == index


@pytest.mark.parametrize("when", [-1e-15, 5 * NS + 1e-14], ids=["before-start", "past-end-slack"])
def test_index_outside_the_wave_fails(when):
    with pytest.raises(MeasureError):
        index_at(RAMP_TIME, when)


def test_value_at_interpolates_and_holds_the_last_point():
    assert value_at(RAMP_TIME, RAMP_VALUES, 1.25 * NS) == pytest.approx(0.3)
    assert value_at(RAMP_TIME, RAMP_VALUES, 3.5 * NS) == pytest.approx(0.6)
    assert value_at(RAMP_TIME, RAMP_VALUES, 5 * NS) == 0.0


def test_charge_of_a_trapezoid():
    # Rise for 1 s, hold 2 A for 1 s, fall for 1 s: 1 + 2 + 1 C
    time = [0.0, 1.0, 2.0, 3.0]
    current = [0.0, 2.0, 2.0, 0.0]
    assert charge(time, current, 0.0, 3.0) == pytest.approx(4.0)


def test_charge_takes_off_the_standing_current():
    # Take off the 1 A that still flows at 3.5 s; the window's ends fall between points
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    current = [1.0, 3.0, 3.0, 1.0, 1.0]
    assert charge(time, current, 0.5, 3.5) == pytest.approx(0.5 * (1 + 2) / 2 + 1 * 2 + 1 * 2 / 2)


@pytest.mark.parametrize("start, stop", [(1.0, 1.0), (2.0, 1.0)], ids=["empty", "reversed"])
def test_charge_over_an_empty_window_fails(start, stop):
    with pytest.raises(MeasureError):
        charge([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], start, stop)


def test_mean_of_a_trapezoid():
    # Rise to 2 V over 1 s, hold for 1 s, fall over 1 s: 4 V s over 3 s
    assert mean([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 0.0], 0.0, 3.0) == pytest.approx(4.0 / 3.0)


def test_mean_of_a_window_between_points():
    # Average the ramp from 1.25 ns to 1.75 ns, whose ends fall between points
    assert mean(RAMP_TIME, RAMP_VALUES, 1.25 * NS, 1.75 * NS) == pytest.approx(0.6)


@pytest.mark.parametrize("start, stop", [(1.0, 1.0), (2.0, 1.0)], ids=["empty", "reversed"])
def test_mean_over_an_empty_window_fails(start, stop):
    with pytest.raises(MeasureError):
        mean([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], start, stop)


def test_mean_of_a_wave_short_of_values_fails():
    with pytest.raises(MeasureError):
        mean([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 2.0)


@pytest.mark.parametrize("value, inside", [(0.75 + 1e-6, True), (0.75 - 1e-6, False), (1.25 - 1e-6, True),
                                           (1.25 + 1e-6, False)],
                         ids=["low-inside", "low-outside", "high-inside", "high-outside"])
def test_settled_within_its_tolerance(value, inside):
    assert settled([0.0, 1.0], [value, value], 1.0, 0.25, 1.0) is inside


@pytest.mark.parametrize("values, found", [([("a", 2.0), ("b", 1.0)], ("a", 2.0)),
                                           ([("a", 1.0), ("b", 2.0)], ("b", 2.0)),
                                           ([("a", -1.0), ("b", -1.0)], ("a", -1.0))],
                         ids=["larger-first", "larger-last", "tie-takes-first"])
def test_greatest(values, found):
    assert greatest(values) == found


@pytest.mark.parametrize("values, found", [([("a", 2.0), ("b", 1.0)], ("b", 1.0)),
                                           ([("a", 1.0), ("b", 2.0)], ("a", 1.0)),
                                           ([("a", -1.0), ("b", -1.0)], ("a", -1.0))],
                         ids=["larger-first", "larger-last", "tie-takes-first"])
def test_least(values, found):
    assert least(values) == found


@pytest.mark.parametrize("pick", [greatest, least])
@pytest.mark.parametrize("values", [[], [("a", 1.0), ("b", math.nan)], [("a", math.inf)]], ids=["empty", "nan", "inf"])
def test_pick_from_no_figures_fails(pick, values):
    with pytest.raises(MeasureError):
        pick(values)


def threshold(level):
    # Make a cell that converts from a level up
    return lambda volts: volts >= level


@pytest.mark.parametrize("low, high, level, lowest", [
    (0.4, 1.2, 0.73, 0.73), (0.4, 1.2, 0.7300001, 0.74), (0.4, 1.2, 0.7299999, 0.73), (0.4, 1.2, 0.41, 0.41),
    (0.4, 1.2, 1.2, 1.2), (0.4, 1.08, 0.4000001, 0.41), (0.4, 1.32, 0.9, 0.9)],
    ids=["on-grid", "just-past-grid", "just-before-grid", "one-step-up", "at-top", "odd-steps", "ninety-two-steps"])
def test_bisect_finds_the_lowest_converting_level(low, high, level, lowest):
    found, trials, below = bisect(threshold(level), low, high, 0.01)
    assert found == pytest.approx(lowest, abs=1e-9)
    assert not below
    assert len(trials) <= math.ceil(math.log2(round((high - low) / 0.01))) + 2


def test_bisect_records_each_trial_top_and_bottom_first():
    _, trials, _ = bisect(threshold(0.73), 0.4, 1.2, 0.01)
    assert trials[:2] == [(1.2, True), (0.4, False)]
    assert (0.73, True) in trials and (0.72, False) in trials


def test_bisect_reports_a_level_below_the_range():
    found, trials, below = bisect(threshold(0.2), 0.4, 1.2, 0.01)
    assert (found, below) == (0.4, True)
    assert trials == [(1.2, True), (0.4, True)]


def test_bisect_fails_when_the_top_does_not_convert():
    with pytest.raises(MeasureError):
        bisect(threshold(1.2000001), 0.4, 1.2, 0.01)


# A converts() that counts converting edges and returns 1 is no decision either
@pytest.mark.parametrize("answer", [None, "yes", 0.5, 1], ids=["none", "word", "half", "one-edge-of-three"])
def test_bisect_fails_on_a_trial_that_decides_nothing(answer):
    with pytest.raises(MeasureError):
        bisect(lambda volts: answer, 0.4, 1.2, 0.01)


@pytest.mark.parametrize("low, high, resolution", [(0.4, 1.205, 0.01), (0.4, 1.2, 0.03), (1.2, 0.4, 0.01),
                                                   (0.4, 1.2, 0.0)],
                         ids=["half-step-over", "steps-of-thirty-mv", "reversed", "no-resolution"])
def test_bisect_fails_on_a_range_of_no_whole_steps(low, high, resolution):
    with pytest.raises(MeasureError):
        bisect(threshold(0.73), low, high, resolution)
