import numpy as np
import pytest

import lock_window
from spice_frame import BenchError
from measure import MeasureError

VDD = 0.7

CELL = """* cells
.subckt other a b
Nx a b 0 0 nmos_lvt l=20n nfin=1
.ends
.subckt lock_detect up dn vdd vss
Nn_one x up vss vss nmos_lvt l=20n nfin=4   $ a reason
Np_two x dn vdd vdd pmos_lvt l=20n nfin=1
Cw_x x vss {cwire}
.ends
"""


# CELL COPIES

def test_cell_text_takes_only_the_lock_detector():
    text = lock_window.cell_text(CELL)
    assert text.startswith(".subckt lock_detect") and text.rstrip().endswith(".ends")
    assert "Nx" not in text


def test_cell_text_fails_without_the_cell():
    with pytest.raises(BenchError):
        lock_window.cell_text(CELL.replace("lock_detect", "lock_other"))


def test_devices_need_fins():
    assert lock_window.devices(lock_window.cell_text(CELL)) == [("Nn_one", 4), ("Np_two", 1)]
    with pytest.raises(BenchError):
        lock_window.devices(".subckt lock_detect a\nNbad a a 0 0 nmos_lvt l=20n\n.ends")


def test_shifts_scale_with_fins_and_repeat_by_seed():
    names = [(f"N{k}", 4) for k in range(2000)] + [(f"M{k}", 1) for k in range(2000)]
    first = lock_window.shifts(names, 0.02, 3)
    assert first == lock_window.shifts(names, 0.02, 3)
    assert first != lock_window.shifts(names, 0.02, 4)
    wide = np.std([first[f"N{k}"] for k in range(2000)])
    narrow = np.std([first[f"M{k}"] for k in range(2000)])
    assert wide == pytest.approx(0.01, rel=0.08)
    assert narrow == pytest.approx(0.02, rel=0.08)
    with pytest.raises(BenchError):
        lock_window.shifts(names, 0.0, 3)


def test_seeded_copy_renames_and_shifts_every_device():
    text = lock_window.cell_text(CELL)
    copy = lock_window.seeded_copy(text, "lock_detect_seed7", {"Nn_one": 0.01, "Np_two": -0.02})
    assert copy.startswith(".subckt lock_detect_seed7 up dn vdd vss")
    assert "nfin=4 delvtrand=1.000000e-02 $ a reason" in copy
    assert "nfin=1 delvtrand=-2.000000e-02" in copy
    with pytest.raises(BenchError):
        lock_window.seeded_copy(text, "x", {"Nn_one": 0.01})


def test_tap_fins_follow_the_pfd():
    assert lock_window.tap_fins("") == lock_window.TAP_FINS
    with pytest.raises(BenchError):
        lock_window.tap_fins("Nsense_up_n sense_up qn_ref vss vss nmos_lvt l=20n nfin=7\n")


# STIMULUS

def test_tap_pulses_carry_the_error_on_the_leading_side():
    schedule = [(1e-9, 3.2e-9, 5e-12)]
    up = lock_window.tap_input(schedule, "up", VDD)
    dn = lock_window.tap_input(schedule, "dn", VDD)

    def width(text):
        values = [float(item) for item in text[4:-1].split()]
        times, levels = values[0::2], values[1::2]
        falls = [times[k] for k in range(1, len(times)) if levels[k - 1] > levels[k]]
        rises = [times[k] for k in range(1, len(times)) if levels[k - 1] < levels[k]]
        return rises[0] - falls[0]

    assert width(up) - width(dn) == pytest.approx(5e-12, abs=1e-16)
    assert width(dn) == pytest.approx(lock_window.COMMON_WIDTH, abs=1e-16)


# INTEGRATOR MODEL

def trajectory(start, errors, leak, gain, offset):
    signal, value = [], start
    for index, error in enumerate(errors):
        phase = index % 2
        value = (1 - leak) * value + gain[phase] * error + offset[phase]
        signal.append(value)
    return np.array(signal)


ERRORS = [23.0] * 4 + [10.0] * 12 + [-90.0] * 3 + [-10.0] * 12


def test_fit_recovers_leak_gain_and_offset():
    signal = trajectory(0.5, ERRORS, 0.012, (0.52, 0.50), (0.8, -0.6))
    fit = lock_window.fit_integrator(0.5, signal, ERRORS)
    assert fit["leak"] == pytest.approx(0.012, abs=1e-9)
    assert list(fit["gain"]) == pytest.approx([0.52, 0.50], abs=1e-9)
    assert list(fit["offset"]) == pytest.approx([0.8, -0.6], abs=1e-9)
    assert fit["residual_mv"] < 1e-9


def test_fit_fails_on_too_little_or_garbled_data():
    signal = trajectory(0.0, ERRORS, 0.01, (0.5, 0.5), (0.0, 0.0))
    with pytest.raises(BenchError):
        lock_window.fit_integrator(0.0, signal[:5], ERRORS[:5])
    with pytest.raises(BenchError):
        lock_window.fit_integrator(0.0, signal, ERRORS[:-1])
    with pytest.raises(BenchError):
        lock_window.fit_integrator(0.0, signal, [10.0] * len(signal))
    garbled = signal.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        lock_window.fit_integrator(0.0, garbled, ERRORS)


def test_window_signal_without_leak_counts_each_phase():
    fit = {"leak": 0.0, "gain": (0.5, 0.25), "offset": (1.0, -3.0)}
    assert lock_window.window_signal(fit, 2.0, 4.0) == pytest.approx(2 + 32 * (2 + 1) + 31 * (1 - 3))


def test_window_signal_with_leak_is_geometric():
    fit = {"leak": 0.01, "gain": (0.5, 0.5), "offset": (0.0, 0.0)}
    expected = 0.5 * 2.0 * (1 - 0.99 ** 63) / 0.01
    assert lock_window.window_signal(fit, 0.0, 2.0) == pytest.approx(expected)


# DECISIONS

def test_decision_level_from_both_sides():
    margins = np.array([-9.0, -3.0, 1.0, 5.0, 2.0])
    inside = margins < 1.5
    level, width = lock_window.decision_level(margins, inside, True)
    assert level == pytest.approx(1.5) and width == pytest.approx(1.0)
    level, width = lock_window.decision_level(-margins, inside, False)
    assert level == pytest.approx(-1.5) and width == pytest.approx(1.0)


def test_decision_level_fails_on_a_swapped_sign_or_no_bracket():
    margins = np.array([-9.0, -3.0, 1.0, 5.0])
    inside = margins < 0.0
    with pytest.raises(BenchError):
        lock_window.decision_level(margins, inside, False)
    with pytest.raises(BenchError):
        lock_window.decision_level(margins, np.ones(4, dtype=bool), True)
    with pytest.raises(BenchError):
        lock_window.decision_level(margins, inside[:3], True)
    with pytest.raises(MeasureError):
        lock_window.decision_level([1.0, "x"], [True, False], True)


def run_from_model(level_pos, level_neg, reference=80.0, gain=(0.5, 0.5), offset=(0.3, 0.1), leak=0.01):
    errors = list(ERRORS)
    signal = trajectory(0.0, errors, leak, gain, offset)
    references = np.array([0.0] + [reference] * (len(errors) - 1))
    return {
        "start": 0.0, "signal": signal, "reference": references,
        "pos": signal - references < level_pos, "neg": signal + references > level_neg,
        "error": np.array(errors),
        "decision_time": [1e-9 + 3.2e-9 * k for k in range(len(errors))],
    }, errors


def test_copy_edges_meet_the_model():
    run, _ = run_from_model(2.0, -3.0)
    edges = lock_window.copy_edges(run)
    fit = {"leak": 0.01, "gain": (0.5, 0.5), "offset": (0.3, 0.1)}
    base = lock_window.window_signal(fit, 0.0, 0.0)
    gain = lock_window.window_signal(fit, 0.0, 1.0) - base
    assert edges["gain_mv_ps"] == pytest.approx(gain, rel=1e-6)
    assert edges["pos"] == pytest.approx((2.0 + 80.0 - base) / gain, abs=edges["bracket_ps"])
    assert edges["neg"] == pytest.approx((-3.0 - 80.0 - base) / gain, abs=edges["bracket_ps"])
    assert edges["pos"] > 0 > edges["neg"]


def test_copy_edges_follow_a_comparator_offset_in_sign():
    low, _ = run_from_model(-4.0, -3.0)
    high, _ = run_from_model(4.0, -3.0)
    assert lock_window.copy_edges(high)["pos"] > lock_window.copy_edges(low)["pos"]


# STATISTICS

def test_spread_keeps_the_sign_and_orders():
    edges = np.array([3.0, 4.0, 5.0])
    outer, inner = lock_window.spread(edges, 1.0)
    assert outer == pytest.approx(4.0 + 3.0) and inner == pytest.approx(4.0 - 3.0)
    outer, inner = lock_window.spread(-edges[::-1], -1.0)
    assert outer == pytest.approx(-7.0) and inner == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        lock_window.spread([3.0], 1.0)


def test_walk_figures_pick_the_worst_seeds():
    runs = {"nominal": {"pos": 3.7, "neg": -3.8, "gain_mv_ps": 20.0, "reference_mv": 75.0, "leak_pct": 1.0,
                        "bracket_ps": 0.1, "residual_mv": 0.01}}
    for index, (pos, neg) in enumerate([(3.5, -4.1), (4.2, -3.3)]):
        runs[f"seed{index}"] = dict(runs["nominal"], pos=pos, neg=neg)
    figures = lock_window.walk_figures(runs)
    assert figures["lock_window_pos_worst_ps"] == 4.2 and figures["lock_window_pos_worst_inner_ps"] == 3.5
    assert figures["lock_window_neg_worst_ps"] == -4.1 and figures["lock_window_neg_worst_inner_ps"] == -3.3
    assert figures["seeds"] == 2
    runs["seed1"] = dict(runs["seed1"], neg=0.4)
    with pytest.raises(BenchError):
        lock_window.walk_figures(runs)


# READING

def test_sample_refuses_times_outside_the_run():
    assert lock_window.sample([0.0, 1.0], [0.0, 2.0], 0.25) == pytest.approx(0.5)
    with pytest.raises(BenchError):
        lock_window.sample([0.0, 1.0], [0.0, 2.0], 1.5)


def test_trace_reads_before_and_after_each_evaluation():
    schedule = lock_window.cycles([0.0, 10e-12, -10e-12])
    time = np.linspace(0, schedule[-1][0] + 3.2e-9, 20001)
    table = {"time": time}
    table["v(xa.sig_p)"] = 0.35 + 1e6 * time
    table["v(xa.sig_n)"] = np.full_like(time, 0.35)
    table["v(xa.ref_p)"] = np.full_like(time, 0.40)
    table["v(xa.ref_n)"] = np.full_like(time, 0.30)
    second_fall = schedule[2][0] + 1.6e-9
    table["v(xa.pos_q)"] = np.where(time < second_fall, VDD, 0.0)
    table["v(xa.neg_q)"] = np.full_like(time, VDD)
    run = lock_window.trace(table, "a", schedule, VDD)
    falls = np.array([schedule[k][0] + 1.6e-9 - 5e-12 for k in (1, 2)])
    assert run["signal"] == pytest.approx(1e3 * 1e6 * falls)
    assert run["reference"] == pytest.approx([100.0, 100.0])
    assert list(run["pos"]) == [True, False] and list(run["neg"]) == [True, True]
    assert list(run["error"]) == pytest.approx([10.0, -10.0])
    del table["v(xa.neg_q)"]
    with pytest.raises(BenchError):
        lock_window.trace(table, "a", schedule, VDD)


def test_read_run_drops_repeated_times(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1.0e-9 2.0\n 1.0e-9 2.0\n 2.0e-9 3.0\n")
    table = lock_window.read_run(path)
    assert list(table["time"]) == [0.0, 1e-9, 2e-9]
    path.write_text(" time v(a)\n 0.0 1.0\n 1.0e-9 x\n")
    with pytest.raises(MeasureError):
        lock_window.read_run(path)
    with pytest.raises(BenchError):
        lock_window.read_run(tmp_path / "missing.txt")
