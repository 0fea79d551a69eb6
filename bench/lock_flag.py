import math
import pathlib
import re

import numpy as np

import lock_decks
import measure
from closed_loop import EDGE, REFERENCE_PERIOD
from spice_frame import BenchError, read_node_state, run, spice_number

# WINDOW
# The logic holds clear for the first reference cycle of a window, drops it 30 ps
# after the next rising edge and takes inside just before the rising edge that
# ends the window, 64 edges after the one clear covers. The detector integrates
# the pulses of the 63 edges in between.
WINDOW_CYCLES = 64
CLEAR_DELAY = 30e-12
CLEAR_EDGE = 10e-12
SAMPLE_LEAD = 20e-12
CLEAR_RANGE = (15e-12, 45e-12)
STOP_AFTER = 60e-12

# HELD-OFF CASE
OFFSET = 6e-12
# 4 ps stopped the held-off window on a too-small step at ff. At tt and ss it
# moves the detector's mean error by 0.46 and 0.13 ps, far inside the offset.
HELD_OFF_STEPS = {"tt": "4p", "ss": "4p"}

# SETTLED STATE
# The settling run writes its last node voltages here. Its lock_load nodes have
# no place in the window deck, and the sources set their own nodes.
STATE_FILE = "settling.ic"
SETTLING_DECK = "settling.sp"
SETTLING_TABLE = "settling.txt"
SOURCE_NODES = ("vdd", "vdd_drive", "ref_source")
DROPPED_PREFIX = "xlock."
# wrnodev prints six digits, which puts the ring's phase 0.1 ps off and vint
# 0.5 uV off. These come from the last row of the settling run's waveforms.
TABLE_NODES = ("phase", "vint", "vring")

_SOURCE_LINE = re.compile(r"^vref ref_source 0 pwl\((.*)\)\s*$", re.MULTILINE)


class Failure(BenchError):
    pass


# REFERENCE EDGES

def reference_edges(deck_text):
    """Ramp starts of the rising edges of a deck's reference source, in s."""
    found = _SOURCE_LINE.findall(deck_text)
    if len(found) != 1:
        raise Failure(f"the deck holds {len(found)} reference sources, expected one")
    fields = found[0].split()
    if len(fields) % 2 or len(fields) < 4:
        raise Failure("the reference source's pwl has an odd or short list of values")
    times, levels = [], []
    for time, value in zip(fields[0::2], fields[1::2]):
        if value not in ("0", "{vdd}"):
            raise Failure(f"the reference source's level {value!r} is neither 0 nor {{vdd}}")
        try:
            times.append(float(time))
        except ValueError:
            raise Failure(f"the reference source's time {time!r} is not a number") from None
        levels.append(int(value != "0"))
    times = np.array(times)
    if np.any(np.diff(times) < 0):
        raise Failure("the reference source's times go back")
    levels = np.array(levels)
    rises = times[:-1][(levels[:-1] == 0) & (levels[1:] == 1)]
    if rises.size < 2:
        raise Failure(f"the reference source has {rises.size} rising edges, at least two needed")
    return rises


def continued_edges(edges, period, count):
    """The first `count` edges of the sequence edges[0] + k * period, which the given edges must follow."""
    edges = measure._edge_list("reference edges", edges)
    sequence = edges[0] + period * np.arange(max(count, edges.size))
    miss = np.abs(edges - sequence[:edges.size])
    if np.max(miss) > 1e-15:
        index = int(np.argmax(miss))
        raise Failure(f"reference edge {index} lies {miss[index]:.3g} s off the sequence of period {period:.6g} s")
    return sequence[:count]


def shifted_points(edges, shift, period, edge=EDGE):
    """(time, level) of a reference with ramps from each edge, high half a period, moved back by shift.

    The list starts at time 0 with the level there and keeps the later points.
    """
    points = []
    for start in np.asarray(edges, float) - shift:
        half = start + period / 2
        points += [(start, 0.0), (start + edge, 1.0), (half, 1.0), (half + edge, 0.0)]
    times = np.array([time for time, _ in points])
    levels = np.array([level for _, level in points])
    if times[-1] <= 0:
        raise Failure("every reference point lies before the start")
    first = np.interp(0.0, times, levels, left=0.0)
    return [(0.0, float(first))] + [(float(time), float(level)) for time, level in points if time > 0]


def pwl_text(points, vdd):
    # Nine decimals, as in the settling run, because edges past 100 ns need them.
    return "pwl(" + " ".join(f"{time:.9e} {level * vdd:.6g}" for time, level in points) + ")"


# MEASUREMENT

def pin_errors(reference, fb, period):
    """fb less ref for the one fb edge within half a period of each reference edge, in s."""
    reference = measure._edge_list("reference edges", reference)
    fb = measure._edge_list("fb edges", fb)
    errors = []
    for edge in reference:
        near = fb[np.abs(fb - edge) < period / 2]
        if near.size != 1:
            raise measure.MeasureError(f"{near.size} fb edges within half a period of the reference edge at {edge:.6g} s")
        errors.append(near[0] - edge)
    return np.array(errors)


def tap_errors(time, sense_up, sense_dn, level, reference, period):
    """Width of the sense_up pulse less that of sense_dn about each reference edge, in s.

    Positive when ref leads, as is fb less ref at the pins.
    """
    reference = measure._edge_list("reference edges", reference)
    starts, stops = reference - period / 2, reference + period / 2
    up = lock_decks.pulse_widths(time, sense_up, level, starts, stops)
    dn = lock_decks.pulse_widths(time, sense_dn, level, starts, stops)
    return up - dn


def detector_view(pins, taps):
    """Means of the pins' and the detector's errors over one window, and the detector's less the pins'."""
    pins = measure._series("pin errors", pins)
    taps = measure._series("detector errors", taps)
    if pins.size == 0 or pins.size != taps.size:
        raise measure.MeasureError(f"{pins.size} pin errors and {taps.size} detector errors, equal and nonzero needed")
    pins_mean, taps_mean = float(np.mean(pins)), float(np.mean(taps))
    return {"pins": pins_mean, "detector": taps_mean, "view": taps_mean - pins_mean}


def sampled_flag(time, value, at, vdd):
    """1 when the signal is high at the given time, 0 when low; a level between is an error."""
    time, value = measure._waveform(time, value)
    at = measure._scalar("sample time", at)
    if not time[0] <= at <= time[-1]:
        raise measure.MeasureError(f"the sample at {at:.6g} s lies outside the data")
    level = float(np.interp(at, time, value))
    if level > 0.75 * vdd:
        return 1
    if level < 0.25 * vdd:
        return 0
    raise measure.MeasureError(f"the flag reads {level:.3f} V at {at:.6g} s, neither high nor low")


def window_reading(table, vdd, period, cycles=WINDOW_CYCLES):
    """inside, the errors per integrated cycle and the clear delay of a window deck's table.

    The table starts in the cycle that clear covers and must hold exactly the
    `cycles` later rising reference edges, the last of which ends the window.
    """
    missing = [name for name in ("time", *SIGNALS.split()) if name not in table]
    if missing:
        raise measure.MeasureError(f"the window's table holds no {', '.join(missing)}")
    time = table["time"]
    level = vdd / 2
    reference = measure.crossings(time, table["v(ref_pin)"], level, "rise")
    if reference.size != cycles:
        raise measure.MeasureError(f"{reference.size} rising reference edges, expected {cycles}")
    integrated, end = reference[:-1], reference[-1]
    fb = measure.crossings(time, table["v(fb)"], level, "rise")
    pins = pin_errors(integrated, fb[fb < end - period / 2], period)
    taps = tap_errors(time, table["v(sense_up)"], table["v(sense_dn)"], level, integrated, period)
    falls = measure.crossings(time, table["v(clear)"], level, "fall")
    rises = measure.crossings(time, table["v(clear)"], level, "rise")
    if falls.size != 1 or rises.size != 0 or sampled_flag(time, table["v(clear)"], time[0], vdd) != 1:
        raise measure.MeasureError(f"clear must start high and fall once, it fell {falls.size} and rose {rises.size} times")
    pulses = [measure.crossings(time, table[name], level, "rise") for name in ("v(sense_up)", "v(sense_dn)")]
    first_pulse = min(edges[edges > integrated[0] - period / 2][0] for edges in pulses)
    return {
        "inside": sampled_flag(time, table["v(inside)"], end - SAMPLE_LEAD, vdd),
        "clear_lead": float(first_pulse - falls[0]),
        "pin_errors": pins,
        "tap_errors": taps,
        "clear_delay": float(falls[0] - integrated[0]),
        **detector_view(pins, taps),
    }


# DECKS

def initial_lines(values):
    conditions = [f"v({node})={value:.9g}" for node, value in sorted(values.items())]
    return [".ic " + " ".join(conditions[first:first + 6]) for first in range(0, len(conditions), 6)]


def clear_driver(edge, vdd):
    """clear through an inverter, high from the start and falling CLEAR_DELAY after edge at ref_pin."""
    rise = edge + CLEAR_DELAY - CLEAR_EDGE
    return [
        "* CLEAR DRIVER",
        f"vclear clear_source 0 {pwl_text([(0.0, 0.0), (rise, 0.0), (rise + CLEAR_EDGE, 1.0)], vdd)}",
        "Nmp_clear clear clear_source vdd_drive vdd_drive pmos_lvt l=20n nfin=2",
        "Nmn_clear clear clear_source 0 0 nmos_lvt l=20n nfin=2",
    ]


def flag_loads():
    """The logic's input gates on the detector's flags, each with a real capacitance at its output."""
    lines = ["* FLAG LOADS"]
    for flag in ("inside", "vlow", "vhigh"):
        lines += [f"Nmp_{flag}_load {flag}_load {flag} vdd vdd pmos_lvt l=20n nfin=2",
                  f"Nmn_{flag}_load {flag}_load {flag} 0 0 nmos_lvt l=20n nfin=2",
                  f"Cload_{flag} {flag}_load 0 {{1e-15*cap_scale}}"]
    return lines


LOCK_DETECT = "xlock sense_up sense_dn vint ref_pin clear 0 inside vlow vhigh vdd 0 lock_detect"
SIGNALS = "v(ref_pin) v(fb) v(sense_up) v(sense_dn) v(clear) v(inside)"


def window_control(name, stop, step=lock_decks.SETTLING_STEP):
    return [f"save {SIGNALS}", f"tran 1p {stop:.9e} 0 {step}", f"wrdata {name}.txt {SIGNALS}"]


def window_deck(env, setting, fit, divider, timing, state):
    """The settled loop with the lock detector in place of its input load, for one window."""
    vdd = env["vdd"]
    blocks = lock_decks.loop_blocks(setting, "vdd")
    loads = [index for index, line in enumerate(blocks) if line.split()[-1:] == ["lock_load"]]
    if len(loads) != 1:
        raise Failure(f"the loop's blocks hold {len(loads)} lock detector loads, expected one")
    blocks[loads[0]] = LOCK_DETECT
    held = {node: value for node, value in state.items()
            if node not in SOURCE_NODES and not node.startswith(DROPPED_PREFIX)}
    body = [
        "* SUPPLIES",
        "vdd vdd 0 {vdd}",
        *lock_decks.reference_driver(),
        f"vref ref_source 0 {pwl_text(timing_points(timing, timing['end']), vdd)}",
        *clear_driver(timing["clear_edge"], vdd),
        "",
        *blocks,
        *flag_loads(),
        "",
        "* RING AND DIVIDER",
        "xring vtail vring phase fb vdd 0 ring_behavioural",
        *lock_decks.behavioural_parameters(fit, divider),
        "",
        "* SETTLED START",
        *initial_lines(held),
    ]
    return lock_decks.deck(env, "window", body, window_control("window", timing["stop"]), klu=True)


def fb_driver():
    lines = [line.replace("ref_pin", "fb").replace("ref", "fb") for line in lock_decks.reference_driver()[2:]]
    return ["* FB DRIVER", *lines]


# The pumps' switch and first driver gates, drains on the rails, as in
# edge_noise's detector path. The held-off deck prints its detector view beside
# the window's, which has the whole pumps. The driver stand-ins carry 1 fF for
# the switch drivers behind them, because bare they switch in well under a
# picosecond and the step collapsed at the detector's first reset.
PUMP_GATES = [
    "* PUMP GATES",
    "Nint_up vdd up vdd vdd pmos_slvt l=20n nfin=16",
    "Nint_upb vdd upb vdd vdd pmos_slvt l=20n nfin=16",
    "Nint_dn 0 dn 0 0 nmos_slvt l=20n nfin=16",
    "Nint_dnb 0 dnb 0 0 nmos_slvt l=20n nfin=16",
    "Nprop_up_p prop_up up vdd vdd pmos_lvt l=20n nfin=5",
    "Nprop_up_n prop_up up 0 0 nmos_lvt l=20n nfin=8",
    "Nprop_upb_p prop_upb upb vdd vdd pmos_lvt l=20n nfin=12",
    "Nprop_upb_n prop_upb upb 0 0 nmos_lvt l=20n nfin=4",
    "Nprop_dn_p prop_dn dn vdd vdd pmos_lvt l=20n nfin=4",
    "Nprop_dn_n prop_dn dn 0 0 nmos_lvt l=20n nfin=14",
    "Nprop_dnb_p prop_dnb dnb vdd vdd pmos_lvt l=20n nfin=7",
    "Nprop_dnb_n prop_dnb dnb 0 0 nmos_lvt l=20n nfin=7",
    *[f"Cw_{node} {node} 0 {{cwire}}" for node in ("prop_up", "prop_upb", "prop_dn", "prop_dnb")],
    *[f"Cload_{node} {node} 0 {{1e-15*cap_scale}}" for node in ("prop_up", "prop_upb", "prop_dn", "prop_dnb")],
]


def held_off_deck(env, timing, state, offset):
    """Detector, pump gates and lock detector, fb held `offset` from ref by its own source, for one window."""
    vdd = env["vdd"]
    fb_points = timing_points(timing, timing["end"] - offset)
    detector = {node: value for node, value in state.items()
                if node.startswith("xpfd.") or node in ("up", "upb", "dn", "dnb", "sense_up", "sense_dn", "ref_mid",
                                                        "ref_pin", "fb")}
    body = [
        "* SUPPLIES",
        "vdd vdd 0 {vdd}",
        *lock_decks.reference_driver(),
        f"vref ref_source 0 {pwl_text(timing_points(timing, timing['end']), vdd)}",
        *fb_driver(),
        f"vfb fb_source 0 {pwl_text(fb_points, vdd)}",
        *clear_driver(timing["clear_edge"], vdd),
        f"vint vint 0 {state['vint']:.9g}",
        "",
        "* DETECTOR AND LOCK DETECTOR",
        "xpfd ref_pin fb vdd up upb dn dnb sense_up sense_dn vdd 0 pfd",
        # fb carries the lock detector's clock gates too, so that both drivers
        # see the load of ref_pin and the pins' error stays near the sources'.
        "xfb_load 0 0 vint fb vdd 0 lock_load",
        *PUMP_GATES,
        LOCK_DETECT,
        *flag_loads(),
        "",
        "* START",
        *initial_lines(detector),
    ]
    step = HELD_OFF_STEPS.get(env["corner"], lock_decks.SETTLING_STEP)
    return lock_decks.deck(env, "held_off", body, window_control("held_off", timing["stop"], step), klu=True)


# RUNS

def window_timing(env, driver):
    """The window's reference from the settled state on, and the times of clear and the stop.

    Time 0 of the window is the end of the settling run, and the reference
    continues the settling run's sequence of edges.
    """
    folder = env["folder"]
    recorded, state = read_node_state(folder / STATE_FILE)
    table = measure.read_table(folder / SETTLING_TABLE)
    end = float(table["time"][-1])
    if not math.isclose(recorded, end, rel_tol=1e-5):
        raise Failure(f"the settled state was written at {recorded:.9g} s, the settling run ended at {end:.9g} s")
    missing = [name for name in TABLE_NODES if f"v({name})" not in table]
    if missing:
        raise Failure(f"{SETTLING_TABLE} holds no {', '.join(missing)}")
    state.update({name: float(table[f"v({name})"][-1]) for name in TABLE_NODES})
    known = reference_edges((folder / SETTLING_DECK).read_text())
    count = int(np.ceil((end - known[0]) / REFERENCE_PERIOD)) + WINDOW_CYCLES + 1
    edges = continued_edges(known, REFERENCE_PERIOD, count)
    later = edges[edges + driver > end]
    if later.size < WINDOW_CYCLES:
        raise Failure("the reference sequence is too short for the window")
    # The first later edge ends the cycle that clear covers.
    if later[0] + driver - end > REFERENCE_PERIOD:
        raise Failure("the settled state lies more than a period before the next reference edge")
    window = later[:WINDOW_CYCLES] - end
    timing = {
        "edges": edges,
        "first_cycle": int(np.count_nonzero(edges + driver <= end)),
        "end": end,
        "clear_edge": window[0] + driver,
        "stop": window[-1] + driver + STOP_AFTER,
    }
    return timing, state


def timing_points(timing, shift):
    """The window's reference, or fb when shift differs from the end, up to a period past the stop."""
    points = shifted_points(timing["edges"], shift, REFERENCE_PERIOD)
    return [(time, level) for time, level in points if time <= timing["stop"] + REFERENCE_PERIOD]


def window_run(env, name, text, cpu):
    """One window deck, its reading and its error table, with the clear edge checked."""
    cpu[name] = run(env, name, text)
    table = measure.read_table(env["folder"] / f"{name}.txt")
    reading = window_reading(table, env["vdd"], REFERENCE_PERIOD)
    np.savetxt(env["folder"] / f"{name}_errors.txt", np.column_stack([reading["pin_errors"], reading["tap_errors"]]),
               header="pins_fb_less_ref_s detector_up_less_dn_s")
    if not CLEAR_RANGE[0] <= reading["clear_delay"] <= CLEAR_RANGE[1]:
        raise Failure(f"clear fell {reading['clear_delay'] * 1e12:.1f} ps after the reference edge in {name}")
    return reading


def settled_window(env, setting, fit, divider, driver, cpu):
    """The window that goes on from the settling run, with the settling run's cycle count of its first pulse."""
    timing, state = window_timing(env, driver)
    reading = window_run(env, "window", window_deck(env, setting, fit, divider, timing, state), cpu)
    reading["first_cycle"] = timing["first_cycle"]
    return reading, timing, state


def held_off_window(env, timing, state, settled_error, cpu):
    """The window held OFFSET off zero, on the side of the settled error."""
    if settled_error == 0:
        raise Failure("the settled error is exactly zero, so it gives the held-off case no side")
    offset = math.copysign(OFFSET, settled_error)
    return window_run(env, "held_off", held_off_deck(env, timing, state, offset), cpu)


def print_figures(readings, cpu):
    window, held = readings["window"], readings["held_off"]
    print(f"settled_inside = {window['inside']}")
    print(f"detector_view_error_abs_ps = {abs(window['view']) * 1e12:.3f}")
    print(f"detector_view_error_ps = {window['view'] * 1e12:.3f}")
    print(f"window_pins_error_ps = {window['pins'] * 1e12:.3f}")
    print(f"window_detector_error_ps = {window['detector'] * 1e12:.3f}")
    print(f"window_clear_delay_ps = {window['clear_delay'] * 1e12:.1f}")
    print(f"window_clear_lead_ps = {window['clear_lead'] * 1e12:.1f}")
    print(f"window_cpu_s = {cpu['window']:.1f}")
    print(f"offset_inside = {held['inside']}")
    print(f"offset_pins_error_ps = {held['pins'] * 1e12:.3f}")
    print(f"offset_detector_error_ps = {held['detector'] * 1e12:.3f}")
    print(f"offset_detector_view_ps = {held['view'] * 1e12:.3f}")
    print(f"offset_cpu_s = {cpu['held_off']:.1f}")
