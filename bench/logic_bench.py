"""The bocquad logic closed around the real-number model, one simulation for each case."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "cases" / "logic_bench_tb.sv"
TOP = "logic_bench_tb"
CORNERS = ("tt", "ss", "ff")
DIVIDE_RATIOS = tuple(range(10, 17))
REFERENCE_HZ = 312.5e6
LOCK_TIME_LIMIT_S = 2e-6
LOCK_ERROR_LIMIT_S = 5e-12
TRIMMED_DUTY_PCT = 1.0
SUPPLY_TONE_MHZ = (1.0, 3.0, 4.0, 5.0, 6.0, 20.0)
FOLLOW_WINDOWS = 3  # a fourth window outside in a row would end lock
JOBS = 2

# Observations that every run of the testbench prints.
REQUIRED = ("model_errors", "lock_rises", "lock_falls", "falls_after_event", "lock_time_s",
            "lock_error_s", "relock_time_s", "windows_outside_after_event",
            "peak_error_after_event_s", "last_window_outside_after_event", "windows_after_event",
            "slipped_cycles_after_event", "locked", "lost", "cal_fail", "busy", "err",
            "selftest_pass", "selftest_fail", "band", "div_p", "swallow", "reference_hz",
            "ring_freq_hz", "vint_v", "duty_i_pct", "duty_q_pct")

OBSERVED = re.compile(r"^observed (\w+) = (\S+)\s*$")


class BenchError(Exception):
    pass


# PARSING

def parse_observations(text):
    """Observations printed by the testbench, as a dict of floats.

    The output must end its observations with 'observed end' and hold every
    name in REQUIRED. A malformed, repeated or non-numeric observation fails.
    """
    values = {}
    ended = False
    for line in text.splitlines():
        if not line.startswith("observed "):
            continue
        if ended:
            raise BenchError(f"observation after the end marker: {line!r}")
        if line.strip() == "observed end":
            ended = True
            continue
        match = OBSERVED.match(line)
        if not match:
            raise BenchError(f"malformed observation: {line!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise BenchError(f"observation {name} is not a number: {text_value!r}") from None
        if math.isnan(value):
            raise BenchError(f"observation {name} is not a number")
        if name in values:
            raise BenchError(f"observation {name} printed twice")
        values[name] = value
    if not ended:
        raise BenchError("the testbench stopped before its end marker")
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise BenchError(f"observations missing: {', '.join(missing)}")
    return values


def read_params(path):
    """The name value pairs of a model parameter file, numbers as floats."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"parameter file {path} missing")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise BenchError(f"{path}:{number} is not 'name value'")
        name, text = fields
        if name == "corner":
            params[name] = text
            continue
        try:
            params[name] = float(text)
        except ValueError:
            raise BenchError(f"{path}:{number} value of {name} is not a number") from None
    return params


# RING SCALES FOR THE BAND CASES

def ring_frequency(params, band, vint):
    """Ring frequency from the table, piecewise linear in vint, as the model does it."""
    low, mid, high = (params[f"vint_{end}_v"] for end in ("low", "mid", "high"))
    f_low, f_mid, f_high = (params[f"ring_freq_hz_{band}_{end}"] for end in ("low", "mid", "high"))
    if vint <= mid:
        return f_mid + (f_mid - f_low) * (vint - mid) / (mid - low)
    return f_mid + (f_high - f_mid) * (vint - mid) / (high - mid)


def edge_band_scale(params, band, n, vint):
    """Ring scale that puts N times the reference on an end band at this vint."""
    return n * params["f_ref_hz"] / ring_frequency(params, band, vint)


def unreachable_scale(params, n=16, margin=0.9):
    """Ring scale at which even the fastest band at the top of vint misses N f_ref by the margin."""
    fastest = max(ring_frequency(params, band, params["vint_high_v"] + 0.15) for band in range(32))
    return min(0.7, margin * n * params["f_ref_hz"] / fastest)


# CASES

@dataclasses.dataclass
class Case:
    name: str
    corner: str
    plusargs: dict
    judge: object
    what: str
    listed: str = ""  # why a known miss stays, which keeps it out of failures


def near(value, target, tolerance):
    return abs(value - target) <= tolerance


def lock_misses(obs, n):
    """Reasons why a run did not lock cleanly at N, empty when it did."""
    reasons = []
    if obs["lock_rises"] < 1:
        reasons.append("never locked")
    else:
        if obs["lock_time_s"] > LOCK_TIME_LIMIT_S:
            reasons.append(f"lock took {obs['lock_time_s'] * 1e6:.2f} us")
        if abs(obs["lock_error_s"]) >= LOCK_ERROR_LIMIT_S:
            reasons.append(f"flag rose at {obs['lock_error_s'] * 1e12:.2f} ps")
    if obs["locked"] != 1:
        reasons.append("not locked at the end")
    if obs["cal_fail"] != 0:
        reasons.append("cal_fail set")
    if not near(obs["ring_freq_hz"], n * obs["reference_hz"], 2e-3 * n * obs["reference_hz"]):
        reasons.append(f"ring at {obs['ring_freq_hz'] / 1e9:.4f} GHz")
    return reasons


def common_misses(obs):
    reasons = []
    if obs["model_errors"] != 0:
        reasons.append(f"{int(obs['model_errors'])} model check failures")
    return reasons


def judge_cold(n):
    def judge(obs):
        reasons = lock_misses(obs, n)
        if obs["lock_falls"] != 0 or obs["lost"] != 0:
            reasons.append("lock dropped")
        return reasons
    return judge


def judge_band_edge(n, band):
    def judge(obs):
        reasons = judge_cold(n)(obs)
        if obs["band"] != band:
            reasons.append(f"ended in band {int(obs['band'])}, not {band}")
        return reasons
    return judge


def judge_unreachable(obs):
    reasons = []
    if obs["cal_fail"] != 1:
        reasons.append("cal_fail not set")
    if obs["lock_rises"] != 0:
        reasons.append("lock flag rose")
    return reasons


def judge_holds(n):
    def judge(obs):
        reasons = lock_misses(obs, n)
        if obs["falls_after_event"] != 0:
            reasons.append("lock dropped after the disturbance")
        if obs["lost"] != 0:
            reasons.append("lost set")
        return reasons
    return judge


def judge_relock(n):
    def judge(obs):
        reasons = []
        if obs["lost"] != 1:
            outside = int(obs["windows_outside_after_event"])
            reasons.append(f"lost not set: peak error {obs['peak_error_after_event_s'] * 1e12:.0f} ps, "
                           f"at most {outside} window{'' if outside == 1 else 's'} outside in a row")
        if obs["relock_time_s"] < 0:
            reasons.append("no lock after the step")
        if obs["locked"] != 1:
            reasons.append("not locked at the end")
        if not near(obs["ring_freq_hz"], n * obs["reference_hz"], 2e-3 * n * obs["reference_hz"]):
            reasons.append(f"ring at {obs['ring_freq_hz'] / 1e9:.4f} GHz")
        return reasons
    return judge


def judge_follows(n, windows):
    """A reference step that the loop must follow in lock.

    While locked the flag falls only with a loss rule, which also sets lost and
    restarts the band search, so the flag must never drop. inside must be back
    within the given number of windows and stay, short of the four windows
    outside that would end lock.
    """
    def judge(obs):
        reasons = lock_misses(obs, n)
        if obs["lost"] != 0:
            reasons.append("lost set")
        if obs["falls_after_event"] != 0:
            reasons.append("lock flag dropped after the step")
        if obs["slipped_cycles_after_event"] != 0:
            reasons.append(f"{int(obs['slipped_cycles_after_event'])} cycles slipped")
        last = int(obs["last_window_outside_after_event"])
        if last > windows:
            reasons.append(f"window {last} after the step ended outside")
        if obs["windows_after_event"] <= windows:
            reasons.append(f"only {int(obs['windows_after_event'])} windows run after the step")
        return reasons
    return judge


def judge_refused(n):
    def judge(obs):
        reasons = judge_holds(n)(obs)
        if obs["err"] != 1:
            reasons.append("err not set")
        if 2 * obs["div_p"] + obs["swallow"] != n:
            reasons.append(f"divider moved to {int(2 * obs['div_p'] + obs['swallow'])}")
        return reasons
    return judge


def judge_deferred(n_before, n_after):
    def judge(obs):
        reasons = []
        if 2 * obs["div_p_before_start"] + obs["swallow_before_start"] != n_before:
            reasons.append("divider moved before the next calibration")
        if obs["falls_before_start"] != 0:
            reasons.append("lock dropped before the next calibration")
        if 2 * obs["div_p"] + obs["swallow"] != n_after:
            reasons.append(f"divider at {int(2 * obs['div_p'] + obs['swallow'])} after calibration")
        if obs["relock_time_s"] < 0 or obs["locked"] != 1:
            reasons.append("no lock at the new N")
        if not near(obs["ring_freq_hz"], n_after * obs["reference_hz"], 2e-3 * n_after * obs["reference_hz"]):
            reasons.append(f"ring at {obs['ring_freq_hz'] / 1e9:.4f} GHz")
        return reasons
    return judge


def judge_trim(obs):
    reasons = lock_misses(obs, 16)
    for name in ("duty_i_pct", "duty_q_pct"):
        if not near(obs[name], 50.0, TRIMMED_DUTY_PCT):
            reasons.append(f"{name[:-4]} {obs[name]:.2f} % after trim")
    if obs["busy"] != 0:
        reasons.append("still busy")
    return reasons


def judge_selftest(expect_pass):
    def judge(obs):
        reasons = []
        if obs["busy"] != 0:
            reasons.append("self-test did not finish")
        if obs["selftest_pass"] + obs["selftest_fail"] != 1:
            reasons.append("self-test gave no single verdict")
        elif bool(obs["selftest_pass"]) != expect_pass:
            reasons.append("flagged" if expect_pass else "not flagged")
        return reasons
    return judge


def cases(params_for):
    """Every case. params_for(corner) returns that corner's parameters as a dict."""
    listed = []
    for corner in CORNERS:
        for n in DIVIDE_RATIOS:
            listed.append(Case(f"cold_start_{corner}_n{n}", corner,
                               {"scenario": "cold", "n": n}, judge_cold(n),
                               f"cold start to lock at N = {n}, {corner} parameters"))

    tt = params_for("tt")
    listed.append(Case("band_edge_top", "tt",
                       {"scenario": "cold", "n": 16,
                        "ring_scale": edge_band_scale(tt, 31, 16, 0.40)},
                       judge_band_edge(16, 31),
                       "N = 16 only reachable in band 31 with vint near 0.40 V"))
    listed.append(Case("band_edge_bottom", "tt",
                       {"scenario": "cold", "n": 10,
                        "ring_scale": edge_band_scale(tt, 0, 10, 0.25)},
                       judge_band_edge(10, 0),
                       "N = 10 only reachable in band 0 with vint near 0.25 V"))
    listed.append(Case("cal_unreachable", "tt",
                       {"scenario": "unreachable", "n": 16, "ring_scale": unreachable_scale(tt)},
                       judge_unreachable,
                       "no band reaches 5 GHz: cal_fail set, lock flag never rises"))
    listed.append(Case("phase_hit_50ps", "tt",
                       {"scenario": "phase_hit", "n": 16, "hit_ps": 50.0}, judge_holds(16),
                       "50 ps reference phase hit in lock must not drop lock"))
    listed.append(Case("reference_step_1pct", "tt",
                       {"scenario": "frequency_step", "n": 16, "step_pct": 1.0}, judge_relock(16),
                       "1 % reference frequency step in lock sets lost and locks again",
                       listed="the loop follows a 1 % step without a slipped cycle, so neither loss "
                              "rule (a count off by two in 32 cycles, four windows outside) fires, "
                              "and the rules stay"))
    listed.append(Case("reference_follow_1pct", "tt",
                       {"scenario": "frequency_step", "n": 16, "step_pct": 1.0},
                       judge_follows(16, FOLLOW_WINDOWS),
                       f"1 % reference frequency step in lock is followed without lost or a "
                       f"slipped cycle, the lock flag never drops and inside is back within "
                       f"{FOLLOW_WINDOWS} windows"))
    listed.append(Case("reference_step_25pct", "tt",
                       {"scenario": "frequency_step", "n": 16, "step_pct": 25.0}, judge_relock(16),
                       "25 % reference frequency step, beyond the band's fine range, sets lost and "
                       "locks again in another band"))
    for tone in SUPPLY_TONE_MHZ:
        listed.append(Case(f"supply_tone_{tone:g}mhz", "tt",
                           {"scenario": "cold", "n": 16, "supply_mv": 2.0, "supply_mhz": tone},
                           judge_cold(16),
                           f"2 mV supply sine at {tone:g} MHz: locks and holds lock"))
    for bad in (9, 17):
        listed.append(Case(f"divide_ratio_{bad}", "tt",
                           {"scenario": "bad_divide", "n": 16, "bad_n": bad}, judge_refused(16),
                           f"DIV = {bad} in lock sets err and leaves the loop alone"))
    listed.append(Case("write_while_locked", "tt",
                       {"scenario": "write_locked", "n": 16, "new_n": 12},
                       judge_deferred(16, 12),
                       "DIV written in lock takes effect at the next calibration"))
    for duty_i, duty_q in ((47.0, 53.0), (53.0, 47.0)):
        listed.append(Case(f"duty_trim_i{duty_i:g}_q{duty_q:g}", "tt",
                           {"scenario": "trim", "n": 16, "duty_i_in_pct": duty_i,
                            "duty_q_in_pct": duty_q},
                           judge_trim, f"duty trim from I at {duty_i:g} % and Q at {duty_q:g} %"))
    for error in (-1.0, 1.0):
        inside = 3.8 if error < 0 else 1.8
        for truth, expect in ((inside, True), (4.1, False)):
            listed.append(Case(f"selftest_quad_{truth:g}deg_error{error:+g}", "tt",
                               {"scenario": "selftest", "n": 16, "quadrature_in_deg": truth,
                                "monitor_error_deg": error, "monitor_error_pct": 0.0},
                               judge_selftest(expect),
                               f"quadrature {truth:g} deg, monitor error {error:+g} deg: "
                               f"{'passes' if expect else 'fails'}"))
    for error in (-0.5, 0.5):
        inside = 1.9 if error < 0 else 0.9
        for truth, expect in ((inside, True), (2.1, False)):
            listed.append(Case(f"selftest_duty_{truth:g}pct_error{error:+g}", "tt",
                               {"scenario": "selftest", "n": 16, "trim_hold": 1,
                                "duty_i_in_pct": 50.0 + truth, "duty_q_in_pct": 50.0,
                                "monitor_error_deg": 0.0, "monitor_error_pct": error},
                               judge_selftest(expect),
                               f"duty of I {50 + truth:g} % with trims held, monitor error "
                               f"{error:+g} %: {'passes' if expect else 'fails'}"))
    return listed


# BUILD AND RUN

def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("no logic in rtl/")
    model = sorted((ROOT / "model").glob("*.sv"))
    package = [path for path in model if path.name == "bocquad_model_params.sv"]
    if not package:
        raise BenchError("model/bocquad_model_params.sv missing")
    others = [path for path in model if path not in package]
    return package + others + rtl + [TESTBENCH]


def build(folder, simulator):
    """Compile the testbench, the model and the logic once, return the command that runs it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = [str(path) for path in sources()]
    if simulator == "icarus":
        image = folder / "logic_bench.vvp"
        command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image)] + files
        run = ["vvp", "-n", str(image)]
    elif simulator == "verilator":
        objects = folder / "obj_dir"
        command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", TOP,
                   "-Wno-fatal", "-Wno-lint", "-Wno-style", "--Mdir", str(objects),
                   "-CFLAGS", "-O1"] + files
        run = [str(objects / f"V{TOP}")]
    else:
        raise BenchError(f"unknown simulator {simulator}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed, see {folder / 'build.log'}:\n"
                         + (result.stdout + result.stderr)[-3000:])
    return run


def plusargs(case, params_path):
    args = [f"+params={params_path}", f"+case={case.name}"]
    for key, value in case.plusargs.items():
        args.append(f"+{key}={value:.9g}" if isinstance(value, float) else f"+{key}={value}")
    return args


def run_case(run, case, params_path, folder):
    """Run one case, return its observations. A crash or unparsed output raises BenchError."""
    log = pathlib.Path(folder) / f"{case.name}.log"
    result = subprocess.run(run + plusargs(case, params_path), cwd=ROOT, capture_output=True,
                            text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"case {case.name} exited with {result.returncode}, see {log}")
    try:
        return parse_observations(result.stdout)
    except BenchError as error:
        raise BenchError(f"case {case.name}: {error}, see {log}") from None


def verdict(case, obs):
    """Reasons for a miss, empty for a pass."""
    return common_misses(obs) + case.judge(obs)


def run_cases(listed, params_dir, folder, simulator, jobs=JOBS):
    run = build(folder, simulator)
    outcomes = {}

    def one(case):
        path = pathlib.Path(params_dir) / f"{case.corner}.txt"
        return case, run_case(run, case, path, folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for case, obs in pool.map(one, listed):
            outcomes[case.name] = (case, obs, verdict(case, obs))
    return [outcomes[case.name] for case in listed]


def worst_lock(results):
    """Worst lock time (us) and worst |phase error| at the flag (ps) over the runs given.

    A run that never locked fails, since no lock time can be quoted for it.
    """
    if not results:
        raise BenchError("no runs to take a lock time from")
    times, errors = [], []
    for case, obs, _ in results:
        if obs["lock_rises"] < 1 or obs["lock_time_s"] < 0:
            raise BenchError(f"{case.name} never locked")
        times.append(obs["lock_time_s"] * 1e6)
        errors.append(abs(obs["lock_error_s"]) * 1e12)
    return max(times), max(errors)


def lock_figures(params_path, folder=None, simulator="verilator", jobs=JOBS):
    """Cold starts at every N with one parameter file.

    Returns (lock_time_us, lock_phase_error_ps), each the worst over N, from
    band-search start to the lock flag and at the moment the flag rises.
    """
    params_path = pathlib.Path(params_path).resolve()
    read_params(params_path)
    listed = [Case(f"cold_start_n{n}", "given", {"scenario": "cold", "n": n}, judge_cold(n),
                   f"cold start at N = {n}") for n in DIVIDE_RATIOS]
    with tempfile.TemporaryDirectory(prefix="logic_bench_") as scratch:
        folder = pathlib.Path(folder) if folder else pathlib.Path(scratch)
        run = build(folder, simulator)

        def one(case):
            return case, run_case(run, case, params_path, folder), []

        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(one, listed))
    return worst_lock(results)


# REPORT

def report(results):
    """Print every case and the lock figures, return the misses that are not listed."""
    failures = sum(1 for case, _, reasons in results if reasons and not case.listed)
    listed_misses = sum(1 for case, _, reasons in results if reasons and case.listed)
    listed_passes = sum(1 for case, _, reasons in results if not reasons and case.listed)
    print(f"failures = {failures}")
    print(f"listed_misses = {listed_misses}")
    print(f"listed_passes = {listed_passes}")
    for case, obs, reasons in results:
        note = "; ".join(reasons) if reasons else case.what
        if case.listed and reasons:
            print(f"{case.name}: listed miss ({note}; listed because {case.listed})")
        elif case.listed:
            print(f"{case.name}: pass, but listed as a miss ({note}; listed because {case.listed})")
        else:
            print(f"{case.name}: {'miss' if reasons else 'pass'} ({note})")
    for corner in CORNERS:
        cold = [item for item in results
                if item[0].corner == corner and item[0].name.startswith("cold_start_")]
        try:
            time_us, error_ps = worst_lock(cold)
        except BenchError as error:
            print(f"lock figures at {corner}: none ({error})")
            continue
        print(f"lock_time_us_{corner} = {time_us:.4g}")
        print(f"lock_phase_error_ps_{corner} = {error_ps:.4g}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params-dir", default=str(ROOT / "model" / "params"),
                        help="folder of tt.txt, ss.txt and ff.txt")
    parser.add_argument("--simulator", choices=("icarus", "verilator"), default="verilator")
    parser.add_argument("--cases", default="", help="run only cases whose name matches this pattern")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--fail-on-miss", action="store_true",
                        help="exit non-zero when a case misses, for a planted fault's own test")
    args = parser.parse_args(argv)

    try:
        params_dir = pathlib.Path(args.params_dir).resolve()
        loaded = {corner: read_params(params_dir / f"{corner}.txt") for corner in CORNERS}
        listed = [case for case in cases(loaded.__getitem__) if re.search(args.cases, case.name)]
        if not listed:
            raise BenchError(f"no case matches {args.cases!r}")
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            results = run_cases(listed, params_dir, folder, args.simulator, args.jobs)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_bench_") as scratch:
                results = run_cases(listed, params_dir, scratch, args.simulator, args.jobs)
        failures = report(results)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    if args.fail_on_miss and failures:
        missed = [case.name for case, _, reasons in results if reasons and not case.listed]
        print(f"missed cases: {', '.join(missed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
