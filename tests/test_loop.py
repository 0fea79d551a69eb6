import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

import loop  # noqa: E402

F_REF = 312.5e6


def design(**changes):
    ip, ii = loop.pump_currents(1.5e12, 3e9, 4e-12, 16, f_r=125e6, f_rep=50e6)
    params = dict(kf=1.5e12, ip=ip, kv=3e9, ii=ii, cint=4e-12, n=16,
                  f_ref=F_REF, f_r=125e6, f_rep=50e6)
    params.update(changes)
    return params


def ideal(**changes):
    return design(**{"f_ref": math.inf, "f_r": math.inf, "f_rep": math.inf, **changes})


def ideal_gains(p):
    k = p["kf"] * p["ip"] / p["n"]
    w_z = p["kv"] * p["ii"] / p["cint"] / (p["kf"] * p["ip"])
    return k, w_z


# IDEAL TYPE-2 LOOP

def test_ideal_crossover_and_margin():
    p = ideal()
    k, w_z = ideal_gains(p)
    w_c = math.sqrt((k**2 + math.sqrt(k**4 + 4 * k**2 * w_z**2)) / 2)
    assert loop.crossover_hz(p) == pytest.approx(w_c / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin_deg(p) == pytest.approx(math.degrees(math.atan(w_c / w_z)), abs=1e-4)


def test_ideal_bandwidth():
    p = ideal()
    k, w_z = ideal_gains(p)
    b = 2 * k * w_z + k**2
    w_3db = math.sqrt((b + math.sqrt(b**2 + 4 * k**2 * w_z**2)) / 2)
    assert loop.closed_loop_bandwidth_hz(p) == pytest.approx(w_3db / (2 * math.pi), rel=1e-6)


def test_gain_units():
    # K_P / N acts as rad/s: 1.2566e9 Hz of K_P at N = 16 crosses near 12.5 MHz
    p = ideal(ip=2 * math.pi * 12.5e6 * 16 / 1.5e12, ii=1e-12)
    assert loop.crossover_hz(p) == pytest.approx(12.5e6, rel=1e-3)


def test_double_proportional_current():
    p = design()
    ratio = loop.crossover_hz(design(ip=2 * p["ip"])) / loop.crossover_hz(p)
    assert 1.8 < ratio < 2.2


# DELAY AND POLES

def test_delay_costs_expected_phase():
    with_delay = ideal(f_ref=F_REF)
    f_c = loop.crossover_hz(with_delay)
    assert f_c == pytest.approx(loop.crossover_hz(ideal()), rel=1e-9)
    cost = math.degrees(2 * math.pi * f_c / (2 * F_REF))
    assert loop.phase_margin_deg(ideal()) - loop.phase_margin_deg(with_delay) == pytest.approx(cost, abs=1e-4)


def test_design_centre():
    p = design()
    assert loop.crossover_hz(p) == pytest.approx(12.5e6, rel=1e-6)
    assert 16e6 < loop.closed_loop_bandwidth_hz(p) < 20e6
    assert 65 < loop.phase_margin_deg(p) < 71


def test_pump_currents_round_trip():
    for n in (10, 13, 16):
        ip, ii = loop.pump_currents(2e12, 4e9, 3e-12, n, f_c=15e6, ratio=5.0)
        p = dict(kf=2e12, ip=ip, kv=4e9, ii=ii, cint=3e-12, n=n,
                 f_ref=F_REF, f_r=math.inf, f_rep=math.inf)
        assert loop.crossover_hz(p) == pytest.approx(15e6, rel=1e-6)
        w_z = 4e9 * ii / 3e-12 / (2e12 * ip)
        assert 2 * math.pi * 15e6 / w_z == pytest.approx(5.0, rel=1e-9)


def test_open_loop_shape():
    p = design()
    f = np.array([1e5, 1e6, 1e7])
    assert loop.open_loop(f, p).shape == (3,)
    assert np.all(np.diff(np.abs(loop.open_loop(f, p))) < 0)


# STEP RESPONSE

def test_ideal_step_response():
    p = ideal()
    k, w_z = ideal_gains(p)
    root = np.roots([1.0, k, k * w_z])
    t = np.array([5e-9, 20e-9, 60e-9])
    step = 20e-12
    exact = -step * (root[0] * np.exp(root[0] * t) - root[1] * np.exp(root[1] * t)) / (root[0] - root[1])
    got = loop.phase_error_response(t, p, step_s=step)
    assert got == pytest.approx(exact.real, abs=1e-15)


def test_frequency_offset_settles():
    p = design()
    error = loop.phase_error_response(np.array([1e-9, 400e-9]), p, offset=-0.01)
    assert error[0] == pytest.approx(0.01 * 1e-9, rel=1e-3)
    assert abs(error[1]) < 1e-12


# BAD PARAMETERS

@pytest.mark.parametrize("change", [
    {"cint": -4e-12},
    {"ip": 0.0},
    {"kv": float("nan")},
    {"n": 9},
    {"n": 17},
    {"n": 12.5},
    {"kf": math.inf},
])
def test_bad_parameters(change):
    with pytest.raises(ValueError):
        loop.crossover_hz(design(**change))


def test_missing_key():
    p = design()
    del p["f_rep"]
    with pytest.raises(ValueError):
        loop.phase_margin_deg(p)


def test_pump_currents_rejects_n():
    with pytest.raises(ValueError):
        loop.pump_currents(1.5e12, 3e9, 4e-12, 18)
    with pytest.raises(ValueError):
        loop.pump_currents(1.5e12, 3e9, -4e-12, 16)
