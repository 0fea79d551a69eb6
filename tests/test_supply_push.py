import math

import numpy as np
import pytest

import model_params
import spice_frame
import supply_push as sp
import budget  # supply_push puts model/ on the path

PS = 1e-12
NS = 1e-9


def step_periods(k_dc, k_fast, tau, f_before=5e9, volts=10e-3, step=3 * NS, stop=5.5 * NS, undershoot=None):
    """Ring crossings of a frequency following K(t) after a supply step.

    K(t) = k_dc + (k_fast - k_dc) exp(-t/tau), plus b exp(-t/tau_b) - b exp(-t/tau)
    with undershoot = (b, tau_b), which keeps the jump at k_fast.
    """
    def phase(t):
        after = np.maximum(t - step, 0.0)
        extra = k_dc * after + (k_fast - k_dc) * tau * (1 - np.exp(-after / tau))
        if undershoot is not None:
            b, slow = undershoot
            extra += b * slow * (1 - np.exp(-after / slow)) - b * tau * (1 - np.exp(-after / tau))
        return f_before * (t + volts * extra)

    grid = np.linspace(0.0, stop, 200001)
    cycles = phase(grid)
    crossings = np.interp(np.arange(1.0, math.floor(cycles[-1])), cycles, grid)
    return crossings


def pooled(crossings, f_before, volts, start):
    starts, ends = sp.intervals([crossings])
    gains = ((1 / (ends - starts)) / f_before - 1) / volts
    keep = starts >= start
    return starts[keep], ends[keep], gains[keep]


# STEP RESPONSE

def read_back(k_dc, k_fast, tau, stop=9 * NS, undershoot=None):
    step = 3 * NS
    crossings = step_periods(k_dc, k_fast, tau, step=step, stop=stop, undershoot=undershoot)
    starts, ends, gains = pooled(crossings, 5e9, 10e-3, step)
    settled, _ = sp.settled_gain(starts, ends, gains, stop - 1.5 * NS)
    return {"k_dc": settled, "step": sp.step_response(crossings, 5e9, step)}


@pytest.mark.parametrize("k_dc, k_fast, tau", [(0.06, 0.6, 0.35 * NS), (-0.03, 0.3, 0.2 * NS), (0.1, 1.2, 0.5 * NS)])
def test_step_response_gives_the_first_order_pushing(k_dc, k_fast, tau):
    case = read_back(k_dc, k_fast, tau)
    assert case["k_dc"] == pytest.approx(k_dc, abs=1e-3)
    for frequency in (1e6, 50e6, 200e6):
        s = 2j * math.pi * frequency * tau
        assert budget.pushing(frequency, case) == pytest.approx(k_dc + (k_fast - k_dc) * s / (1 + s), rel=3e-2, abs=2e-3)


def test_step_response_catches_a_factor_of_two_and_a_sign():
    case = read_back(0.06, 0.6, 0.35 * NS)
    assert abs(budget.pushing(200e6, case)) == pytest.approx(abs(0.06 + 0.54 * 0.44j / (1 + 0.44j)), rel=3e-2)
    assert not abs(budget.pushing(200e6, case)) == pytest.approx(abs(0.03 + 0.27 * 0.44j / (1 + 0.44j)), rel=0.2)
    falling = read_back(-0.06, -0.6, 0.35 * NS)
    assert falling["k_dc"] == pytest.approx(-0.06, abs=1e-3)
    assert budget.pushing(200e6, falling) == pytest.approx(-budget.pushing(200e6, case), rel=1e-2)


def test_step_response_follows_an_undershoot():
    # A jump of 0.6 per V that falls through about -0.2 before settling at 0, as at ff.
    case = read_back(0.0, 0.6, 0.15 * NS, undershoot=(-0.4, 0.6 * NS))
    for frequency in (50e6, 200e6):
        s = 2j * math.pi * frequency
        expected = 1.0 * s * 0.15 * NS / (1 + s * 0.15 * NS) - 0.4 * s * 0.6 * NS / (1 + s * 0.6 * NS)
        assert budget.pushing(frequency, case) == pytest.approx(expected, rel=5e-2, abs=4e-3)


def test_band_peak_picks_the_largest_pushing():
    case = read_back(0.06, 0.6, 0.35 * NS)
    assert sp.band_peak(case, 1e6, 20e6) == pytest.approx(abs(budget.pushing(20e6, case)), rel=1e-6)
    assert sp.band_peak(case, 50e6, 200e6) == pytest.approx(abs(budget.pushing(200e6, case)), rel=1e-6)


def test_step_response_refuses_too_few_periods_and_a_late_start():
    with pytest.raises(spice_frame.BenchError, match="periods"):
        sp.step_response([0.9 * NS, 1.1 * NS, 1.3 * NS], 5e9, 1 * NS)
    with pytest.raises(spice_frame.BenchError, match="holds the step"):
        sp.step_response(np.arange(1.1, 4, 0.2) * NS, 5e9, 1 * NS)


def test_settled_read_refuses_a_moving_window():
    step = 3 * NS
    crossings = step_periods(0.06, 0.6, 0.35 * NS, step=step)
    starts, ends, gains = pooled(crossings, 5e9, 10e-3, step)
    with pytest.raises(spice_frame.BenchError, match="moves"):
        sp.settled_gain(starts, ends, gains, step)


def tone_periods(tones, f0=5e9, stop=16.5 * NS):
    """Periods of a ring whose relative frequency carries (frequency, amplitude, phase) tones."""
    def phase(t):
        extra = sum(amplitude * (math.cos(angle) - np.cos(2 * math.pi * frequency * t + angle)) / (2 * math.pi * frequency)
                    for frequency, amplitude, angle in tones)
        return f0 * (t + extra)

    grid = np.linspace(0.0, stop, 400001)
    cycles = phase(grid)
    crossings = np.interp(np.arange(1.0, math.floor(cycles[-1])), cycles, grid)
    starts, ends = crossings[:-1], crossings[1:]
    return starts, ends, (1 / (ends - starts)) / f0 - 1


def test_tone_fit_keeps_tones_apart_in_either_order():
    tones = [(62.5e6, 8e-4, 0.0), (250e6, 2e-4, 0.0)]
    starts, ends, values = tone_periods(tones, stop=16.5 * NS)
    forward, _ = sp.tone_fit(starts, ends, values, [62.5e6, 250e6])
    backward, _ = sp.tone_fit(starts, ends, values, [250e6, 62.5e6])
    assert forward[0][0] == pytest.approx(backward[1][0], rel=1e-9)
    assert forward[1][0] == pytest.approx(backward[0][0], rel=1e-9)
    assert forward[0][0] == pytest.approx(8e-4, rel=5e-3)


def test_tone_fit_refuses_a_window_under_one_period():
    tones = [(62.5e6, 8e-4, 0.0), (250e6, 2e-4, 0.0)]
    starts, ends, values = tone_periods(tones, stop=10 * NS)
    with pytest.raises(spice_frame.BenchError, match="under one period"):
        sp.tone_fit(starts, ends, values, [62.5e6, 250e6])


# DELAY PUSHING

def test_delay_pushing_reads_a_known_shift():
    causes = 200 * PS * np.arange(20) + 7 * PS
    delays = np.where(causes > 2 * NS, 48.5 * PS, 49.2 * PS)
    effects = causes + delays
    read = sp.edge_delays(causes, effects, 0.0, 200 * PS)
    np.testing.assert_allclose(read, delays, atol=1e-6 * PS)
    pushing, before = sp.delay_pushing(effects, read, (0.0, 2 * NS), (2.2 * NS, 4 * NS), 10e-3)
    assert pushing == pytest.approx(-70 * PS, rel=1e-6)
    assert before == pytest.approx(49.2 * PS, rel=1e-9)


def test_edge_delays_take_a_leading_effect():
    causes = 100 * PS * np.arange(10)
    effects = causes - 3 * PS
    read = sp.edge_delays(causes, effects[1:], -25 * PS, 25 * PS)
    np.testing.assert_allclose(read, -3 * PS, atol=1e-6 * PS)


def test_edge_delays_refuse_a_missing_edge():
    causes = 200 * PS * np.arange(10)
    effects = causes + 50 * PS
    assert sp.edge_delays(causes, effects, 0.0, 200 * PS).size == effects.size
    with pytest.raises(spice_frame.BenchError, match="missing edge"):
        sp.edge_delays(np.delete(causes, 5), effects, 0.0, 200 * PS)
    with pytest.raises(spice_frame.BenchError):
        sp.edge_delays([], effects, 0.0, 200 * PS)
    with pytest.raises(spice_frame.BenchError, match="no cause"):
        sp.edge_delays(causes + 1 * NS, effects, 0.0, 200 * PS)


def test_delay_pushing_refuses_an_empty_window():
    times = np.array([1.0, 2.0]) * NS
    with pytest.raises(spice_frame.BenchError, match="edges between"):
        sp.delay_pushing(times, [50 * PS, 49 * PS], (0.0, 1.5 * NS), (3 * NS, 4 * NS), 10e-3)


# FILES

def context():
    return {"points": {n: (20, 0.33) for n in model_params.N_VALUES}, "params": {}}


def environment(tmp_path):
    return {"corner": "tt", "vdd": 0.7, "header": "header.spice", "netlist": "cells.spice", "folder": tmp_path}


def settled_state(folder):
    lines = [f"* Recorded at simulation time: {spice_frame.SETTLE_STOP:g}", ".ic v(vdd) = 0.7", ".ic v(vring) = 0.379"]
    lines += [f".ic v(xring.n{k}) = {0.05 * k:g}" for k in range(8)]
    (folder / f"{spice_frame.SETTLE_NAME}.ic").write_text("\n".join(lines) + "\n")


def test_decks_hold_every_case(tmp_path):
    settled_state(tmp_path)
    first = dict(sp.decks(environment(tmp_path), context()))
    second = dict(sp.settled_decks(environment(tmp_path), context()))
    assert set(first) == {"ring_n13", "ring_n10", "ring_vint_low", "ring_vint_high", "sine", "divider", "path"}
    assert set(second) == {"ring_n16"}
    jobs = first | second
    assert "vint vint 0 0.200000" in jobs["ring_vint_low"]
    assert jobs["sine"].count("sin(") == 2
    for text in jobs.values():
        assert text.startswith("bocquad loop_model ")


def test_cases_at_the_settle_point_restart_from_its_state(tmp_path):
    settled_state(tmp_path)
    jobs = dict(sp.decks(environment(tmp_path), context()) + sp.settled_decks(environment(tmp_path), context()))
    assert "* RESTART" in jobs["ring_n16"] and "v(vring)=0.379" in jobs["ring_n16"] and "v(vdd)=" not in jobs["ring_n16"]
    for name in ("ring_n13", "ring_n10", "ring_vint_low", "ring_vint_high", "sine"):
        assert "* RESTART" not in jobs[name] and "v(xring.n2)=0.0190" in jobs[name]
    # both steps come 4 ns after the ring's start, the settled one counting the settle run
    assert "1.399000e-09 0.7 1.419000e-09 0.71)" in jobs["ring_n16"]
    assert "4.000000e-09 0.7 4.020000e-09 0.71)" in jobs["ring_n13"]


def test_ring_points_mark_the_settled_case():
    cases = sp.ring_points(context())
    assert [case["name"] for case in cases if case["settled"]] == ["n16"]
    assert all(case["stop"] == pytest.approx(case["step_time"] + 3.5e-9) for case in cases if case["name"] != "vint_low")


def test_settled_decks_need_the_settle_state(tmp_path):
    with pytest.raises(spice_frame.BenchError, match="cannot read"):
        sp.settled_decks(environment(tmp_path), context())


def test_decks_refuse_a_missing_lock_point(tmp_path):
    missing = context()
    del missing["points"][13]
    with pytest.raises(spice_frame.BenchError, match="N = 13"):
        sp.decks(environment(tmp_path), missing)


def test_read_refuses_missing_waveforms(tmp_path):
    with pytest.raises(Exception, match="no such file"):
        sp.read(environment(tmp_path), context())


def test_read_refuses_a_garbled_waveform(tmp_path):
    names = " ".join(["time"] + sp.ring_signals())
    (tmp_path / "ring_n16.txt").write_text(f"{names}\n0 0.1 0.1 0.2 0.7 0.38\n1e-12 0.1 x 0.2 0.7 0.38\n")
    with pytest.raises(Exception, match="not a number"):
        sp.read(environment(tmp_path), context())


def test_read_refuses_a_short_run(tmp_path):
    names = " ".join(["time"] + sp.ring_signals())
    rows = [f"{index * 3e-12:.6e} 0.1 0.1 0.2 0.7 0.38" for index in range(100)]
    (tmp_path / "ring_n16.txt").write_text(names + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(spice_frame.BenchError, match="ends at"):
        sp.read(environment(tmp_path), context())
