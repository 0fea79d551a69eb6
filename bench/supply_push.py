import math
import pathlib
import sys
import time as clock

import numpy as np

import measure
import model_params
import spice_frame
from spice_frame import BenchError

sys.path.insert(0, str(spice_frame.ROOT / "model"))
import budget  # noqa: E402

ROOT = spice_frame.ROOT

# Ring steps
RING_STEP = "3p"  # 50 steps a period at 6.5 GHz
VDD_STEP = 10e-3
EDGE = 20e-12
REFERENCE_WINDOW = 1.0e-9  # before the step
SETTLED_WINDOW = 1.0e-9  # at the end of the run
MIN_PERIODS = 2
DRIFT_LIMIT = 0.03  # per V, change of K across the reference or the settled window
# The ring takes up to 3 ns at ss to settle from a swinging start, and longest
# at the low end of vint, where the tail current is smallest, so that case waits
# 1 ns longer before its step. The N = 16 case sits at the point of loop_model's
# settle run and goes on from its last state, with its step 4 ns after the
# ring's start as in the other cases. After the step the frequency dips under
# its settled value for about 2 ns, so every run holds 3.5 ns or more after it.
CASES = (  # name, N, vint (the lock point's if None), step time, run after the step, settled start
    ("n16", 16, None, 4.0e-9 - spice_frame.SETTLE_STOP, 3.5e-9, True),
    ("n13", 13, None, 4.0e-9, 3.5e-9, False),
    ("n10", 10, None, 4.0e-9, 3.5e-9, False),
    ("vint_low", 16, model_params.VINT["low"], 5.0e-9, 4.0e-9, False),
    ("vint_high", 16, model_params.VINT["high"], 4.0e-9, 3.5e-9, False),
)

# Supply sine
# The sudden start of the tones sets off the slow modes as the start of the ring
# does, so the sine gains nothing from the settled state. From it, with the
# window 1 ns in, the 250 MHz ratio read 6 % low at ss.
TONES = ((250e6, 4e-3), (500e6, 3e-3))  # Hz, V
SINE_SETTLE = 2.0e-9

# Divider and output path
PERIOD = 200e-12
SOURCE_EDGE = 15e-12
DELAY_STEP = "1.9p"  # 2 ps steps lose Newton convergence on the dynamic prescaler
RELEASE = 3 * PERIOD
FB_PERIOD = 16 * PERIOD
FIRST_FB = RELEASE + 13 * PERIOD + 100e-12  # good to one input cycle
DIVIDER_STEP_TIME = FIRST_FB + PERIOD
DIVIDER_STOP = FIRST_FB + FB_PERIOD + 1.5 * PERIOD
PATH_STEP_TIME = 1.0e-9
PATH_SETTLE = 0.4e-9
PATH_AFTER = 0.3e-9
PATH_STOP = 2.0e-9
MID_TRIM = 16

LOW_BAND = (1e6, 20e6)  # Hz, where K_vdd must stay within 0.13 per V
HIGH_BAND = (50e6, 200e6)  # Hz, where 0.8 per V is enough
TARGET_LOW = 0.13  # per V
TARGET_HIGH = 0.8  # per V


# DECKS

def supply_step(vdd, start):
    return spice_frame.pwl([(0.0, vdd), (start, vdd), (start + EDGE, vdd + VDD_STEP)])


def ring_points(context):
    """Every ring step case with its band, vint and timing."""
    points = context["points"]
    found = []
    for name, n, vint, step_time, after, settled in CASES:
        if n not in points:
            raise BenchError(f"no lock point for N = {n}")
        band, locked = points[n]
        found.append({"name": name, "n": n, "band": int(band), "vint": float(locked if vint is None else vint),
                      "step_time": step_time, "stop": step_time + after, "settled": settled})
    return found


def ring_signals():
    return [spice_frame.DIFFERENCES[0], spice_frame.DIFFERENCES[1], "v(p1)", "v(vdd)", "v(vring)"]


def ring_deck(env, case):
    vdd = env["vdd"]
    name, stop = case["name"], case["stop"]
    body = spice_frame.oscillator(vdd, f"{case['vint']:.6f}", band=case["band"], pump=True,
                                 supply=supply_step(vdd, case["step_time"]))
    body = spice_frame.settled_start(env, body) if case["settled"] else spice_frame.swinging_start(body)
    nodes = " ".join(spice_frame.RING_NODES[:2] + spice_frame.RING_NODES[4:6])
    control = [f"save {nodes} v(p1) v(vdd) v(vring)", f"tran {RING_STEP} {stop:.6e} 0 {RING_STEP}",
               f"wrdata ring_{name}.txt {' '.join(ring_signals())}"]
    return spice_frame.deck(env, f"supply step at {name}", body, control)


def sine_source(vdd):
    """Supply line and a series source, so both tones ride on vdd."""
    (low, low_amplitude), (high, high_amplitude) = TONES
    return [f"vdd vdd vdd_tone sin({vdd:.6g} {low_amplitude:.6g} {low:.6g})",
            f"vdd_tone vdd_tone 0 sin(0 {high_amplitude:.6g} {high:.6g})"]


def sine_deck(env, band, vint):
    vdd = env["vdd"]
    body = spice_frame.oscillator(vdd, f"{vint:.6f}", band=band, pump=True)
    supply = [index for index, line in enumerate(body) if line.startswith("vdd vdd 0 ")]
    if len(supply) != 1:
        raise BenchError("the oscillator body has no single vdd source line to replace")
    body[supply[0]:supply[0] + 1] = sine_source(vdd)
    body = spice_frame.swinging_start(body)
    stop = SINE_SETTLE + 1 / min(frequency for frequency, _ in TONES) + 0.5e-9
    nodes = " ".join(spice_frame.RING_NODES[:2] + spice_frame.RING_NODES[4:6])
    control = [f"save {nodes} v(vdd)", f"tran {RING_STEP} {stop:.6e} 0 {RING_STEP}",
               f"wrdata sine.txt {spice_frame.DIFFERENCES[0]} {spice_frame.DIFFERENCES[1]} v(vdd)"]
    return spice_frame.deck(env, "supply sine at N = 16", body, control)


def clock_driver(vdd):
    """5 GHz clock with real edges, built on the fixed bench supply."""
    return [
        f"vsource source 0 pulse(0 {vdd:.6g} {PERIOD / 2:.6e} {SOURCE_EDGE:.6e} {SOURCE_EDGE:.6e} "
        f"{PERIOD / 2 - SOURCE_EDGE:.6e} {PERIOD:.6e})",
        "Nmp_source source_b source vdd_bench vdd_bench pmos_lvt l=20n nfin=2",
        "Nmn_source source_b source 0 0 nmos_lvt l=20n nfin=2",
        "Nmp_clock clock source_b vdd_bench vdd_bench pmos_lvt l=20n nfin=2",
        "Nmn_clock clock source_b 0 0 nmos_lvt l=20n nfin=2",
    ]


def divider_deck(env):
    vdd = env["vdd"]
    release = spice_frame.pwl([(0.0, vdd), (RELEASE, vdd), (RELEASE + SOURCE_EDGE, 0.0)])
    body = [
        "* SUPPLIES",
        f"vdd vdd 0 {supply_step(vdd, DIVIDER_STEP_TIME)}",
        f"vbench vdd_bench 0 {vdd:.6g}",
        "",
        "* CLOCK",
        *clock_driver(vdd),
        "",
        "* RELEASE",
        f"vrelease release_b 0 {release}",
        "Nmp_release rstb release_b vdd_bench vdd_bench pmos_lvt l=20n nfin=2",
        "Nmn_release rstb release_b 0 0 nmos_lvt l=20n nfin=2",
        "",
        "* N = 16",
        f"vp3 p3 0 {vdd:.6g}",
        "vp2 p2 0 0",
        "vp1 p1 0 0",
        "vp0 p0 0 0",
        "vs s 0 0",
        "",
        "* DIVIDER AND DETECTOR LOAD",
        "xprescaler clock mc div vdd 0 prescaler",
        "xcounter div p3 p2 p1 p0 s rstb mc fb vdd 0 counter",
        "Nload_p load_out fb vdd_bench vdd_bench pmos_lvt l=20n nfin=1",
        "Nload_n load_out fb 0 0 nmos_lvt l=20n nfin=2",
        "Cw_load_out load_out 0 {cwire}",
    ]
    # The prescaler's dynamic nodes float at DC, so the run starts from uic.
    control = ["save v(clock) v(fb) v(vdd)", f"tran 1p {DIVIDER_STOP:.6e} 0 {DELAY_STEP} uic",
               "wrdata divider.txt v(clock) v(fb) v(vdd)"]
    return spice_frame.deck(env, "divider delay against its supply", body, control)


def path_deck(env):
    vdd = env["vdd"]
    high = PERIOD / 2 - SOURCE_EDGE
    trim = [vdd * bit for bit in spice_frame.bits(MID_TRIM, 5)]
    body = [
        "* SUPPLIES",
        f"vdd vdd 0 {supply_step(vdd, PATH_STEP_TIME)}",
        f"vbench vdd_bench 0 {vdd:.6g}",
        "",
        "* TAP DRIVERS",
        ".subckt tap_driver in out vdd vss",
        "Ntap_n out in vss vss nmos_lvt l=20n nfin=2",
        "Ntap_p out in vdd vdd pmos_lvt l=20n nfin=2",
        ".ends",
        f"vsource_i source_i 0 pulse(0 {vdd:.6g} {PERIOD / 2 - SOURCE_EDGE / 2:.6e} {SOURCE_EDGE:.6e} "
        f"{SOURCE_EDGE:.6e} {high:.6e} {PERIOD:.6e})",
        f"vsource_ib source_ib 0 pulse(0 {vdd:.6g} {PERIOD - SOURCE_EDGE / 2:.6e} {SOURCE_EDGE:.6e} "
        f"{SOURCE_EDGE:.6e} {high:.6e} {PERIOD:.6e})",
        "xtap_i source_i i vdd_bench 0 tap_driver",
        "xtap_ib source_ib ib vdd_bench 0 tap_driver",
        "",
        "* TRIM CODE",
        *[f"vtrim{4 - index} trim{4 - index} 0 {level:.6g}" for index, level in enumerate(trim)],
        "",
        "* PATH",
        "xdcc i ib trim4 trim3 trim2 trim1 trim0 dcc_i dcc_ib vdd 0 dcc",
        "xbuffer_i dcc_i clk_i vdd 0 quad_buffer",
        "xbuffer_ib dcc_ib clk_ib vdd 0 quad_buffer",
        "xload_i clk_i vdd_bench 0 mux_load",
        "xload_ib clk_ib vdd_bench 0 mux_load",
    ]
    control = ["save v(i) v(clk_i) v(vdd)", f"tran 1p {PATH_STOP:.6e} 0 2p",
               "wrdata path.txt v(i) v(clk_i) v(vdd)"]
    return spice_frame.deck(env, "output path delay against its supply", body, control,
                           includes=[str(ROOT / "bench" / "mux_load.sp")])


def decks(env, context):
    """The runs that need no settled state."""
    jobs = [(f"ring_{case['name']}", ring_deck(env, case)) for case in ring_points(context) if not case["settled"]]
    band, vint = context["points"][16]
    return jobs + [("sine", sine_deck(env, band, vint)), ("divider", divider_deck(env)), ("path", path_deck(env))]


def settled_decks(env, context):
    """The runs that go on from the state of the settle run."""
    return [(f"ring_{case['name']}", ring_deck(env, case)) for case in ring_points(context) if case["settled"]]


# PERIOD READS

def intervals(series):
    """Start and end of every period of each crossing series, pooled and sorted by start."""
    starts, ends = [], []
    for crossings in series:
        crossings = np.asarray(crossings, float)
        starts.append(crossings[:-1])
        ends.append(crossings[1:])
    starts, ends = np.concatenate(starts), np.concatenate(ends)
    order = np.argsort(starts)
    return starts[order], ends[order]


def relative_frequency(series, start, stop):
    """Mean frequency over whole periods of each series in [start, stop], the series averaged."""
    found = []
    for crossings in series:
        crossings = np.asarray(crossings, float)
        inside = crossings[(crossings >= start) & (crossings <= stop)]
        if inside.size < MIN_PERIODS + 1:
            raise BenchError(f"only {max(inside.size - 1, 0)} periods between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return float(np.mean(found))


def window_drift(starts, ends, values):
    """Change of a straight line through period means across their window."""
    starts, ends, values = (np.asarray(column, float) for column in (starts, ends, values))
    if starts.size < 2 * MIN_PERIODS:
        raise BenchError(f"only {starts.size} periods to read a drift from")
    middle = 0.5 * (starts + ends)
    slope = np.polyfit(middle, values, 1)[0]
    return float(slope * (ends[-1] - starts[0]))


def interval_means(time, value, starts, ends):
    """Mean of a sampled signal over each interval, by the trapezoid rule."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    return (np.interp(ends, time, integral) - np.interp(starts, time, integral)) / (ends - starts)


def settled_gain(starts, ends, gains, start):
    """Mean K over the periods from start on, and its drift across them."""
    starts, ends, gains = (np.asarray(values, float) for values in (starts, ends, gains))
    inside = starts >= start
    drift = window_drift(starts[inside], ends[inside], gains[inside])
    if abs(drift) > DRIFT_LIMIT:
        raise BenchError(f"K still moves by {drift:.4f} per V across the settled window, over {DRIFT_LIMIT}")
    return float(np.mean(gains[inside])), drift


def step_response(crossings, f_before, origin):
    """Periods of one crossing series from the step on, as [start, end, K] rows with times from origin.

    The rows must cover the run from the step without a gap or an overlap for the
    pushing's transform. The period that holds the step keeps only its part after
    the step, with the K that gives the same area, since K is zero before it.
    """
    crossings = np.asarray(crossings, float)
    starts, ends = crossings[:-1], crossings[1:]
    gains = ((1 / (ends - starts)) / f_before - 1) / VDD_STEP
    keep = ends > origin
    if np.count_nonzero(keep) < 3 * MIN_PERIODS:
        raise BenchError(f"only {np.count_nonzero(keep)} periods after the step")
    starts, ends, gains = starts[keep], ends[keep], gains[keep]
    if starts[0] > origin:
        raise BenchError("no period holds the step")
    gains[0] *= (ends[0] - starts[0]) / (ends[0] - origin)
    starts[0] = origin
    return np.column_stack([starts - origin, ends - origin, gains]).tolist()


def band_peak(case, low, high, per_decade=20):
    """Largest |K_vdd| between low and high, from the step response."""
    frequencies = budget.frequency_grid((low, high), per_decade)
    return float(np.max(np.abs(budget.pushing(frequencies, case))))


def tone_fit(starts, ends, values, tones):
    """Amplitude and phase of each tone in period means of a signal, by least squares.

    The basis holds a constant, a slope and the sine and cosine of every tone,
    each averaged over its period, so the period length costs no accuracy.
    """
    starts, ends, values = (np.asarray(column, float) for column in (starts, ends, values))
    if starts.size < 4 * len(tones) + 2:
        raise BenchError(f"only {starts.size} periods for {len(tones)} tones")
    span = ends[-1] - starts[0]
    slowest = min(tones)
    if span * slowest < 1.0 - 1e-6:
        raise BenchError(f"the window of {span * 1e9:.2f} ns holds under one period of {slowest / 1e6:.1f} MHz")
    width = ends - starts
    middle = 0.5 * (starts + ends)
    columns = [np.ones_like(starts), middle - middle.mean()]
    for tone in tones:
        omega = 2 * math.pi * tone
        columns.append((np.cos(omega * starts) - np.cos(omega * ends)) / (omega * width))
        columns.append((np.sin(omega * ends) - np.sin(omega * starts)) / (omega * width))
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    found = []
    for index in range(len(tones)):
        sine, cosine = solution[2 + 2 * index], solution[3 + 2 * index]
        found.append((math.hypot(sine, cosine), math.atan2(cosine, sine)))
    residual = float(np.sqrt(np.mean((basis @ solution - values) ** 2)))
    return found, residual


def edge_delays(causes, effects, shortest, longest):
    """Each effect edge less its cause, in s.

    The cause is the last edge before the effect less shortest, so a negative
    shortest lets an effect lead its cause. Delays must stay under longest.
    """
    causes, effects = np.asarray(causes, float), np.asarray(effects, float)
    if causes.size == 0 or effects.size == 0:
        raise BenchError("no edges to pair")
    index = np.searchsorted(causes, effects - shortest, side="right") - 1
    if np.any(index < 0):
        raise BenchError(f"the edge at {effects[np.argmax(index < 0)] * 1e9:.4f} ns has no cause before it")
    delays = effects - causes[index]
    if np.any(delays >= longest):
        late = int(np.argmax(delays >= longest))
        raise BenchError(f"the edge at {effects[late] * 1e9:.4f} ns comes {delays[late] * 1e12:.1f} ps after its cause, "
                         f"over {longest * 1e12:.1f} ps, a missing edge")
    return delays


def delay_pushing(times, delays, before, after, volts, least=1):
    """Change of the mean delay from the window before to the window after, per volt."""
    times, delays = np.asarray(times, float), np.asarray(delays, float)
    picked = []
    for start, stop in (before, after):
        inside = delays[(times >= start) & (times <= stop)]
        if inside.size < least:
            raise BenchError(f"{inside.size} edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                             f"expected {least} or more")
        picked.append(inside)
    return float((picked[1].mean() - picked[0].mean()) / volts), float(picked[0].mean())


# READS

def crossing_pair(time, value):
    return [measure.crossings(time, value, 0.0, edge) for edge in ("rise", "fall")]


def read_ring(folder, case, vdd):
    name, step_time = case["name"], case["step_time"]
    settle = step_time - REFERENCE_WINDOW
    table = measure.read_table(folder / f"ring_{name}.txt")
    time = table["time"]
    stop = time[-1]
    if stop < case["stop"] * (1 - 1e-6):
        raise BenchError(f"ring_{name} ends at {stop * 1e9:.3f} ns, before {case['stop'] * 1e9:.3f} ns")
    series = crossing_pair(time, table[spice_frame.DIFFERENCES[0]])

    # Settled frequency and its drift
    f_before = relative_frequency(series, settle, step_time)
    period = 1 / f_before
    starts, ends = intervals(series)
    gains = ((1 / (ends - starts)) / f_before - 1) / VDD_STEP
    before = (starts >= settle) & (ends <= step_time)
    drift = window_drift(starts[before], ends[before], gains[before])
    if abs(drift) > DRIFT_LIMIT:
        raise BenchError(f"ring_{name} drifts by {drift:.4f} per V before the step, over {DRIFT_LIMIT}")
    noise = float(np.std(gains[before]))

    # Step response
    origin = step_time + EDGE / 2
    after = starts >= step_time + EDGE
    k_dc, settled_drift = settled_gain(starts[after], ends[after], gains[after], stop - SETTLED_WINDOW)
    fit = {"k_dc": k_dc, "step": step_response(series[0], f_before, origin)}

    # Tap delay
    differential = crossing_pair(time, table[spice_frame.DIFFERENCES[1]])
    tap = crossing_pair(time, table["v(p1)"] - 0.5 * table["v(vdd)"])
    pushings, delays = [], []
    for causes, effects in zip(differential, tap):
        effects = effects[effects >= settle]
        delay = edge_delays(causes, effects, -0.25 * period, 0.25 * period)
        pushing, settled = delay_pushing(effects, delay, (settle, step_time), (stop - SETTLED_WINDOW, stop),
                                         VDD_STEP, MIN_PERIODS)
        pushings.append(pushing)
        delays.append(settled)

    # Operating point
    rises = series[0][(series[0] >= settle) & (series[0] <= step_time)]
    vring = float(spice_frame.period_means(time, table["v(vring)"], rises)[1].mean())
    fit["k_peak"] = float(np.max(gains[after]))
    fit.update({"f_before_hz": f_before, "drift": drift, "settled_drift": settled_drift, "noise": noise, "vring_v": vring,
                "headroom_v": vdd - vring, "tap_delay_s": float(np.mean(delays)),
                "tap_delay_s_per_v": float(np.mean(pushings))})
    return fit


def read_sine(folder, vdd):
    table = measure.read_table(folder / "sine.txt")
    time = table["time"]
    series = crossing_pair(time, table[spice_frame.DIFFERENCES[0]])
    stop = time[-1]
    f_mean = relative_frequency(series, SINE_SETTLE, stop)
    starts, ends = intervals(series)
    keep = (starts >= SINE_SETTLE) & (ends <= stop)
    relative = (1 / (ends[keep] - starts[keep])) / f_mean - 1
    found, residual = tone_fit(starts[keep], ends[keep], relative, [frequency for frequency, _ in TONES])

    # The supply itself, read the same way, checks the source amplitudes
    supply = interval_means(time, table["v(vdd)"], starts[keep], ends[keep]) - vdd
    applied, _ = tone_fit(starts[keep], ends[keep], supply, [frequency for frequency, _ in TONES])
    return [{"hz": frequency, "volts": amplitude, "applied_v": applied[index][0],
             "gain": found[index][0] / applied[index][0], "phase": found[index][1] - applied[index][1]}
            for index, (frequency, amplitude) in enumerate(TONES)], residual


def read_divider(folder, vdd):
    table = measure.read_table(folder / "divider.txt")
    time = table["time"]
    causes = measure.crossings(time, table["v(clock)"], 0.5 * vdd, "rise")
    effects = measure.crossings(time, table["v(fb)"], 0.5 * vdd, "rise")
    effects = effects[effects > RELEASE]
    expected = int((time[-1] - (RELEASE + 13 * PERIOD)) // FB_PERIOD) + 1
    if effects.size != expected:
        raise BenchError(f"the divider gave {effects.size} fb edges, expected {expected}")
    periods = np.diff(effects) / PERIOD
    if np.any(np.abs(periods - 16) > 0.25):
        raise BenchError(f"fb periods of {', '.join(f'{value:.2f}' for value in periods)} input cycles, expected 16")
    delays = edge_delays(causes, effects, 0.0, PERIOD)
    pushing, _ = delay_pushing(effects, delays, (RELEASE, DIVIDER_STEP_TIME), (DIVIDER_STEP_TIME + PERIOD, time[-1]),
                               VDD_STEP)
    return pushing


def read_path(folder, vdd):
    table = measure.read_table(folder / "path.txt")
    time = table["time"]
    pushings = []
    for edge in ("rise", "fall"):
        causes = measure.crossings(time, table["v(i)"], 0.5 * vdd, edge)
        effects = measure.crossings(time, table["v(clk_i)"], 0.5 * vdd, edge)
        delays = edge_delays(causes, effects, 0.0, PERIOD)
        pushing, _ = delay_pushing(effects, delays, (PATH_SETTLE, PATH_STEP_TIME),
                                   (PATH_STEP_TIME + PATH_AFTER, time[-1]), VDD_STEP, 2)
        pushings.append(pushing)
    return float(np.mean(pushings))


def read(env, context):
    folder = pathlib.Path(env["folder"])
    vdd = env["vdd"]
    figures = {}
    cases = []
    for case in ring_points(context):
        name = case["name"]
        found = read_ring(folder, case, vdd)
        cases.append({key: case[key] for key in ("name", "n", "band", "vint")} | found)
        figures[f"kvdd_dc_{name}_per_v"] = found["k_dc"]
        figures[f"kvdd_peak_{name}_per_v"] = found["k_peak"]
        figures[f"kvdd_max_1_20mhz_{name}_per_v"] = band_peak(found, *LOW_BAND)
        figures[f"kvdd_max_50_200mhz_{name}_per_v"] = band_peak(found, *HIGH_BAND)
        figures[f"kvdd_noise_{name}_per_v"] = found["noise"]
        figures[f"kvdd_drift_{name}_per_v"] = found["drift"]
        figures[f"kvdd_settled_drift_{name}_per_v"] = found["settled_drift"]
        figures[f"tap_delay_{name}_ps_per_v"] = found["tap_delay_s_per_v"] * 1e12
        figures[f"vring_{name}_v"] = found["vring_v"]
        figures[f"tail_headroom_{name}_v"] = found["headroom_v"]

    n16 = next(case for case in cases if case["name"] == "n16")
    tones, residual = read_sine(folder, vdd)
    for tone in tones:
        label = f"{tone['hz'] / 1e6:.0f}mhz"
        model = float(abs(budget.pushing(tone["hz"], n16)))
        figures[f"sine_{label}_kvdd_per_v"] = tone["gain"]
        figures[f"sine_{label}_model_per_v"] = model
        figures[f"sine_{label}_ratio"] = tone["gain"] / model
        figures[f"sine_{label}_applied_mv"] = tone["applied_v"] * 1e3
    figures["sine_fit_residual"] = residual

    divider = read_divider(folder, vdd)
    output = read_path(folder, vdd)
    figures["tap_delay_ps_per_v"] = n16["tap_delay_s_per_v"] * 1e12
    figures["divider_delay_ps_per_v"] = divider * 1e12
    figures["output_delay_ps_per_v"] = output * 1e12
    return {"ring_cases": cases, "tap_delay_s_per_v": n16["tap_delay_s_per_v"], "divider_delay_s_per_v": divider,
            "output_delay_s_per_v": output, "sine": tones, "figures": figures}


# MAIN

def main():
    parser = spice_frame.hand_parser("supply pushing of the ring, its taps, the divider and the output path",
                                    "supply_push", params=True)
    parser.add_argument("--workers", type=int, default=spice_frame.WORKERS, help="ngspice runs at once")
    arguments = parser.parse_args()
    env = spice_frame.hand_environment(arguments, "supply_push")
    params = model_params.hand_params(arguments)
    context = {"points": {n: model_params.lock_point(params, n) for n in model_params.N_VALUES}, "params": params}

    spice_frame.WORKERS = arguments.workers
    cpu = {}
    started = clock.monotonic()
    band, vint = context["points"][16]
    spice_frame.run_all(env, [spice_frame.settle_deck(env, band, vint)] + decks(env, context), cpu)
    spice_frame.run_all(env, settled_decks(env, context), cpu)
    result = read(env, context)

    for case in result["ring_cases"]:
        print(f"case_{case['name']} = n {case['n']} band {case['band']} vint {case['vint']:.4f}")
    spice_frame.print_figures(result["figures"])
    for case in result["ring_cases"]:
        for band, target in ((LOW_BAND, TARGET_LOW), (HIGH_BAND, TARGET_HIGH)):
            peak = band_peak(case, *band)
            if peak > target:
                print(f"miss: {case['name']} K_vdd reaches {peak:.4f} per V from {band[0] / 1e6:g} to "
                      f"{band[1] / 1e6:g} MHz, over {target}")
    spice_frame.print_cpu(cpu)
    print(f"wall_s = {clock.monotonic() - started:.1f}")


if __name__ == "__main__":
    spice_frame.run_main(main, "supply_push")
