"""Whole transistor loop from a preset band and vint with a phase step at the first comparison, and the model on the same step."""

import argparse
import os
import pathlib
import re
import resource
import subprocess

import numpy as np

import measure
from loop_model import phase_shifts, pulse_overlap
from model_params import read_params, read_pump_table
from spice_frame import BenchError, environment, run, run_main

ROOT = pathlib.Path(__file__).resolve().parent.parent
REFERENCE_HZ = 312.5e6
REFERENCE_PERIOD = 1.0 / REFERENCE_HZ
VINT_MID = 0.325
VINT_SPAN = 0.025
VINT_RANGE = (0.20, 0.45)
PHASE_STEP = 20e-12
SUPPLY_RAMP = 200e-12
RELEASE_TIME = 11.5e-9
# The ring starts later at ss, so the counter is released later to keep the
# settling check.
RELEASE_TIMES = {"ss": 15.5e-9}
# At ff the whole top stopped on a too-small step at 3 ps (release run, 5.7 ns) and at
# 2 ps on a reference edge 1.6 ns after the previous one (loop run, 17.46 ns), and the
# pulse deck at 1.5 ps. 1.9 ps ran through all three.
STEPS = {"ff": "1.9p"}
DEFAULT_STEP = "3p"
FREQUENCY_WINDOW = 2e-9
SETTLED_FREQUENCY = 5e-4
FREQUENCY_TOLERANCE = 2e-4
SETTLE_CYCLES = 10
BANDS = 32
RUN_CYCLES = 24
SEARCH_STOP = 4e-9
EDGE = 15e-12

# Proportional pulses after the search window of the side run. The ring's period
# still moves 1.2 ns after a pulse, and the event times sit off the time step's grid.
PULSE_WIDTH = 20e-12
PULSE_SPACING = 2.0003e-9
PULSE_SETTLE = 1.4e-9
PULSE_HIGH = 0.6e-9
PULSE_EVENTS = (("zero", 0.0), ("up", PULSE_WIDTH), ("dn", -PULSE_WIDTH))

# Model run, long enough for the integral path to settle
MODEL_CYCLES = 400
MODEL_SETTLED_DRIFT = 0.02e-12
MODEL_FILES = ("bocquad_model_params.sv", "bocquad_analog.sv", "bocquad_model_lock_detect.sv",
               "bocquad_model_monitor.sv", "bocquad_step_tb.sv")

# Settled error
# The run ends a few cycles past the undershoot, too soon to fit the tail's time
# constant, so the tail takes the model's, from its run of the same step. Near
# the extreme the transistors' tail runs at about the model's rate (lock_corner
# at tt), and later it quickens, so this reading can land short of the final value.
TAIL_POINTS = 4
TAIL_RESIDUAL = 0.05e-12

PUMP_TABLE = ROOT / "rtl" / "bocquad_pump_table.sv"
MODEL_PARAMS = ROOT / "model" / "params"
TRIM_CODE = 16


def divide_ratio():
    text = os.environ.get("BOCQUAD_N", "16")
    if not re.fullmatch(r"\d+", text) or not 10 <= int(text) <= 16:
        raise BenchError(f"N must be a whole number from 10 to 16, not {text!r}")
    return int(text)


def bits(value, width):
    return [(value >> position) & 1 for position in reversed(range(width))]


def level(bit):
    return "vdd" if bit else "0"


# DECK TEXT

def top_instance(setting):
    """The bocquad instance with every code tied to a rail, as the logic holds them."""
    n = setting["n"]
    ports = ["ref_pin", "0"]
    ports += [level(bit) for bit in bits(setting["band"], 5)]
    ports += [level(bit) for bit in bits(setting["prop"], 4)] + ["prop_en"]
    ports += [level(bit) for bit in bits(setting["int"], 4)] + ["0"]
    ports += [level(bit) for bit in bits(n // 2, 4)] + [level(n % 2), "rstb"]
    ports += [level(bit) for bit in bits(TRIM_CODE, 5)] * 2
    ports += ["0", "0", "0"] + ["0"] * 6 + ["vdd"]
    ports += ["0", "0"]
    ports += ["i", "ib", "q", "qb", "dec", "inside", "vlow", "vhigh", "vdd", "0"]
    return "xtop " + " ".join(ports) + " bocquad"


def deck(env, title, body, control, top=ROOT / "top" / "bocquad.sp", setting=None, rshunt=1e12):
    lines = [
        f"bocquad {title}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {top}",
        f".include {ROOT / 'bench' / 'mux_load.sp'}",
        f".options method=trap rshunt={rshunt:.0e}",
        "",
        "* DEVICE UNDER TEST",
        top_instance(setting),
        "xload_i i vdd 0 mux_load",
        "xload_ib ib vdd 0 mux_load",
        "xload_q q vdd 0 mux_load",
        "xload_qb qb vdd 0 mux_load",
        "",
        "* REFERENCE DRIVER",
        "Nmp_ref_a ref_mid ref_source vdd_drive vdd_drive pmos_lvt l=20n nfin=2",
        "Nmn_ref_a ref_mid ref_source 0 0 nmos_lvt l=20n nfin=2",
        "Nmp_ref_b ref_pin ref_mid vdd_drive vdd_drive pmos_lvt l=20n nfin=4",
        "Nmn_ref_b ref_pin ref_mid 0 0 nmos_lvt l=20n nfin=4",
        *body,
        "",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "set numdgt=12",
        *control,
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def power_up(vint, bias):
    """Supplies ramped from 0 V, every node but vint, the bias and the ring starting at 0 V.

    ngspice has no noise to start a symmetric ring, so half of the ring's nodes
    start 0.2 V up. vint is the preset voltage on Cint. From 0 V the replica
    amplifier slews its 1 pF for about 15 ns and vtail still creeps after 20 ns,
    so every node of the bias starts at its operating point (bias, by top-level
    node name).
    """
    ramp = f"pwl(0 0 {SUPPLY_RAMP:.4e} {{vdd}})"
    kick = " ".join(f"v(xtop.xring.n{k})={0.2 if k >= 4 else 0}" for k in range(8))
    return [
        "* SUPPLIES",
        f"vdd vdd 0 {ramp}",
        f"vdd_drive vdd_drive 0 {ramp}",
        f"vprop_en prop_en 0 {ramp}",
        f".ic v(xtop.vint)={vint:.6f} {kick}",
        *[f".ic v({node})={value:.6f}" for node, value in sorted(bias.items())],
    ]


def reference_source(edges):
    """A PWL reference with 15 ps ramps, high for half a period from each ramp start."""
    points = [(0.0, 0)]
    for edge in edges:
        points += [(edge, 0), (edge + EDGE, 1), (edge + REFERENCE_PERIOD / 2, 1), (edge + REFERENCE_PERIOD / 2 + EDGE, 0)]
    text = " ".join(f"{time:.6e} {'{vdd}' if high else '0'}" for time, high in points)
    return f"vref ref_source 0 pwl({text})"


def release_time(corner):
    return RELEASE_TIMES.get(corner, RELEASE_TIME)


def release_source(time=RELEASE_TIME):
    return f"vrstb rstb 0 pwl(0 0 {time:.4e} 0 {time + 20e-12:.4e} {{vdd}})"


# RUNS

# Instances left out of the band search. They do not load the ring, and leaving
# them out makes each search run cheaper. The buffers also take
# away the operating point, and the divider's dynamic nodes have none.
IDLE_BLOCKS = ("xmonitor", "xlock", "xpump_int", "xbuffer", "xprescaler", "xcounter")


def reduced_top(env):
    text = (ROOT / "top" / "bocquad.sp").read_text()
    path = env["folder"] / "top_reduced.sp"
    path.write_text("".join(line for line in text.splitlines(keepends=True) if not line.startswith(IDLE_BLOCKS)))
    return path


RING_KICK = " ".join(f"v(xtop.xring.n{k})={{vdd}}" if k >= 4 else f"v(xtop.xring.n{k})=0" for k in range(8))


def ring_frequency(env, setting, vint, step):
    """Oscillator of the reduced top at a forced vint, from its own operating point.

    The ring's nodes are held at the kick while the operating point is solved, and
    released at the start of the transient.
    """
    name = f"ring_b{setting['band']:02d}_{int(round(vint * 1e4))}"
    body = [
        "vdd vdd 0 {vdd}",
        "vdd_drive vdd_drive 0 {vdd}",
        "vprop_en prop_en 0 {vdd}",
        "vref ref_source 0 0",
        "vrstb rstb 0 0",
        f"vint_force xtop.vint 0 {vint:.6f}",
        f".ic {RING_KICK}",
    ]
    control = [f"tran {step} {SEARCH_STOP:.4e}", f"wrdata {name}.txt v(xtop.tap1)"]
    # At ff the operating point of the reduced top found no solution with a 1e12 shunt.
    cpu = run(env, name, deck(env, name, body, control, reduced_top(env), setting, rshunt=1e10))
    table = measure.read_table(env["folder"] / f"{name}.txt")
    return measure.frequency(table["time"], table["v(xtop.tap1)"], env["vdd"] / 2, start=SEARCH_STOP - 1.5e-9), cpu


def pulse_times():
    return [SEARCH_STOP + 0.7e-12 + index * PULSE_SPACING for index in range(len(PULSE_EVENTS))]


def pulse_source(name, delays):
    points = [(0.0, 0)]
    for start, delay in zip(pulse_times(), delays):
        points += [(start + delay, 0), (start + delay + EDGE, 1), (start + PULSE_HIGH, 1), (start + PULSE_HIGH + EDGE, 0)]
    text = " ".join(f"{time:.6e} {'{vdd}' if high else '0'}" for time, high in points)
    return f"v{name} {name}_source 0 pwl({text})"


def ring_pulses(env, setting, vint, step):
    """ring_frequency, then a zero, an up and a dn event of the detector into the proportional pump.

    fb reaches the detector through a driver like the reference's, since the
    reduced top has no divider. Returns the frequency before the first event,
    the pulse figures and the CPU time.
    """
    name = f"pulses_b{setting['band']:02d}_{int(round(vint * 1e4))}"
    skews = [skew for _, skew in PULSE_EVENTS]
    body = [
        "* FEEDBACK DRIVER",
        "Nmp_fb_a fb_mid fb_source vdd_drive vdd_drive pmos_lvt l=20n nfin=2",
        "Nmn_fb_a fb_mid fb_source 0 0 nmos_lvt l=20n nfin=2",
        "Nmp_fb_b xtop.fb fb_mid vdd_drive vdd_drive pmos_lvt l=20n nfin=4",
        "Nmn_fb_b xtop.fb fb_mid 0 0 nmos_lvt l=20n nfin=4",
        "",
        "* SOURCES",
        "vdd vdd 0 {vdd}",
        "vdd_drive vdd_drive 0 {vdd}",
        "vprop_en prop_en 0 {vdd}",
        "vrstb rstb 0 {vdd}",
        pulse_source("ref", [max(-skew, 0.0) for skew in skews]),
        pulse_source("fb", [max(skew, 0.0) for skew in skews]),
        f"vint_force xtop.vint 0 {vint:.6f}",
        f".ic {RING_KICK}",
    ]
    stop = pulse_times()[-1] + PULSE_SPACING
    signals = "v(xtop.tap1) v(xtop.tap5) v(ref_pin) v(xtop.fb) v(xtop.up) v(xtop.dn)"
    control = [f"tran {step} {stop:.4e}", f"wrdata {name}.txt {signals}"]
    cpu = run(env, name, deck(env, name, body, control, reduced_top(env), setting, rshunt=1e10))
    table = measure.read_table(env["folder"] / f"{name}.txt")
    time = table["time"]
    level = env["vdd"] / 2
    before = time <= SEARCH_STOP
    frequency = measure.frequency(time[before], table["v(xtop.tap1)"][before], level, start=SEARCH_STOP - 1.5e-9)
    return frequency, pulse_figures(table, level), cpu


def pulse_figures(table, level):
    """g for the up and dn pulse, the detector's reset overlap and the fit residual, from a ring_pulses table."""
    time = table["time"]
    ring = table["v(xtop.tap1)"] - table["v(xtop.tap5)"]
    times = np.array(pulse_times())
    shifts, residual = phase_shifts(measure.crossings(time, ring, 0.0, "rise"), measure.crossings(time, ring, 0.0, "fall"),
                                    times, PULSE_SETTLE, SEARCH_STOP - 1.5e-9)
    ref_rises = measure.crossings(time, table["v(ref_pin)"], level, "rise")
    fb_rises = measure.crossings(time, table["v(xtop.fb)"], level, "rise")
    skews = []
    for start in times:
        pick = [edges[(edges >= start) & (edges < start + PULSE_HIGH / 2)] for edges in (ref_rises, fb_rises)]
        if any(edges.size != 1 for edges in pick):
            raise BenchError(f"ref or fb missing at the event at {start * 1e9:.2f} ns")
        skews.append(pick[1][0] - pick[0][0])
    names = [name for name, _ in PULSE_EVENTS]
    hit = shifts[names.index("zero")]
    for name, skew in zip(names, skews):
        wanted = dict(PULSE_EVENTS)[name]
        if abs(skew - wanted) > 5e-12:
            raise BenchError(f"the {name} event reached the detector with {skew * 1e12:.1f} ps of skew, not {wanted * 1e12:.0f} ps")
    up, dn = names.index("up"), names.index("dn")
    zero = times[names.index("zero")]
    return {
        "gain_up": -(shifts[up] - hit) / skews[up],
        "gain_dn": (shifts[dn] - hit) / -skews[dn],
        "hit": hit,
        "overlap": pulse_overlap(time, table["v(xtop.up)"], table["v(xtop.dn)"], level, zero, zero + PULSE_HIGH),
        "residual": residual,
    }


def pump_setting(n, band):
    """N, band and the pump codes that the logic drives there."""
    prop, integral = read_pump_table(PUMP_TABLE)[n, band]
    return {"n": n, "band": band, "prop": prop, "int": integral}


def preset(env, n, step, guess=None):
    """Band and vint for N f_ref, the band's slope there in Hz/V, and the CPU time."""
    found = search(env, n, step, guess)
    return found["band"], found["vint"], found["slope"], found["cpu"]


def search(env, n, step, guess=None, pulses=False):
    """Highest band that runs at most N f_ref at the middle of the vint range, then vint by interpolation.

    Without a guess the band comes from a successive approximation over five
    bits. With one, the search walks from the guessed band until the band above
    runs too fast, which takes two runs when the guess holds. The second point of
    the interpolation lies on the target's side of the middle, within a band
    step. With pulses, its run goes on into ring_pulses.
    """
    target = n * REFERENCE_HZ
    cpu = 0.0
    middle = {}

    def at_middle(band):
        nonlocal cpu
        if band not in middle:
            middle[band], used = ring_frequency(env, pump_setting(n, band), VINT_MID, step)
            cpu += used
        return middle[band]

    if guess is None:
        band = 0
        for position in reversed(range(5)):
            trial = band | (1 << position)
            if at_middle(trial) <= target:
                band = trial
    else:
        band = min(max(int(guess), 0), BANDS - 1)
        while band > 0 and at_middle(band) > target:
            band -= 1
        while band < BANDS - 1 and at_middle(band + 1) <= target:
            band += 1

    side_vint = VINT_MID + VINT_SPAN if at_middle(band) <= target else VINT_MID - VINT_SPAN
    if pulses:
        side, figures, used = ring_pulses(env, pump_setting(n, band), side_vint, step)
    else:
        (side, used), figures = ring_frequency(env, pump_setting(n, band), side_vint, step), None
    cpu += used
    slope = (side - at_middle(band)) / (side_vint - VINT_MID)
    if slope <= 0:
        raise BenchError(f"frequency does not rise with vint in band {band}")
    vint = VINT_MID + (target - at_middle(band)) / slope
    check_vint(vint, f"band {band}")
    return {"band": band, "vint": vint, "slope": slope, "cpu": cpu, "side_vint": side_vint,
            "pulses": figures, "runs": len(middle) + 1}


def band_guess(params, n):
    """Highest band of a parameter file whose ring runs at most N f_ref at the middle of vint."""
    target = n * REFERENCE_HZ
    slower = [band for band in range(BANDS) if params[f"ring_freq_hz_{band}_mid"] <= target]
    return max(slower) if slower else 0


def check_vint(vint, where):
    if not VINT_RANGE[0] <= vint <= VINT_RANGE[1]:
        raise BenchError(f"{where} needs vint = {vint:.3f} V, outside the usable range {VINT_RANGE[0]} to {VINT_RANGE[1]} V")


def release(env, setting, vint, bias, step, release_at=RELEASE_TIME):
    """Power-up and release of the whole top with the reference held low after the release.

    Gives the ring frequency over the last 2 ns before the release, the first fb
    edge, the ring's first full swing, and the reference driver's delay from ramp
    start to the crossing at ref_pin.
    """
    name = "release"
    early = [release_at - (k + 1) * REFERENCE_PERIOD for k in range(2)]
    stop = release_at + REFERENCE_PERIOD
    body = power_up(vint, bias) + [reference_source(sorted(early)), release_source(release_at)]
    signals = "v(ref_pin) v(xtop.fb) v(xtop.tap1) v(xtop.up) v(xtop.dn) v(xtop.vtail)"
    control = [f"tran {step} {stop:.4e} uic", f"wrdata {name}.txt {signals}"]
    cpu = run(env, name, deck(env, name, body, control, setting=setting))
    table = measure.read_table(env["folder"] / f"{name}.txt")
    time = table["time"]
    threshold = env["vdd"] / 2

    before = time <= release_at
    window = before & (time >= release_at - FREQUENCY_WINDOW)
    frequency = measure.frequency(time[window], table["v(xtop.tap1)"][window], threshold)
    drift = np.ptp(table["v(xtop.vtail)"][window])
    if drift > 2e-3:
        raise BenchError(f"vtail still moves by {drift * 1e3:.1f} mV before the release, so the bias has not settled")

    # The ring's frequency settles after vtail does, so the two halves of the window must agree.
    middle = release_at - FREQUENCY_WINDOW / 2
    halves = [window & (time < middle), window & (time >= middle)]
    first, second = (measure.frequency(time[half], table["v(xtop.tap1)"][half], threshold) for half in halves)
    if abs(second / first - 1) > SETTLED_FREQUENCY:
        raise BenchError(f"the ring moved from {first / 1e9:.4f} to {second / 1e9:.4f} GHz before the release, so it has not settled")
    for signal in ["v(xtop.up)", "v(xtop.dn)"]:
        if np.max(table[signal][before]) > threshold:
            raise BenchError(f"{signal} rose while the detector was held clear")

    edges = measure.crossings(time, table["v(xtop.fb)"], threshold, "rise")
    edges = edges[edges > release_at]
    if len(edges) == 0:
        raise BenchError("fb never rose within a reference period of the release")
    crossing = measure.crossings(time, table["v(ref_pin)"], threshold, "rise")
    delay = crossing[0] - min(early)
    ring = measure.crossings(time, table["v(xtop.tap1)"], threshold, "rise")[0]
    return {"frequency": frequency, "first": edges[0], "ring": ring, "driver": delay, "cpu": cpu}


def closed_loop(env, setting, vint, bias, start, step, cycles, release_at=RELEASE_TIME):
    """The whole loop, the reference placed so that its first edge after the release leads fb by the step."""
    first_reference = start["first"] - PHASE_STEP - start["driver"]
    if first_reference - REFERENCE_PERIOD > release_at - 50e-12:
        raise BenchError("the first fb edge comes more than a reference period after the release")
    if first_reference < release_at:
        raise BenchError("the first fb edge comes too soon after the release for a leading reference edge")
    stop = first_reference + cycles * REFERENCE_PERIOD + 0.5e-9
    count = int((stop - 1e-9) / REFERENCE_PERIOD) + 1
    edges = [first_reference + k * REFERENCE_PERIOD for k in range(-count, cycles + 1)]
    # The reference starts a period and a half before the release. At ff a falling
    # reference edge into the held detector while the ring starts (6.26 ns) stopped
    # the run on a too-small step, at 2 ps as at 3 ps.
    edges = [edge for edge in edges if release_at - 1.5 * REFERENCE_PERIOD < edge < stop - REFERENCE_PERIOD / 2]
    body = power_up(vint, bias) + [reference_source(edges), release_source(release_at)]
    control = [
        f"tran {step} {stop:.4e} uic",
        "let supply = -i(vdd)",
        "wrdata loop.txt v(ref_pin) v(xtop.fb) v(xtop.vint) v(xtop.vring) v(xtop.up) v(xtop.dn) supply",
    ]
    cpu = run(env, "loop", deck(env, "closed loop", body, control, setting=setting))
    return measure.read_table(env["folder"] / "loop.txt"), cpu


# INTEGRAL PUMP UNIT

# The bias's ports as the top names them
BIAS_PORTS = {"vtail": "xtop.vtail", "nbias": "xtop.nbias", "pbias": "xtop.pbias", "vmid": "xtop.vmid"}


def bias_point(env, vint):
    """Operating point of the bias at vint, by the whole top's node names, and its CPU seconds."""
    lines = [
        "bocquad bias operating point",
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".options rshunt=1e10",
        f"vdd vdd 0 {env['vdd']:.6g}",
        "xbias vint 0 vtail nbias pbias vmid vdd 0 bias",
        f"vint_force vint 0 {vint:.6f}",
        ".nodeset v(xbias.ncore)=0.22 v(xbias.pcore)=0.39 v(nbias)=0.4 v(pbias)=0.26",
        ".control",
        "op",
        "print all",
        "rusage time",
        ".endc",
        ".end",
    ]
    cpu = run(env, "bias_point", "\n".join(lines) + "\n")
    values = {}
    for line in (env["folder"] / "bias_point.log").read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if not match:
            continue
        node, value = match.group(1), float(match.group(2))
        if node.startswith("xbias."):
            values[f"xtop.{node}"] = value
        elif node in BIAS_PORTS:
            values[BIAS_PORTS[node]] = value
    for node in ("xtop.xbias.ncore", "xtop.xbias.pcore", "xtop.vtail"):
        if node not in values:
            raise BenchError(f"bias_point.log gives no operating point for {node}")
    if not 0.1 < values["xtop.vtail"] < env["vdd"]:
        raise BenchError(f"vtail sits at {values['xtop.vtail']:.4f} V, off its working range")
    return values, cpu


def integral_unit(env, vint):
    """Up and dn current of the integral pump at code 1 into a forced vint, with the bias on the same vint, in A."""
    vdd = env["vdd"]
    lines = [
        "bocquad integral pump unit",
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".options rshunt=1e10",
        "",
        "* BIAS AND INTEGRAL PUMP AT CODE 1",
        f"vdd vdd 0 {vdd:.6g}",
        "xbias vint 0 vtail nbias pbias vmid vdd 0 bias",
        "xint up upb dn dnb nbias pbias 0 0 0 vdd 0 vmid vint vdd 0 pump_int",
        f"vint_force vint 0 {vint:.6f}",
        f"vup up 0 {vdd:.6g}",
        "vupb upb 0 0",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd:.6g}",
        ".nodeset v(xbias.ncore)=0.22 v(xbias.pcore)=0.39 v(nbias)=0.4 v(pbias)=0.26",
        "",
        ".control",
        "op",
        "let current = i(vint_force)",
        'echo "int_up_a = $&current"',
        "alter vup dc=0",
        f"alter vupb dc={vdd:.6g}",
        f"alter vdn dc={vdd:.6g}",
        "alter vdnb dc=0",
        "op",
        "let current = -i(vint_force)",
        'echo "int_dn_a = $&current"',
        "rusage time",
        ".endc",
        ".end",
    ]
    cpu = run(env, "integral_unit", "\n".join(lines) + "\n")
    log = (env["folder"] / "integral_unit.log").read_text(errors="replace")
    currents = {}
    for name in ("int_up_a", "int_dn_a"):
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"integral_unit.log holds {len(found)} lines for {name}, expected one")
        try:
            currents[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} = {found[0]!r} is not a number") from None
        if not 0 < currents[name] < 1e-3:
            raise BenchError(f"{name} = {currents[name]:.4g} A, not a unit current")
    return currents, cpu


# MODEL

def model_keys(committed, band, line, pulses, currents, prop):
    """Keys of the model's parameter file that this run measured, with their values.

    line gives the whole top's frequency against vint around the preset (Hz, Hz/V at a vint).
    g is flat in width and vint, since the step's pulses are 20 ps wide at most
    and vint moves by a few millivolts.
    """
    frequency, slope, at = line
    keys = {}
    for end in ("low", "mid", "high"):
        keys[f"ring_freq_hz_{band}_{end}"] = frequency + slope * (committed[f"vint_{end}_v"] - at)
    for side in ("up", "dn"):
        for width in (20, 50, 100, 200):
            for end in ("low", "high"):
                keys[f"prop_gain_{side}_{width}_{end}"] = pulses[f"gain_{side}"]
        for end in ("low", "mid", "high"):
            keys[f"int_{side}_a_{end}"] = currents[f"int_{side}_a"]
    keys["prop_code_measured"] = float(prop)
    keys["reset_width_s"] = pulses["overlap"]
    return keys


def model_params_text(committed_path, measured):
    """The committed parameter file with the measured keys put in, as text."""
    lines = pathlib.Path(committed_path).read_text().splitlines()
    left = set(measured)
    out = [f"# {pathlib.Path(committed_path).name} with the keys that closed_loop measured at this corner"]
    for line in lines:
        fields = line.split("#", 1)[0].split()
        if len(fields) == 2 and fields[0] in measured:
            line = f"{fields[0]} {measured[fields[0]]:.9g}"
            left.discard(fields[0])
        out.append(line)
    if left:
        raise BenchError(f"{committed_path} has no key {sorted(left)[0]}")
    return "\n".join(out) + "\n"


def parse_step_output(text, cycles):
    """Phase errors of the step testbench, one per detector event, in s.

    The output must hold exactly `cycles` lines 'step_error K VALUE' with K from 0
    in order, then 'step_end'.
    """
    errors = []
    ended = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("step_"):
            continue
        if ended:
            raise BenchError(f"step output after the end marker: {line!r}")
        if fields[0] == "step_end" and len(fields) == 1:
            ended = True
        elif fields[0] == "step_error" and len(fields) == 3:
            if fields[1] != str(len(errors)):
                raise BenchError(f"step event {fields[1]} out of order, expected {len(errors)}")
            try:
                value = float(fields[2])
            except ValueError:
                raise BenchError(f"step error {fields[2]!r} is not a number") from None
            if not np.isfinite(value):
                raise BenchError(f"step error {fields[2]!r} is not a number")
            errors.append(value)
        elif fields[0] != "step_vint":
            raise BenchError(f"malformed step output: {line!r}")
    if not ended:
        raise BenchError("the step testbench stopped before its end marker")
    if len(errors) != cycles:
        raise BenchError(f"the step testbench printed {len(errors)} events, expected {cycles}")
    return np.array(errors)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, name, command):
    """Runs one command of the model in folder, its output kept in name.log; raises when it cannot run or fails."""
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} cannot run: {error}") from None
    log.write_text(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout


def build_model(folder):
    """Compiles the model and its step testbench in Icarus, returns the image and the CPU time."""
    before = child_cpu()
    image = folder / "step_model.vvp"
    sources = [str(ROOT / "model" / name) for name in MODEL_FILES]
    simulate(folder, "step_build", ["iverilog", "-g2012", "-s", "bocquad_step_tb", "-o", str(image)] + sources)
    return image, child_cpu() - before


def model_step(image, params_path, setting, vint, first_error=PHASE_STEP, cycles=MODEL_CYCLES):
    """Phase error at each detector event of the model after the step, in s, and the CPU time."""
    folder = pathlib.Path(image).parent
    command = ["vvp", "-n", str(image), f"+params={params_path}", f"+band={setting['band']}",
               f"+prop={setting['prop']}", f"+int={setting['int']}", f"+n={setting['n']}",
               f"+vint={vint:.9g}", f"+step_ps={first_error * 1e12:.6g}", f"+cycles={cycles}"]
    before = child_cpu()
    output = simulate(folder, "step_model", command)
    cpu = child_cpu() - before
    try:
        return parse_step_output(output, cycles), cpu
    except BenchError as error:
        raise BenchError(f"model step: {error}, see {folder / 'step_model.log'}") from None


def step_error_pct(model, transistors, step=PHASE_STEP, offset=0):
    """Largest difference between two phase error sequences over the transistors' cycles, in % of the step.

    model[offset] is the cycle of transistors[0], and the model must cover every
    cycle of the transistors.
    """
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or transistors.ndim != 1 or transistors.size == 0:
        raise BenchError("the step error needs two rows of phase errors")
    if offset < 0 or model.size - offset < transistors.size:
        raise BenchError(f"the model's {model.size} cycles from {offset} do not cover the transistors' {transistors.size}")
    difference = model[offset:offset + transistors.size] - transistors
    if not np.all(np.isfinite(difference)):
        raise BenchError("a phase error of the step comparison is not a number")
    return float(100 * np.max(np.abs(difference)) / abs(step))


# SETTLED ERROR

def drift_per_cycle(offsets, cycles=SETTLE_CYCLES):
    """Least-squares slope of the last `cycles` phase errors against their cycle count, signed, in s a cycle."""
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or cycles < 2 or values.size < cycles:
        raise BenchError(f"the drift needs {cycles} phase errors in one row, got shape {values.shape}")
    if not np.all(np.isfinite(values[-cycles:])):
        raise BenchError("a phase error of the drift window is not a number")
    return float(np.polyfit(np.arange(cycles), values[-cycles:], 1)[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES, help="reference cycles after the first comparison")
    parser.add_argument("--step", help=f"largest time step of every transient ({DEFAULT_STEP} unless the corner needs less)")
    arguments = parser.parse_args()
    env = environment()
    if arguments.step is None:
        arguments.step = STEPS.get(env["corner"], DEFAULT_STEP)
    release_at = release_time(env["corner"])
    stop = release_at + (arguments.cycles + 1) * REFERENCE_PERIOD
    if not SETTLE_CYCLES < arguments.cycles or stop > 200e-9:
        raise BenchError(f"the run must hold more than {SETTLE_CYCLES} cycles and stop by 200 ns")
    n = divide_ratio()
    target = n * REFERENCE_HZ
    committed_path = MODEL_PARAMS / f"{env['corner']}.txt"
    committed = read_params(committed_path)

    found = search(env, n, arguments.step, guess=band_guess(committed, n), pulses=True)
    band, vint, slope, pulses = found["band"], found["vint"], found["slope"], found["pulses"]
    setting = pump_setting(n, band)
    prop, integral = setting["prop"], setting["int"]

    # A frequency error of 0.1 % drifts the phase by 3 ps a cycle, which the integral
    # path would take longer than the run to pull out, so vint is corrected from the
    # release run where the search missed the whole top. The ring's edges then move
    # in proportion to the time since the ring started, and the first fb edge with them.
    bias, cpu_bias = bias_point(env, vint)
    start = release(env, setting, vint, bias, arguments.step, release_at)
    line = (start["frequency"], slope, vint)
    error = start["frequency"] / target - 1
    if abs(error) > FREQUENCY_TOLERANCE:
        vint += (target - start["frequency"]) / slope
        check_vint(vint, "the corrected preset")
        start["first"] = start["ring"] + (start["first"] - start["ring"]) * start["frequency"] / target
    currents, cpu_unit = integral_unit(env, vint)
    image, cpu_build = build_model(env["folder"])
    table, cpu_loop = closed_loop(env, setting, vint, bias, start, arguments.step, arguments.cycles, release_at)

    # TRANSISTORS
    threshold = env["vdd"] / 2
    reference = measure.crossings(table["time"], table["v(ref_pin)"], threshold, "rise")
    reference = reference[reference > release_at]
    feedback = measure.crossings(table["time"], table["v(xtop.fb)"], threshold, "rise")
    feedback = feedback[(feedback > release_at) & (feedback < reference[-1] + REFERENCE_PERIOD / 2)]
    offsets = measure.edge_offsets(reference, feedback)
    if abs(offsets[0] - PHASE_STEP) > 5e-12:
        raise BenchError(f"the first comparison read {offsets[0] * 1e12:.1f} ps against a step of {PHASE_STEP * 1e12:.0f} ps")
    drift = drift_per_cycle(offsets)
    window = feedback[-SETTLE_CYCLES - 1], feedback[-1]
    power = measure.mean_power(table["time"], table["supply"], env["vdd"], *window)
    np.savetxt(env["folder"] / "phase_error.txt", np.column_stack([feedback, offsets]), header="time offset")

    print(f"release_ns = {release_at * 1e9:.2f}")
    print(f"preset_band = {band}")
    print(f"prop_code = {prop}")
    print(f"int_code = {integral}")
    print(f"preset_vint_v = {vint:.4f}")
    print(f"kv_ghz_per_v = {slope / 1e9:.4f}")
    print(f"preset_error_pct = {error * 100:.4f}")
    print(f"preset_runs = {found['runs']}")
    print(f"first_phase_error_ps = {offsets[0] * 1e12:.3f}")
    print(f"settled_drift_ps_per_cycle = {drift * 1e12:.4f}")
    print(f"last_ten_mean_error_ps = {np.mean(offsets[-SETTLE_CYCLES:]) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"preset_cpu_s = {found['cpu']:.1f}")
    print(f"release_cpu_s = {start['cpu']:.1f}")
    print(f"loop_cpu_s = {cpu_loop:.1f}")
    print(f"extreme_error_ps = {offsets[measure.undershoot_extreme(offsets)] * 1e12:.3f}", flush=True)

    # MODEL
    # The model starts from the loop's vint on the whole top's frequency line, and
    # from the first comparison that the transistors read, so both start alike.
    measured = model_keys(committed, band, line, pulses, currents, prop)
    params_path = env["folder"] / "step_params.txt"
    params_path.write_text(model_params_text(committed_path, measured))
    with open(env["folder"] / "step_keys.txt", "w") as handle:
        handle.write(f"# keys measured by this run, the rest taken from model/params/{committed_path.name}\n")
        handle.writelines(f"measured {key} {value:.9g}\n" for key, value in measured.items())
        handle.writelines(f"taken {key}\n" for key in committed if key not in measured)
    model, cpu_model = model_step(image, params_path, setting, vint, first_error=offsets[0])
    np.savetxt(env["folder"] / "model_phase_error.txt", model, header="offset")
    agreement = step_error_pct(model, offsets)
    model_final = float(np.mean(model[-SETTLE_CYCLES:]))
    if abs(drift_per_cycle(model)) > MODEL_SETTLED_DRIFT:
        raise BenchError(f"the model still drifts by {drift_per_cycle(model) * 1e12:.3f} ps a cycle after {MODEL_CYCLES} cycles")
    try:
        model_tail = measure.settled_tail(model)
        tail = measure.settled_tail(offsets, tau=model_tail["tau"], min_points=TAIL_POINTS, residual_limit=TAIL_RESIDUAL)
    except measure.MeasureError as error:
        raise BenchError(f"the settled error cannot be read: {error}") from None

    print(f"prop_gain_up_20 = {pulses['gain_up']:.4f}")
    print(f"prop_gain_dn_20 = {pulses['gain_dn']:.4f}")
    print(f"pulse_vint_v = {found['side_vint']:.4f}")
    print(f"phase_hit_ps = {pulses['hit'] * 1e12:.4f}")
    print(f"pulse_fit_residual_ps = {pulses['residual'] * 1e12:.4f}")
    print(f"reset_width_ps = {pulses['overlap'] * 1e12:.3f}")
    print(f"int_unit_up_ua = {currents['int_up_a'] * 1e6:.4f}")
    print(f"int_unit_dn_ua = {currents['int_dn_a'] * 1e6:.4f}")
    print(f"step_error_pct = {agreement:.3f}")
    print(f"settled_phase_error_ps = {abs(tail['final']) * 1e12:.3f}")
    print(f"settled_phase_error_signed_ps = {tail['final'] * 1e12:.3f}")
    print(f"settled_tau_cycles = {tail['tau']:.2f}")
    print("settled_tau_from_model = 1")
    print(f"settled_fit_residual_ps = {tail['residual'] * 1e12:.4f}")
    print(f"settled_fit_reach_ps = {tail['reach'] * 1e12:.3f}")
    print(f"settled_fit_points = {tail['points']}")
    print(f"model_settled_phase_error_ps = {np.mean(model[offsets.size - SETTLE_CYCLES:offsets.size]) * 1e12:.3f}")
    print(f"model_final_error_ps = {model_final * 1e12:.3f}")
    print(f"model_cpu_s = {cpu_unit + cpu_build + cpu_model:.1f}")
    print(f"cpu_total_s = {found['cpu'] + cpu_bias + start['cpu'] + cpu_loop + cpu_unit + cpu_build + cpu_model:.1f}")


if __name__ == "__main__":
    run_main(main, "closed_loop")
