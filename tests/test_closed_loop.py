import numpy as np
import pytest

from closed_loop import (BenchError, drift_per_cycle, model_params_text, parse_step_output,
                         step_error_pct)

PS = 1e-12


# DRIFT

def test_drift_of_a_ramp_is_its_slope_with_its_sign():
    cycles = np.arange(24)
    assert drift_per_cycle(-2.76 * PS + 0.05 * PS * cycles) == pytest.approx(0.05 * PS)
    assert drift_per_cycle(2.76 * PS - 0.05 * PS * cycles) == pytest.approx(-0.05 * PS)


def test_drift_reads_only_the_last_ten_cycles():
    errors = np.concatenate([np.linspace(20, 0, 14), np.full(10, -2.5)]) * PS
    assert drift_per_cycle(errors) == pytest.approx(0.0, abs=1e-18)
    assert drift_per_cycle(errors, cycles=12) < 0


def test_drift_is_a_fit_not_the_end_points():
    errors = np.array([0, 1, 0, 1, 0, 1, 0, 1, 0, 1]) * PS
    assert drift_per_cycle(errors) == pytest.approx(PS * 5 / 165)


@pytest.mark.parametrize("errors", [np.ones(9) * PS, np.ones((10, 2)) * PS, np.array([PS] * 9 + [np.nan])])
def test_drift_refuses_short_or_bad_rows(errors):
    with pytest.raises(BenchError):
        drift_per_cycle(errors)


# STEP ERROR

def test_step_error_is_the_largest_difference_in_percent_of_the_step():
    transistors = np.array([20, 14, 10, 7, 5]) * PS
    model = np.array([20, 15, 8, 7, 5, 4, 3]) * PS
    assert step_error_pct(model, transistors) == pytest.approx(10.0)
    assert step_error_pct(transistors, model[:5]) == pytest.approx(10.0)


def test_step_error_of_a_model_at_twice_the_error():
    transistors = np.array([20, 10, 5]) * PS
    assert step_error_pct(2 * transistors, transistors) == pytest.approx(100.0)


def test_step_error_sees_a_swapped_sign():
    transistors = np.array([20, 4, -3, -2]) * PS
    model = np.array([20, -4, 3, 2]) * PS
    assert step_error_pct(model, transistors) == pytest.approx(40.0)


def test_step_error_with_an_offset_model():
    transistors = np.array([20, 14, 10]) * PS
    model = np.array([0, 0, 20, 14, 11]) * PS
    assert step_error_pct(model, transistors, offset=2) == pytest.approx(5.0)
    assert step_error_pct(model, transistors) == pytest.approx(100.0)


@pytest.mark.parametrize("model, offset", [(np.array([20, 14]), 0), (np.array([20, 14, 10]), 1), (np.array([20, 14, 10]), -1)])
def test_step_error_needs_the_model_to_cover_every_cycle(model, offset):
    with pytest.raises(BenchError):
        step_error_pct(model * PS, np.array([20, 14, 10]) * PS, offset=offset)


# MODEL OUTPUT

GOOD = """bocquad_analog: corner tt from p.txt, ring scale 1
step_error 0 1.999996e-11
step_error 1 1.451249e-11
step_error 2 -3.409819e-13
step_vint 3.325083e-01
step_end
bocquad_step_tb.sv:122: $finish called at 105510000 (1fs)
"""


def test_model_output_gives_each_event_in_seconds():
    errors = parse_step_output(GOOD, 3)
    assert errors == pytest.approx([19.99996 * PS, 14.51249 * PS, -0.3409819 * PS])


@pytest.mark.parametrize("text", [
    GOOD.replace("step_end\n", ""),
    GOOD.replace("step_error 1 ", "step_error 2 "),
    GOOD.replace("1.451249e-11", "1.45x249e-11"),
    GOOD.replace("1.451249e-11", "nan"),
    GOOD.replace("step_error 2 -3.409819e-13\n", ""),
    GOOD.replace("step_error 1 1.451249e-11", "step_error 1"),
    GOOD + "step_error 3 1e-12\n",
    "",
])
def test_garbled_or_short_model_output_fails(text):
    with pytest.raises(BenchError):
        parse_step_output(text, 3)


# PARAMETER FILES

def test_measured_keys_replace_the_committed_ones(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("# generated\ncorner tt\nreset_width_s 3.5e-11\n# design value\nlock_window_s 3.3e-12\n")
    text = model_params_text(path, {"reset_width_s": 4e-11})
    keys = [line.split() for line in text.splitlines() if line and not line.startswith("#")]
    assert keys == [["corner", "tt"], ["reset_width_s", "4e-11"], ["lock_window_s", "3.3e-12"]]


def test_a_measured_key_missing_from_the_committed_file_fails(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("corner tt\nreset_width_s 3.5e-11\n")
    with pytest.raises(BenchError):
        model_params_text(path, {"cint_f": 4e-12})


# PRESET SEARCH

def fake_ring(monkeypatch, calls):
    """Bands 3.7 % apart, 8 GHz/V in vint, band 22 reaching 5 GHz at 0.3375 V."""
    import closed_loop

    def ring(env, setting, vint, step):
        calls.append((setting["band"], round(vint, 4)))
        return 5e9 * 1.037 ** (setting["band"] - 22) + 8e9 * (vint - 0.3375), 1.0

    monkeypatch.setattr(closed_loop, "ring_frequency", ring)
    monkeypatch.setattr(closed_loop, "pump_setting", lambda n, band: {"n": n, "band": band, "prop": 12, "int": 3})


@pytest.mark.parametrize("guess", [None, 22, 19, 25])
def test_search_finds_the_highest_band_below_the_target_from_any_guess(monkeypatch, guess):
    from closed_loop import search
    calls = []
    fake_ring(monkeypatch, calls)
    found = search({}, 16, "3p", guess=guess)
    assert found["band"] == 22
    assert found["vint"] == pytest.approx(0.3375)
    assert found["slope"] == pytest.approx(8e9)
    assert calls[-1] == (22, 0.35)
    if guess == 22:
        assert len(calls) == 3


def test_band_guess_reads_the_middle_of_the_committed_table():
    from closed_loop import band_guess
    params = {f"ring_freq_hz_{band}_mid": 4e9 + band * 0.05e9 for band in range(32)}
    assert band_guess(params, 16) == 20
    assert band_guess({key: 6e9 for key in params}, 16) == 0


# MODEL KEYS

def test_model_keys_put_the_whole_top_line_on_the_band_and_flat_gains():
    from closed_loop import model_keys
    committed = {"vint_low_v": 0.2, "vint_mid_v": 0.325, "vint_high_v": 0.45}
    pulses = {"gain_up": 0.27, "gain_dn": 0.33, "overlap": 35e-12}
    currents = {"int_up_a": 2.6e-6, "int_dn_a": 2.5e-6}
    keys = model_keys(committed, 22, (5.01e9, 8e9, 0.335), pulses, currents, 12)
    assert keys["ring_freq_hz_22_mid"] == pytest.approx(5.01e9 - 8e9 * 0.01)
    assert keys["ring_freq_hz_22_high"] - keys["ring_freq_hz_22_low"] == pytest.approx(8e9 * 0.25)
    assert keys["prop_gain_up_200_high"] == 0.27 and keys["prop_gain_dn_20_low"] == 0.33
    assert keys["int_dn_a_mid"] == 2.5e-6 and keys["int_up_a_low"] == 2.6e-6
    assert keys["prop_code_measured"] == 12 and keys["reset_width_s"] == 35e-12
    assert not any(key.startswith("ring_freq_hz_21") for key in keys)
