import math
import sys
import textwrap

import pytest

import logic_bench
from logic_bench import BenchError


def observed(**changes):
    values = {name: 0.0 for name in logic_bench.REQUIRED}
    values.update(lock_rises=1, lock_time_s=1.2e-6, lock_error_s=0.4e-12, locked=1,
                  relock_time_s=-1, reference_hz=312.5e6, ring_freq_hz=5.0e9, band=22, div_p=8,
                  duty_i_pct=50.0, duty_q_pct=50.0)
    values.update(changes)
    return values


def printed(values, end=True):
    lines = ["bocquad_analog: corner tt"]
    lines += [f"observed {name} = {value:.9g}" for name, value in values.items()]
    if end:
        lines.append("observed end")
    lines.append("$finish called")
    return "\n".join(lines) + "\n"


# OBSERVATIONS

def test_parse_reads_every_observation():
    values = observed(lock_time_s=1.25e-6, lock_error_s=-3.5e-12)
    parsed = logic_bench.parse_observations(printed(values))
    assert parsed["lock_time_s"] == pytest.approx(1.25e-6)
    assert parsed["lock_error_s"] == pytest.approx(-3.5e-12)
    assert set(parsed) == set(values)


def test_parse_fails_without_end_marker():
    with pytest.raises(BenchError, match="end marker"):
        logic_bench.parse_observations(printed(observed(), end=False))


def test_parse_fails_on_empty_output():
    with pytest.raises(BenchError):
        logic_bench.parse_observations("")


@pytest.mark.parametrize("line", [
    "observed lock_time_s = fast",
    "observed lock_time_s =",
    "observed lock_time_s 1e-6",
    "observed lock time = 1e-6",
    "observed lock_time_s = nan",
])
def test_parse_fails_on_garbled_line(line):
    text = printed(observed()).replace("observed end", line + "\nobserved end")
    with pytest.raises(BenchError):
        logic_bench.parse_observations(text)


def test_parse_fails_on_repeated_observation():
    text = printed(observed()).replace("observed end", "observed locked = 0\nobserved end")
    with pytest.raises(BenchError, match="twice"):
        logic_bench.parse_observations(text)


def test_parse_fails_on_missing_observation():
    values = observed()
    del values["model_errors"]
    with pytest.raises(BenchError, match="model_errors"):
        logic_bench.parse_observations(printed(values))


def test_parse_fails_on_observation_after_end():
    text = printed(observed()) + "observed locked = 1\n"
    with pytest.raises(BenchError, match="after the end"):
        logic_bench.parse_observations(text)


# PARAMETER FILES

def test_read_params_known_values(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("# generated\ncorner tt\nf_ref_hz 312.5e6  # comment\n\nvint_low_v 0.20\n")
    params = logic_bench.read_params(path)
    assert params == {"corner": "tt", "f_ref_hz": 312.5e6, "vint_low_v": 0.20}


def test_read_params_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        logic_bench.read_params(tmp_path / "ss.txt")


@pytest.mark.parametrize("line", ["f_ref_hz", "f_ref_hz 312.5e6 extra", "f_ref_hz fast"])
def test_read_params_garbled_line_fails(tmp_path, line):
    path = tmp_path / "tt.txt"
    path.write_text(f"corner tt\n{line}\n")
    with pytest.raises(BenchError):
        logic_bench.read_params(path)


def table():
    params = {"vint_low_v": 0.20, "vint_mid_v": 0.325, "vint_high_v": 0.45, "f_ref_hz": 312.5e6}
    for band in range(32):
        params[f"ring_freq_hz_{band}_low"] = 3.0e9 + band * 1e8
        params[f"ring_freq_hz_{band}_mid"] = 4.0e9 + band * 1e8
        params[f"ring_freq_hz_{band}_high"] = 6.0e9 + band * 1e8
    return params


def test_ring_frequency_is_piecewise_linear_in_vint():
    params = table()
    assert logic_bench.ring_frequency(params, 0, 0.325) == pytest.approx(4.0e9)
    assert logic_bench.ring_frequency(params, 0, 0.2625) == pytest.approx(3.5e9)
    assert logic_bench.ring_frequency(params, 0, 0.3875) == pytest.approx(5.0e9)
    assert logic_bench.ring_frequency(params, 31, 0.45) == pytest.approx(9.1e9)


def test_edge_band_scale_puts_n_fref_on_the_band():
    params = table()
    scale = logic_bench.edge_band_scale(params, 31, 16, 0.3875)
    assert scale * logic_bench.ring_frequency(params, 31, 0.3875) == pytest.approx(5.0e9)
    assert scale == pytest.approx(5.0e9 / 8.1e9)


def test_unreachable_scale_leaves_every_band_short():
    params = table()
    scale = logic_bench.unreachable_scale(params)
    fastest = max(logic_bench.ring_frequency(params, band, 0.60) for band in range(32))
    assert scale * fastest < 5.0e9


# VERDICTS

def test_cold_start_passes_a_clean_lock():
    assert logic_bench.judge_cold(16)(observed()) == []


@pytest.mark.parametrize("error_s", [5.0e-12, -5.0e-12, 7.0e-12])
def test_cold_start_misses_flag_at_five_ps(error_s):
    reasons = logic_bench.judge_cold(16)(observed(lock_error_s=error_s))
    assert any("flag rose" in reason for reason in reasons)


def test_cold_start_misses_slow_lock_and_wrong_frequency():
    reasons = logic_bench.judge_cold(16)(observed(lock_time_s=2.1e-6, ring_freq_hz=2.5e9))
    assert any("lock took" in reason for reason in reasons)
    assert any("GHz" in reason for reason in reasons)


def test_cold_start_checks_n_against_the_ring():
    assert logic_bench.judge_cold(8)(observed()) != []
    assert logic_bench.judge_cold(16)(observed(ring_freq_hz=2.5e9)) != []


def test_unreachable_needs_cal_fail_and_no_lock():
    assert logic_bench.judge_unreachable(observed(cal_fail=1, lock_rises=0)) == []
    assert logic_bench.judge_unreachable(observed(cal_fail=1, lock_rises=1)) != []
    assert logic_bench.judge_unreachable(observed(cal_fail=0, lock_rises=0)) != []


def test_relock_needs_lost_and_a_new_lock():
    good = observed(lost=1, relock_time_s=0.8e-6, reference_hz=315.625e6, ring_freq_hz=5.05e9)
    assert logic_bench.judge_relock(16)(good) == []
    assert logic_bench.judge_relock(16)(dict(good, lost=0)) != []
    assert logic_bench.judge_relock(16)(dict(good, relock_time_s=-1)) != []


def followed(**changes):
    values = dict(reference_hz=315.625e6, ring_freq_hz=5.05e9, windows_after_event=60,
                  last_window_outside_after_event=1, windows_outside_after_event=1,
                  peak_error_after_event_s=100e-12)
    values.update(changes)
    return observed(**values)


def test_follow_passes_a_followed_step():
    assert logic_bench.judge_follows(16, 3)(followed()) == []
    assert logic_bench.judge_follows(16, 3)(followed(last_window_outside_after_event=3)) == []


@pytest.mark.parametrize("changes, reason", [
    ({"lost": 1}, "lost set"),
    ({"falls_after_event": 1}, "flag dropped"),
    ({"slipped_cycles_after_event": 1}, "1 cycles slipped"),
    ({"last_window_outside_after_event": 4}, "window 4"),
    ({"windows_after_event": 3, "last_window_outside_after_event": 0}, "only 3 windows"),
    ({"locked": 0}, "not locked"),
    ({"ring_freq_hz": 5.0e9}, "GHz"),
])
def test_follow_misses_a_slip_a_drop_or_a_late_window(changes, reason):
    reasons = logic_bench.judge_follows(16, 3)(followed(**changes))
    assert any(reason in text for text in reasons), reasons


def test_follow_window_count_is_a_limit():
    late = followed(last_window_outside_after_event=5)
    assert logic_bench.judge_follows(16, 5)(late) == []
    assert logic_bench.judge_follows(16, 4)(late) != []


def test_selftest_verdict_both_ways():
    passed = observed(selftest_pass=1, selftest_fail=0)
    failed = observed(selftest_pass=0, selftest_fail=1)
    assert logic_bench.judge_selftest(True)(passed) == []
    assert logic_bench.judge_selftest(True)(failed) != []
    assert logic_bench.judge_selftest(False)(failed) == []
    assert logic_bench.judge_selftest(False)(passed) != []
    assert logic_bench.judge_selftest(True)(observed()) != []


def test_model_errors_make_a_miss():
    case = logic_bench.Case("x", "tt", {}, logic_bench.judge_cold(16), "")
    assert logic_bench.verdict(case, observed()) == []
    assert logic_bench.verdict(case, observed(model_errors=1)) != []


# WORST OVER N

def result(name, time_s, error_s, rises=1):
    case = logic_bench.Case(name, "tt", {}, None, "")
    return case, observed(lock_time_s=time_s, lock_error_s=error_s, lock_rises=rises), []


@pytest.mark.parametrize("order", [1, -1])
def test_worst_lock_takes_the_largest_in_either_order(order):
    runs = [result("a", 1.1e-6, -0.5e-12), result("b", 1.6e-6, 0.2e-12), result("c", 1.3e-6, -2.5e-12)]
    time_us, error_ps = logic_bench.worst_lock(runs[::order])
    assert time_us == pytest.approx(1.6)
    assert error_ps == pytest.approx(2.5)


def test_worst_lock_fails_when_a_run_never_locked():
    with pytest.raises(BenchError, match="never locked"):
        logic_bench.worst_lock([result("a", 1.1e-6, 0.0), result("b", -1.0, 0.0, rises=0)])


def test_worst_lock_fails_on_no_runs():
    with pytest.raises(BenchError):
        logic_bench.worst_lock([])


# RUNNING

def fake_simulator(tmp_path, body):
    script = tmp_path / "fake_sim.py"
    script.write_text(textwrap.dedent(body))
    return [sys.executable, str(script)]


def test_run_case_fails_on_garbled_output(tmp_path):
    run = fake_simulator(tmp_path, """
        print("observed lock_time_s = soon")
        print("observed end")
    """)
    case = logic_bench.Case("garbled", "tt", {"n": 16}, logic_bench.judge_cold(16), "")
    with pytest.raises(BenchError, match="garbled"):
        logic_bench.run_case(run, case, tmp_path / "tt.txt", tmp_path)


def test_run_case_fails_on_crash(tmp_path):
    run = fake_simulator(tmp_path, """
        import sys
        print("observed locked = 1")
        sys.exit(3)
    """)
    case = logic_bench.Case("crash", "tt", {}, logic_bench.judge_cold(16), "")
    with pytest.raises(BenchError, match="exited with 3"):
        logic_bench.run_case(run, case, tmp_path / "tt.txt", tmp_path)


def test_run_case_passes_plusargs_and_reads_output(tmp_path):
    values = observed()
    lines = "\n".join(f"print('observed {name} = {value!r}')" for name, value in values.items())
    run = fake_simulator(tmp_path, f"""
        import sys
        assert "+n=16" in sys.argv and "+ring_scale=0.7" in sys.argv, sys.argv
{textwrap.indent(lines, '        ')}
        print("observed end")
    """)
    case = logic_bench.Case("ok", "tt", {"n": 16, "ring_scale": 0.7}, logic_bench.judge_cold(16), "")
    parsed = logic_bench.run_case(run, case, tmp_path / "tt.txt", tmp_path)
    assert parsed["ring_freq_hz"] == pytest.approx(5.0e9)


def test_report_counts_misses(capsys):
    good = logic_bench.Case("cold_start_tt_n16", "tt", {}, None, "cold start")
    bad = logic_bench.Case("phase_hit_50ps", "tt", {}, None, "hit")
    failures = logic_bench.report([(good, observed(), []), (bad, observed(), ["lock dropped"])])
    text = capsys.readouterr().out
    assert failures == 1
    assert "failures = 1" in text.splitlines()
    assert "cold_start_tt_n16: pass (cold start)" in text
    assert "phase_hit_50ps: miss (lock dropped)" in text
    assert "lock_time_us_tt = 1.2" in text


def listed_case(name="reference_step_1pct"):
    return logic_bench.Case(name, "tt", {}, None, "step sets lost", listed="the loop follows it")


def test_report_keeps_a_listed_miss_apart(capsys):
    good = logic_bench.Case("cold_start_tt_n16", "tt", {}, None, "cold start")
    failures = logic_bench.report([(good, observed(), []),
                                   (listed_case(), observed(), ["lost not set"])])
    lines = capsys.readouterr().out.splitlines()
    assert failures == 0
    assert "failures = 0" in lines
    assert "listed_misses = 1" in lines
    assert "listed_passes = 0" in lines
    assert ("reference_step_1pct: listed miss (lost not set; listed because the loop follows it)"
            in lines)


def test_report_prints_a_listed_case_that_passes(capsys):
    failures = logic_bench.report([(listed_case(), observed(), [])])
    lines = capsys.readouterr().out.splitlines()
    assert failures == 0
    assert "listed_misses = 0" in lines
    assert "listed_passes = 1" in lines
    assert any(line.startswith("reference_step_1pct: pass, but listed as a miss") for line in lines)


def test_report_counts_an_unlisted_miss_beside_a_listed_one(capsys):
    bad = logic_bench.Case("phase_hit_50ps", "tt", {}, None, "hit")
    failures = logic_bench.report([(bad, observed(), ["lock dropped"]),
                                   (listed_case(), observed(), ["lost not set"])])
    lines = capsys.readouterr().out.splitlines()
    assert failures == 1
    assert "failures = 1" in lines
    assert "listed_misses = 1" in lines
    assert "phase_hit_50ps: miss (lock dropped)" in lines


def test_only_the_one_percent_step_is_listed():
    params = table()
    listed = [case.name for case in logic_bench.cases(lambda corner: params) if case.listed]
    assert listed == ["reference_step_1pct"]


def parameter_folder(tmp_path):
    text = "".join(f"{name} {value}\n" for name, value in table().items())
    for corner in logic_bench.CORNERS:
        (tmp_path / f"{corner}.txt").write_text(text)
    return tmp_path


@pytest.mark.parametrize("misses, code", [({}, 0), ({"reference_step_1pct": ["lost not set"]}, 0),
                                          ({"cold_start_tt_n16": ["never locked"]}, 1)])
def test_fail_on_miss_ignores_only_listed_misses(tmp_path, monkeypatch, capsys, misses, code):
    def fake_run_cases(listed, params_dir, folder, simulator, jobs):
        return [(case, observed(), misses.get(case.name, [])) for case in listed]

    monkeypatch.setattr(logic_bench, "run_cases", fake_run_cases)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    argv = ["--params-dir", str(parameter_folder(tmp_path)), "--cases",
            "^(cold_start_tt_n16|reference_step_1pct)$", "--fail-on-miss"]
    assert logic_bench.main(argv) == code
    text = capsys.readouterr().out
    assert ("missed cases: cold_start_tt_n16" in text) == bool(code)


def test_main_fails_without_parameter_files(tmp_path, capsys):
    assert logic_bench.main(["--params-dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_lock_figures_fails_without_parameter_file(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        logic_bench.lock_figures(tmp_path / "tt.txt")


def test_required_names_are_unique():
    assert len(set(logic_bench.REQUIRED)) == len(logic_bench.REQUIRED)
    assert not any(math.isnan(value) for value in observed().values())
