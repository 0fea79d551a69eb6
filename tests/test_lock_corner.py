import numpy as np
import pytest

import lock_corner
from measure import MeasureError

PERIOD = 200e-12
N = 16


def ring_edges(count, start=10e-12, period=PERIOD):
    return start + period * np.arange(count)


def fb_edges(taps, n=N, delay=60e-12, skip=()):
    edges = [taps[index] + delay for index in range(0, taps.size, n) if index not in skip]
    return np.array(edges)


def square(times, width, step=1e-12, stop=None):
    """A 0 to 1 square wave with a rising edge at each time, high for width."""
    stop = stop if stop is not None else times[-1] + 4 * width
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for edge in times:
        value[(time >= edge) & (time < edge + width)] = 1.0
    return time, value


# RING EDGES BETWEEN FB EDGES

def test_count_exact_division():
    taps = ring_edges(16 * 12)
    counts = lock_corner.count_errors(taps, fb_edges(taps), N, 10)
    assert counts.tolist() == [0] * 10


def test_count_wrong_ratio():
    taps = ring_edges(16 * 12)
    counts = lock_corner.count_errors(taps, fb_edges(taps, n=8), N, 10)
    assert counts.tolist() == [-8] * 10
    counts = lock_corner.count_errors(taps, fb_edges(taps, n=32)[:6], 8, 5)
    assert counts.tolist() == [24] * 5


def test_count_dropped_fb_edge():
    taps = ring_edges(16 * 12)
    counts = lock_corner.count_errors(taps, fb_edges(taps, skip=(16 * 3,)), N, 10)
    assert counts.tolist() == [0, 0, 16, 0, 0, 0, 0, 0, 0, 0]


def test_count_extra_ring_cycle():
    taps = ring_edges(16 * 12)
    fb = fb_edges(taps)
    taps = np.sort(np.append(taps, taps[40] + PERIOD / 2))
    counts = lock_corner.count_errors(taps, fb, N, 10)
    assert counts.tolist() == [0, 0, 1, 0, 0, 0, 0, 0, 0, 0]


def test_count_needs_enough_edges():
    taps = ring_edges(16 * 12)
    with pytest.raises(MeasureError):
        lock_corner.count_errors(taps, fb_edges(taps)[:10], N, 10)
    with pytest.raises(MeasureError):
        lock_corner.count_errors(taps[:100], fb_edges(taps), N, 10)
    with pytest.raises(MeasureError):
        lock_corner.count_errors([], fb_edges(taps), N, 10)
    with pytest.raises(MeasureError):
        lock_corner.count_errors(taps[::-1], fb_edges(taps), N, 10)


# PULSE WIDTHS

def test_pulse_widths():
    starts = np.array([0.5e-9, 3.7e-9, 6.9e-9])
    time, value = square(starts + 0.1e-9, 40e-12)
    widths = lock_corner.pulse_widths(time, value, 0.5, starts, starts + 3.2e-9)
    assert widths == pytest.approx([40e-12] * 3, abs=1.5e-12)
    time, value = square(starts + 0.1e-9, 80e-12)
    widths = lock_corner.pulse_widths(time, value, 0.5, starts, starts + 3.2e-9)
    assert widths == pytest.approx([80e-12] * 3, abs=1.5e-12)


def test_pulse_missing():
    starts = np.array([0.5e-9, 3.7e-9, 6.9e-9])
    time, value = square(starts[[0, 2]] + 0.1e-9, 40e-12, stop=10e-9)
    with pytest.raises(MeasureError):
        lock_corner.pulse_widths(time, value, 0.5, starts, starts + 3.2e-9)


def test_pulse_garbled():
    starts = np.array([0.5e-9])
    time, value = square(starts + 0.1e-9, 40e-12)
    value[5] = np.nan
    with pytest.raises(MeasureError):
        lock_corner.pulse_widths(time, value, 0.5, starts, starts + 3.2e-9)


# CHARGE

def test_window_charges():
    time = np.linspace(0.0, 10e-9, 10001)
    current = np.where((time >= 1e-9) & (time < 1.05e-9), 700e-6, 0.0)
    current -= np.where((time >= 4.2e-9) & (time < 4.22e-9), 700e-6, 0.0)
    charges = lock_corner.window_charges(time, current, [0.0, 3.2e-9], [3.2e-9, 6.4e-9])
    assert charges == pytest.approx([35e-15, -14e-15], rel=0.03)


def test_window_charges_bad_window():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError):
        lock_corner.window_charges(time, np.zeros(101), [8e-9], [12e-9])
    with pytest.raises(MeasureError):
        lock_corner.window_charges(time, np.zeros(101), [3e-9], [3e-9])
    with pytest.raises(MeasureError):
        lock_corner.window_charges(time, np.zeros(100), [1e-9], [2e-9])


# CORRECTION SIGN

def test_correction_late_fb():
    errors = [5e-12, 3.6e-12, 2.6e-12, 1.9e-12]
    assert lock_corner.correction_sign(errors, [3.7e-15, 2.7e-15, 1.9e-15], 0.4e-3, 3) == 1
    assert lock_corner.correction_sign(errors, [3.7e-15, -2.7e-15, -0.5e-15], 0.4e-3, 3) == 1
    assert lock_corner.correction_sign(errors, [-3.7e-15, 2.7e-15, 0.5e-15], 0.4e-3, 3) == 0


def test_correction_early_fb():
    errors = [-5e-12, -3.6e-12, -2.6e-12, -1.9e-12]
    assert lock_corner.correction_sign(errors, [-5e-12, -3.6e-12, -2.6e-12], -0.4e-3, 3) == 1


def test_correction_swapped_pumps():
    errors = [5e-12, 6.4e-12, 7.6e-12, 9.1e-12]
    assert lock_corner.correction_sign(errors, [-5e-12, -6.4e-12, -7.6e-12], 0.4e-3, 3) == 0
    assert lock_corner.correction_sign(errors, [5e-12, 6.4e-12, 7.6e-12], -0.4e-3, 3) == 0


def test_correction_error_grows():
    errors = [5e-12, 5.5e-12, 6e-12, 6.5e-12]
    assert lock_corner.correction_sign(errors, [5e-12, 5.5e-12, 6e-12], 0.4e-3, 3) == 0


def test_correction_bad_input():
    with pytest.raises(MeasureError):
        lock_corner.correction_sign([0.0, 1e-12, 1e-12, 1e-12], [1e-12] * 3, 1e-3, 3)
    with pytest.raises(MeasureError):
        lock_corner.correction_sign([5e-12, 4e-12], [1e-12] * 3, 1e-3, 3)
    with pytest.raises(MeasureError):
        lock_corner.correction_sign([5e-12, 4e-12, np.nan, 2e-12], [1e-12] * 3, 1e-3, 3)
    with pytest.raises(MeasureError):
        lock_corner.correction_sign([5e-12, 4e-12, 3e-12, 2e-12], [1e-12] * 3, float("nan"), 3)


# OPERATING POINT

def test_operating_point(tmp_path):
    log = tmp_path / "start.log"
    log.write_text("vtail = 3.5e-01\nvring = 4.2e-01\nxbias.pcore = 3.9e-01\nvdd#branch = -1.0e-03\n")
    values = lock_corner.read_operating_point(log)
    assert values == {"vtail": 0.35, "vring": 0.42, "xbias.pcore": 0.39}
    log.write_text("Error: no convergence\n")
    with pytest.raises(lock_corner.BenchError):
        lock_corner.read_operating_point(log)


# SETTLED READING OVER THE SETTLING RUN AND THE WINDOW

def tail_errors(count, final=-0.9e-12, amplitude=-0.4e-12, tau=20.0, undershoot=12):
    """A step answer that overshoots to its extreme at `undershoot`, then an exponential tail to final."""
    cycles = np.arange(count, dtype=float)
    errors = final + amplitude * np.exp(-(cycles - undershoot) / tau)
    errors[:undershoot] = np.linspace(5e-12, errors[undershoot] + 0.2e-12, undershoot)
    return errors


def test_settled_reading_joins_both_runs():
    errors = tail_errors(83)
    window = {"first_cycle": 20, "pin_errors": errors[20:]}
    joined, tail = lock_corner.settled_reading(errors[:20], window)
    assert joined.size == 83
    assert tail["final"] == pytest.approx(-0.9e-12, abs=0.01e-12)


def test_settled_reading_final_in_both_orders():
    # The sign of the tail and of the final value must both come through.
    errors = -tail_errors(83, final=-1.8e-12, amplitude=-0.3e-12)
    _, tail = lock_corner.settled_reading(errors[:20], {"first_cycle": 20, "pin_errors": errors[20:]})
    assert tail["final"] == pytest.approx(1.8e-12, abs=0.01e-12)


def test_settled_reading_gap():
    errors = tail_errors(83)
    with pytest.raises(lock_corner.Failure):
        lock_corner.settled_reading(errors[:20], {"first_cycle": 21, "pin_errors": errors[21:]})


def test_settled_reading_short_tail():
    errors = tail_errors(24)
    with pytest.raises(lock_corner.Failure):
        lock_corner.settled_reading(errors[:20], {"first_cycle": 20, "pin_errors": errors[20:]})
