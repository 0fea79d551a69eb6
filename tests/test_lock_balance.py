import numpy as np
import pytest

import lock_balance
from measure import MeasureError
from test_lock_flag import PERIOD, STEP, VDD, pulses

FIRST = lock_balance.FIRST_EDGE


def balance_table(pin_error, tap_error, charges, driver=15e-12, cycles=lock_balance.BALANCE_CYCLES, common=40e-12):
    """ref and fb squares, sense pulses and a current pulse after each edge, its charges taken in turn."""
    time = np.arange(0.0, FIRST + (cycles - 1) * PERIOD + 0.8 * PERIOD, STEP)
    reference = FIRST + driver + PERIOD * np.arange(cycles)
    fb = reference + pin_error
    ends = np.maximum(reference, fb) + common
    up_start = ends - common - max(tap_error, 0.0)
    dn_start = ends - common - max(-tap_error, 0.0)
    # A 100 ps current pulse 50 ps after each edge, and a kick at each falling
    # edge that returns its own charge.
    current = np.zeros_like(time)
    for edge, charge in zip(reference, np.resize(np.asarray(charges, float), cycles)):
        current[(time >= edge + 50e-12) & (time < edge + 150e-12)] += charge / 100e-12
        current[(time >= edge + PERIOD / 2) & (time < edge + PERIOD / 2 + 20e-12)] += 2e-7
        current[(time >= edge + PERIOD / 2 + 20e-12) & (time < edge + PERIOD / 2 + 40e-12)] -= 2e-7
    return {
        "time": time,
        "v(ref_pin)": pulses(time, reference, [PERIOD / 2] * cycles),
        "v(fb)": pulses(time, fb, [PERIOD / 2] * cycles),
        "v(sense_up)": pulses(time, up_start, ends - up_start),
        "v(sense_dn)": pulses(time, dn_start, ends - dn_start),
        "i(vint_hold)": current,
    }


# BALANCE READING

def test_balance_reading_known():
    # The first cycle is left out, and the pair after it alternates as the chop does.
    reading = lock_balance.balance_reading(balance_table(-1e-12, -3e-12, [50e-18, -10e-18, -30e-18, -10e-18]), VDD)
    assert reading["pins"] == pytest.approx(-1e-12, abs=0.01e-12)
    assert reading["taps"] == pytest.approx(-3e-12, abs=0.01e-12)
    assert reading["charge"] == pytest.approx(-20e-18, rel=0.01)
    assert reading["repeat"] == pytest.approx(0.0, abs=0.2e-18)
    assert reading["driver"] == pytest.approx(15e-12, abs=0.1e-12)


def test_balance_reading_repeat():
    reading = lock_balance.balance_reading(balance_table(0.0, 0.0, [0.0, -10e-18, -30e-18, -12e-18]), VDD)
    assert reading["repeat"] == pytest.approx(-2e-18, rel=0.02)


def test_balance_reading_swapped_sense():
    table = balance_table(2e-12, 4e-12, [10e-18])
    table["v(sense_up)"], table["v(sense_dn)"] = table["v(sense_dn)"], table["v(sense_up)"]
    assert lock_balance.balance_reading(table, VDD)["taps"] == pytest.approx(-4e-12, abs=0.01e-12)


def test_balance_reading_wrong_count():
    with pytest.raises(MeasureError):
        lock_balance.balance_reading(balance_table(0.0, 0.0, [0.0], cycles=lock_balance.BALANCE_CYCLES + 1), VDD)


def test_balance_reading_missing_current():
    table = balance_table(0.0, 0.0, [0.0])
    del table["i(vint_hold)"]
    with pytest.raises(MeasureError):
        lock_balance.balance_reading(table, VDD)


# BALANCE POINT

def reading(pins, taps, charge, skew):
    return {"pins": pins, "taps": taps, "charge": charge, "skew": skew}


def test_balance_point_known():
    # 10 aC a ps at the pins, the taps 1.5 ps behind and moving 1.4 times as fast
    low = reading(-3e-12, -5.7e-12, -25e-18, -2e-12)
    high = reading(1e-12, -0.1e-12, 15e-18, 2e-12)
    point = lock_balance.balance_point(low, high)
    assert point["slope"] == pytest.approx(10e-6)
    assert point["pins"] == pytest.approx(-0.5e-12)
    assert point["taps"] == pytest.approx(-2.2e-12)
    assert point["skew"] == pytest.approx(0.5e-12)


def test_balance_point_needs_order():
    low = reading(-3e-12, -5.7e-12, -25e-18, -2e-12)
    high = reading(1e-12, -0.1e-12, 15e-18, 2e-12)
    with pytest.raises(MeasureError):
        lock_balance.balance_point(high, low)


# A charge that falls as fb comes later, and a slope of 25 aC a ps
@pytest.mark.parametrize("charge", [-45e-18, 75e-18])
def test_balance_point_slope_out_of_range(charge):
    low = reading(-3e-12, -5.7e-12, -25e-18, -2e-12)
    high = reading(1e-12, -0.1e-12, charge, 2e-12)
    with pytest.raises(MeasureError):
        lock_balance.balance_point(low, high)


def test_moved_from_one_reading():
    fine = reading(0.4e-12, -1.0e-12, 3e-18, 0.5e-12)
    point = lock_balance.moved(fine, 10e-6, 1.4, 1.0)
    assert point["shift"] == pytest.approx(-0.3e-12)
    assert point["pins"] == pytest.approx(0.1e-12)
    assert point["taps"] == pytest.approx(-1.42e-12)
    assert point["skew"] == pytest.approx(0.2e-12)


# MARGINS

def margin_table(upper, lower):
    time = np.arange(0.0, 10e-9, STEP)
    reference = 1e-9 + PERIOD * np.arange(3)
    table = {"time": time, "v(ref_pin)": pulses(time, reference, [PERIOD / 2] * 3)}
    table.update({"v(xlock.hi_p)": np.full_like(time, 0.30), "v(xlock.hi_n)": np.full_like(time, 0.30 + upper),
                  "v(xlock.lo_p)": np.full_like(time, 0.32 + lower), "v(xlock.lo_n)": np.full_like(time, 0.32)})
    # Both differences change after the last falling edge, which must not be read.
    after = time > 1e-9 + 2 * PERIOD + PERIOD / 2
    table["v(xlock.hi_n)"][after] -= 0.1
    table["v(xlock.lo_p)"][after] -= 0.1
    return table


def test_margins_known_and_unequal():
    found = lock_balance.margins(margin_table(0.012, -0.007), 1e-9 + 3 * PERIOD)
    assert found["upper"] == pytest.approx(0.012)
    assert found["lower"] == pytest.approx(-0.007)
    found = lock_balance.margins(margin_table(-0.007, 0.012), 1e-9 + 3 * PERIOD)
    assert found["upper"] == pytest.approx(-0.007)
    assert found["lower"] == pytest.approx(0.012)


def test_margins_no_edge_before_sample():
    with pytest.raises(MeasureError):
        lock_balance.margins(margin_table(0.01, 0.01), 0.5e-9)


def test_margins_missing_node():
    table = margin_table(0.01, 0.01)
    del table["v(xlock.lo_n)"]
    with pytest.raises(MeasureError):
        lock_balance.margins(table, 1e-9 + 3 * PERIOD)


# EVERY N

def test_furthest_either_side_and_order():
    assert lock_balance.furthest({10: {"taps": -1.8e-12}, 16: {"taps": 1.2e-12}}) == 10
    assert lock_balance.furthest({10: {"taps": 1.2e-12}, 16: {"taps": -1.8e-12}}) == 16
    assert lock_balance.furthest({12: {"taps": 0.9e-12}, 11: {"taps": -0.3e-12}}) == 12


def test_furthest_none():
    with pytest.raises(MeasureError):
        lock_balance.furthest({})


def test_scaled_by_integral_code():
    reference = {"setting": {"int": 3}}
    assert lock_balance.scaled({"slope": 12e-6}, {"setting": {"int": 2}}, reference) == pytest.approx(8e-6)
    assert lock_balance.scaled({"slope": 12e-6}, {"setting": {"int": 5}}, reference) == pytest.approx(20e-6)


def test_lock_points_every_n():
    points = lock_balance.lock_points({"corner": "tt"})
    assert sorted(points) == list(range(10, 17))
    for point in points.values():
        assert 0 <= point["setting"]["band"] < 32
        assert 1 <= point["setting"]["int"] <= 15
        assert 0.2 < point["vint"] < 0.45


def test_operating_point_failed(tmp_path):
    env = {"folder": tmp_path}
    (tmp_path / "deck.log").write_text("Note: Transient op started\nError: Transient op failed, timestep too small\n")
    assert lock_balance.operating_point_failed(env, "deck")
    (tmp_path / "other.log").write_text("Error: no such vector v(ref_pin)\n")
    assert not lock_balance.operating_point_failed(env, "other")
    assert not lock_balance.operating_point_failed(env, "missing")
