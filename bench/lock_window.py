import argparse
import math
import pathlib
import re

import numpy as np

import spice_frame
import measure
from spice_frame import BenchError

# WINDOW TIMING
# clk is the reference. clear covers cycle 0, so a 64-cycle window integrates
# the pulses of cycles 1 to 63, 32 in phase 0 and 31 in phase 1, and the
# comparators decide on the falling edge of cycle 63.
PERIOD = 3.2e-9
FIRST_EDGE = 0.5e-9  # rising clk edge of cycle 0
CLK_EDGE = 10e-12
CLEAR_DELAY = 30e-12  # from the rising edge, as from a flop of the logic
INTEGRATED = 63

# SHORT WINDOW AND WALKS
# Each copy integrates a short window of SHORT cycles (both chop phases
# equally often) at a scaled error that leaves it inside the expected upper
# edge. Small pulses then walk the signal up through the positive
# comparator's decision level, one evaluation a cycle, a few large pulses take
# it inside the lower edge, and a second walk crosses the negative
# comparator's level. The walks give each comparator's level, and the whole
# trajectory gives the integrator's gain, offset per pulse and leak, from
# which the 63-pulse window is computed. Every cycle runs at the reference
# period, because at a faster clock the comparators do not finish.
SHORT = 4
WALK_CYCLES = 16
SLEW_CYCLES = 3
DESIGN_EDGE_PS = 3.75  # the design's nominal window, where the walks are centred
WALK_SPAN_PS = 8.0  # mean error each walk crosses
WEIGHT = 0.52  # design estimate of the leak's weighting of a 63-pulse window
VLOW_RAMP = (0.20, 0.24)  # V, nominal copy's vint during the walk up
VHIGH_RAMP = (0.41, 0.45)  # V, during the walk down

# PULSES
# The sense taps fall 80 ps after the reference edge, and both pulses end on
# the common reset.
PULSE_DELAY = 80e-12
COMMON_WIDTH = 40e-12
TAP_EDGE = 25e-12  # 15 ps stopped on a too-small step at ff, at the end of the first pulse
TAP_FINS = {"n": 2, "p": 2}  # as the pfd's sense taps

# MISMATCH
BASE_SEED = 20261222
SEEDS = 10

# RUN
STEP = "4p"  # larger steps stopped on the first tap edges


# CELL COPIES

def cell_text(netlist_text):
    """The lock_detect subcircuit of a netlist, from .subckt to .ends."""
    match = re.search(r"^\.subckt\s+lock_detect\s.*?^\.ends\b[^\n]*$", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError("the netlist holds no lock_detect subcircuit")
    return match.group(0)


def devices(text):
    """Names and fin counts of every transistor in a subcircuit text."""
    found = []
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0][0] in "Nn":
            continue
        match = re.search(r"\bnfin\s*=\s*(\d+)", line)
        if not match:
            raise BenchError(f"device {fields[0]} has no nfin")
        found.append((fields[0], int(match.group(1))))
    if not found:
        raise BenchError("the subcircuit holds no transistor")
    return found


def shifts(names_fins, sigma_fin, seed):
    """delvtrand of each device of one seed, sigma_fin/sqrt(nfin), in device order."""
    if sigma_fin <= 0:
        raise BenchError(f"vt_sigma_fin is {sigma_fin}")
    rng = np.random.default_rng([BASE_SEED, seed])
    return {name: float(rng.normal(0.0, sigma_fin / math.sqrt(nfin))) for name, nfin in names_fins}


def seeded_copy(text, name, delta):
    """The subcircuit renamed, with each device's delvtrand set."""
    lines = []
    for line in text.splitlines():
        head, _, comment = line.partition("$")
        fields = head.split()
        if fields and fields[0].lower() == ".subckt":
            head = head.replace(fields[1], name, 1)
        elif fields and fields[0][0] in "Nn":
            if fields[0] not in delta:
                raise BenchError(f"no shift for device {fields[0]}")
            head = head.rstrip() + f" delvtrand={delta[fields[0]]:.6e} "
        lines.append(head + ("$" + comment if comment else ""))
    return "\n".join(lines)


def tap_fins(netlist_text):
    """Fins of the tap inverters, which copy the pfd's sense taps; checked against the pfd when the netlist holds it."""
    for side, fins in TAP_FINS.items():
        match = re.search(rf"^Nsense_up_{side}\s.*?\bnfin\s*=\s*(\d+)", netlist_text, re.MULTILINE | re.IGNORECASE)
        if match and int(match.group(1)) != fins:
            raise BenchError(f"the pfd's sense tap Nsense_up_{side} has {match.group(1)} fins, the bench {fins}")
    return dict(TAP_FINS)


# SCHEDULE

def cycles(errors):
    """(rise, period, error) of every clk cycle, cycle 0 (under clear) first."""
    return [(FIRST_EDGE + index * PERIOD, PERIOD, error) for index, error in enumerate(errors)]


def walk_errors():
    """Errors per pulse of a walking copy, cycle 0 first: short window, walk up, slew, walk down."""
    scale = INTEGRATED * WEIGHT * 1e-12
    short = (DESIGN_EDGE_PS - WALK_SPAN_PS / 2) * scale / SHORT
    step = WALK_SPAN_PS * scale / WALK_CYCLES
    slew = -2 * DESIGN_EDGE_PS * scale / SLEW_CYCLES
    return [0.0] + [short] * SHORT + [step] * WALK_CYCLES + [slew] * SLEW_CYCLES + [-step] * WALK_CYCLES


def clock_source(schedule, vdd):
    """clk_src, which the copies' inverters turn into clk: it falls on each rising clk edge."""
    points = [(0.0, vdd)]
    for rise, period, _ in schedule:
        fall = rise + period / 2
        points += [(rise - CLK_EDGE / 2, vdd), (rise + CLK_EDGE / 2, 0.0),
                   (fall - CLK_EDGE / 2, 0.0), (fall + CLK_EDGE / 2, vdd)]
    return spice_frame.pwl(points)


def tap_input(schedule, side, vdd):
    """Active-low drive of one sense tap: a pulse after every rising edge."""
    points = [(0.0, vdd)]
    for rise, _, error in schedule:
        start = rise + PULSE_DELAY + (max(-error, 0.0) if side == "up" else max(error, 0.0))
        end = rise + PULSE_DELAY + abs(error) + COMMON_WIDTH
        points += [(start, vdd), (start + TAP_EDGE, 0.0), (end, 0.0), (end + TAP_EDGE, vdd)]
    return spice_frame.pwl(points)


# DECKS

def inverter(name, source, out, supply, fins, delta=None):
    delta = delta or {}
    lines = []
    for side, kind, rail in (("n", "nmos_lvt", "0"), ("p", "pmos_lvt", supply)):
        device = f"N{name}_{side}"
        shift = f" delvtrand={delta[device]:.6e}" if device in delta else ""
        lines.append(f"{device} {out} {source} {rail} {rail} {kind} l=20n nfin={fins[side]}{shift}")
    lines.append(f"Cw_{name} {out} 0 {{cwire}}")
    return lines


def tap_shifts(tag, seed, fins, sigma_fin):
    """delvtrand of a copy's two tap inverters, which stand in for the pfd's sense taps."""
    if seed is None:
        return {}
    rng = np.random.default_rng([BASE_SEED, seed, 1])
    return {f"Ntap_{side}_{tag}_{kind}": float(rng.normal(0.0, sigma_fin / math.sqrt(fins[kind])))
            for side in ("up", "dn") for kind in ("n", "p")}


def copy_block(copy, cell, schedule, fins, vdd, sigma_fin):
    """One copy of the cell with its own supply, tap inverters, clock and clear drivers and loads."""
    tag = copy["tag"]
    if "errors" in copy:
        if len(copy["errors"]) != len(schedule):
            raise BenchError(f"copy {tag} has {len(copy['errors'])} errors for {len(schedule)} cycles")
        schedule = [(rise, period, error) for (rise, period, _), error in zip(schedule, copy["errors"])]
    supply = f"vdd_{tag}"
    two = {"n": 2, "p": 2}
    delta = tap_shifts(tag, copy["seed"], fins, sigma_fin)
    lines = [
        f"* COPY {tag}",
        f"vdd_{tag} {supply} 0 {vdd}",
        f"vqn_up_{tag} qn_up_{tag} 0 {tap_input(schedule, 'up', vdd)}",
        f"vqn_dn_{tag} qn_dn_{tag} 0 {tap_input(schedule, 'dn', vdd)}",
        f"vvint_{tag} vint_{tag} 0 {copy.get('vint', '0.33')}",
        f"vpd_{tag} pd_{tag} 0 {copy.get('pd', '0')}",
    ]
    lines += inverter(f"tap_up_{tag}", f"qn_up_{tag}", f"up_{tag}", supply, fins, delta)
    lines += inverter(f"tap_dn_{tag}", f"qn_dn_{tag}", f"dn_{tag}", supply, fins, delta)
    lines += inverter(f"clk_{tag}", "clk_src", f"clk_{tag}", supply, two)
    lines += inverter(f"clear_{tag}", "clear_src", f"clear_{tag}", supply, two)
    lines.append(f"x{tag} up_{tag} dn_{tag} vint_{tag} clk_{tag} clear_{tag} pd_{tag} inside_{tag} vlow_{tag} "
                 f"vhigh_{tag} {supply} 0 {cell}")
    # The load outputs need a real capacitance. Bare, they switch in well under
    # a picosecond and Newton fails at the 4 ps step.
    for output in ("inside", "vlow", "vhigh"):
        lines += inverter(f"load_{output}_{tag}", f"{output}_{tag}", f"load_{output}_{tag}", supply, two)
        lines.append(f"Cload_{output}_{tag} load_{output}_{tag} 0 1f")
    return lines


NODES = ("sig_p", "sig_n", "ref_p", "ref_n", "pos_q", "neg_q")


def window_deck(env, title, copies, netlist_text, sigma_fin, schedule, stop):
    """One transient of several copies on one clock and clear, each with its own taps and supply."""
    vdd = env["vdd"]
    text = cell_text(netlist_text)
    names_fins = devices(text)
    fins = tap_fins(netlist_text)
    clear_end = schedule[1][0] + CLEAR_DELAY
    body = [
        "* CLOCK AND CLEAR",
        f"vclk clk_src 0 {clock_source(schedule, vdd)}",
        f"vclear clear_src 0 {spice_frame.pwl([(0, 0), (clear_end - 5e-12, 0), (clear_end + 5e-12, vdd)])}",
        "",
    ]
    cells = []
    for copy in copies:
        if copy["seed"] is None:
            name = "lock_detect"
        else:
            name = f"lock_detect_seed{copy['seed']}"
            cells.append(seeded_copy(text, name, shifts(names_fins, sigma_fin, copy["seed"])))
        body += copy_block(copy, name, schedule, fins, vdd, sigma_fin) + [""]
    # Every latch starts on a defined side, because the operating point of a
    # latch in hold can settle on its metastable solution.
    for copy in copies:
        tag = copy["tag"]
        body.append(f".ic v(x{tag}.pos_q)={vdd} v(x{tag}.neg_q)={vdd} v(x{tag}.high_q)=0 v(x{tag}.low_q)=0 "
                    f"v(x{tag}.hold_a)=0 v(x{tag}.hold_c)=0 v(x{tag}.phase)=0")
    # abstol at 1 nA, as in the other lock detector decks: at 1 pA Newton
    # stalled at source breakpoints.
    body.append(".options abstol=1e-9")
    vectors = []
    for copy in copies:
        tag = copy["tag"]
        vectors += [f"v(x{tag}.{node})" for node in NODES]
        vectors += [f"v(inside_{tag})", f"v(vlow_{tag})", f"v(vhigh_{tag})", f"v(vint_{tag})", f"i(vdd_{tag})"]
    control = [
        f"tran 1p {stop:.6e} 0 {STEP}",
        f"wrdata {title}.txt " + " ".join(vectors),
    ]
    return spice_frame.deck(env, title, cells + [""] + body, control, klu=True, bench="lock_window")


# READING

def read_run(path):
    """A wrdata table, with rows that repeat the previous row's printed time dropped.
    ngspice can print several points within 1e-20 s at a breakpoint."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    kept, last = [], None
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if fields and fields[0] == last:
            continue
        if fields:
            last = fields[0]
        kept.append(line)
    clean = path.with_name(path.stem + "_clean.txt")
    clean.write_text("\n".join(kept) + "\n")
    return measure.read_table(clean)


def sample(time, values, at):
    """Value of a sampled waveform at one instant, which must lie inside the run."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"no sample at {at:.4e} s, the run covers {time[0]:.4e} to {time[-1]:.4e} s")
    return float(np.interp(at, time, values))


def trace(table, tag, schedule, vdd):
    """Per cycle of one copy: signal and reference differences (mV) before each
    evaluation, both comparators' decisions after it, and the signal at release."""
    time = table["time"]

    def column(name):
        if name not in table:
            raise BenchError(f"the run holds no {name}")
        return table[name]

    sig = column(f"v(x{tag}.sig_p)") - column(f"v(x{tag}.sig_n)")
    ref = column(f"v(x{tag}.ref_p)") - column(f"v(x{tag}.ref_n)")
    result = {"signal": [], "reference": [], "pos": [], "neg": [], "error": []}
    for rise, period, error in schedule[1:]:
        fall = rise + period / 2
        result["signal"].append(1e3 * sample(time, sig, fall - 5e-12))
        result["reference"].append(1e3 * sample(time, ref, fall - 5e-12))
        result["pos"].append(sample(time, column(f"v(x{tag}.pos_q)"), fall + 0.45 * period) > vdd / 2)
        result["neg"].append(sample(time, column(f"v(x{tag}.neg_q)"), fall + 0.45 * period) > vdd / 2)
        result["error"].append(error * 1e12)
    release = schedule[1][0] + PULSE_DELAY - 10e-12
    result["start"] = 1e3 * sample(time, sig, release)
    result["decision_time"] = [rise + period / 2 for rise, period, _ in schedule[1:]]
    return {name: (np.array(value) if isinstance(value, list) else value) for name, value in result.items()}


# INTEGRATOR MODEL

def fit_integrator(start, signal, errors):
    """Least-squares fit of the signal difference cycle by cycle, every cycle one reference period:
    S[j] - S[j-1] = -leak*S[j-1] + gain[phase]*error[j] + offset[phase],
    with the phase alternating from 0 on the first pulse. Units: mV and ps."""
    signal = measure._series("signal", signal)
    errors = measure._series("errors", errors)
    start = measure._scalar("start", start)
    if signal.size != errors.size:
        raise BenchError("signal and errors differ in length")
    if signal.size < 8:
        raise BenchError(f"need at least 8 cycles to fit, got {signal.size}")
    previous = np.concatenate([[start], signal[:-1]])
    phase = np.arange(signal.size) % 2
    columns = [-previous, errors * (phase == 0), errors * (phase == 1),
               (phase == 0).astype(float), (phase == 1).astype(float)]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BenchError("the trajectory cannot separate leak, gain and offset (too few distinct errors)")
    solution, *_ = np.linalg.lstsq(matrix, signal - previous, rcond=None)
    residual = signal - previous - matrix @ solution
    return {"leak": solution[0], "gain": solution[1:3], "offset": solution[3:5],
            "residual_mv": float(np.sqrt(np.mean(residual ** 2)))}


def window_signal(fit, start, error_ps, count=INTEGRATED):
    """Signal difference (mV) after count pulses of one error, phase 0 first."""
    value = start
    for pulse in range(count):
        phase = pulse % 2
        value = (1.0 - fit["leak"]) * value + fit["gain"][phase] * error_ps + fit["offset"][phase]
    return value


def decision_level(margins, inside, inside_below):
    """Level of a comparator from its decisions: inside below the level (inside_below)
    or above it. Returns the midpoint and width of the bracket; fails when no single
    level agrees with every decision or when the decisions do not bracket one."""
    margins = measure._series("margins", margins)
    inside = np.asarray(inside, dtype=bool)
    if inside.shape != margins.shape:
        raise BenchError("margins and decisions differ in length")
    low_side = margins[inside] if inside_below else margins[~inside]
    high_side = margins[~inside] if inside_below else margins[inside]
    if low_side.size == 0 or high_side.size == 0:
        raise BenchError("the decisions do not bracket the comparator's level")
    low, high = float(np.max(low_side)), float(np.min(high_side))
    if low >= high:
        raise BenchError(f"the decisions disagree with any single level ({low:.3f} mV on the low side, "
                         f"{high:.3f} mV on the high side)")
    return (low + high) / 2, high - low


def linear_time_fit(times, values):
    """Slope and value at the first time of a straight line through (time, value)."""
    times = measure._series("times", times)
    values = measure._series("values", values)
    if times.size < 2 or times.size != values.size:
        raise BenchError("a line needs two or more points of equal count")
    slope, intercept = np.polyfit(times - times[0], values, 1)
    return float(slope), float(intercept)


def copy_edges(run):
    """Both window edges (ps of mean error over a 64-cycle window) of one traced copy."""
    fit = fit_integrator(run["start"], run["signal"], run["error"])
    settled = slice(2, None)  # evaluations from the third on, after the reference period
    level_pos, width_pos = decision_level((run["signal"] - run["reference"])[settled], run["pos"][settled], True)
    level_neg, width_neg = decision_level((run["signal"] + run["reference"])[settled], run["neg"][settled], False)

    times = np.asarray(run["decision_time"])[settled]
    slope, first = linear_time_fit(times, run["reference"][settled])
    reference = first + slope * (INTEGRATED - 3) * PERIOD

    base = window_signal(fit, run["start"], 0.0)
    gain = window_signal(fit, run["start"], 1.0) - base
    if gain <= 0:
        raise BenchError(f"the integrator's window gain is {gain:.4g} mV/ps")
    return {
        "pos": (level_pos + reference - base) / gain,
        "neg": (level_neg - reference - base) / gain,
        "gain_mv_ps": gain,
        "reference_mv": reference,
        "level_pos_mv": level_pos,
        "level_neg_mv": level_neg,
        "bracket_mv": max(width_pos, width_neg),
        "bracket_ps": max(width_pos, width_neg) / gain,
        "residual_mv": fit["residual_mv"],
        "leak_pct": 100 * fit["leak"],
        "fit": fit,
    }


def spread(edges, sign):
    """Outer (|mean| + 3 std) and inner (|mean| - 3 std) figure of signed edges, given the sign."""
    edges = measure._series("edges", edges)
    outer = measure.three_sigma(edges)
    inner = 2 * abs(float(np.mean(edges))) - outer
    return sign * outer, sign * inner


def flag_threshold(levels, flags, set_below):
    """vint threshold of a flag from its decisions: set below the threshold (set_below) or above it."""
    middle, _ = decision_level(levels, flags, set_below)
    return middle


# CASES

SQUARES = {"square_up": (12.0, -2.0), "square_down": (-12.0, 2.0)}  # ps, first half then second
ZERO_MEAN = (6.0, -6.0)


def stop_time(schedule):
    rise, period, _ = schedule[-1]
    return rise + period + 0.1e-9


def groups(items, count):
    size = -(-len(items) // count)
    return [items[start:start + size] for start in range(0, len(items), size)]


def nominal_vint(schedule):
    """vint of the nominal copy: across the vlow threshold during the walk up, across vhigh during the walk down."""
    up = schedule[SHORT + 1][0]
    down = schedule[SHORT + 1 + WALK_CYCLES + SLEW_CYCLES][0]
    end = stop_time(schedule)
    return spice_frame.pwl([(0, VLOW_RAMP[0]), (up, VLOW_RAMP[0]), (down - PERIOD / 2, VLOW_RAMP[1]),
                           (down - PERIOD / 2 + 20e-12, VHIGH_RAMP[0]), (down, VHIGH_RAMP[0]), (end, VHIGH_RAMP[1])])


def walk_stage(env, netlist_text, sigma_fin, seeds):
    schedule = cycles(walk_errors())
    copies = [{"tag": "nominal", "seed": None, "vint": nominal_vint(schedule)}]
    copies += [{"tag": f"seed{seed}", "seed": seed} for seed in range(seeds)]
    jobs = []
    for index, group in enumerate(groups(copies, spice_frame.WORKERS)):
        title = f"walk{index}"
        jobs.append((title, window_deck(env, title, group, netlist_text, sigma_fin, schedule, stop_time(schedule)),
                     group))
    return schedule, jobs


def flag_thresholds(table, schedule, vdd):
    """vlow and vhigh thresholds of the nominal copy from its decisions on each walk."""
    time = table["time"]
    up = range(SHORT + 1, SHORT + 1 + WALK_CYCLES)
    down = range(SHORT + 1 + WALK_CYCLES + SLEW_CYCLES, len(schedule))
    figures = {}
    for name, indices, set_below in (("vlow", up, True), ("vhigh", down, False)):
        levels, flags = [], []
        for index in indices:
            rise, period, _ = schedule[index]
            fall = rise + period / 2
            levels.append(sample(time, table["v(vint_nominal)"], fall))
            flags.append(sample(time, table[f"v({name}_nominal)"], fall + 0.45 * period) > vdd / 2)
        figures[f"{name}_threshold_v"] = flag_threshold(levels, flags, set_below)
    return figures


def case_stage(env, netlist_text, sigma_fin, scale):
    """The square cases and a zero-mean case with power-down after it, on short windows."""
    half = SHORT // 2
    tail = 1
    schedule = cycles([0.0] * (SHORT + 1 + tail))
    sample_time = schedule[SHORT + 1][0]
    vdd = env["vdd"]
    copies = []
    for tag, (first, second) in list(SQUARES.items()) + [("zero_mean", ZERO_MEAN)]:
        errors = [0.0] + [first * scale * 1e-12] * half + [second * scale * 1e-12] * half + [0.0] * tail
        copy = {"tag": tag, "seed": None, "errors": errors}
        if tag == "zero_mean":
            copy["pd"] = spice_frame.pwl([(0, 0), (sample_time + 100e-12, 0), (sample_time + 110e-12, vdd)])
        copies.append(copy)
    end = stop_time(schedule) + 1e-9
    return schedule, ("cases", window_deck(env, "cases", copies, netlist_text, sigma_fin, schedule, end), copies)


def inside_at_sample(table, tag, schedule, vdd):
    return sample(table["time"], table[f"v(inside_{tag})"], schedule[SHORT + 1][0] + 50e-12) > vdd / 2


def read_cases(table, schedule, vdd):
    figures = {}
    square = [inside_at_sample(table, tag, schedule, vdd) for tag in SQUARES]
    figures["square_inside"] = float(any(square))
    if not inside_at_sample(table, "zero_mean", schedule, vdd):
        raise BenchError("inside fell for the zero-mean case, so the window or the bench is broken")
    time = table["time"]
    end = time[-1]
    figures["pd_current_ua"] = 1e6 * measure.mean_power(time, -table["i(vdd_zero_mean)"], 1.0, end - 2e-9, end)
    return figures


def walk_figures(runs):
    """Figures over the seeds from each copy's edges, and the nominal edges."""
    nominal = runs["nominal"]
    seeds = {tag: run for tag, run in runs.items() if tag != "nominal"}
    if len(seeds) < 2:
        raise BenchError(f"need two or more seeds, got {len(seeds)}")
    high = np.array([run["pos"] for run in seeds.values()])
    low = np.array([run["neg"] for run in seeds.values()])
    if np.any(high <= 0) or np.any(low >= 0):
        raise BenchError("a seed's window does not hold zero error")
    figures = {}
    figures["lock_window_pos_ps"], figures["lock_window_pos_inner_ps"] = spread(high, 1.0)
    figures["lock_window_neg_ps"], figures["lock_window_neg_inner_ps"] = spread(low, -1.0)
    figures["lock_window_pos_nominal_ps"] = nominal["pos"]
    figures["lock_window_neg_nominal_ps"] = nominal["neg"]
    figures["lock_window_pos_worst_ps"] = float(np.max(high))
    figures["lock_window_pos_worst_inner_ps"] = float(np.min(high))
    figures["lock_window_neg_worst_ps"] = float(np.min(low))
    figures["lock_window_neg_worst_inner_ps"] = float(np.max(low))
    figures["lock_window_pos_sigma_ps"] = float(np.std(high, ddof=1))
    figures["lock_window_neg_sigma_ps"] = float(np.std(low, ddof=1))
    figures["seeds"] = float(len(seeds))
    figures["lock_window_gain_mv_ps"] = nominal["gain_mv_ps"]
    figures["lock_window_reference_mv"] = nominal["reference_mv"]
    figures["lock_window_leak_pct"] = nominal["leak_pct"]
    figures["lock_window_bracket_ps"] = max(run["bracket_ps"] for run in runs.values())
    figures["lock_window_fit_residual_mv"] = max(run["residual_mv"] for run in runs.values())
    return figures


def main():
    parser = argparse.ArgumentParser(description="lock_detect window over mismatch seeds, square cases and vint flags")
    parser.add_argument("--seeds", type=int, default=SEEDS, help=f"mismatch seeds (default {SEEDS})")
    arguments = parser.parse_args()
    if arguments.seeds < 2:
        raise BenchError("--seeds must be 2 or more")
    env = spice_frame.environment()
    netlist_text = pathlib.Path(env["netlist"]).read_text()
    params = spice_frame.header_params(pathlib.Path(env["header"]).read_text())
    if "vt_sigma_fin" not in params:
        raise BenchError("the header sets no vt_sigma_fin")
    sigma_fin = params["vt_sigma_fin"]
    vdd = env["vdd"]
    cpu = {}

    schedule, jobs = walk_stage(env, netlist_text, sigma_fin, arguments.seeds)
    spice_frame.run_all(env, [(title, text) for title, text, _ in jobs], cpu)
    runs = {}
    for title, _, group in jobs:
        table = read_run(env["folder"] / f"{title}.txt")
        for copy in group:
            tag = copy["tag"]
            run = trace(table, tag, schedule, vdd)
            both = run["pos"][SHORT - 1] and run["neg"][SHORT - 1]
            if inside_at_sample(table, tag, schedule, vdd) != both:
                raise BenchError(f"inside of copy {tag} disagrees with its comparators at the end of the short window")
            runs[tag] = copy_edges(run)
            if tag == "nominal":
                start = schedule[1][0]
                figures_power = measure.mean_power(table["time"], -table["i(vdd_nominal)"], vdd,
                                                    start, schedule[SHORT + 1][0])
                flags = flag_thresholds(table, schedule, vdd)
    figures = walk_figures(runs)

    # The cases run a short window whose scaled error gives the signal that a
    # 63-pulse window of the listed mean error gives.
    fit = runs["nominal"]["fit"]
    short_gain = window_signal(fit, 0.0, 1.0, count=SHORT) - window_signal(fit, 0.0, 0.0, count=SHORT)
    scale = runs["nominal"]["gain_mv_ps"] / short_gain
    case_schedule, (title, text, _) = case_stage(env, netlist_text, sigma_fin, scale)
    spice_frame.run_all(env, [(title, text)], cpu)
    figures.update(read_cases(read_run(env["folder"] / f"{title}.txt"), case_schedule, vdd))
    figures["lock_detect_power_mw"] = 1e3 * figures_power
    figures.update(flags)
    figures["case_scale"] = scale

    with open(env["folder"] / "lock_window_seeds.txt", "w") as handle:
        handle.write("copy pos_ps neg_ps gain_mv_ps reference_mv level_pos_mv level_neg_mv bracket_ps residual_mv leak_pct\n")
        for tag, run in runs.items():
            handle.write(f"{tag} {run['pos']:.4f} {run['neg']:.4f} {run['gain_mv_ps']:.4f} {run['reference_mv']:.3f} "
                         f"{run['level_pos_mv']:.3f} {run['level_neg_mv']:.3f} {run['bracket_ps']:.4f} "
                         f"{run['residual_mv']:.4f} {run['leak_pct']:.3f}\n")
    spice_frame.print_figures(figures)
    print(f"lock_window_cpu_s = {sum(cpu.values()):.1f}")


if __name__ == "__main__":
    spice_frame.run_main(main, "lock_window")
