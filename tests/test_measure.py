import math

import numpy as np
import pytest

from measure import (
    MeasureError,
    crossings,
    duty_cycle,
    edge_offsets,
    frequency,
    mean_power,
    read_table,
    settled_tail,
    three_sigma,
    undershoot_extreme,
    worst,
)

PS = 1e-12
NS = 1e-9
VDD = 0.7


def clock(rises, falls, stop, step=1 * PS, edge=10 * PS):
    """Sampled 0 to VDD clock with linear edges centred on the given times."""
    knots = [(0.0, 0.0)]
    for rise in rises:
        knots += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD)]
    for fall in falls:
        knots += [(fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    knots.sort()
    knots.append((stop, knots[-1][1]))
    knot_time, knot_value = zip(*knots)

    # Offset the grid so no sample sits on an edge centre
    time = np.arange(0.37 * PS, stop, step)
    return time, np.interp(time, knot_time, knot_value)


def square(period, duty, cycles, first=100 * PS):
    rises = first + period * np.arange(cycles)
    falls = rises + duty * period
    time, value = clock(rises, falls, stop=first + cycles * period)
    return time, value, rises, falls


# FREQUENCY AND DUTY

def test_square_5ghz_37_percent():
    time, value, _, _ = square(200 * PS, 0.37, cycles=20)
    assert frequency(time, value, VDD / 2) == pytest.approx(5.0e9, rel=1e-9)
    assert duty_cycle(time, value, VDD / 2) == pytest.approx(0.37, abs=1e-9)


def test_rise_and_fall_lists_differ():
    time, value, rises, falls = square(200 * PS, 0.37, cycles=10)
    rising = crossings(time, value, VDD / 2, "rise")
    falling = crossings(time, value, VDD / 2, "fall")
    np.testing.assert_allclose(rising, rises, rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(falling, falls, rtol=0, atol=1e-6 * PS)
    assert falling[0] - rising[0] == pytest.approx(74 * PS, abs=1e-6 * PS)


def test_2p5ghz_is_not_read_as_5ghz():
    time, value, _, _ = square(400 * PS, 0.5, cycles=12)
    assert frequency(time, value, VDD / 2) == pytest.approx(2.5e9, rel=1e-9)
    assert duty_cycle(time, value, VDD / 2) == pytest.approx(0.5, abs=1e-9)


def test_sine_duty_above_half_amplitude():
    # Above half amplitude a sine spends exactly a third of its period
    time = np.arange(0.0, 4 * NS, 0.5 * PS)
    value = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * 5.0e9 * time)
    level = VDD / 2 + VDD / 4
    assert frequency(time, value, level) == pytest.approx(5.0e9, rel=1e-6)
    assert duty_cycle(time, value, level) == pytest.approx(1 / 3, abs=1e-4)


def test_start_skips_earlier_edges():
    slow = 200 * PS + 400 * PS * np.arange(10)
    fast = 4 * NS + 200 * PS * np.arange(20)
    rises = np.concatenate((slow, fast))
    falls = np.concatenate((slow + 100 * PS, fast + 50 * PS))
    time, value = clock(rises, falls, stop=8 * NS)
    assert frequency(time, value, VDD / 2, start=3.9 * NS) == pytest.approx(5.0e9, rel=1e-9)
    assert duty_cycle(time, value, VDD / 2, start=3.9 * NS) == pytest.approx(0.25, abs=1e-9)
    assert frequency(time, value, VDD / 2, start=0.0) < 4.0e9


def test_too_few_edges_raise():
    time, value, _, _ = square(200 * PS, 0.5, cycles=2)
    with pytest.raises(MeasureError):
        frequency(time, value, VDD / 2)
    with pytest.raises(MeasureError):
        duty_cycle(time, value, VDD / 2)
    time, value, _, _ = square(200 * PS, 0.5, cycles=10)
    with pytest.raises(MeasureError):
        frequency(time, value, VDD / 2, start=time[-1])


# CROSSINGS

def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0 * NS])
    assert crossings(time, [0.0, VDD], VDD / 4, "rise") == pytest.approx([0.25 * NS])
    assert crossings(time, [VDD, 0.0], VDD / 4, "fall") == pytest.approx([0.75 * NS])
    assert crossings(time, [0.0, VDD], VDD / 4, "fall").size == 0


def test_sample_on_level_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    assert list(crossings(time, [0.0, 0.35, 0.7, 0.7], 0.35, "rise")) == [1.0 * NS]
    assert list(crossings(time, [0.0, 0.35, 0.35, 0.7], 0.35, "rise")) == [1.0 * NS]
    assert list(crossings(time, [0.7, 0.35, 0.0, 0.0], 0.35, "fall")) == [1.0 * NS]

    # Interpolating onto this sample would round to 13.300000000000002 ps
    time = np.array([0.0, 1.37, 13.3, 20.0]) * PS
    assert list(crossings(time, [0.0, 0.1, 0.35, 0.7], 0.35, "rise")) == [time[2]]


def test_touching_the_level_is_no_crossing():
    time = np.array([0.0, 1.0, 2.0]) * NS
    for edge in ("rise", "fall"):
        assert crossings(time, [0.0, 0.35, 0.0], 0.35, edge).size == 0
        assert crossings(time, [0.7, 0.35, 0.7], 0.35, edge).size == 0


@pytest.mark.parametrize(
    "time, value, edge",
    [
        ([0.0, 1.0], [0.0, 1.0], "both"),
        ([0.0, 1.0], [0.0, 1.0], "Rise"),
        ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
        ([0.0], [0.0], "rise"),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rise"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
        ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], "rise"),
    ],
)
def test_crossings_bad_input_raises(time, value, edge):
    with pytest.raises(MeasureError):
        crossings(time, value, 0.5, edge)


# PHASE

REFERENCE = 1 * NS + 3.2 * NS * np.arange(20)


def test_late_feedback_is_positive():
    feedback = REFERENCE + 20 * PS
    np.testing.assert_allclose(edge_offsets(REFERENCE, feedback), 20 * PS, rtol=0, atol=1e-6 * PS)


def test_early_feedback_is_negative():
    feedback = REFERENCE - 20 * PS
    np.testing.assert_allclose(edge_offsets(REFERENCE, feedback), -20 * PS, rtol=0, atol=1e-6 * PS)


def test_missing_feedback_edge_raises():
    feedback = np.delete(REFERENCE + 20 * PS, 7)
    with pytest.raises(MeasureError):
        edge_offsets(REFERENCE, feedback)


def test_extra_feedback_edge_raises():
    feedback = np.sort(np.append(REFERENCE + 20 * PS, REFERENCE[7] + 60 * PS))
    with pytest.raises(MeasureError):
        edge_offsets(REFERENCE, feedback)


def test_drifting_feedback_raises():
    feedback = REFERENCE[0] + 3.0 * NS * np.arange(20)
    with pytest.raises(MeasureError):
        edge_offsets(REFERENCE, feedback)


def test_feedback_beyond_reference_raises():
    feedback = np.append(REFERENCE + 20 * PS, REFERENCE[-1] + 2.0 * NS)
    with pytest.raises(MeasureError):
        edge_offsets(REFERENCE, feedback)


@pytest.mark.parametrize(
    "reference, feedback",
    [
        ([], [1.0 * NS]),
        ([1.0 * NS, 4.2 * NS], []),
        ([1.0 * NS], [1.0 * NS]),
        ([4.2 * NS, 1.0 * NS], [1.0 * NS]),
    ],
)
def test_edge_offsets_bad_input_raises(reference, feedback):
    with pytest.raises(MeasureError):
        edge_offsets(reference, feedback)


# POWER

POWER_TIME = 10 * PS * np.arange(1001)


def test_constant_current_power():
    current = np.full(POWER_TIME.size, 1e-3)
    assert mean_power(POWER_TIME, current, VDD, 1.234 * NS, 8.765 * NS) == pytest.approx(0.7e-3, rel=1e-12)
    supply = np.full(POWER_TIME.size, VDD)
    assert mean_power(POWER_TIME, current, supply, 0.0, 10 * NS) == pytest.approx(0.7e-3, rel=1e-12)


def test_current_in_second_half_reads_half():
    # The step ramps between 5.00 and 5.01 ns, centred in a window with unaligned ends
    current = np.where(np.arange(POWER_TIME.size) > 500, 1e-3, 0.0)
    assert mean_power(POWER_TIME, current, VDD, 2.005 * NS, 8.005 * NS) == pytest.approx(0.35e-3, rel=1e-9)


def test_power_window_ends_are_interpolated():
    # Trapezoids are exact for a ramp, so the mean is the current at the window centre
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    current = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-3
    assert mean_power(time, current, VDD, 0.25 * NS, 2.5 * NS) == pytest.approx(VDD * 1.375e-3, rel=1e-12)


def test_power_keeps_sign():
    current = np.full(POWER_TIME.size, -1e-3)
    assert mean_power(POWER_TIME, current, VDD, 1 * NS, 2 * NS) == pytest.approx(-0.7e-3, rel=1e-12)


@pytest.mark.parametrize(
    "start, stop",
    [
        (-1 * NS, 5 * NS),
        (5 * NS, 11 * NS),
        (20 * NS, 30 * NS),
        (5 * NS, 5 * NS),
        (6 * NS, 5 * NS),
    ],
)
def test_power_window_outside_or_empty_raises(start, stop):
    current = np.full(POWER_TIME.size, 1e-3)
    with pytest.raises(MeasureError):
        mean_power(POWER_TIME, current, VDD, start, stop)


def test_power_supply_length_mismatch_raises():
    current = np.full(POWER_TIME.size, 1e-3)
    with pytest.raises(MeasureError):
        mean_power(POWER_TIME, current, np.full(10, VDD), 1 * NS, 2 * NS)


# STATISTICS

def test_three_sigma_zero_mean():
    errors = [1.0, -1.0, 1.0, -1.0]
    expected = 3 * math.sqrt(4 / 3)
    assert three_sigma(errors) == pytest.approx(expected, rel=1e-12)

    # Taking magnitudes first would read mean 1 and spread 0
    magnitudes = np.abs(errors)
    mistaken = magnitudes.mean() + 3 * magnitudes.std(ddof=1)
    assert mistaken == pytest.approx(1.0)
    assert three_sigma(errors) != pytest.approx(mistaken)


@pytest.mark.parametrize(
    "errors, expected",
    [
        ([2.0, 4.0, 6.0], 10.0),
        ([-2.0, -4.0, -6.0], 10.0),
        ([0.5, 1.5], 1.0 + 3 * math.sqrt(0.5)),
    ],
)
def test_three_sigma_with_mean(errors, expected):
    assert three_sigma(errors) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("errors", [[], [1.0], [1.0, math.nan], [1.0, math.inf]])
def test_three_sigma_bad_input_raises(errors):
    with pytest.raises(MeasureError):
        three_sigma(errors)


@pytest.mark.parametrize(
    "values, expected",
    [([1.0, -3.0], -3.0), ([-3.0, 1.0], -3.0), ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0)],
)
def test_worst_keeps_sign(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [-math.inf, 1.0]])
def test_worst_bad_input_raises(values):
    with pytest.raises(MeasureError):
        worst(values)


# WAVEFORM FILES

GOOD_TABLE = (
    " time            v(a)            v(b)            i(vdd)         \n"
    " 0.00000000e+00  0.00000000e+00  7.00000000e-01  0.00000000e+00 \n"
    " 1.00000000e-14  7.00000000e-04  6.99300699e-07 -1.25000000e-05 \n"
    " 2.00000000e-14  1.40000000e-03  2.09720350e-06 -2.50000000e-05 \n"
)

HEADER = "time v(a) v(b)\n"


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_read_table_round_trip(tmp_path):
    table = read_table(write(tmp_path, GOOD_TABLE))
    assert list(table) == ["time", "v(a)", "v(b)", "i(vdd)"]
    np.testing.assert_array_equal(table["time"], [0.0, 1e-14, 2e-14])
    np.testing.assert_array_equal(table["v(a)"], [0.0, 7e-4, 1.4e-3])
    np.testing.assert_array_equal(table["v(b)"], [0.7, 6.99300699e-07, 2.09720350e-06])
    np.testing.assert_array_equal(table["i(vdd)"], [0.0, -1.25e-05, -2.5e-05])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text, reason",
    [
        pytest.param("", "empty", id="empty"),
        pytest.param("\n  \n", "empty", id="blank"),
        pytest.param(HEADER, "no data rows", id="header-only"),
        pytest.param("0 0 0\n1 0 0\n", "header line is missing", id="no-header"),
        pytest.param("v(a) time v(b)\n0 0 0\n", "expected 'time'", id="time-not-first"),
        pytest.param("time v(a) v(a)\n0 0 0\n", "appears twice", id="duplicate-name"),
        pytest.param(HEADER + "0 0 0\n1 0\n", "line 3 has 2 fields", id="short-row"),
        pytest.param(HEADER + "0 0 0\n1 0 0 0\n", "line 3 has 4 fields", id="long-row"),
        pytest.param(HEADER + "0 0\n1 0\n", "2 fields", id="narrow-table"),
        pytest.param(HEADER + "0 0 0\n1 abc 0\n", "not a number", id="word"),
        pytest.param(HEADER + "0 0 0\n# 0 0\n", "not a number", id="comment"),
        pytest.param(HEADER + "0 0 0\n1 nan 0\n", "not a finite number", id="nan"),
        pytest.param(HEADER + "0 0 0\n1 0 -nan\n", "not a finite number", id="minus-nan"),
        pytest.param(HEADER + "0 0 0\n1 inf 0\n", "not a finite number", id="inf"),
        pytest.param(HEADER + "0 0 0\n1 1e400 0\n", "not a finite number", id="overflow"),
        pytest.param(HEADER + "0 0 0\n1 1_0 0\n", "not a number", id="underscore"),
        pytest.param(HEADER + "0 0 0\n1e-9 0 0\n1e-9 0 0\n", "does not increase at line 4", id="repeated-time"),
        pytest.param(HEADER + "0 0 0\n2e-9 0 0\n1e-9 0 0\n", "does not increase at line 4", id="decreasing-time"),
    ],
)
def test_read_table_bad_file_raises(tmp_path, text, reason):
    with pytest.raises(MeasureError, match=reason):
        read_table(write(tmp_path, text))


# SETTLING TAIL

def stepped(first=20 * PS, extreme=-3 * PS, final=-1.4 * PS, tau=12.0, turn=15, cycles=60):
    """A step that falls linearly to its undershoot at cycle turn, then returns on one exponential."""
    fall = np.linspace(first, extreme, turn + 1)
    k = np.arange(turn + 1, cycles)
    tail = final + (extreme - final) * np.exp(-(k - turn) / tau)
    return np.concatenate([fall, tail])


def test_extreme_either_order():
    assert undershoot_extreme([20 * PS, -3 * PS, -2.9 * PS, -2 * PS]) == 1
    assert undershoot_extreme([20 * PS, -2.9 * PS, -3 * PS, -2 * PS]) == 2
    assert undershoot_extreme([-20 * PS, 3 * PS, 2.9 * PS]) == 1


def test_known_tail():
    fit = settled_tail(stepped())
    assert fit["final"] == pytest.approx(-1.4 * PS, abs=1e-4 * PS)
    assert fit["tau"] == pytest.approx(12.0, rel=1e-3)
    assert fit["start"] == 18
    assert fit["points"] == 42
    assert fit["residual"] < 1e-4 * PS


def test_shrinking_tau_read_on_its_end():
    # The tail quickens from 30 to 12 cycles at cycle 40, and only the end fits one exponential
    errors = stepped(tau=30.0, cycles=41)
    k = np.arange(41, 90)
    errors = np.concatenate([errors, -1.4 * PS + (errors[-1] + 1.4 * PS) * np.exp(-(k - 40) / 12.0)])
    fit = settled_tail(errors)
    assert fit["start"] >= 40
    assert fit["tau"] == pytest.approx(12.0, rel=1e-2)
    assert fit["final"] == pytest.approx(-1.4 * PS, abs=1e-3 * PS)


def test_tau_doubled():
    assert settled_tail(stepped(tau=9.0))["tau"] == pytest.approx(9.0, rel=1e-3)
    assert settled_tail(stepped(tau=18.0))["tau"] == pytest.approx(18.0, rel=1e-3)
    with pytest.raises(MeasureError, match="misses"):
        settled_tail(stepped(tau=9.0), tau=18.0)


def test_other_sign():
    fit = settled_tail(stepped(first=-20 * PS, extreme=3 * PS, final=1.4 * PS))
    assert fit["final"] == pytest.approx(1.4 * PS, abs=1e-4 * PS)
    assert fit["amplitude"] > 0


def test_given_tau_on_few_points():
    errors = stepped(cycles=22)
    fit = settled_tail(errors, tau=12.0, min_points=4, residual_limit=0.05 * PS)
    assert fit["points"] == 4
    assert fit["final"] == pytest.approx(-1.4 * PS, abs=1e-6 * PS)
    assert fit["reach"] == pytest.approx(-1.4 * PS - errors[-1])


def test_too_few_points():
    with pytest.raises(MeasureError, match="at least 8"):
        settled_tail(stepped(cycles=25))
    with pytest.raises(MeasureError, match="at least 4"):
        settled_tail(stepped(cycles=21), tau=12.0, min_points=4)


def test_tau_past_the_span():
    with pytest.raises(MeasureError, match="longer than its span"):
        settled_tail(stepped(tau=100.0, cycles=30))


def test_far_reach():
    errors = stepped(cycles=35)
    assert abs(settled_tail(errors)["reach"]) > 0.2 * PS
    with pytest.raises(MeasureError, match="not died"):
        settled_tail(errors, reach_limit=0.2 * PS)


def test_no_undershoot():
    with pytest.raises(MeasureError, match="never turn back"):
        settled_tail(20 * PS * np.exp(-np.arange(60) / 10.0) + 1 * PS)
    with pytest.raises(MeasureError, match="never turn back"):
        undershoot_extreme([5 * PS, 6 * PS, 7 * PS])


def test_undershoot_short_of_zero():
    # The loop settles at +1.4 ps and its undershoot turns at +0.2 ps.
    errors = stepped(first=5 * PS, extreme=0.2 * PS, final=1.4 * PS)
    assert undershoot_extreme(errors) == 15
    assert settled_tail(errors)["final"] == pytest.approx(1.4 * PS, abs=1e-4 * PS)


def test_tail_garbled():
    errors = stepped()
    errors[50] = np.nan
    with pytest.raises(MeasureError):
        settled_tail(errors)
    with pytest.raises(MeasureError):
        settled_tail(["a"] * 60)
    with pytest.raises(MeasureError):
        settled_tail(np.zeros((2, 30)))
    with pytest.raises(MeasureError, match="exactly zero"):
        settled_tail(np.concatenate([[0.0], stepped()[1:]]))
    with pytest.raises(MeasureError):
        settled_tail(stepped(), skip=-1)
    with pytest.raises(MeasureError):
        settled_tail(stepped(), tau=-3.0)
