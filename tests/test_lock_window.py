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
.subckt lock_compare inp inn clk q vdd vss
Nn_in1 x1 inp t vss nmos_slvt l=20n nfin=48
Nn_in2 x2 inn t vss nmos_slvt l=20n nfin=48
.ends
.subckt lock_detect up dn vdd vss
Nn_one x up vss vss nmos_lvt l=20n nfin=4   $ a reason
Np_two x dn vdd vdd pmos_lvt l=20n nfin=1
Xpos hi_n hi_p clkw pos_q vdd vss lock_compare
Xneg lo_p lo_n clkw neg_q vdd vss lock_compare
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
    renamed = {"Xpos": "cmp_a", "Xneg": "cmp_b"}
    copy = lock_window.seeded_copy(text, "lock_detect_seed7", {"Nn_one": 0.01, "Np_two": -0.02}, renamed)
    assert copy.startswith(".subckt lock_detect_seed7 up dn vdd vss")
    assert "nfin=4 delvtrand=1.000000e-02 $ a reason" in copy
    assert "nfin=1 delvtrand=-2.000000e-02" in copy
    assert "Xpos hi_n hi_p clkw pos_q vdd vss cmp_a" in copy and "neg_q vdd vss cmp_b" in copy
    with pytest.raises(BenchError):
        lock_window.seeded_copy(text, "x", {"Nn_one": 0.01}, renamed)
    with pytest.raises(BenchError):
        lock_window.seeded_copy(text, "x", {"Nn_one": 0.01, "Np_two": -0.02})


def test_comparators_follow_their_instances():
    found = lock_window.comparators(CELL)
    assert found["Xpos"]["nets"] == {"inp": "hi_n", "inn": "hi_p", "clk": "clkw", "q": "pos_q",
                                     "vdd": "vdd", "vss": "vss"}
    assert found["Xneg"]["nets"]["inp"] == "lo_p"
    with pytest.raises(BenchError):
        lock_window.comparators(CELL.replace("Xneg lo_p lo_n clkw", "Xneg lo_p clkw"))
    with pytest.raises(BenchError):
        lock_window.comparators(CELL.replace(".subckt lock_compare", ".subckt lock_other"))
    with pytest.raises(BenchError):
        lock_window.comparators(CELL.replace("Xneg", "Xthird"))


def test_seeded_cell_gives_each_comparator_its_own_shifts():
    texts, name, renamed = lock_window.seeded_cell(CELL, 3, 0.02)
    assert name == "lock_detect_seed3" and set(renamed) == {"Xpos", "Xneg"}
    pos = next(text for text in texts if text.startswith(f".subckt {renamed['Xpos']}"))
    neg = next(text for text in texts if text.startswith(f".subckt {renamed['Xneg']}"))
    assert pos != neg.replace(renamed["Xneg"], renamed["Xpos"])
    assert texts == lock_window.seeded_cell(CELL, 3, 0.02)[0]


def test_seeded_cell_seeds_other_instances_on_their_own_stream():
    cell = CELL.replace(".subckt lock_detect", ".subckt lock_reference pd lo hi vdd vss\n"
                        "Nn_vref hi hi vss vss nmos_lvt l=20n nfin=1\n.ends\n.subckt lock_detect")
    cell = cell.replace("Cw_x x vss", "Xreference pd lo hi vdd vss lock_reference\nCw_x x vss")
    texts, name, renamed = lock_window.seeded_cell(cell, 3, 0.02)
    assert set(renamed) == {"Xpos", "Xneg", "Xreference"}
    reference = next(text for text in texts if text.startswith(f".subckt {renamed['Xreference']}"))
    expected = lock_window.shifts([("Nn_vref", 1)], 0.02, 3, 4)["Nn_vref"]
    assert f"delvtrand={expected:.6e}" in reference
    # The comparators and the cell's own devices keep the shifts they have without the other instance.
    assert texts[:2] == lock_window.seeded_cell(CELL, 3, 0.02)[0][:2]
    assert lock_window.comparators(cell).keys() == {"Xpos", "Xneg"}
    with pytest.raises(BenchError):
        lock_window.seeded_cell(cell.replace(".subckt lock_reference", ".subckt lock_missing"), 3, 0.02)


def test_tap_fins_follow_the_pfd():
    assert lock_window.tap_fins("") == lock_window.TAP_FINS
    with pytest.raises(BenchError):
        lock_window.tap_fins("Nup_in_n sense_up qn_ref vss vss nmos_lvt l=20n nfin=7\n")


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


# STIMULUS TIMING

def test_cycles_shorten_only_the_first():
    schedule = lock_window.cycles([0.0, 1.0, 2.0])
    assert schedule[0] == (lock_window.FIRST_EDGE, lock_window.FIRST_PERIOD, 0.0)
    assert schedule[1][0] == pytest.approx(lock_window.FIRST_EDGE + lock_window.FIRST_PERIOD)
    assert schedule[2][0] - schedule[1][0] == pytest.approx(lock_window.PERIOD)


def test_seed_errors_scale_and_pair_the_phases():
    even, odd = lock_window.seed_errors(0), lock_window.seed_errors(1)
    half = lock_window.SHORT // 2
    assert even[1] == pytest.approx(9.5e-12 * lock_window.SCALE) and even[half + 1] < 0
    assert odd[1:-1] == pytest.approx([-value for value in even[1:-1]])
    assert half % 2 == 0


def test_staircase_steps_after_each_rise():
    schedule = lock_window.cycles([0.0, 0.0])
    text = lock_window.staircase(schedule, [1.0, 2.0], settle=50e-12)
    values = [float(item) for item in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [1.0, 1.0, 2.0]
    assert times[1] == pytest.approx(schedule[1][0] + 50e-12)
    with pytest.raises(BenchError):
        lock_window.staircase(schedule, [1.0])


def test_flag_steps_interleave_across_the_span():
    steps = lock_window.flag_steps((0.2, 0.3), 2, 3)
    assert steps[0] == pytest.approx([0.2, 0.24, 0.28]) and steps[1] == pytest.approx([0.22, 0.26, 0.3])
    with pytest.raises(BenchError):
        lock_window.flag_steps((0.2, 0.3), 0, 3)


# INTEGRATOR MODEL

def trajectory(start, errors, leak, gain, offset):
    signal, value = [], start
    for index, error in enumerate(errors):
        phase = index % 2
        value = (1 - leak) * value + gain[phase] * error + offset[phase]
        signal.append(value)
    return np.array(signal)


def test_fit_leak_recovers_leak_gain_and_offset_over_runs():
    runs = [(0.5, trajectory(0.5, [error] * 4, 0.03, (0.26, 0.25), (0.8, -0.6)), [error] * 4)
            for error in (-39.0, 39.0)]
    fit = lock_window.fit_leak(runs)
    assert fit["leak"] == pytest.approx(0.03, abs=1e-9)
    assert list(fit["gain"]) == pytest.approx([0.26, 0.25], abs=1e-9)
    assert list(fit["offset"]) == pytest.approx([0.8, -0.6], abs=1e-9)
    assert fit["residual_mv"] < 1e-9


def test_fit_leak_fails_on_one_error_or_garbled_data():
    signal = trajectory(0.0, [39.0] * 4, 0.03, (0.25, 0.25), (0.0, 0.0))
    with pytest.raises(BenchError):
        lock_window.fit_leak([(0.0, signal, [39.0] * 4), (0.0, signal, [39.0] * 4)])
    with pytest.raises(BenchError):
        lock_window.fit_leak([(0.0, signal, [39.0] * 3), (0.0, signal, [-39.0] * 3)])
    with pytest.raises(BenchError):
        lock_window.fit_leak([])
    garbled = signal.copy()
    garbled[2] = np.nan
    with pytest.raises(MeasureError):
        lock_window.fit_leak([(0.0, garbled, [39.0] * 4), (0.0, signal, [-39.0] * 4)])


def test_fit_gain_at_a_known_leak():
    errors = [75.0, 75.0, -4.0, -4.0]
    signal = trajectory(0.2, errors, 0.03, (0.3, 0.3), (1.5, -1.2))
    fit = lock_window.fit_gain(0.2, signal, errors, 0.03)
    assert fit["gain"] == pytest.approx(0.3) and list(fit["offset"]) == pytest.approx([1.5, -1.2])
    assert lock_window.fit_gain(0.2, -signal, errors, 0.03)["gain"] < 0
    with pytest.raises(BenchError):
        lock_window.fit_gain(0.2, signal, [75.0] * 4, 0.03)
    with pytest.raises(BenchError):
        lock_window.fit_gain(0.2, signal[:3], errors, 0.03)


def test_equivalent_error_weights_late_pulses_more():
    assert lock_window.equivalent_error([2.0, 2.0, 2.0], 0.05) == pytest.approx(2.0)
    assert lock_window.equivalent_error([9.0, 1.0], 0.0) == pytest.approx(5.0)
    assert lock_window.equivalent_error([9.0, 1.0], 0.1) == pytest.approx((0.9 * 9 + 1) / 1.9)
    assert lock_window.equivalent_error([1.0, 9.0], 0.1) > lock_window.equivalent_error([9.0, 1.0], 0.1)


# LINES AND EDGES

def test_line_through_two_points_in_either_order():
    assert lock_window.line_through([-5.0, 5.0], [0.1, 0.3]) == pytest.approx((0.2, 0.02))
    assert lock_window.line_through([5.0, -5.0], [0.3, 0.1]) == pytest.approx((0.2, 0.02))
    with pytest.raises(BenchError):
        lock_window.line_through([5.0, 5.0], [0.1, 0.3])
    with pytest.raises(BenchError):
        lock_window.line_through([1.0, 2.0, 3.0], [0.1, 0.2, 0.3])
    with pytest.raises(MeasureError):
        lock_window.line_through([1.0, "x"], [0.1, 0.2])


def test_seed_lines_keep_the_seed_value_and_scale_the_slope():
    nominal = {"inp": (0.35, 0.008), "inn": (0.35, -0.008)}
    lines = lock_window.seed_lines(nominal, {"inp": 0.40, "inn": 0.31}, 4.0, 1.1)
    assert lines["inp"][1] == pytest.approx(0.0088) and lines["inn"][1] == pytest.approx(-0.0088)
    assert lines["inp"][0] + 4.0 * lines["inp"][1] == pytest.approx(0.40)
    with pytest.raises(BenchError):
        lock_window.seed_lines(nominal, {"inp": 0.40}, 4.0, 1.0)


def test_crossing_of_the_input_lines():
    lines = {"inp": (0.35 + 0.06, -0.008), "inn": (0.35, 0.008)}
    assert lock_window.crossing(lines) == pytest.approx(3.75)
    swapped = {"inp": lines["inn"], "inn": lines["inp"]}
    assert lock_window.crossing(swapped) == pytest.approx(3.75)
    with pytest.raises(BenchError):
        lock_window.crossing({"inp": (0.3, 0.01), "inn": (0.2, 0.01)})
    with pytest.raises(BenchError):
        lock_window.crossing({"in1": (0.3, 0.01), "inn": (0.2, 0.02)})
    four = {"inp": (0.35, -0.008), "refp": (0.40, 0.0), "inn": (0.35, 0.008), "refn": (0.34, 0.0)}
    assert lock_window.crossing(four) == pytest.approx(3.75)
    with pytest.raises(BenchError):
        lock_window.crossing({"inp": (0.35, -0.008), "refp": (0.40, 0.0), "inn": (0.35, 0.008)})


def test_ramp_errors_run_outwards_across_the_center():
    up = lock_window.ramp_errors(3.75, 1.0)
    down = lock_window.ramp_errors(-3.75, -1.0)
    assert up[0] == up[1] == pytest.approx(3.75 - lock_window.RAMP_HALF_PS)
    assert np.all(np.diff(up[1:]) > 0) and np.all(np.diff(down[1:]) < 0)
    assert up[-1] > 3.75 + lock_window.RAMP_HALF_PS * 0.8 and down[-1] < -3.75 - lock_window.RAMP_HALF_PS * 0.8


def test_edge_loss_and_full_window_weight():
    before = np.array([20.0, -40.0, 60.0])
    assert lock_window.edge_loss(before, 0.96 * before) == pytest.approx(0.04)
    assert lock_window.edge_loss(before, 1.02 * before) == pytest.approx(-0.02)
    with pytest.raises(BenchError):
        lock_window.edge_loss(before, before[:2])
    with pytest.raises(BenchError):
        lock_window.edge_loss([0.0, 0.0], [0.0, 0.0])
    assert lock_window.loss_weight(0.0, 63) == pytest.approx(1.0)
    assert lock_window.loss_weight(0.1, 2) == pytest.approx(0.95)
    assert lock_window.loss_weight(0.04, 63) < lock_window.loss_weight(0.04, 4) < 1.0
    with pytest.raises(BenchError):
        lock_window.loss_weight(1.5, 4)


def test_full_edge_scales_the_signal_not_the_reference():
    line = (2.0, 20.0)
    assert lock_window.full_edge(3.0, line, 1.0) == pytest.approx(3.0)
    assert lock_window.full_edge(3.0, line, 0.5) == pytest.approx((62.0 / 0.5 - 2.0) / 20.0)
    assert lock_window.full_edge(-3.0, line, 0.5) == pytest.approx((-58.0 / 0.5 - 2.0) / 20.0)
    with pytest.raises(BenchError):
        lock_window.full_edge(3.0, (2.0, -20.0), 0.5)


def test_agreement_checks_both_comparators_and_inside():
    edges = {"pos": 3.8, "neg": -3.6}
    outside = {"pos_q": False, "neg_q": True, "inside": False}
    assert lock_window.agreement(outside, 4.5, edges) == []
    assert lock_window.agreement(outside, 3.0, edges) != []
    assert lock_window.agreement(outside, 3.7, edges) == []
    low = {"pos_q": True, "neg_q": False, "inside": False}
    assert lock_window.agreement(low, -4.5, edges) == []
    assert lock_window.agreement(low, 4.5, edges) != []
    assert lock_window.agreement(dict(outside, inside=True), 4.5, edges) != []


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


def test_flag_threshold_names_the_flag_it_cannot_bracket():
    levels = [0.42, 0.43, 0.44]
    assert lock_window.flag_threshold("vhigh", levels, [False, True, True], set_below=False) == pytest.approx(0.425)
    assert lock_window.flag_threshold("vlow", levels, [True, False, False], set_below=True) == pytest.approx(0.425)
    with pytest.raises(BenchError, match="vhigh flag"):
        lock_window.flag_threshold("vhigh", levels, [False, False, False], set_below=False)
    with pytest.raises(BenchError, match="vlow flag"):
        lock_window.flag_threshold("vlow", levels, [True, False, False], set_below=False)


def test_ramp_edge_reads_each_cycle():
    schedule = lock_window.cycles([0.0] * 6)
    errors = [1.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    time = np.linspace(0, schedule[-1][0] + 3.2e-9, 4001)
    flip = schedule[3][0] + 1.6e-9 + 0.1e-9
    table = {"time": time, "v(q_a)": np.where(time < flip, VDD, 0.0)}
    assert lock_window.ramp_edge(table, "a", schedule, errors, 1.0, VDD) == pytest.approx(2.5)
    with pytest.raises(BenchError):
        lock_window.ramp_edge(table, "a", schedule, errors, -1.0, VDD)
    with pytest.raises(BenchError):
        lock_window.ramp_edge(table, "b", schedule, errors, 1.0, VDD)


# STATISTICS

def test_spread_keeps_the_sign_and_orders():
    edges = np.array([3.0, 4.0, 5.0])
    outer, inner = lock_window.spread(edges, 1.0)
    assert outer == pytest.approx(4.0 + 3.0) and inner == pytest.approx(4.0 - 3.0)
    outer, inner = lock_window.spread(-edges[::-1], -1.0)
    assert outer == pytest.approx(-7.0) and inner == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        lock_window.spread([3.0], 1.0)


def test_seed_figures_pick_the_worst_seeds_in_either_order():
    for edges in ({0: (3.5, -4.1), 1: (4.2, -3.3)}, {0: (4.2, -3.3), 1: (3.5, -4.1)}):
        figures = lock_window.seed_figures(edges)
        assert figures["lock_window_pos_worst_ps"] == 4.2 and figures["lock_window_pos_worst_inner_ps"] == 3.5
        assert figures["lock_window_neg_worst_ps"] == -4.1 and figures["lock_window_neg_worst_inner_ps"] == -3.3
        assert figures["lock_window_pos_worst_seed"] == [seed for seed in edges if edges[seed][0] == 4.2][0]
        assert figures["seeds"] == 2
    with pytest.raises(BenchError):
        lock_window.seed_figures({0: (3.5, -4.1), 1: (4.2, 0.4)})
    with pytest.raises(BenchError):
        lock_window.seed_figures({0: (3.5, -4.1)})


# READING

def test_sample_refuses_times_outside_the_run():
    assert lock_window.sample([0.0, 1.0], [0.0, 2.0], 0.25) == pytest.approx(0.5)
    with pytest.raises(BenchError):
        lock_window.sample([0.0, 1.0], [0.0, 2.0], 1.5)


def test_window_reading_before_and_after_the_decision():
    schedule = lock_window.cycles([0.0] * (lock_window.SHORT + 2))
    time = np.linspace(0, schedule[-1][0] + 1e-9, 40001)
    decision = lock_window.decision_time(schedule)
    table = {"time": time}
    table["v(xa.sig_p)"] = 0.35 + 1e6 * time
    table["v(xa.sig_n)"] = np.full_like(time, 0.35)
    table["v(xa.pos_q)"] = np.where(time < decision + 0.1e-9, VDD, 0.0)
    table["v(xa.neg_q)"] = np.full_like(time, VDD)
    table["v(inside_a)"] = table["v(xa.pos_q)"]
    reading = lock_window.window_reading(table, "a", schedule, VDD, ["sig_p", "sig_n", "pos_q", "neg_q"])
    assert reading["nets"]["sig_p"] == pytest.approx(0.35 + 1e6 * (decision - 5e-12), abs=1e-6)
    assert len(reading["signal"]) == lock_window.SHORT
    assert reading["signal"][-1] == pytest.approx(1e9 * (decision - 5e-12), rel=1e-4)
    assert not reading["pos_q"] and reading["neg_q"] and not reading["inside"]
    del table["v(xa.neg_q)"]
    with pytest.raises(BenchError):
        lock_window.window_reading(table, "a", schedule, VDD, ["sig_p", "sig_n", "pos_q", "neg_q"])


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


# CASES

def case_tables(zero_mean_inside, square_up_inside=False, square_down_inside=False):
    schedule = lock_window.cycles([0.0] * (lock_window.SHORT + 2))
    sample_time = lock_window.decision_time(schedule) + lock_window.SETTLE
    time = np.linspace(0, lock_window.stop_time(schedule) + lock_window.PD_TAIL, 20001)
    tables = {}
    for tag, inside in (("square_up", square_up_inside), ("square_down", square_down_inside),
                        ("zero_mean", zero_mean_inside)):
        table = {"time": time}
        table[f"v(inside_{tag})"] = np.where(time < sample_time - 0.1e-9, VDD, VDD if inside else 0.0)
        tables[tag] = table
    tables["zero_mean"]["i(vdd_zero_mean)"] = np.where(time < sample_time + 0.1e-9, -50e-6, -2e-6)
    return tables, schedule


def test_read_cases_reports_the_zero_mean_case_either_way():
    tables, schedule = case_tables(zero_mean_inside=True)
    figures = lock_window.read_cases(tables, schedule, VDD)
    assert figures["zero_mean_inside"] == 1.0
    assert figures["square_inside"] == 0.0
    assert figures["pd_current_ua"] == pytest.approx(2.0, rel=1e-3)
    tables, schedule = case_tables(zero_mean_inside=False, square_up_inside=True)
    figures = lock_window.read_cases(tables, schedule, VDD)
    assert figures["zero_mean_inside"] == 0.0
    assert figures["square_inside"] == 1.0
    assert figures["pd_current_ua"] == pytest.approx(2.0, rel=1e-3)
    tables, schedule = case_tables(zero_mean_inside=True, square_down_inside=True)
    assert lock_window.read_cases(tables, schedule, VDD)["square_inside"] == 1.0


def test_read_cases_fails_without_the_zero_mean_inside():
    tables, schedule = case_tables(zero_mean_inside=True)
    del tables["zero_mean"]["v(inside_zero_mean)"]
    with pytest.raises(BenchError):
        lock_window.read_cases(tables, schedule, VDD)
    tables, schedule = case_tables(zero_mean_inside=True)
    del tables["zero_mean"]
    with pytest.raises(BenchError):
        lock_window.read_cases(tables, schedule, VDD)
