"""Whole transistor loop from a preset band and vint, with a phase error at the first comparison."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
REFERENCE_HZ = 312.5e6
REFERENCE_PERIOD = 1.0 / REFERENCE_HZ
VINT_MID = 0.325
VINT_SPAN = 0.025
PHASE_STEP = 20e-12
RELEASE_TIME = 4.0e-9
SETTLE_CYCLES = 10
STEP = "3p"
LOOP_STEP = "3p"
EARLY_EDGE = 1.5e-9
RING_KICK = "v(xtop.xring.n0)=0 v(xtop.xring.n1)=0 v(xtop.xring.n2)=0 v(xtop.xring.n3)=0 v(xtop.xring.n4)={vdd} v(xtop.xring.n5)={vdd} v(xtop.xring.n6)={vdd} v(xtop.xring.n7)={vdd}"

# Pump codes at N = 16, from the loop calculation on the ring's measured gains.
PROP_CODE = 10
INT_CODE = 3
TRIM_CODE = 16


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not pathlib.Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file")
    return {
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
    }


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
    divide = bits(n // 2, 4)
    ports = ["ref_pin", "0"]
    ports += [level(bit) for bit in bits(setting["band"], 5)]
    ports += [level(bit) for bit in bits(setting["prop"], 4)] + ["prop_en"]
    ports += [f"int{3 - k}" if bit else "0" for k, bit in enumerate(bits(setting["int"], 4))] + ["0"]
    ports += [level(bit) for bit in divide] + [level(n % 2), "rstb"]
    ports += [level(bit) for bit in bits(TRIM_CODE, 5)] * 2
    ports += ["0", "0", "0"] + ["0"] * 6 + ["vdd"]
    ports += ["0", "0"]
    ports += ["i", "ib", "q", "qb", "dec", "inside", "vlow", "vhigh", "vdd", "0"]
    return "xtop " + " ".join(ports) + " bocquad"


def deck(env, setting, body, control, top=ROOT / "top" / "bocquad.sp"):
    lines = [
        f"bocquad {setting['title']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {top}",
        f".include {ROOT / 'bench' / 'mux_load.sp'}",
        ".options method=trap rshunt=1e12",
        "",
        "* SUPPLIES",
        "vdd vdd 0 {vdd}",
        "vdd_drive vdd_drive 0 {vdd}",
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


def reference_source(edges, stop):
    """A PWL reference with 15 ps edges, high for half a period after each rising edge.

    One early edge clears the detector after any fb edge of the start, and the
    reference then rests low until its first edge of the run.
    """
    edges = [EARLY_EDGE] + list(edges)
    points = [(0.0, 0.0)]
    for edge in edges:
        if edge + REFERENCE_PERIOD / 2 > stop:
            break
        points += [(edge, 0.0), (edge + 15e-12, None), (edge + REFERENCE_PERIOD / 2, None), (edge + REFERENCE_PERIOD / 2 + 15e-12, 0.0)]
    text = " ".join(f"{time:.6e} {'{vdd}' if value is None else '0'}" for time, value in points)
    return f"vref ref_source 0 pwl({text})"


def release_sources(setting, enable):
    """Counter release and pump enables, switched by the logic at the release.

    The pumps stay off until the counter is released, so no edge of the divider's
    start from the zero state of uic can reach them.
    """
    edge = f"pwl(0 0 {RELEASE_TIME:.4e} 0 {RELEASE_TIME + 20e-12:.4e} {{vdd}})"
    lines = [f"vrstb rstb 0 {edge}", f"vprop_en prop_en 0 {edge if enable else 0}"]
    lines += [f"vint{3 - k} int{3 - k} 0 {edge if enable else 0}" for k, bit in enumerate(bits(setting["int"], 4)) if bit]
    return lines


# RUNS

def run(env, name, text):
    folder = env["folder"]
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"timestep too small|simulation aborted|Error:|error on line", output, re.IGNORECASE):
        raise BenchError(f"ngspice failed in {name}, see {log}")
    cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", output)
    return float(cpu[-1]) if cpu else 0.0


# Instances left out of the oscillator runs. They do not load the ring or the divider,
# and leaving them out makes each search run about four times cheaper.
IDLE_BLOCKS = ("xmonitor", "xlock", "xpump_int", "xbuffer")
DIVIDER = ("xprescaler", "xcounter")


def top_without(env, name, prefixes):
    text = (ROOT / "top" / "bocquad.sp").read_text()
    path = env["folder"] / f"top_{name}.sp"
    path.write_text("".join(line for line in text.splitlines(keepends=True) if not line.startswith(prefixes)))
    return path


def operating_point(env, setting, vint, reduced):
    """Initial conditions for every run, from a DC solution of the top without its divider.

    ngspice finds no DC solution with the kit flip-flops of the counter clocked from a
    mid-rail tap, so the operating point is solved without the divider and each run
    starts from it with uic. The divider's nodes start at zero and settle within the
    first nanosecond, while the counter is still held in reset.
    """
    folder = env["folder"]
    kind = "reduced" if reduced else "full"
    top = top_without(env, f"operating_{kind}", DIVIDER + (IDLE_BLOCKS if reduced else ()))
    name = f"operating_{kind}_{int(round(vint * 1e4))}"
    body = ["vref ref_source 0 0", "vrstb rstb 0 0", "vprop_en prop_en 0 0", f".ic v(xtop.vint)={vint} {RING_KICK}"]
    control = ["op", "set width=1000", f"print all > {name}.txt"]
    cpu = run(env, name, deck(env, dict(setting, title="operating point"), body, control, top))
    lines = []
    for line in (folder / f"{name}.txt").read_text().splitlines():
        node, equals, value = line.partition("=")
        node = node.strip()
        if not equals or "#" in node or "(" in node or not node.startswith("xtop."):
            continue
        if node == "xtop.vint":
            value = str(vint)
        lines.append(f".ic v({node})={float(value):.6g}")
    if not any(line.startswith(".ic v(xtop.vtail)") for line in lines):
        raise BenchError(f"operating point in {name} lacks the oscillator's bias")
    path = folder / f"{name}.ic"
    path.write_text("\n".join(lines) + "\n")
    return path, cpu


def ring_frequency(env, setting, vint, start):
    """Oscillator at a forced vint, the divider held in reset and the pumps off."""
    name = f"ring_b{setting['band']:02d}_{int(round(vint * 1e4))}"
    body = [reference_source([], RELEASE_TIME), "vrstb rstb 0 0", "vprop_en prop_en 0 0", f"vint_force xtop.vint 0 {vint}", f".include {start}"]
    control = [f"tran {STEP} {RELEASE_TIME:.4e} uic", f"wrdata {name}.txt v(xtop.tap1)"]
    top = top_without(env, "reduced", IDLE_BLOCKS)
    cpu = run(env, name, deck(env, dict(setting, title=name), body, control, top))
    table = measure.read_table(env["folder"] / f"{name}.txt")
    return measure.frequency(table["time"], table["v(xtop.tap1)"], env["vdd"] / 2, start=RELEASE_TIME - 1.0e-9), cpu


def preset(env, n):
    """Band by successive approximation at the middle of the vint range, then vint by interpolation."""
    target = n * REFERENCE_HZ
    setting = {"n": n, "band": 16, "prop": PROP_CODE, "prop_en": 0, "int": INT_CODE, "hold": 0}
    start, cpu = operating_point(env, setting, VINT_MID, reduced=True)
    band = 0
    for position in reversed(range(5)):
        trial = band | (1 << position)
        frequency, used = ring_frequency(env, dict(setting, band=trial), VINT_MID, start)
        cpu += used
        if frequency <= target:
            band = trial
    if band < 31:
        upper, used = ring_frequency(env, dict(setting, band=band + 1), VINT_MID - VINT_SPAN, start)
        cpu += used
        if upper <= target:
            band += 1
    low, used_low = ring_frequency(env, dict(setting, band=band), VINT_MID - VINT_SPAN, start)
    high, used_high = ring_frequency(env, dict(setting, band=band), VINT_MID + VINT_SPAN, start)
    cpu += used_low + used_high
    slope = (high - low) / (2 * VINT_SPAN)
    if slope <= 0:
        raise BenchError(f"frequency does not rise with vint in band {band}")
    vint = VINT_MID - VINT_SPAN + (target - low) / slope
    if not 0.20 <= vint <= 0.45:
        raise BenchError(f"no band reaches {target / 1e9:.3f} GHz inside the vint range (band {band}, vint {vint:.3f} V)")
    return band, vint, slope, cpu


def first_feedback(env, setting, vint, name):
    """The oscillator and divider with the reference held low: ring frequency and the first fb edge."""
    start, cpu = operating_point(env, setting, vint, reduced=True)
    stop = RELEASE_TIME + 1.5 * REFERENCE_PERIOD
    body = [reference_source([], stop), *release_sources(setting, False), f"vint_force xtop.vint 0 {vint}", f".include {start}"]
    control = [f"tran {STEP} {stop:.4e} uic", f"wrdata {name}.txt v(xtop.fb) v(xtop.tap1) v(xtop.up) v(xtop.dn)"]
    top = top_without(env, "reduced", IDLE_BLOCKS)
    cpu += run(env, name, deck(env, dict(setting, title=name), body, control, top))
    table = measure.read_table(env["folder"] / f"{name}.txt")
    threshold = env["vdd"] / 2
    frequency = measure.frequency(table["time"], table["v(xtop.tap1)"], threshold, start=RELEASE_TIME - 1.0e-9)
    before = table["time"] < RELEASE_TIME
    for signal in ["v(xtop.up)", "v(xtop.dn)"]:
        if table[signal][before][-1] > threshold:
            raise BenchError(f"{signal} is high when the pumps are enabled, so the detector was not cleared")
    edges = measure.crossings(table["time"], table["v(xtop.fb)"], threshold, "rise")
    edges = edges[edges > RELEASE_TIME]
    if len(edges) == 0:
        raise BenchError("fb never rose after the counter was released")
    return edges[0], frequency, cpu


def closed_loop(env, setting, vint, first_edge, stop):
    edges = [first_edge - PHASE_STEP + k * REFERENCE_PERIOD for k in range(int(stop / REFERENCE_PERIOD) + 2)]
    start, cpu = operating_point(env, setting, vint, reduced=False)
    body = [reference_source(edges, stop), *release_sources(setting, True), f".include {start}"]
    control = [
        f"tran {LOOP_STEP} {stop:.4e} uic",
        "let supply = -i(vdd)",
        "wrdata loop.txt v(ref_pin) v(xtop.fb) v(xtop.vint) v(xtop.vring) supply",
    ]
    cpu += run(env, "loop", deck(env, dict(setting, title="closed loop"), body, control))
    return measure.read_table(env["folder"] / "loop.txt"), cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop", type=float, default=70e-9, help="end of the closed-loop run in seconds (at most 200 ns)")
    arguments = parser.parse_args()
    if not 0 < arguments.stop <= 200e-9:
        raise BenchError("the closed-loop run is capped at 200 ns")
    env = environment()
    n = divide_ratio()

    band, vint, slope, cpu_preset = preset(env, n)
    setting = {"n": n, "band": band, "prop": PROP_CODE, "prop_en": 1, "int": INT_CODE, "hold": 0}

    # The forced-vint runs miss the loaded top by a few tenths of a percent, which the
    # loop would take longer than the run to pull out, so one correction is made here.
    target = n * REFERENCE_HZ
    first_edge, frequency, cpu_release = first_feedback(env, setting, vint, "release")
    if abs(frequency / target - 1) > 2e-4:
        vint += (target - frequency) / slope
        first_edge, frequency, used = first_feedback(env, setting, vint, "release_corrected")
        cpu_release += used
    table, cpu_loop = closed_loop(env, setting, vint, first_edge, arguments.stop)

    threshold = env["vdd"] / 2
    reference = measure.crossings(table["time"], table["v(ref_pin)"], threshold, "rise")
    reference = reference[reference > RELEASE_TIME]
    feedback = measure.crossings(table["time"], table["v(xtop.fb)"], threshold, "rise")
    feedback = feedback[feedback > RELEASE_TIME]
    offsets = measure.edge_offsets(reference, feedback)
    settled = measure.settled_phase_error(reference, feedback, SETTLE_CYCLES)
    window_start = reference[-SETTLE_CYCLES - 1]
    window_stop = reference[-1]
    power = measure.mean_power(table["time"], table["supply"], env["vdd"], window_start, window_stop)

    print(f"preset_band = {band}")
    print(f"preset_vint_v = {vint:.4f}")
    print(f"kv_ghz_per_v = {slope / 1e9:.4f}")
    print(f"preset_error_pct = {(frequency / target - 1) * 100:.4f}")
    print(f"first_phase_error_ps = {offsets[0] * 1e12:.3f}")
    print(f"settled_phase_error_ps = {abs(settled) * 1e12:.3f}")
    print(f"settled_phase_error_signed_ps = {settled * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"loop_cpu_s = {cpu_preset + cpu_release + cpu_loop:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"closed_loop: {error}", file=sys.stderr)
        sys.exit(1)
