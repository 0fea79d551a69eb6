"""Where the integral pump balances at every N, and the lock flag over a full window at the balance furthest out."""

import numpy as np

import lock_decks
import lock_flag
import measure
from closed_loop import EDGE, PUMP_TABLE, REFERENCE_PERIOD
from lock_corner import read_operating_point, window_charges
from model_params import N_VALUES, lock_point, read_params, read_pump_table
from spice_frame import ROOT, RING_START, BenchError, environment, run, run_main

# BALANCE DECKS
# The balance at the sense taps read -1.84, -2.23, -2.32 and -2.36 ps at steps
# of 2, 1, 0.5 and 0.25 ps at tt, with the earlier follower. Two coarse decks at
# N = 16 give the slopes. Every other N runs one coarse deck at N = 16's balance
# and moves to its own by the slope scaled to its integral code, since the
# charge per ps is the integral current. The N whose balance lies furthest from
# zero is read again at the fine step from one skew placed there.
COARSE_STEP = "1p"
FINE_STEP = "0.5p"
SKEWS = (-2e-12, 2e-12)
SLOPE_N = 16
# ngspice found no operating point for about a third of these decks at ff. A
# deck that fails there runs again at its N with vint 0.4 or 0.9 mV away, which
# moved the charge per cycle by under 0.1 aC a mV in hand runs at ff.
VINT_NUDGES = (0.0, 0.4e-3, -0.4e-3, 0.9e-3)
NO_OPERATING_POINT = ("Transient op failed", "operating point could not be simulated")
FIRST_EDGE = 0.4e-9
# clear falls after the first edge, as at a window's start, and the lock
# detector then chops its inputs on every cycle. The balance is the mean
# over one pair of cycles, and the next cycle, in the first one's phase, must
# repeat it. Each cycle is read from a quarter period before its edge, so the
# lock detector's kick on the falling edge falls in the same cycle as the pulses.
BALANCE_CYCLES = 4
PAIR = slice(1, 3)
REPEAT = (1, 3)
DRIVER = 15e-12  # ref_pin after ref's source, 14.7 to 17.7 ps over the corners
# vring sits at 0.33 to 0.41 V in lock. The proportional pump reaches the
# balance only through the shared bias lines.
VRING = 0.38
SLOPE_RANGE = (4e-6, 20e-6)  # C/s, the integral pump at codes 3 and 4
CHARGE_REPEAT = 1.5e-18

# WINDOW DECK
# The window runs at 2 ps with the pumps' input gates in place of the pumps and
# the bias, which costs 0.6 of the whole deck. At tt its edges lay within
# 0.08 ps of those of the whole deck at 1 ps. A short balance deck at the
# window's step places fb where the taps read the fine balance, and the window
# must then read it within PLACEMENT. At 4 ps the taps' reading jumped by up to
# 0.6 ps with the skew, so no placement held.
WINDOW_STEP = "2p"
PLACEMENT = 0.2e-12
PUMP_INSTANCES = ("xpump_prop", "xpump_int", "xbias")
PUMP_NETS = ("nbias", "pbias", "vtail", "vmid")

BALANCE_SIGNALS = "v(ref_pin) v(fb) v(sense_up) v(sense_dn) i(vint_hold)"
MARGIN_SIGNALS = "v(xlock.hi_p) v(xlock.hi_n) v(xlock.lo_p) v(xlock.lo_n)"
MARGIN_LEAD = 20e-12

# The lock detector's latches are bistable, and at ff ngspice found no operating
# point for them until each was given a side.
LATCH_SIDES = {"pos_q": 1, "xpos.qb": 0, "neg_q": 1, "xneg.qb": 0, "high_q": 0, "high_qb": 1,
               "low_q": 0, "low_qb": 1, "hold_b_in": 1, "tog_m_in": 1}


class Failure(BenchError):
    pass


# DECKS

def clock_points(edges, shift):
    return lock_flag.shifted_points(edges, shift, REFERENCE_PERIOD, EDGE)


def circuit(env, setting, vint, edges, skew, clear, start=None, pumps=True):
    """Detector, both pumps, bias and lock detector as in the top, vint and vring held, ref and fb driven.

    fb's source lags ref's by skew. clear falls after the given time at ref_pin,
    or stays high when it is None. Without a start the lock detector's input
    load stands in for it, for the operating point that the other decks hold.
    Without pumps their input gates stand in for the pumps and the bias.
    """
    vdd = env["vdd"]
    blocks = lock_decks.loop_blocks(setting, "vdd")
    loads = [index for index, line in enumerate(blocks) if line.split()[-1:] == ["lock_load"]]
    if len(loads) != 1:
        raise Failure(f"the loop's blocks hold {len(loads)} lock detector loads, expected one")
    left_out = [*lock_flag.SOURCE_NODES] if pumps else [*lock_flag.SOURCE_NODES, *PUMP_NETS]
    prefixes = (lock_flag.DROPPED_PREFIX,) if pumps else (lock_flag.DROPPED_PREFIX, *(f"{name}." for name in PUMP_INSTANCES))
    if start is None:
        starting = [line for line in RING_START if not line.startswith((".ic", "+ v(xring"))]
    else:
        blocks[loads[0]] = lock_flag.LOCK_DETECT
        held = {node: value for node, value in start.items() if node not in left_out and not node.startswith(prefixes)}
        sides = " ".join(f"v(xlock.{node})={level * vdd:.6g}" for node, level in LATCH_SIDES.items())
        starting = [*lock_flag.initial_lines(held), f".nodeset {sides}"]
    if not pumps:
        blocks = [line for line in blocks if line.split()[0] not in PUMP_INSTANCES] + lock_flag.PUMP_GATES
    clearing = ["* CLEAR", "vclear clear 0 {vdd}"] if clear is None else lock_flag.clear_driver(clear, vdd)
    held_nodes = [f"vint_hold vint 0 {vint:.6f}"] + ([f"vring_hold vring 0 {VRING}"] if pumps else [])
    return [
        "* SUPPLIES AND HELD NODES",
        "vdd vdd 0 {vdd}",
        *held_nodes,
        "",
        *lock_decks.reference_driver(),
        f"vref ref_source 0 {lock_flag.pwl_text(clock_points(edges, 0.0), vdd)}",
        *lock_flag.fb_driver(),
        f"vfb fb_source 0 {lock_flag.pwl_text(clock_points(edges, -skew), vdd)}",
        *clearing,
        "",
        *blocks,
        *lock_flag.flag_loads(),
        "",
        "* START",
        *starting,
    ]


def start_deck(env, setting, vint):
    """Operating point with ref and fb low and the lock detector's input load in its place.

    ngspice found no operating point with the lock detector itself, so the
    other decks hold every node of this one and solve only the lock detector's.
    """
    body = circuit(env, setting, vint, [FIRST_EDGE], 0.0, None)
    return lock_decks.deck(env, "start", body, ["op", "print all"], klu=True)


def balance_deck(env, name, setting, vint, skew, step, start):
    edges = FIRST_EDGE + REFERENCE_PERIOD * np.arange(BALANCE_CYCLES)
    stop = edges[-1] + 0.8 * REFERENCE_PERIOD
    body = circuit(env, setting, vint, edges, skew, edges[0] + DRIVER, start)
    control = [f"save {BALANCE_SIGNALS}", f"tran 0.1p {stop:.9e} 0 {step}", f"wrdata {name}.txt {BALANCE_SIGNALS}"]
    return lock_decks.deck(env, name, body, control, klu=True)


def window_deck(env, setting, vint, skew, driver, start):
    """clear over the first cycle and 64 rising edges after it, the last of which ends the window."""
    edges = FIRST_EDGE + REFERENCE_PERIOD * np.arange(lock_flag.WINDOW_CYCLES)
    stop = edges[-1] + driver + lock_flag.STOP_AFTER
    body = circuit(env, setting, vint, edges, skew, edges[0] + driver, start, pumps=False)
    signals = f"{lock_flag.SIGNALS} {MARGIN_SIGNALS}"
    control = [f"save {signals}", f"tran 1p {stop:.9e} 0 {WINDOW_STEP}", f"wrdata window.txt {signals}"]
    return lock_decks.deck(env, "window", body, control, klu=True)


# READINGS

def balance_reading(table, vdd):
    """Mean pin error, detector error and charge into vint over the pair of cycles, and the driver's delay.

    repeat is the change of the charge between the pair's first cycle and the
    next cycle in the same phase.
    """
    missing = [name for name in ("time", *BALANCE_SIGNALS.split()) if name not in table]
    if missing:
        raise measure.MeasureError(f"the balance table holds no {', '.join(missing)}")
    time = table["time"]
    level = vdd / 2
    reference = measure.crossings(time, table["v(ref_pin)"], level, "rise")
    if reference.size != BALANCE_CYCLES:
        raise measure.MeasureError(f"{reference.size} rising reference edges, expected {BALANCE_CYCLES}")
    pair = reference[PAIR]
    fb = measure.crossings(time, table["v(fb)"], level, "rise")
    pins = lock_flag.pin_errors(pair, fb, REFERENCE_PERIOD)
    taps = lock_flag.tap_errors(time, table["v(sense_up)"], table["v(sense_dn)"], level, pair, REFERENCE_PERIOD)
    # A source's current is positive into its + node, which is vint here.
    charges = window_charges(time, table["i(vint_hold)"], reference[1:] - REFERENCE_PERIOD / 4,
                             reference[1:] + 0.75 * REFERENCE_PERIOD)
    edges = FIRST_EDGE + REFERENCE_PERIOD * np.arange(BALANCE_CYCLES)
    return {"pins": float(np.mean(pins)), "taps": float(np.mean(taps)), "charge": float(np.mean(charges[:2])),
            "repeat": float(charges[REPEAT[1] - 1] - charges[REPEAT[0] - 1]),
            "driver": float(np.mean(reference - edges))}


def balance_point(low, high):
    """Pin error, detector error and source skew where the charge per cycle is zero, from two readings.

    Each reading holds its source skew beside pins, taps and charge. The slope
    is the charge per second of pin error, and taps_per_pin the detector's move
    per pin move.
    """
    if high["pins"] <= low["pins"]:
        raise measure.MeasureError("the second balance reading does not lie later at the pins than the first")
    slope = (high["charge"] - low["charge"]) / (high["pins"] - low["pins"])
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        raise measure.MeasureError(f"the charge per cycle changes by {slope * 1e6:.2f} aC a ps, outside "
                                   f"{SLOPE_RANGE[0] * 1e6:.0f} to {SLOPE_RANGE[1] * 1e6:.0f}")
    taps_per_pin = (high["taps"] - low["taps"]) / (high["pins"] - low["pins"])
    skew_per_pin = (high["skew"] - low["skew"]) / (high["pins"] - low["pins"])
    return moved(low, slope, taps_per_pin, skew_per_pin)


def moved(reading, slope, taps_per_pin, skew_per_pin):
    """The balance from one reading and the slopes, by a straight line through it."""
    shift = -reading["charge"] / slope
    return {
        "pins": reading["pins"] + shift,
        "taps": reading["taps"] + taps_per_pin * shift,
        "skew": reading["skew"] + skew_per_pin * shift,
        "slope": slope,
        "taps_per_pin": taps_per_pin,
        "skew_per_pin": skew_per_pin,
        "shift": shift,
    }


def margins(table, sample):
    """The window comparators' input differences 20 ps before the last falling reference edge before sample, in V.

    Both are positive when the signal lies inside the window.
    """
    missing = [name for name in ("time", "v(ref_pin)", *MARGIN_SIGNALS.split()) if name not in table]
    if missing:
        raise measure.MeasureError(f"the window table holds no {', '.join(missing)}")
    time = table["time"]
    falls = measure.crossings(time, table["v(ref_pin)"], 0.5 * np.max(table["v(ref_pin)"]), "fall")
    falls = falls[falls < sample]
    if falls.size == 0:
        raise measure.MeasureError("no falling reference edge before the sample")
    at = falls[-1] - MARGIN_LEAD
    value = {name: float(np.interp(at, time, table[f"v(xlock.{name})"])) for name in ("hi_p", "hi_n", "lo_p", "lo_n")}
    return {"upper": value["hi_n"] - value["hi_p"], "lower": value["lo_p"] - value["lo_n"]}


# RUNS

def lock_points(env):
    """Each N's band, pump codes and vint at the lock point of the corner's committed parameters."""
    params = read_params(ROOT / "model" / "params" / f"{env['corner']}.txt")
    table = read_pump_table(PUMP_TABLE)
    points = {}
    for n in N_VALUES:
        band, vint = lock_point(params, n)
        prop, integral = table[n, band]
        points[n] = {"n": n, "setting": {"band": band, "prop": prop, "int": integral}, "vint": vint, "nudge": 0,
                     "start": None}
    return points


def operating_point_failed(env, name):
    log = env["folder"] / f"{name}.log"
    return log.is_file() and any(text in log.read_text(errors="replace") for text in NO_OPERATING_POINT)


def started(env, point, cpu):
    """The point with the start deck's operating point at its present vint."""
    name = f"start_n{point['n']}"
    cpu[name] = run(env, name, start_deck(env, point["setting"], held_vint(point)))
    return dict(point, start=read_operating_point(env["folder"] / f"{name}.log"))


def held_vint(point):
    return point["vint"] + VINT_NUDGES[point["nudge"]]


def tried(env, point, name, make, cpu):
    """Runs the deck that make(point) gives, with the next vint nudge while ngspice finds no operating point.

    Returns the point as the deck ran, which later decks at that N take.
    """
    if point["start"] is None:
        point = started(env, point, cpu)
    while True:
        try:
            cpu[name] = run(env, name, make(point))
            return point
        except BenchError:
            if not operating_point_failed(env, name) or point["nudge"] + 1 == len(VINT_NUDGES):
                raise
        point = started(env, dict(point, nudge=point["nudge"] + 1), cpu)


def balance_run(env, point, name, skew, step, cpu, repeat=True):
    """One balance deck and its reading, and the point as it ran. The placement run passes repeat=False."""
    point = tried(env, point, name, lambda at: balance_deck(env, name, at["setting"], held_vint(at), skew, step,
                                                             at["start"]), cpu)
    reading = balance_reading(measure.read_table(env["folder"] / f"{name}.txt"), env["vdd"])
    if repeat and abs(reading["repeat"]) > CHARGE_REPEAT:
        raise Failure(f"the charge per cycle of {name} moves by {reading['repeat'] * 1e18:.2f} aC over two cycles")
    return dict(reading, skew=skew), point


def scaled(slopes, point, reference):
    """The charge per second of pin error at the point, from the reference's by the integral codes."""
    return slopes["slope"] * point["setting"]["int"] / reference["setting"]["int"]


def furthest(balances):
    """The N whose balance at the taps lies furthest from zero, either side."""
    if not balances:
        raise measure.MeasureError("no balance to choose from")
    return max(balances, key=lambda n: abs(balances[n]["taps"]))


def main():
    env = environment()
    cpu = {}
    points = lock_points(env)

    # Slopes from two coarse decks at N = 16
    low, points[SLOPE_N] = balance_run(env, points[SLOPE_N], "coarse_0", SKEWS[0], COARSE_STEP, cpu)
    high, points[SLOPE_N] = balance_run(env, points[SLOPE_N], "coarse_1", SKEWS[1], COARSE_STEP, cpu)
    slopes = balance_point(low, high)
    coarse = {SLOPE_N: slopes}

    # One coarse deck at every other N, at N = 16's balance
    for n, point in points.items():
        if n == SLOPE_N:
            continue
        reading, points[n] = balance_run(env, point, f"coarse_n{n}", slopes["skew"], COARSE_STEP, cpu)
        coarse[n] = moved(reading, scaled(slopes, points[n], points[SLOPE_N]), slopes["taps_per_pin"],
                          slopes["skew_per_pin"])

    # The balance furthest from zero at the fine step
    outer = furthest(coarse)
    fine_reading, points[outer] = balance_run(env, points[outer], "fine", coarse[outer]["skew"], FINE_STEP, cpu)
    fine = moved(fine_reading, coarse[outer]["slope"], slopes["taps_per_pin"], slopes["skew_per_pin"])

    # Full window there, placed at the window's step
    placing, points[outer] = balance_run(env, points[outer], "placement", fine["skew"], WINDOW_STEP, cpu, repeat=False)
    skew = fine["skew"] + (fine["taps"] - placing["taps"]) / slopes["taps_per_pin"] * slopes["skew_per_pin"]
    points[outer] = tried(env, points[outer], "window", lambda at: window_deck(
        env, at["setting"], held_vint(at), skew, low["driver"], at["start"]), cpu)
    table = measure.read_table(env["folder"] / "window.txt")
    window = lock_flag.window_reading(table, env["vdd"], REFERENCE_PERIOD)
    end = measure.crossings(table["time"], table["v(ref_pin)"], env["vdd"] / 2, "rise")[-1]
    margin = margins(table, end - lock_flag.SAMPLE_LEAD)

    for n, point in points.items():
        print(f"n{n}_band = {point['setting']['band']}")
        print(f"n{n}_prop_code = {point['setting']['prop']}")
        print(f"n{n}_int_code = {point['setting']['int']}")
        print(f"n{n}_vint_v = {held_vint(point):.5f}")
        print(f"n{n}_vint_nudge_mv = {VINT_NUDGES[point['nudge']] * 1e3:.1f}")
        print(f"n{n}_balance_detector_ps = {coarse[n]['taps'] * 1e12:.3f}")
        print(f"n{n}_balance_pins_ps = {coarse[n]['pins'] * 1e12:.3f}")
    print(f"balance_detector_min_ps = {min(value['taps'] for value in coarse.values()) * 1e12:.3f}")
    print(f"balance_detector_max_ps = {max(value['taps'] for value in coarse.values()) * 1e12:.3f}")
    print(f"balance_n = {outer}")
    print(f"balance_slope_ac_per_ps = {slopes['slope'] * 1e6:.3f}")
    print(f"balance_coarse_detector_ps = {coarse[outer]['taps'] * 1e12:.3f}")
    print(f"balance_coarse_pins_ps = {coarse[outer]['pins'] * 1e12:.3f}")
    print(f"balance_detector_ps = {fine['taps'] * 1e12:.3f}")
    print(f"balance_detector_abs_ps = {abs(fine['taps']) * 1e12:.3f}")
    print(f"balance_pins_ps = {fine['pins'] * 1e12:.3f}")
    print(f"balance_fine_shift_ps = {fine['shift'] * 1e12:.3f}")
    print(f"balance_step_move_ps = {abs(fine['taps'] - coarse[outer]['taps']) * 1e12:.3f}")
    print(f"balance_placement_detector_ps = {placing['taps'] * 1e12:.3f}")
    print(f"balance_window_detector_ps = {window['detector'] * 1e12:.3f}")
    print(f"balance_window_pins_ps = {window['pins'] * 1e12:.3f}")
    print(f"balance_window_clear_delay_ps = {window['clear_delay'] * 1e12:.1f}")
    print(f"balance_upper_margin_mv = {margin['upper'] * 1e3:.2f}")
    print(f"balance_lower_margin_mv = {margin['lower'] * 1e3:.2f}")
    print(f"balance_inside = {window['inside']}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")
    if not lock_flag.CLEAR_RANGE[0] <= window["clear_delay"] <= lock_flag.CLEAR_RANGE[1]:
        raise Failure(f"clear fell {window['clear_delay'] * 1e12:.1f} ps after the reference edge")
    if abs(window["detector"] - fine["taps"]) > PLACEMENT:
        raise Failure(f"the window's detector error reads {window['detector'] * 1e12:.3f} ps against the balance's "
                      f"{fine['taps'] * 1e12:.3f} ps")


if __name__ == "__main__":
    run_main(main, "lock_balance")
