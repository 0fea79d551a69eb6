"""Lock at one corner: a settling run on a fitted behavioural ring and divider, and ten cycles on transistors."""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

import lock_flag
import measure
import spice_frame
from lock_decks import (BEHAVIOURAL, N, SETTLING_STEP, behavioural_parameters, deck, loop_blocks,
                        pulse_widths, rails, reference_driver)
from closed_loop import (EDGE, FREQUENCY_TOLERANCE, MODEL_SETTLED_DRIFT, PUMP_TABLE, REFERENCE_HZ, REFERENCE_PERIOD,
                         SETTLE_CYCLES, SETTLED_FREQUENCY, bits, build_model, check_vint, drift_per_cycle, model_step)
from loop_model import step_time_constant
from model_params import lock_point, read_params, read_pump_table
from spice_frame import (
    RING_START,
    BenchError,
    band_sources,
    environment,
    header_params,
    period_means,
    run,
    run_all,
    subcircuit_value,
)

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET = N * REFERENCE_HZ
STEP = "3p"

# Fit runs
FIT_SPAN = 0.025
FIT_START = 1.0e-9
FIT_STOP = 2.2e-9
INJECT = 40e-6
INJECT_TIME = 2.2e-9
INJECT_SETTLED = 3.0e-9
INJECT_STOP = 4.0e-9

# Fit bounds
FREQUENCY_RESIDUAL = 2e-3
KF_TOLERANCE = 0.10
POLE_TOLERANCE = 0.15
DELAY_RANGE = (20e-12, 150e-12)

# Settling run
FIRST_FB = 1.0e-9
# A 5 ps step settles like a 20 ps one, with an undershoot a quarter as deep.
SETTLING_ERROR = 5e-12
# The settling run covers the step and its undershoot (cycle 11 to 14), and the
# window on the settled loop goes on from its end. The tail is read over both.
SETTLING_CYCLES = 20
# The fit reads no further than REACH_LIMIT past the last error.
REACH_LIMIT = 0.35e-12

# Ten cycles on transistors
# The replica loop takes about 2 ns to recover from the ring's start, so the
# release waits for it and the check window covers the last 2 ns before it.
RELEASE_TIME = 4.0e-9
CALIBRATION_EDGE = 0.3e-9
CHECK_WINDOW = 2.0e-9
VTAIL_DRIFT = 2e-3
START_ERROR = 5e-12
START_ERROR_RANGE = (1e-12, 10e-12)
COUNT_CYCLES = 10
CORRECTION_CYCLES = 3


class Failure(BenchError):
    pass


# MEASUREMENT

def count_errors(tap_rises, fb_rises, n, cycles):
    """Ring cycles between consecutive fb edges less n, for the first `cycles` intervals.

    A ring edge is counted in the interval that it ends, so an interval
    (fb[k], fb[k + 1]] holds every tap edge after fb[k] up to fb[k + 1].
    """
    taps = measure._edge_list("tap edges", tap_rises)
    fb = measure._edge_list("fb edges", fb_rises)
    if fb.size < cycles + 1:
        raise measure.MeasureError(f"need {cycles + 1} fb edges for {cycles} cycles, got {fb.size}")
    if taps[0] > fb[0] or taps[-1] < fb[cycles]:
        raise measure.MeasureError("the tap edges do not cover every fb interval")
    counts = np.searchsorted(taps, fb[1:cycles + 1], side="right") - np.searchsorted(taps, fb[:cycles], side="right")
    return counts - n


def window_charges(time, current, starts, stops):
    """Integral of a current over each window [start, stop), in C."""
    time, current = measure._waveform(time, current)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    starts, stops = np.asarray(starts, float), np.asarray(stops, float)
    if np.any(starts < time[0]) or np.any(stops > time[-1]) or np.any(stops <= starts):
        raise measure.MeasureError("a charge window lies outside the data or is empty")
    return np.interp(stops, time, integral) - np.interp(starts, time, integral)




def correction_sign(errors, charges, vint_change, cycles):
    """1 when the pumps answer the first error with the right sign and it shrinks, else 0.

    errors are fb less ref per comparison (positive when fb is late, which needs
    up), charges the proportional pump's net charge into vring at the same
    comparisons, and vint_change the move of vint over the first `cycles` of them.
    """
    errors = measure._series("errors", errors)
    charges = measure._series("charges", charges)
    vint_change = measure._scalar("vint change", vint_change)
    if errors.size < cycles + 1 or charges.size < cycles:
        raise measure.MeasureError(f"need {cycles + 1} errors and {cycles} charges")
    sign = np.sign(errors[0])
    if sign == 0:
        raise measure.MeasureError("the first error is exactly zero, so it gives no direction")
    charge = np.sign(np.sum(charges[:cycles])) == sign
    integral = np.sign(vint_change) == sign
    shrinks = abs(errors[cycles]) < abs(errors[0])
    return int(charge and integral and shrinks)


def quadratic_root(coefficients, target, low, high):
    """The one root of a quadratic equal to target between low and high."""
    roots = np.roots(np.asarray(coefficients, float) - np.array([0.0, 0.0, target]))
    found = [root.real for root in roots if abs(root.imag) < 1e-12 and low <= root.real <= high]
    if len(found) != 1:
        raise Failure(f"{len(found)} solutions for {target:.6g} between {low:.4g} and {high:.4g}")
    return found[0]


# DECKS





def tap_loads(prescaler):
    lines = [f"xload{k} tap{k} vdd 0 tapload" for k in (1, 3, 5, 7)]
    lines += [f"xdummy{k} tap{k} vdd 0 tap_dummy" for k in (0, 4, 6)]
    lines += ["xload2 tap2 vdd 0 tapload"] if not prescaler else []
    return lines


def ring_instance(band):
    return f"xring vtail vring {rails(bits(band, 5))} " + " ".join(f"tap{k}" for k in range(8)) + " vdd 0 ring"


def fit_deck(env, name, setting, vint, behavioural, inject=False):
    """Bias, ring and idle proportional pump at a forced vint, with a current step into vring."""
    vdd = env["vdd"]
    current = f"pwl(0 0 {INJECT_TIME:.6e} 0 {INJECT_TIME + 10e-12:.6e} {INJECT:.6g})" if inject else "0"
    code = rails(bits(setting["prop"], 4))
    body = [
        "* SUPPLY AND CONTROLS",
        f"vdd vdd 0 {vdd:.6g}",
        f"vint vint 0 {vint:.6f}",
        f"iinject 0 vring {current}",
        *band_sources(vdd, setting["band"]),
        "",
        "* OSCILLATOR",
        "xbias vint 0 vtail nbias pbias vmid vdd 0 bias",
        f"xprop 0 vdd 0 vdd nbias pbias vtail {code} vdd vring_pump vdd 0 pump_prop",
        "vsense vring vring_pump 0",
    ]
    if behavioural:
        # Without the bias's nodeset the operating point at ff took the core's
        # zero-current state, and the ring ran backwards until the core started.
        body += ["xring vtail vring phase fb vdd 0 ring_behavioural", *behavioural, ".ic v(phase)=0",
                 *[line for line in RING_START if not line.startswith((".ic", "+ v(xring"))]]
        signals = "v(phase) v(xring.freq) v(vring)"
        save = ""
    else:
        body += [ring_instance(setting["band"]), *tap_loads(False), *RING_START]
        signals = "v(tap2) v(vring) @n.xring.nmt3[ids] @n.xring.nmh[ids] v(xring.vrest) i(vsense)"
        save = "save all @n.xring.nmt3[ids] @n.xring.nmh[ids]"
    stop = INJECT_STOP if inject else FIT_STOP
    control = [save, f"tran {STEP} {stop:.6e} 0 {STEP}", f"wrdata {name}.txt {signals}"]
    return deck(env, name, body, control)




def reference_source(edges):
    """A PWL reference with 15 ps ramps, high for half a period from each ramp start."""
    points = [(0.0, 0)]
    for edge in edges:
        half = edge + REFERENCE_PERIOD / 2
        points += [(edge, 0), (edge + EDGE, 1), (half, 1), (half + EDGE, 0)]
    # Nine decimals, because six round the edges past 100 ns to 0.1 ps, five times
    # the settling tolerance.
    text = " ".join(f"{time:.9e} {'{vdd}' if high else '0'}" for time, high in points)
    return f"vref ref_source 0 pwl({text})"




def settling_deck(env, setting, parameters, vint, phase, edges, stop):
    body = [
        "* SUPPLIES",
        "vdd vdd 0 {vdd}",
        *reference_driver(),
        reference_source(edges),
        "",
        *loop_blocks(setting, "vdd"),
        "",
        "* RING AND DIVIDER",
        "xring vtail vring phase fb vdd 0 ring_behavioural",
        *parameters,
        f".ic v(vint)={vint:.6f} v(phase)={phase:.6f}",
    ]
    control = [
        f"tran 1p {stop:.6e} 0 {SETTLING_STEP}",
        "wrdata settling.txt v(ref_pin) v(fb) v(vint) v(vring) v(up) v(dn) v(phase)",
        f"wrnodev {lock_flag.STATE_FILE}",
    ]
    return deck(env, "settling", body, control, klu=True)


def start_deck(env, setting, vint):
    """Operating point of the loop without the divider, fb low and the detector enabled."""
    body = [
        "vdd vdd 0 {vdd}",
        *reference_driver(),
        "vref ref_source 0 0",
        "vfb fb 0 0",
        f"vint_hold vint 0 {vint:.6f}",
        *band_sources(env["vdd"], setting["band"]),
        *loop_blocks(setting, "vdd"),
        ring_instance(setting["band"]),
        *tap_loads(False),
    ]
    control = ["op", "print all"]
    return deck(env, "start", body, control)


def read_operating_point(path):
    """Node voltages of an `op` followed by `print all`, by node name."""
    values = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([\w.#]+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match and "#" not in match.group(1):
            values[match.group(1)] = float(match.group(2))
    if "vtail" not in values or "vring" not in values:
        raise Failure(f"{path} holds no operating point")
    return values


def internal_nodes(netlist, subcircuit):
    """Nodes of a subcircuit's devices other than its ports and rails."""
    nodes, ports, inside = set(), [], False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+")):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == subcircuit
            ports = fields[2:] if inside else ports
        elif head == ".ends":
            inside = False
        elif inside:
            count = {"n": 4, "m": 4, "c": 2, "r": 2}.get(head[0])
            if count is None:
                raise Failure(f"{subcircuit} holds {fields[0]}, which the start does not know how to hold")
            nodes.update(fields[1:1 + count])
    if not ports:
        raise Failure(f"the netlist holds no subcircuit {subcircuit}")
    return sorted(node for node in nodes if node not in ports and node not in ("vdd", "vss", "0"))


def loop_deck(env, name, setting, start, vint, edges, stop, signals):
    """The transistor loop from the operating point, the ring kicked and the counter released at RELEASE_TIME.

    Every node is held at its starting value while ngspice solves the initial
    point, so only the devices' internal nodes are solved there. A start with
    uic would leave those at 0 V and throw vtail to 0.8 V at the first step.
    The divider's nodes start at 0 V and settle while rstb is low.
    """
    vdd = env["vdd"]
    kept = {node: value for node, value in start.items() if node not in ("vint", "fb", "vdd", "vdd_drive", "ref_source")}
    kept = {node: value for node, value in kept.items() if not re.fullmatch(r"xload2\..*", node)}
    netlist = pathlib.Path(env["netlist"]).read_text()
    divider = [f"xprescaler.{node}" for node in internal_nodes(netlist, "prescaler")]
    divider += [f"xcounter.{node}" for node in internal_nodes(netlist, "counter")]
    kept.update({node: 0.0 for node in divider + ["mc", "prescaled", "fb"]})
    # A kick of 0.1 V either way about the nodes' own level starts the ring
    # without moving vring, which would throw vtail through the tail's gate.
    kept.update({f"xring.n{k}": start[f"xring.n{k}"] + (0.1 if k >= 4 else -0.1) for k in range(8)})
    kept["vint"] = vint
    conditions = [f"v({node})={value:.6g}" for node, value in sorted(kept.items())]
    lines = [".ic " + " ".join(conditions[:8])]
    lines += ["+ " + " ".join(conditions[index:index + 8]) for index in range(8, len(conditions), 8)]
    release = f"pwl(0 0 {RELEASE_TIME:.4e} 0 {RELEASE_TIME + 20e-12:.4e} {{vdd}})"
    divide = rails(bits(N // 2, 4)) + " " + rails([N % 2])
    body = [
        "vdd vdd 0 {vdd}",
        *reference_driver(),
        reference_source(edges),
        f"vrstb rstb 0 {release}",
        *band_sources(vdd, setting["band"]),
        *loop_blocks(setting, "rstb"),
        ring_instance(setting["band"]),
        *tap_loads(True),
        "xprescaler tap2 mc prescaled vdd 0 prescaler",
        f"xcounter prescaled {divide} rstb mc fb vdd 0 counter",
        *lines,
    ]
    save = "save all " + " ".join(signal for signal in signals.split() if signal.startswith("@"))
    control = [save, f"tran {STEP} {stop:.6e}", f"wrdata {name}.txt {signals}"]
    return deck(env, name, body, control)


# FIT

def tap_frequency(time, tap, vdd, start, stop):
    rises = measure.crossings(time, tap, vdd / 2, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 4:
        raise Failure(f"fewer than three ring periods between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float((rises.size - 1) / (rises[-1] - rises[0])), rises


def window_means(table, rises, names):
    """Means of signals over the whole ring periods between the first and last rise."""
    result = {}
    for name in names:
        _, means = period_means(table["time"], table[name], rises)
        result[name] = float(np.mean(means))
    return result


def read_transistor(env, name, start, stop):
    table = measure.read_table(env["folder"] / f"{name}.txt")
    frequency, rises = tap_frequency(table["time"], table["v(tap2)"], env["vdd"], start, stop)
    names = ["v(vring)", "@n.xring.nmt3[ids]", "@n.xring.nmh[ids]", "v(xring.vrest)", "i(vsense)"]
    means = window_means(table, rises, names)
    return {
        "frequency": frequency,
        "vring": means["v(vring)"],
        "tail": abs(means["@n.xring.nmt3[ids]"]),
        "pump": means["i(vsense)"],
        "rest": abs(means["@n.xring.nmh[ids]"]),
        "vrest": means["v(xring.vrest)"],
        "table": table,
        "rises": rises,
    }


def read_behavioural(env, name, start, stop):
    table = measure.read_table(env["folder"] / f"{name}.txt")
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    phase = table["v(phase)"][inside]
    frequency = float((phase[-1] - phase[0]) / (time[inside][-1] - time[inside][0]))
    return {"frequency": frequency, "vring": float(np.mean(table["v(vring)"][inside])), "table": table}


def vring_pole(table, rises):
    """Time constant of vring after the current step, from its means over each ring period."""
    middle, means = period_means(table["time"], table["v(vring)"], rises)
    keep = middle > INJECT_TIME
    return step_time_constant(middle[keep], means[keep], INJECT_TIME)




def lock_setting(env):
    """The band of the committed parameters whose vint for N x f_ref lies nearest the middle, and its pump codes.

    The fit runs then show on transistors that this band reaches the target.
    """
    band, vint = lock_point(read_params(ROOT / "model" / "params" / f"{env['corner']}.txt"), N)
    prop, integral = read_pump_table(PUMP_TABLE)[N, band]
    return {"band": band, "prop": prop, "int": integral}, vint


def fit_ring(env, setting, center, cpu):
    """Transistor runs on either side of the expected lock vint, and the lock vint they give."""
    low, high = center - FIT_SPAN, center + FIT_SPAN
    run_all(env, [("fit_low", fit_deck(env, "fit_low", setting, low, None)),
                   ("fit_high", fit_deck(env, "fit_high", setting, high, None))], cpu)
    points = {"low": read_transistor(env, "fit_low", FIT_START, FIT_STOP),
              "high": read_transistor(env, "fit_high", FIT_START, FIT_STOP)}
    if not points["low"]["frequency"] < TARGET < points["high"]["frequency"]:
        raise Failure(f"band {setting['band']} runs from {points['low']['frequency'] / 1e9:.4f} to "
                      f"{points['high']['frequency'] / 1e9:.4f} GHz between vint = {low:.3f} and {high:.3f} V, "
                      f"which misses {TARGET / 1e9:.4f} GHz")
    slope = (points["high"]["frequency"] - points["low"]["frequency"]) / (high - low)
    guess = low + (TARGET - points["low"]["frequency"]) / slope
    check_vint(guess, f"band {setting['band']}")
    return points, guess, slope


def fit_lock(env, setting, points, center, guess):
    """The behavioural core fitted to the three vint points and the current step."""
    lock = read_transistor(env, "fit_lock", FIT_START, INJECT_TIME)
    pushed = read_transistor(env, "fit_lock", INJECT_SETTLED, INJECT_STOP)
    points = dict(points, lock=lock)
    vints = {"low": center - FIT_SPAN, "high": center + FIT_SPAN, "lock": guess}

    # Core current and frequency against vring, the pushed point included
    samples = [points[key] for key in ("low", "lock", "high")] + [pushed]
    vring = np.array([sample["vring"] for sample in samples])
    core = np.array([sample["tail"] - sample["pump"] for sample in samples])
    core[-1] += INJECT
    frequency = np.array([sample["frequency"] for sample in samples])
    offset = vring - lock["vring"]
    core_fit = np.polyfit(offset, core, 2)
    frequency_fit = np.polyfit(offset, frequency, 2)
    residual = float(np.max(np.abs(np.polyval(frequency_fit, offset) / frequency - 1)))

    # vring pole and the load seen by the injected current
    rises = measure.crossings(lock["table"]["time"], lock["table"]["v(tap2)"], env["vdd"] / 2, "rise")
    tau = vring_pole(lock["table"], rises[rises >= FIT_START])
    conductance = INJECT / (pushed["vring"] - lock["vring"])
    kf = (pushed["frequency"] - lock["frequency"]) / INJECT
    curve = np.polyfit([vints[key] for key in ("low", "lock", "high")],
                       [points[key]["frequency"] for key in ("low", "lock", "high")], 2)
    vint = quadratic_root(curve, TARGET, vints["low"] - 0.05, vints["high"] + 0.05)
    check_vint(vint, f"band {setting['band']}")
    fit = {
        "core_v0": lock["vring"],
        "core_i0": core_fit[2],
        "core_g": core_fit[1],
        "core_g2": core_fit[0],
        "core_c": tau * conductance,
        "ring_f0": frequency_fit[2],
        "ring_kr": frequency_fit[1],
        "ring_kr2": frequency_fit[0],
        "rest_r": lock["vrest"] / lock["rest"],
    }
    transistor = {
        "points": points, "pushed": pushed, "vints": vints, "vint": vint, "tau": tau, "kf": kf,
        "conductance": conductance, "kv": float(np.polyval(np.polyder(curve), vint)), "residual": residual,
    }
    return fit, transistor


def behavioural_jobs(env, setting, fit, divider, vints, suffix):
    parameters = behavioural_parameters(fit, divider)
    jobs = [(f"model_{key}{suffix}", fit_deck(env, f"model_{key}{suffix}", setting, vint, parameters))
            for key, vint in vints.items() if key != "lock"]
    jobs.append((f"model_lock{suffix}", fit_deck(env, f"model_lock{suffix}", setting, vints["lock"], parameters, inject=True)))
    return jobs


def read_model(env, vints, suffix):
    model = {key: read_behavioural(env, f"model_{key}{suffix}", FIT_START, FIT_STOP if key != "lock" else INJECT_TIME)
             for key in vints}
    pushed = read_behavioural(env, f"model_lock{suffix}", INJECT_SETTLED, INJECT_STOP)
    # The transistor pole comes from means over each ring period, so the model's
    # is read the same way, between the integer phases.
    table = model["lock"]["table"]
    phase = table["v(phase)"]
    whole = np.arange(math.ceil(phase[0]), math.floor(phase[-1]) + 1)
    rises = np.interp(whole, phase, table["time"])
    tau = vring_pole(table, rises[rises >= FIT_START])
    return model, pushed, tau


# TEN CYCLES ON TRANSISTORS

def probe(env, name, setting, start, vint, cpu):
    """The transistor loop up to the first fb edge after the release, with one reference edge before it."""
    calibration = CALIBRATION_EDGE
    stop = RELEASE_TIME + REFERENCE_PERIOD + 0.3e-9
    signals = "v(ref_pin) v(fb) v(tap2) v(vtail) v(up) v(dn)"
    cpu[name] = run(env, name, loop_deck(env, name, setting, start, vint, [calibration], stop, signals))
    table = measure.read_table(env["folder"] / f"{name}.txt")
    time = table["time"]
    vdd = env["vdd"]
    window = (time >= RELEASE_TIME - CHECK_WINDOW) & (time <= RELEASE_TIME)
    drift = float(np.ptp(table["v(vtail)"][window]))
    if drift > VTAIL_DRIFT:
        raise Failure(f"vtail moves by {drift * 1e3:.2f} mV in the {CHECK_WINDOW * 1e9:.0f} ns before the release")
    middle = RELEASE_TIME - CHECK_WINDOW / 2
    first, _ = tap_frequency(time, table["v(tap2)"], vdd, RELEASE_TIME - CHECK_WINDOW, middle)
    second, _ = tap_frequency(time, table["v(tap2)"], vdd, middle, RELEASE_TIME)
    if abs(second / first - 1) > SETTLED_FREQUENCY:
        raise Failure(f"the ring moves from {first / 1e9:.4f} to {second / 1e9:.4f} GHz before the release")
    frequency, _ = tap_frequency(time, table["v(tap2)"], vdd, RELEASE_TIME - CHECK_WINDOW, RELEASE_TIME)
    for signal in ("v(up)", "v(dn)"):
        if np.max(table[signal][time <= RELEASE_TIME]) > vdd / 2:
            raise Failure(f"{signal} rose while the detector was held clear")

    fb = measure.crossings(time, table["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > RELEASE_TIME]
    if fb.size == 0:
        raise Failure("fb never rose within a reference period of the release")
    reference = measure.crossings(time, table["v(ref_pin)"], vdd / 2, "rise")
    if reference.size != 1:
        raise Failure(f"the probe's reference rose {reference.size} times, expected once")
    taps = measure.crossings(time, table["v(tap2)"], vdd / 2, "rise")
    before = taps[taps < fb[0]]
    delay = fb[0] - before[-1]

    # 10 to 90 % rise of fb
    low = measure.crossings(time, table["v(fb)"], 0.1 * vdd, "rise")
    high = measure.crossings(time, table["v(fb)"], 0.9 * vdd, "rise")
    edge = high[high > fb[0]][0] - low[low < fb[0]][-1]
    return {
        "frequency": frequency, "drift": drift, "first": fb[0], "driver": reference[0] - calibration,
        "delay": delay, "edge": edge, "ring": taps[0],
    }


def ten_cycles(env, setting, start, vint, first_fb, driver, cpu):
    first_reference = first_fb - START_ERROR - driver
    if first_reference < RELEASE_TIME:
        raise Failure("the first fb edge comes too soon after the release for a leading reference edge")
    edges = [CALIBRATION_EDGE] + [first_reference + k * REFERENCE_PERIOD for k in range(COUNT_CYCLES + 1)]
    stop = first_fb + COUNT_CYCLES * REFERENCE_PERIOD + 0.3e-9
    signals = "v(ref_pin) v(fb) v(tap2) v(up) v(dn) v(vint) v(vring) @n.xpump_prop.nsteer_up[ids] @n.xpump_prop.nsteer_dn[ids]"
    cpu["ten_cycles"] = run(env, "ten_cycles", loop_deck(env, "ten_cycles", setting, start, vint, edges, stop, signals))
    return measure.read_table(env["folder"] / "ten_cycles.txt")


def read_ten_cycles(env, table, cint):
    time = table["time"]
    level = env["vdd"] / 2
    reference = measure.crossings(time, table["v(ref_pin)"], level, "rise")
    reference = reference[reference > RELEASE_TIME]
    fb = measure.crossings(time, table["v(fb)"], level, "rise")
    fb = fb[fb > RELEASE_TIME]
    if fb.size < COUNT_CYCLES + 1 or reference.size < COUNT_CYCLES + 1:
        raise Failure(f"{fb.size} fb and {reference.size} reference edges, {COUNT_CYCLES + 1} of each needed")
    fb = fb[:COUNT_CYCLES + 1]
    errors = measure.edge_offsets(reference, fb)
    taps = measure.crossings(time, table["v(tap2)"], level, "rise")
    counts = count_errors(taps, fb, N, COUNT_CYCLES)

    starts = reference[:COUNT_CYCLES] - REFERENCE_PERIOD / 2
    stops = reference[:COUNT_CYCLES] + REFERENCE_PERIOD / 2
    # Every comparison must give one up and one dn pulse. Their widths at half
    # supply are not used, because the detector's drivers put the two crossings
    # at different levels on purpose.
    for signal in ("v(up)", "v(dn)"):
        pulse_widths(time, table[signal], level, starts, stops)

    # The steering switches' drains are vring, so the up switch sources current
    # into it (negative ids for the pmos) and the dn switch sinks it.
    into_vring = -table["@n.xpump_prop.nsteer_up[ids]"] - table["@n.xpump_prop.nsteer_dn[ids]"]
    charges = window_charges(time, into_vring, starts, stops)
    vint = np.interp(starts[:CORRECTION_CYCLES + 1], time, table["v(vint)"])
    change = float(vint[CORRECTION_CYCLES] - vint[0])
    sign = correction_sign(errors, charges, change, CORRECTION_CYCLES)
    np.savetxt(env["folder"] / "ten_cycles_phase_error.txt", np.column_stack([fb, errors, np.append(charges, np.nan)]),
               header="fb_time_s phase_error_s vring_charge_c")
    return {
        "errors": errors, "count_error": int(np.max(np.abs(counts))), "sign": sign, "charges": charges,
        "vint_change": change, "charge": change * cint,
    }


# SETTLING RUN

def settling(env, setting, fit, divider, vint, frequency, driver, cpu):
    delay_cycles = divider["delay"] * frequency
    phase = delay_cycles - FIRST_FB * frequency
    first_reference = FIRST_FB - SETTLING_ERROR - driver
    edges = [first_reference + k * REFERENCE_PERIOD for k in range(SETTLING_CYCLES + 1)]
    stop = FIRST_FB + (SETTLING_CYCLES - 1) * REFERENCE_PERIOD + 0.3e-9
    text = settling_deck(env, setting, behavioural_parameters(fit, divider), vint, phase, edges, stop)
    cpu["settling"] = run(env, "settling", text)
    table = measure.read_table(env["folder"] / "settling.txt")
    level = env["vdd"] / 2
    reference = measure.crossings(table["time"], table["v(ref_pin)"], level, "rise")
    fb = measure.crossings(table["time"], table["v(fb)"], level, "rise")
    fb = fb[fb < reference[-1] + REFERENCE_PERIOD / 2]
    errors = measure.edge_offsets(reference, fb)
    np.savetxt(env["folder"] / "settling_phase_error.txt", np.column_stack([fb, errors]), header="fb_time_s phase_error_s")
    if errors.size != SETTLING_CYCLES:
        raise Failure(f"the settling run compared {errors.size} edges, expected {SETTLING_CYCLES}")
    if abs(errors[0] - SETTLING_ERROR) > 3e-12:
        raise Failure(f"the first comparison read {errors[0] * 1e12:.2f} ps against {SETTLING_ERROR * 1e12:.0f} ps")
    return {"errors": errors, "vint_end": float(table["v(vint)"][-1])}


def settled_reading(settling_errors, window):
    """Fitted tail over the settling run's errors and the window's pin errors, which continue them.

    The window's first integrated cycle must be the one after the settling run's last.
    """
    if window["first_cycle"] != len(settling_errors):
        raise Failure(f"the window starts at cycle {window['first_cycle']}, the settling run ended after "
                      f"{len(settling_errors)} cycles")
    errors = np.concatenate([settling_errors, window["pin_errors"]])
    try:
        return errors, measure.settled_tail(errors, reach_limit=REACH_LIMIT)
    except measure.MeasureError as error:
        raise Failure(f"the tail over {errors.size} cycles cannot be read: {error}") from None


def model_settling(env, setting, vint, first_error):
    """The model's final error after the same step from the same band and codes, at its own lock vint."""
    image, cpu = build_model(env["folder"])
    params = ROOT / "model" / "params" / f"{env['corner']}.txt"
    errors, used = model_step(image, params, dict(setting, n=N), vint, first_error=first_error)
    np.savetxt(env["folder"] / "model_phase_error.txt", errors, header="phase_error_s")
    drift = drift_per_cycle(errors)
    if abs(drift) > MODEL_SETTLED_DRIFT:
        raise Failure(f"the model still drifts by {drift * 1e12:.3f} ps a cycle after {errors.size} cycles")
    return float(np.mean(errors[-SETTLE_CYCLES:])), cpu + used


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    env = environment()
    cpu = {}
    params = header_params(pathlib.Path(env["header"]).read_text())
    cint = subcircuit_value(pathlib.Path(env["netlist"]).read_text(), "pump_int", "Cint", params)

    # Band and transistor fit
    setting, center = lock_setting(env)
    points, guess, slope = fit_ring(env, setting, center, cpu)
    run_all(env, [("fit_lock", fit_deck(env, "fit_lock", setting, guess, None, inject=True)),
                   ("start", start_deck(env, setting, guess))], cpu)
    fit, transistor = fit_lock(env, setting, points, center, guess)
    start = read_operating_point(env["folder"] / "start.log")

    # Transistor start, which also gives the divider's delay and edge
    vint = guess
    found = probe(env, "probe", setting, start, vint, cpu)
    first_fb = found["first"]

    # A frequency error of 0.02 % drifts the phase by 0.6 ps a cycle, so vint is
    # corrected from the probe. The ring's edges then move in proportion to the
    # time since the start, and the first fb edge with them.
    if abs(found["frequency"] / TARGET - 1) > FREQUENCY_TOLERANCE:
        vint = guess + (TARGET - found["frequency"]) / slope
        check_vint(vint, "the corrected start")
        first_fb = found["ring"] + (first_fb - found["ring"]) * found["frequency"] / TARGET
    divider = {"delay": found["delay"], "edge": found["edge"]}
    if not DELAY_RANGE[0] <= divider["delay"] <= DELAY_RANGE[1]:
        raise Failure(f"the divider's delay reads {divider['delay'] * 1e12:.1f} ps, outside {DELAY_RANGE}")

    # Behavioural fit check, with the vring capacitance corrected once
    vints = transistor["vints"]
    run_all(env, behavioural_jobs(env, setting, fit, divider, vints, ""), cpu)
    model, pushed, tau = read_model(env, vints, "")
    fit["core_c"] += (transistor["tau"] - tau) * INJECT / (pushed["vring"] - model["lock"]["vring"])
    run_all(env, behavioural_jobs(env, setting, fit, divider, vints, "_final"), cpu)
    model, pushed, tau = read_model(env, vints, "_final")
    misses = [abs(model[key]["frequency"] / transistor["points"][key]["frequency"] - 1) for key in vints]
    misses.append(abs(pushed["frequency"] / transistor["pushed"]["frequency"] - 1))
    model_kf = (pushed["frequency"] - model["lock"]["frequency"]) / INJECT
    kf_miss = model_kf / transistor["kf"] - 1
    pole_miss = transistor["tau"] / tau - 1
    curve = np.polyfit([vints[key] for key in ("low", "lock", "high")],
                       [model[key]["frequency"] for key in ("low", "lock", "high")], 2)
    model_vint = quadratic_root(curve, TARGET, vints["low"] - 0.05, vints["high"] + 0.05)

    print(f"band = {setting['band']}")
    print(f"prop_code = {setting['prop']}")
    print(f"int_code = {setting['int']}")
    print(f"fit_kv_ghz_per_v = {transistor['kv'] / 1e9:.4f}")
    print(f"fit_kf_ghz_per_ma = {transistor['kf'] / 1e12:.4f}")
    print(f"fit_vring_pole_mhz = {1 / (2 * math.pi * transistor['tau']) / 1e6:.1f}")
    print(f"fit_core_c_pf = {fit['core_c'] * 1e12:.4f}")
    print(f"fit_core_g_ms = {fit['core_g'] * 1e3:.4f}")
    print(f"fit_lock_vint_v = {transistor['vint']:.5f}")
    print(f"model_lock_vint_v = {model_vint:.5f}")
    print(f"fit_frequency_residual_pct = {transistor['residual'] * 100:.4f}")
    print(f"model_frequency_miss_pct = {max(misses) * 100:.4f}")
    print(f"model_kf_miss_pct = {kf_miss * 100:.3f}")
    print(f"model_pole_miss_pct = {pole_miss * 100:.3f}")
    print(f"divider_delay_ps = {divider['delay'] * 1e12:.2f}")
    print(f"divider_edge_ps = {divider['edge'] * 1e12:.2f}")
    if max(misses) > FREQUENCY_RESIDUAL or abs(kf_miss) > KF_TOLERANCE or abs(pole_miss) > POLE_TOLERANCE:
        raise Failure("the behavioural ring misses its transistor fit by more than "
                      f"{FREQUENCY_RESIDUAL * 100:.1f} % in frequency, {KF_TOLERANCE * 100:.0f} % in K_f "
                      f"or {POLE_TOLERANCE * 100:.0f} % in the vring pole")

    # Settling run and ten cycles
    settled = settling(env, setting, fit, divider, model_vint, TARGET, found["driver"], cpu)
    table = ten_cycles(env, setting, start, vint, first_fb, found["driver"], cpu)
    cycles = read_ten_cycles(env, table, cint)
    model_final, cpu_model = model_settling(env, setting, center, settled["errors"][0])

    # Lock flag on the settled loop, the settled error, and the window held off
    window, timing, state = lock_flag.settled_window(env, setting, fit, divider, found["driver"], cpu)
    errors, tail = settled_reading(settled["errors"], window)
    np.savetxt(env["folder"] / "settled_phase_error.txt", errors, header="phase_error_s")
    held = lock_flag.held_off_window(env, timing, state, tail["final"], cpu)

    print(f"settling_first_error_ps = {errors[0] * 1e12:.3f}")
    print(f"settling_cycles = {settled['errors'].size}")
    print(f"settled_cycles_read = {errors.size}")
    print(f"settling_extreme_ps = {errors[measure.undershoot_extreme(errors)] * 1e12:.3f}")
    print(f"settling_last_error_ps = {errors[-1] * 1e12:.3f}")
    print(f"settled_phase_error_ps = {abs(tail['final']) * 1e12:.3f}")
    print(f"settled_phase_error_signed_ps = {tail['final'] * 1e12:.3f}")
    print(f"static_offset_ps = {abs(tail['final']) * 1e12:.3f}")
    print(f"settled_tau_cycles = {tail['tau']:.2f}")
    print(f"settled_fit_residual_ps = {tail['residual'] * 1e12:.4f}")
    print(f"settled_fit_reach_ps = {tail['reach'] * 1e12:.3f}")
    print(f"settled_fit_start_cycle = {tail['start']}")
    print(f"model_final_error_ps = {model_final * 1e12:.3f}")
    print(f"model_less_transistor_ps = {(model_final - tail['final']) * 1e12:.3f}")
    print(f"settling_vint_v = {settled['vint_end']:.5f}")
    print(f"start_vint_v = {vint:.5f}")
    print(f"start_frequency_error_pct = {(found['frequency'] / TARGET - 1) * 100:.4f}")
    print(f"start_vtail_drift_mv = {found['drift'] * 1e3:.3f}")
    print(f"ten_first_error_ps = {cycles['errors'][0] * 1e12:.3f}")
    print(f"ten_last_error_ps = {cycles['errors'][-1] * 1e12:.3f}")
    print(f"ten_vring_charge_fc = {np.sum(cycles['charges'][:CORRECTION_CYCLES]) * 1e15:.4f}")
    print(f"ten_cint_charge_fc = {cycles['charge'] * 1e15:.4f}")
    print(f"count_error = {cycles['count_error']}")
    print(f"correction_sign = {cycles['sign']}")
    fit_cpu = sum(value for name, value in cpu.items() if name.startswith(("fit", "model", "start")))
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"probe_cpu_s = {sum(value for name, value in cpu.items() if name.startswith('probe')):.1f}")
    print(f"settling_cpu_s = {cpu['settling']:.1f}")
    print(f"ten_cycles_cpu_s = {cpu['ten_cycles']:.1f}")
    lock_flag.print_figures({"window": window, "held_off": held}, cpu)
    print(f"model_cpu_s = {cpu_model:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()) + cpu_model:.1f}")
    first = cycles["errors"][0]
    if not START_ERROR_RANGE[0] <= first <= START_ERROR_RANGE[1]:
        raise Failure(f"the ten-cycle run started at {first * 1e12:.2f} ps, outside the small error it needs")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"lock_corner: {error}", file=sys.stderr)
        sys.exit(1)
