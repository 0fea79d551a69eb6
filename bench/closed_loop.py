"""Whole transistor loop from a preset band and vint, with a phase error at the first comparison."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

import measure
from loop_model import BenchError, environment, read_pump_table, run

ROOT = pathlib.Path(__file__).resolve().parent.parent
REFERENCE_HZ = 312.5e6
REFERENCE_PERIOD = 1.0 / REFERENCE_HZ
VINT_MID = 0.325
VINT_SPAN = 0.025
VINT_RANGE = (0.20, 0.45)
PHASE_STEP = 20e-12
SUPPLY_RAMP = 200e-12
RELEASE_TIME = 11.5e-9
FREQUENCY_WINDOW = 2e-9
SETTLED_FREQUENCY = 5e-4
FREQUENCY_TOLERANCE = 2e-4
SETTLE_CYCLES = 10
RUN_CYCLES = 24
SEARCH_STOP = 4e-9
EDGE = 15e-12

PUMP_TABLE = ROOT / "rtl" / "bocquad_pump_table.sv"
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


def deck(env, title, body, control, top=ROOT / "top" / "bocquad.sp", setting=None):
    lines = [
        f"bocquad {title}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {top}",
        f".include {ROOT / 'bench' / 'mux_load.sp'}",
        ".options method=trap rshunt=1e12",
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


def power_up(vint):
    """Supplies ramped from 0 V, every node but vint and the ring starting at 0 V.

    ngspice has no noise to start a symmetric ring, so half of the ring's nodes
    start 0.2 V up. vint is the preset voltage on Cint.
    """
    ramp = f"pwl(0 0 {SUPPLY_RAMP:.4e} {{vdd}})"
    kick = " ".join(f"v(xtop.xring.n{k})={0.2 if k >= 4 else 0}" for k in range(8))
    return [
        "* SUPPLIES",
        f"vdd vdd 0 {ramp}",
        f"vdd_drive vdd_drive 0 {ramp}",
        f"vprop_en prop_en 0 {ramp}",
        f".ic v(xtop.vint)={vint:.6f} {kick}",
    ]


def reference_source(edges):
    """A PWL reference with 15 ps ramps, high for half a period from each ramp start."""
    points = [(0.0, 0)]
    for edge in edges:
        points += [(edge, 0), (edge + EDGE, 1), (edge + REFERENCE_PERIOD / 2, 1), (edge + REFERENCE_PERIOD / 2 + EDGE, 0)]
    text = " ".join(f"{time:.6e} {'{vdd}' if high else '0'}" for time, high in points)
    return f"vref ref_source 0 pwl({text})"


def release_source():
    return f"vrstb rstb 0 pwl(0 0 {RELEASE_TIME:.4e} 0 {RELEASE_TIME + 20e-12:.4e} {{vdd}})"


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


def ring_frequency(env, setting, vint, step):
    """Oscillator of the reduced top at a forced vint, from its own operating point.

    The ring's nodes are held at the kick while the operating point is solved, and
    released at the start of the transient.
    """
    name = f"ring_b{setting['band']:02d}_{int(round(vint * 1e4))}"
    kick = " ".join(f"v(xtop.xring.n{k})={{vdd}}" if k >= 4 else f"v(xtop.xring.n{k})=0" for k in range(8))
    body = [
        "vdd vdd 0 {vdd}",
        "vdd_drive vdd_drive 0 {vdd}",
        "vprop_en prop_en 0 {vdd}",
        "vref ref_source 0 0",
        "vrstb rstb 0 0",
        f"vint_force xtop.vint 0 {vint:.6f}",
        f".ic {kick}",
    ]
    control = [f"tran {step} {SEARCH_STOP:.4e}", f"wrdata {name}.txt v(xtop.tap1)"]
    cpu = run(env, name, deck(env, name, body, control, reduced_top(env), setting))
    table = measure.read_table(env["folder"] / f"{name}.txt")
    return measure.frequency(table["time"], table["v(xtop.tap1)"], env["vdd"] / 2, start=SEARCH_STOP - 1.5e-9), cpu


def pump_setting(n, band):
    """N, band and the pump codes that the logic drives there."""
    prop, integral = read_pump_table(PUMP_TABLE)[n, band]
    return {"n": n, "band": band, "prop": prop, "int": integral}


def preset(env, n, step):
    """Band by successive approximation at the middle of the vint range, then vint by interpolation."""
    target = n * REFERENCE_HZ
    cpu = 0.0
    band = 0
    for position in reversed(range(5)):
        trial = band | (1 << position)
        frequency, used = ring_frequency(env, pump_setting(n, trial), VINT_MID, step)
        cpu += used
        if frequency <= target:
            band = trial
    low, used_low = ring_frequency(env, pump_setting(n, band), VINT_MID - VINT_SPAN, step)
    high, used_high = ring_frequency(env, pump_setting(n, band), VINT_MID + VINT_SPAN, step)
    cpu += used_low + used_high
    slope = (high - low) / (2 * VINT_SPAN)
    if slope <= 0:
        raise BenchError(f"frequency does not rise with vint in band {band}")
    vint = VINT_MID - VINT_SPAN + (target - low) / slope
    check_vint(vint, f"band {band}")
    return band, vint, slope, cpu


def check_vint(vint, where):
    if not VINT_RANGE[0] <= vint <= VINT_RANGE[1]:
        raise BenchError(f"{where} needs vint = {vint:.3f} V, outside the usable range {VINT_RANGE[0]} to {VINT_RANGE[1]} V")


def release(env, setting, vint, step):
    """Power-up and release of the whole top with the reference held low after the release.

    Gives the ring frequency over the last 2 ns before the release, the first fb
    edge, the ring's first full swing, and the reference driver's delay from ramp
    start to the crossing at ref_pin.
    """
    name = "release"
    early = [RELEASE_TIME - (k + 1) * REFERENCE_PERIOD for k in range(2)]
    stop = RELEASE_TIME + REFERENCE_PERIOD
    body = power_up(vint) + [reference_source(sorted(early)), release_source()]
    signals = "v(ref_pin) v(xtop.fb) v(xtop.tap1) v(xtop.up) v(xtop.dn) v(xtop.vtail)"
    control = [f"tran {step} {stop:.4e} uic", f"wrdata {name}.txt {signals}"]
    cpu = run(env, name, deck(env, name, body, control, setting=setting))
    table = measure.read_table(env["folder"] / f"{name}.txt")
    time = table["time"]
    threshold = env["vdd"] / 2

    before = time <= RELEASE_TIME
    window = before & (time >= RELEASE_TIME - FREQUENCY_WINDOW)
    frequency = measure.frequency(time[window], table["v(xtop.tap1)"][window], threshold)
    drift = np.ptp(table["v(xtop.vtail)"][window])
    if drift > 2e-3:
        raise BenchError(f"vtail still moves by {drift * 1e3:.1f} mV before the release, so the bias has not settled")

    # The ring's frequency settles after vtail does, so the two halves of the window must agree.
    middle = RELEASE_TIME - FREQUENCY_WINDOW / 2
    halves = [window & (time < middle), window & (time >= middle)]
    first, second = (measure.frequency(time[half], table["v(xtop.tap1)"][half], threshold) for half in halves)
    if abs(second / first - 1) > SETTLED_FREQUENCY:
        raise BenchError(f"the ring moved from {first / 1e9:.4f} to {second / 1e9:.4f} GHz before the release, so it has not settled")
    for signal in ["v(xtop.up)", "v(xtop.dn)"]:
        if np.max(table[signal][before]) > threshold:
            raise BenchError(f"{signal} rose while the detector was held clear")

    edges = measure.crossings(time, table["v(xtop.fb)"], threshold, "rise")
    edges = edges[edges > RELEASE_TIME]
    if len(edges) == 0:
        raise BenchError("fb never rose within a reference period of the release")
    crossing = measure.crossings(time, table["v(ref_pin)"], threshold, "rise")
    delay = crossing[0] - min(early)
    ring = measure.crossings(time, table["v(xtop.tap1)"], threshold, "rise")[0]
    return {"frequency": frequency, "first": edges[0], "ring": ring, "driver": delay, "cpu": cpu}


def closed_loop(env, setting, vint, start, step, cycles):
    """The whole loop, the reference placed so that its first edge after the release leads fb by the step."""
    first_reference = start["first"] - PHASE_STEP - start["driver"]
    if first_reference - REFERENCE_PERIOD > RELEASE_TIME - 50e-12:
        raise BenchError("the first fb edge comes more than a reference period after the release")
    if first_reference < RELEASE_TIME:
        raise BenchError("the first fb edge comes too soon after the release for a leading reference edge")
    stop = first_reference + cycles * REFERENCE_PERIOD + 0.5e-9
    count = int((stop - 1e-9) / REFERENCE_PERIOD) + 1
    edges = [first_reference + k * REFERENCE_PERIOD for k in range(-count, cycles + 1)]
    edges = [edge for edge in edges if 0.5e-9 < edge < stop - REFERENCE_PERIOD / 2]
    body = power_up(vint) + [reference_source(edges), release_source()]
    control = [
        f"tran {step} {stop:.4e} uic",
        "let supply = -i(vdd)",
        "wrdata loop.txt v(ref_pin) v(xtop.fb) v(xtop.vint) v(xtop.vring) v(xtop.up) v(xtop.dn) supply",
    ]
    cpu = run(env, "loop", deck(env, "closed loop", body, control, setting=setting))
    return measure.read_table(env["folder"] / "loop.txt"), cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES, help="reference cycles after the first comparison")
    parser.add_argument("--step", default="3p", help="largest time step of every transient")
    arguments = parser.parse_args()
    stop = RELEASE_TIME + (arguments.cycles + 1) * REFERENCE_PERIOD
    if not SETTLE_CYCLES < arguments.cycles or stop > 200e-9:
        raise BenchError(f"the run must hold more than {SETTLE_CYCLES} cycles and stop by 200 ns")
    env = environment()
    n = divide_ratio()
    target = n * REFERENCE_HZ

    band, vint, slope, cpu_preset = preset(env, n, arguments.step)
    setting = pump_setting(n, band)
    prop, integral = setting["prop"], setting["int"]

    # A frequency error of 0.1 % drifts the phase by 3 ps a cycle, which the integral
    # path would take longer than the run to pull out, so vint is corrected from the
    # release run where the search missed the whole top. The ring's edges then move
    # in proportion to the time since the ring started, and the first fb edge with them.
    start = release(env, setting, vint, arguments.step)
    error = start["frequency"] / target - 1
    if abs(error) > FREQUENCY_TOLERANCE:
        vint += (target - start["frequency"]) / slope
        check_vint(vint, "the corrected preset")
        start["first"] = start["ring"] + (start["first"] - start["ring"]) * start["frequency"] / target
    table, cpu_loop = closed_loop(env, setting, vint, start, arguments.step, arguments.cycles)

    threshold = env["vdd"] / 2
    reference = measure.crossings(table["time"], table["v(ref_pin)"], threshold, "rise")
    reference = reference[reference > RELEASE_TIME]
    feedback = measure.crossings(table["time"], table["v(xtop.fb)"], threshold, "rise")
    feedback = feedback[(feedback > RELEASE_TIME) & (feedback < reference[-1] + REFERENCE_PERIOD / 2)]
    offsets = measure.edge_offsets(reference, feedback)
    if abs(offsets[0] - PHASE_STEP) > 5e-12:
        raise BenchError(f"the first comparison read {offsets[0] * 1e12:.1f} ps against a step of {PHASE_STEP * 1e12:.0f} ps")
    settled = measure.settled_phase_error(reference, feedback, SETTLE_CYCLES)
    window = feedback[-SETTLE_CYCLES - 1], feedback[-1]
    power = measure.mean_power(table["time"], table["supply"], env["vdd"], *window)
    np.savetxt(env["folder"] / "phase_error.txt", np.column_stack([feedback, offsets]), header="time offset")

    print(f"preset_band = {band}")
    print(f"prop_code = {prop}")
    print(f"int_code = {integral}")
    print(f"preset_vint_v = {vint:.4f}")
    print(f"kv_ghz_per_v = {slope / 1e9:.4f}")
    print(f"preset_error_pct = {error * 100:.4f}")
    print(f"first_phase_error_ps = {offsets[0] * 1e12:.3f}")
    print(f"settled_phase_error_ps = {abs(settled) * 1e12:.3f}")
    print(f"settled_phase_error_signed_ps = {settled * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"preset_cpu_s = {cpu_preset:.1f}")
    print(f"cpu_total_s = {cpu_preset + start['cpu'] + cpu_loop:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"closed_loop: {error}", file=sys.stderr)
        sys.exit(1)
