import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import budget  # noqa: E402

F0 = 5e9
RING = {"f0": F0, "kf": 2e12, "kv": 8e9, "cint": 4e-12, "f_r": 1e9, "f_rep": 500e6}
BAND = budget.JITTER_BAND_HZ


def quiet_loop():
    # A loop gain far below one over the whole band, so 1/(1 + L) is about 1.
    return {"kf": 1.0, "ip": 1.0, "kv": 1.0, "ii": 1.0, "cint": 1.0, "n": 16,
            "f_ref": 312.5e6, "f_r": 1e9, "f_rep": 500e6}


def working_loop():
    return {"kf": 16 * 2 * math.pi * 12.5e6, "ip": 1.0, "kv": 16 * 2 * math.pi * 12.5e6 * 2 * math.pi * 2e6,
            "ii": 1.0, "cint": 1.0, "n": 16, "f_ref": 312.5e6, "f_r": 1.5e9, "f_rep": 600e6}


def source(kind, white=0.0, flicker=0.0, name="source"):
    return {"name": name, "block": "test", "kind": kind, "white": white, "flicker": flicker}


# KNOWN INTEGRALS

def test_white_output_noise_integrates_over_the_band():
    _, total = budget.jitter([source("output_time", white=1e-30)], quiet_loop(), RING)
    assert total == pytest.approx(math.sqrt(1e-30 * (BAND[1] - BAND[0])), rel=1e-3)


def test_flicker_output_noise_integrates_to_a_logarithm():
    _, total = budget.jitter([source("output_time", flicker=1e-24)], quiet_loop(), RING)
    assert total == pytest.approx(math.sqrt(1e-24 * math.log(BAND[1] / BAND[0])), rel=1e-3)


def test_free_ring_rate_noise_falls_as_one_over_f_squared():
    white = 1e-17
    _, total = budget.jitter([source("ring_rate", white=white)], quiet_loop(), RING)
    expected = white / (2 * math.pi) ** 2 * (1 / BAND[0] - 1 / BAND[1])
    assert total == pytest.approx(math.sqrt(expected), rel=2e-3)


def test_vring_current_scales_by_the_ring_gain():
    f = np.array([1e5, 1e6, 1e7])
    current = budget.transfer("vring_current", f, quiet_loop(), RING)
    rate = budget.transfer("ring_rate", f, quiet_loop(), RING)
    expected = rate * (RING["kf"] / F0) ** 2 / (1 + (f / RING["f_r"]) ** 2)
    assert current == pytest.approx(expected, rel=1e-12)


def test_vint_current_is_integrated_on_cint():
    f = np.array([1e5, 1e6])
    current = budget.transfer("vint_current", f, quiet_loop(), RING)
    rate = budget.transfer("ring_rate", f, quiet_loop(), RING)
    expected = rate * (RING["kv"] / F0 / (2 * math.pi * f * RING["cint"])) ** 2 / (1 + (f / RING["f_rep"]) ** 2)
    assert current == pytest.approx(expected, rel=1e-12)
    assert current[0] / current[1] == pytest.approx(1e4 * rate[0] / rate[1] / 1e2, rel=1e-3)


def test_the_loop_high_passes_the_ring_and_low_passes_the_input():
    f = np.array([1e4, 1e9])
    error = budget.transfer("ring_rate", f, working_loop(), RING) * (2 * math.pi * f) ** 2
    track = budget.transfer("input_time", f, working_loop(), RING)
    assert error[0] < 1e-4 and error[1] == pytest.approx(1, abs=0.05)
    assert track[0] == pytest.approx(1, abs=1e-3) and track[1] < 1e-3


def test_a_table_source_matches_its_formula():
    f = budget.frequency_grid((1e3, 1e9), 20)
    table = [[x, 2e-30 + 3e-24 / x] for x in f]
    by_formula, _ = budget.jitter([source("output_time", 2e-30, 3e-24, "formula")], quiet_loop(), RING)
    by_table, _ = budget.jitter([{"name": "table", "block": "test", "kind": "output_time", "table": table}],
                                quiet_loop(), RING)
    assert by_table["table"] == pytest.approx(by_formula["formula"], rel=2e-3)


def test_sources_add_in_power():
    by_source, total = budget.jitter([source("output_time", 1e-30, name="a"), source("output_time", 4e-30, name="b")],
                                     quiet_loop(), RING)
    assert by_source["b"] == pytest.approx(2 * by_source["a"], rel=1e-9)
    assert total == pytest.approx(math.sqrt(5) * by_source["a"], rel=1e-9)


def test_phase_noise_of_a_known_timing_psd():
    assert budget.phase_noise_dbc(1e-30, F0) == pytest.approx(10 * math.log10(0.5 * (2 * math.pi * F0) ** 2 * 1e-30))
    assert float(budget.phase_noise_dbc(1e-30, F0)) == pytest.approx(-93.07, abs=0.01)


# SUPPLY

def first_order(k_dc, jump, tau, period=0.2e-9, stop=20e-9):
    """Period means of K(t) = k_dc + jump exp(-t/tau) after a supply step."""
    start = np.arange(0, stop, period)
    end = start + period
    gain = k_dc + jump * tau * (np.exp(-start / tau) - np.exp(-end / tau)) / period
    return {"k_dc": k_dc, "step": np.column_stack([start, end, gain]).tolist()}


def flat(k, name="case"):
    return dict(first_order(k, 0.0, 1e-9), name=name)


NO_DELAYS = {"divider": 0.0, "tap": 0.0, "output": 0.0}


def test_flat_pushing_peaks_at_the_lowest_tone_without_a_loop():
    deviation, name, frequency = budget.supply_sweep([("one", flat(0.1), quiet_loop())], NO_DELAYS)
    assert frequency == pytest.approx(1e6)
    assert deviation == pytest.approx(2 * 2e-3 * 0.1 / (2 * math.pi * 1e6), rel=1e-3)
    assert name == "one"


def test_negative_pushing_counts_by_magnitude():
    plus, _, _ = budget.supply_sweep([("plus", flat(0.1), quiet_loop())], NO_DELAYS)
    minus, _, _ = budget.supply_sweep([("minus", flat(-0.1), quiet_loop())], NO_DELAYS)
    assert minus == pytest.approx(plus)


def test_delay_pushing_adds_at_every_tone():
    delays = {"divider": 0.0, "tap": 1e-10, "output": -2e-10}
    deviation, _, _ = budget.supply_sweep([("none", flat(0.0), quiet_loop())], delays)
    assert deviation == pytest.approx(2 * 2e-3 * 3e-10, rel=1e-9)


def test_the_loop_removes_slow_pushing_and_the_peak_moves_up():
    deviation, _, frequency = budget.supply_sweep([("loop", flat(0.1), working_loop())], NO_DELAYS)
    bare, _, _ = budget.supply_sweep([("bare", flat(0.1), quiet_loop())], NO_DELAYS)
    assert deviation < 0.5 * bare
    assert 1e6 < frequency < 20e6


def test_the_fast_part_of_the_pushing_shows_above_its_corner():
    case = first_order(0.05, 0.45, 1e-9)
    assert abs(budget.pushing(1e3, case)) == pytest.approx(0.05, rel=1e-3)
    corner = 1 / (2 * math.pi * 1e-9)
    assert budget.pushing(corner, case) == pytest.approx(0.05 + 0.45 * 1j / (1 + 1j), rel=1e-2)


def test_pushing_of_a_known_step_response():
    for k_dc, jump, tau in ((0.05, 0.5, 0.3e-9), (-0.02, 0.8, 0.5e-9)):
        case = first_order(k_dc, jump, tau)
        for frequency in (1e6, 20e6, 200e6):
            s = 2j * math.pi * frequency * tau
            assert budget.pushing(frequency, case) == pytest.approx(k_dc + jump * s / (1 + s), rel=3e-2, abs=1e-4)


def test_an_undershoot_adds_its_own_term():
    fast = first_order(0.0, 0.6, 0.1e-9)
    slow = first_order(0.0, -0.3, 1e-9)
    both = {"k_dc": 0.0, "step": [[a, b, k + m] for (a, b, k), (_, _, m) in zip(fast["step"], slow["step"])]}
    for frequency in (5e6, 50e6, 200e6):
        s = 2j * math.pi * frequency
        expected = 0.6 * s * 0.1e-9 / (1 + s * 0.1e-9) - 0.3 * s * 1e-9 / (1 + s * 1e-9)
        assert budget.pushing(frequency, both) == pytest.approx(expected, rel=3e-2, abs=1e-4)
    assert abs(budget.pushing(1e3, both)) < 1e-4


def test_the_worst_case_is_found_in_either_order():
    small, large = ("small", flat(0.05), quiet_loop()), ("large", flat(0.2), quiet_loop())
    for cases in ([small, large], [large, small]):
        _, name, _ = budget.supply_sweep(cases, NO_DELAYS)
        assert name == "large"


# BAD INPUT

@pytest.mark.parametrize("bad", [
    {"name": "x", "block": "b", "kind": "nothing", "white": 1.0, "flicker": 0.0},
    {"name": "x", "block": "b", "kind": "output_time", "white": -1.0, "flicker": 0.0},
    {"name": "x", "block": "b", "kind": "output_time", "white": float("nan"), "flicker": 0.0},
    {"name": "x", "block": "b", "kind": "output_time", "flicker": 0.0},
    {"name": "x", "kind": "output_time", "white": 1.0, "flicker": 0.0},
    {"name": "x", "block": "b", "kind": "output_time", "table": [[1e3, 1.0]]},
    {"name": "x", "block": "b", "kind": "output_time", "table": [[1e3, 1.0], [1e2, 1.0]]},
])
def test_a_bad_source_is_refused(bad):
    with pytest.raises(ValueError):
        budget.jitter([bad], quiet_loop(), RING)


def test_a_table_that_misses_the_band_is_refused():
    table = [[1e5, 1.0], [1e9, 1.0]]
    with pytest.raises(ValueError):
        budget.jitter([{"name": "x", "block": "b", "kind": "output_time", "table": table}], quiet_loop(), RING)


def test_missing_ring_constants_and_delays_are_refused():
    with pytest.raises(ValueError):
        budget.jitter([source("ring_rate", 1e-17)], quiet_loop(), {"f0": F0})
    with pytest.raises(ValueError):
        budget.supply_sweep([("one", flat(0.1), quiet_loop())], {"divider": 0.0, "tap": 0.0})
    with pytest.raises(ValueError):
        budget.supply_sweep([("one", {"k_dc": 0.1, "step": [[0, 1e-10, 0.2]]}, quiet_loop())], NO_DELAYS)
    with pytest.raises(ValueError):
        budget.supply_sweep([("one", {"k_dc": 0.1, "step": [[0, 1e-10, 0.2], [2e-10, 1e-10, 0.1], [3e-10, 4e-10, 0.1]]},
                              quiet_loop())], NO_DELAYS)
    with pytest.raises(ValueError):
        budget.supply_sweep([("one", {"k_dc": 0.1, "step": "garbled"}, quiet_loop())], NO_DELAYS)
    with pytest.raises(ValueError):
        budget.jitter([], quiet_loop(), RING)


def test_a_garbled_inputs_file_fails(tmp_path):
    path = tmp_path / "budget.json"
    path.write_text("{not json")
    assert budget.main([str(path)]) == 1
    path.write_text('{"corner": "ss", "ring": {}}')
    assert budget.main([str(path)]) == 1
