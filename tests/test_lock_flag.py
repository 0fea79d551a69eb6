import numpy as np
import pytest

import lock_flag
import spice_frame
from lock_flag import Failure
from measure import MeasureError

PERIOD = 3.2e-9
VDD = 0.7
STEP = 1e-12


def pulses(time, starts, widths, ramp=10e-12):
    """High pulses with linear ramps, each crossing half supply at its start and its start + width."""
    points = [(time[0], 0.0)]
    for start, width in zip(starts, widths):
        points += [(start - ramp / 2, 0.0), (start + ramp / 2, VDD),
                   (start + width - ramp / 2, VDD), (start + width + ramp / 2, 0.0)]
    points.append((time[-1], 0.0))
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def window_table(errors, taps, cycles=64, first=2.7e-9, inside_high=True, clear_fall=30e-12, common=40e-12):
    """A window deck's table: ref and fb squares, sense pulses, clear and inside."""
    time = np.arange(0.0, first + (cycles - 1) * PERIOD + 0.2e-9, STEP)
    reference = first + PERIOD * np.arange(cycles)
    errors = np.resize(np.asarray(errors, float), cycles)
    taps = np.resize(np.asarray(taps, float), cycles)
    fb = reference + errors
    # sense_up rises at ref and sense_dn at fb, and both end on one reset after the later.
    ends = np.maximum(reference, fb) + common
    up_start = ends - common - np.clip(taps, 0, None)
    dn_start = ends - common - np.clip(-taps, 0, None)
    table = {
        "time": time,
        "v(ref_pin)": pulses(time, reference, [PERIOD / 2] * cycles),
        "v(fb)": pulses(time, fb, [PERIOD / 2] * cycles),
        "v(sense_up)": pulses(time, up_start, ends - up_start),
        "v(sense_dn)": pulses(time, dn_start, ends - dn_start),
        "v(clear)": np.interp(time, [0.0, reference[0] + clear_fall - 5e-12, reference[0] + clear_fall + 5e-12],
                              [VDD, VDD, 0.0]),
        "v(inside)": np.full_like(time, VDD if inside_high else 0.0),
    }
    return table


# SETTLED STATE

STATE = """* Intermediate Transient Solution
* Circuit: bocquad lock_corner settling
* Recorded at simulation time: 9.74642e-08
.ic v(vdd) = 0.7
.ic v(xpfd.qn_ref) = 0.699998
.ic v(phase) = 482.681
"""


def test_state_known(tmp_path):
    path = tmp_path / "settling.ic"
    path.write_text(STATE)
    time, state = spice_frame.read_node_state(path)
    assert time == pytest.approx(9.74642e-8)
    assert state == {"vdd": 0.7, "xpfd.qn_ref": 0.699998, "phase": 482.681}


@pytest.mark.parametrize("text", [
    STATE.replace(".ic v(phase) = 482.681", ".ic v(phase) = nan"),
    STATE.replace(".ic v(phase) = 482.681", ".ic v(phase) 482.681"),
    STATE.replace("* Recorded at simulation time: 9.74642e-08\n", ""),
    STATE + ".ic v(vdd) = 0.7\n",
    "* Recorded at simulation time: 1e-9\n",
])
def test_state_garbled(tmp_path, text):
    path = tmp_path / "settling.ic"
    path.write_text(text)
    with pytest.raises(spice_frame.BenchError):
        spice_frame.read_node_state(path)


def test_state_missing(tmp_path):
    with pytest.raises(spice_frame.BenchError):
        spice_frame.read_node_state(tmp_path / "settling.ic")


# REFERENCE SEQUENCE

DECK = ("xring vtail vring phase fb vdd 0 ring_behavioural\n"
        "vref ref_source 0 pwl(0.000000000e+00 0 1.0e-09 0 1.015e-09 {vdd} 2.6e-09 {vdd} 2.615e-09 0 "
        "4.2e-09 0 4.215e-09 {vdd} 5.8e-09 {vdd} 5.815e-09 0)\n")


def test_reference_edges_known():
    assert lock_flag.reference_edges(DECK) == pytest.approx([1.0e-9, 4.2e-9])


@pytest.mark.parametrize("text", [
    DECK.replace("{vdd}", "0.7", 1),
    DECK.replace("4.2e-09 0 ", "4.2e-09 ", 1),
    DECK.replace("vref", "vsource"),
    DECK + DECK,
    DECK.replace("2.6e-09", "x"),
])
def test_reference_edges_garbled(text):
    with pytest.raises(Failure):
        lock_flag.reference_edges(text)


def test_continued_edges():
    edges = lock_flag.continued_edges([1.0e-9, 4.2e-9], PERIOD, 4)
    assert edges == pytest.approx([1.0e-9, 4.2e-9, 7.4e-9, 10.6e-9], abs=1e-18)


def test_continued_edges_off_sequence():
    with pytest.raises(Failure):
        lock_flag.continued_edges([1.0e-9, 4.2e-9 + 1e-12], PERIOD, 4)


def test_shifted_points_high_at_start():
    points = lock_flag.shifted_points([1.0e-9, 4.2e-9], 1.5e-9, PERIOD, edge=15e-12)
    assert points[0] == (0.0, 1.0)
    assert points[1] == pytest.approx((1.1e-9, 1.0))
    assert points[2] == pytest.approx((1.115e-9, 0.0))
    assert points[3] == pytest.approx((2.7e-9, 0.0))
    assert points[4] == pytest.approx((2.715e-9, 1.0))


def test_shifted_points_on_a_ramp_and_low():
    points = lock_flag.shifted_points([1.0e-9, 4.2e-9], 1.005e-9, PERIOD, edge=15e-12)
    assert points[0][1] == pytest.approx(1 / 3)
    points = lock_flag.shifted_points([1.0e-9, 4.2e-9], 0.5e-9, PERIOD, edge=15e-12)
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((0.5e-9, 0.0))


def test_shifted_points_all_before_start():
    with pytest.raises(Failure):
        lock_flag.shifted_points([1.0e-9], 10e-9, PERIOD)


# ERRORS PER CYCLE

def test_pin_errors_sign():
    reference = 1e-9 + PERIOD * np.arange(3)
    late = lock_flag.pin_errors(reference, reference + [2e-12, 3e-12, -4e-12], PERIOD)
    assert late == pytest.approx([2e-12, 3e-12, -4e-12], abs=1e-18)


@pytest.mark.parametrize("fb", [
    np.array([1e-9, 4.2e-9]),
    np.array([1e-9, 1.1e-9, 4.2e-9, 7.4e-9]),
])
def test_pin_errors_missing_or_doubled(fb):
    reference = 1e-9 + PERIOD * np.arange(3)
    with pytest.raises(MeasureError):
        lock_flag.pin_errors(reference, fb, PERIOD)


def test_tap_errors_known_and_swapped():
    table = window_table([0.0], [3e-12, -5e-12], cycles=4)
    reference = 2.7e-9 + PERIOD * np.arange(4)
    taps = lock_flag.tap_errors(table["time"], table["v(sense_up)"], table["v(sense_dn)"], VDD / 2, reference, PERIOD)
    assert taps == pytest.approx([3e-12, -5e-12, 3e-12, -5e-12], abs=0.01e-12)
    swapped = lock_flag.tap_errors(table["time"], table["v(sense_dn)"], table["v(sense_up)"], VDD / 2, reference, PERIOD)
    assert swapped == pytest.approx(-taps, abs=0.01e-12)


def test_tap_errors_missing_pulse():
    table = window_table([0.0], [3e-12], cycles=4)
    time = table["time"]
    table["v(sense_dn)"][(time > 5.8e-9) & (time < 6.0e-9)] = 0.0
    reference = 2.7e-9 + PERIOD * np.arange(4)
    with pytest.raises(MeasureError):
        lock_flag.tap_errors(time, table["v(sense_up)"], table["v(sense_dn)"], VDD / 2, reference, PERIOD)


def test_detector_view_order():
    view = lock_flag.detector_view([1e-12, 3e-12], [-4e-12, -6e-12])
    assert view["pins"] == pytest.approx(2e-12)
    assert view["detector"] == pytest.approx(-5e-12)
    assert view["view"] == pytest.approx(-7e-12)
    assert lock_flag.detector_view([-4e-12, -6e-12], [1e-12, 3e-12])["view"] == pytest.approx(7e-12)


@pytest.mark.parametrize("pins, taps", [([], []), ([1e-12], [1e-12, 2e-12]), ([np.nan], [1e-12]), (["a"], [1e-12])])
def test_detector_view_bad(pins, taps):
    with pytest.raises(MeasureError):
        lock_flag.detector_view(pins, taps)


# FLAG SAMPLE

def test_sampled_flag():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 0.0, VDD, VDD])
    assert lock_flag.sampled_flag(time, value, 0.5e-9, VDD) == 0
    assert lock_flag.sampled_flag(time, value, 2.5e-9, VDD) == 1
    with pytest.raises(MeasureError):
        lock_flag.sampled_flag(time, value, 1.5e-9, VDD)
    with pytest.raises(MeasureError):
        lock_flag.sampled_flag(time, value, 4e-9, VDD)


# WINDOW

def test_window_reading_known():
    table = window_table([-2e-12, -1e-12], [-5e-12, -3e-12])
    reading = lock_flag.window_reading(table, VDD, PERIOD)
    assert reading["inside"] == 1
    assert reading["pin_errors"].size == 63
    assert reading["pin_errors"][0] == pytest.approx(-2e-12, abs=0.01e-12)
    assert reading["tap_errors"][1] == pytest.approx(-3e-12, abs=0.01e-12)
    # 32 cycles at the first value and 31 at the second
    assert reading["pins"] == pytest.approx((32 * -2e-12 + 31 * -1e-12) / 63, abs=0.01e-12)
    assert reading["detector"] == pytest.approx((32 * -5e-12 + 31 * -3e-12) / 63, abs=0.01e-12)
    assert reading["view"] == pytest.approx(reading["detector"] - reading["pins"])
    assert reading["clear_delay"] == pytest.approx(30e-12, abs=1e-12)
    # sense_dn starts first, 5 ps before ref, and clear falls 30 ps after ref
    assert reading["clear_lead"] == pytest.approx(-35e-12, abs=0.1e-12)


def test_window_reading_inside_low():
    table = window_table([0.0], [4e-12], inside_high=False)
    assert lock_flag.window_reading(table, VDD, PERIOD)["inside"] == 0


def test_window_reading_wrong_count():
    table = window_table([0.0], [0.0], cycles=63)
    with pytest.raises(MeasureError):
        lock_flag.window_reading(table, VDD, PERIOD)


def test_window_reading_clear_twice():
    table = window_table([0.0], [0.0])
    time = table["time"]
    table["v(clear)"][(time > 20e-9) & (time < 21e-9)] = VDD
    with pytest.raises(MeasureError):
        lock_flag.window_reading(table, VDD, PERIOD)


def test_window_reading_missing_column():
    table = window_table([0.0], [0.0])
    del table["v(sense_dn)"]
    with pytest.raises(MeasureError):
        lock_flag.window_reading(table, VDD, PERIOD)
