import math
import pathlib
import re

import numpy as np

import model_params
import spice_frame
from spice_frame import BenchError

ROOT = spice_frame.ROOT
N_LOCK = 16

# Noise sweep
F_START = 1e3
F_STOP = 1e9
PER_DECADE = 10
FIT_STOP = 100e6  # the spectra bend near the replica pole above this
FIT_LIMIT_PCT = 25.0
PROBE_HZ = 1e6
SPECTRUM_HEADER = ["frequency", "onoise_spectrum"]

# Held vring
# The noise decks hold vring at a fixed value, and the short run of the ring at
# its lock point checks it. The N = 16 lock sits near mid vint at every corner,
# where the gain runs of loop_model put vring at 0.376 to 0.382 V. At tt a 40 mV
# move of the held value changed the tail PSD by 2 % and the on-state pump PSD by 1 %.
VRING_HELD = 0.38
VRING_TOLERANCE = 0.02

# Lock-point run
# vring settles within about 1 mV by 0.8 ns from the start nodeset at every
# corner. The run keeps loop_model's time step, because 5 ps ended in a step
# collapse at ff.
RING_FROM = 0.8e-9
RING_PERIODS = 2
RING_STOP = 1.35e-9
FREQUENCY_LIMIT_PCT = 3.0

# Idle pumps below this share of the rest of their node, up to FIT_STOP, stay out of the budget
IDLE = ("prop_idle", "int_idle")
NEGLIGIBLE_PCT = 1.0

# DC checks
MATCH_LIMIT_PCT = 20.0
TAIL_RANGE_A = (0.3e-3, 5e-3)

# Noise runs: deck, detector state, sensed branch
RUNS = {
    "tail": ("noise_ring", "idle", "tail"),
    "prop_idle": ("noise_ring", "idle", "prop"),
    "prop_on": ("noise_ring", "on", "prop"),
    "int_idle": ("noise_int", "idle", "int"),
    "int_on": ("noise_int", "on", "int"),
}

# Budget entries: block, kind, switched with the reset pulse
SOURCES = {
    "tail": ("bias and ring tail", "vring_current", False),
    "prop_idle": ("pump_prop", "vring_current", False),
    "prop_on": ("pump_prop", "vring_current", True),
    "int_idle": ("pump_int", "vint_current", False),
    "int_on": ("pump_int", "vint_current", True),
}


# SPECTRA

def sweep():
    decades = round(math.log10(F_STOP / F_START))
    return F_START * 10 ** (np.arange(decades * PER_DECADE + 1) / PER_DECADE)


def read_spectrum(path):
    """Frequencies and one-sided PSD of a wrdata noise file, checked against the sweep."""
    path = pathlib.Path(path)
    try:
        lines = [line for line in path.read_text(encoding="ascii").splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0].split() != SPECTRUM_HEADER:
        raise BenchError(f"{path}: the header is not `{' '.join(SPECTRUM_HEADER)}`")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: line {number} is not a frequency and a PSD: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path}: no data rows")

    frequency, psd = np.array(rows).T
    expected = sweep()
    if frequency.size != expected.size or not np.allclose(frequency, expected, rtol=1e-6):
        raise BenchError(f"{path}: {frequency.size} points from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"expected {expected.size} from {F_START:.4g} to {F_STOP:.4g} Hz")
    if np.any(psd <= 0):
        raise BenchError(f"{path}: the PSD is not positive at {frequency[np.argmax(psd <= 0)]:.4g} Hz")
    return frequency, psd


def white_flicker(frequency, psd, stop=FIT_STOP):
    """White level and flicker coefficient of PSD = white + flicker/f up to stop, and the worst miss in %.

    Every point is weighted by its own level, so the flat part counts as much
    as the 1/f part.
    """
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    inside = frequency <= stop
    if np.count_nonzero(inside) < 4:
        raise BenchError(f"fewer than four points up to {stop:.4g} Hz to fit")
    f, s = frequency[inside], psd[inside]
    matrix = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(s), rcond=None)
    if white <= 0 or flicker <= 0:
        raise BenchError(f"the spectrum is not white plus 1/f (white {white:.3g}, flicker {flicker:.3g})")
    miss = 100 * float(np.max(np.abs((white + flicker / f) / s - 1)))
    return float(white), float(flicker), miss


def psd_at(frequency, psd, target):
    """PSD at target, interpolated in log-log."""
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    if not frequency[0] <= target <= frequency[-1]:
        raise BenchError(f"{target:.4g} Hz lies outside the sweep")
    return float(np.exp(np.interp(math.log(target), np.log(frequency), np.log(psd))))


def duty_cycle(context):
    duty = context["reset_width_s"] * context["f_ref"]
    if not 0 < duty < 0.5:
        raise BenchError(f"reset width {context['reset_width_s']:.4g} s gives a duty of {duty:.4g}")
    return duty


def switched(white, flicker, duty):
    """Mean PSD of a pump that conducts for a fraction duty of each reference cycle.

    In lock a pump is on only for the reset pulse, so duty is the reset width
    times f_ref. Gating scales white noise by the duty. Flicker noise hardly
    moves within one pulse, so each pulse carries a sample of it, and its power
    scales by the square of the duty.
    """
    if not 0 < duty < 1:
        raise BenchError(f"duty {duty:.4g} is outside (0, 1)")
    return duty * white, duty ** 2 * flicker


# NETLIST

def ring_tail(netlist):
    """Subcircuit lines of the ring cell's tail stack with its inner wire loads, and the name of its device at vring."""
    header, body = None, None
    for block in re.split(r"^\.subckt\s+", netlist, flags=re.MULTILINE | re.IGNORECASE)[1:]:
        if block.split(None, 1)[0] == "ring":
            lines = re.split(r"^\.ends", block, flags=re.MULTILINE | re.IGNORECASE)[0].splitlines()
            header = ["ring", *lines[0].split()[1:]]
            body = [line.split() for line in lines[1:] if line.split()]
    if body is None:
        raise BenchError("the netlist holds no ring subcircuit")
    vdd, vss = header[-2], header[-1]

    # Devices gated by vtail, followed from drain to source
    gated = {fields[1]: fields for fields in body if fields[0][0] in "Nn" and len(fields) > 4 and fields[2] == "vtail"}
    stack, node = [], "vring"
    while node != vdd:
        if node not in gated or len(stack) >= len(gated):
            raise BenchError(f"the ring's tail stops at node {node}, short of {vdd}")
        stack.append(gated[node])
        node = gated[node][3]
    inner = {fields[3] for fields in stack[:-1]}
    loads = [fields for fields in body if fields[0][0] in "Cc" and len(fields) > 3 and fields[1] in inner
             and fields[2] == vss]
    lines = [f".subckt ring_tail vtail vring {vdd} {vss}", *[" ".join(fields) for fields in reversed(stack)],
             *[" ".join(fields) for fields in loads], ".ends"]
    return lines, stack[0][0]


# DECKS

def code_nodes(code):
    return " ".join("vdd" if bit else "0" for bit in spice_frame.bits(code, 4))


def detector(vdd):
    return ["* DETECTOR OUTPUTS", "vup up 0 0", f"vupb upb 0 {vdd:.6g}", "vdn dn 0 0", f"vdnb dnb 0 {vdd:.6g}"]


def bias(vint):
    # The bias reads a noiseless copy of vint, which is also the input of every noise run.
    return [
        "* BIAS",
        f"vbench_vint bench_vint 0 {vint:.6f} ac 1",
        "xbench_bias bench_vint 0 bench_vtail bench_nbias bench_pbias bench_vmid vdd 0 bias",
    ]


BIAS_NODESET = [
    ".nodeset v(xbench_bias.ncore)=0.245 v(xbench_bias.pcore)={vdd-0.35} v(bench_vtail)={vdd-0.345}",
    "+ v(xbench_bias.amp)=0.2 v(bench_nbias)=0.4 v(bench_pbias)={vdd-0.446}",
]


def noise_control(vdd, names, echoes):
    """Noise runs in order, each spectrum to a file of its own, and the DC currents of each run.

    A noise analysis leaves a spectrum plot and a totals plot, so the spectrum
    of the k-th run is plot noise(2k - 1). The DC currents are read from the
    devices after the run, because the noise analysis has solved the operating
    point and a separate op would cost as much again.
    """
    # sqrnoise makes ngspice write the spectra in V^2/Hz rather than V/sqrt(Hz).
    control = ["set sqrnoise"]
    state = "idle"
    for index, name in enumerate(names, 1):
        _, run_state, sense = RUNS[name]
        if run_state != state:
            levels = {"vup": run_state == "on", "vupb": run_state != "on", "vdn": run_state == "on",
                      "vdnb": run_state != "on"}
            control += [f"alter {source} dc={vdd if high else 0:.6g}" for source, high in levels.items()]
            state = run_state
        control += [f"noise v({sense}_out) vbench_vint dec {PER_DECADE} {F_START:.6g} {F_STOP:.6g}",
                    f"setplot noise{2 * index - 1}", f"wrdata {name}.txt onoise_spectrum"]
        for label, query in echoes.get(name, []):
            control += [f"let {name}_{label} = {query}", f'echo "{name}_{label} = $&{name}_{label}"']
    return control


def vring_deck(env, context):
    """The ring at its lock point with the idle proportional pump, for the mean of vring."""
    body = spice_frame.oscillator(env["vdd"], f"{context['vint']:.6f}", band=context["band"], pump=True)
    window = f"from={RING_FROM:.4g}"
    control = [
        "save v(xring.n0) v(xring.n4) v(vring)",
        f"tran {spice_frame.STEP} {RING_STOP:.4g} 0 {spice_frame.STEP}",
        f"meas tran ring_first when v(xring.n0)=v(xring.n4) cross=1 {window}",
        f"meas tran ring_last when v(xring.n0)=v(xring.n4) cross={2 * RING_PERIODS + 1} {window}",
        "meas tran ring_vring integ v(vring) from=$&ring_first to=$&ring_last",
        "let vring_mean = ring_vring/(ring_last - ring_first)",
        f"let ring_frequency = {RING_PERIODS}/(ring_last - ring_first)",
        'echo "vring_v = $&vring_mean"',
        'echo "ring_frequency_hz = $&ring_frequency"',
    ]
    return spice_frame.deck(env, "vring at the lock point", body, control, bench="loop_noise")


def ring_deck(env, context):
    """Tail and proportional pump into a held vring, with the bias and the pump's bias lines live."""
    vdd = env["vdd"]
    tail, device = ring_tail(pathlib.Path(env["netlist"]).read_text())
    body = [
        *tail,
        "",
        f"vdd vdd 0 {vdd:.6g}",
        *bias(context["vint"]),
        "",
        *detector(vdd),
        "",
        "* HELD VRING",
        f"vhold_vring held_vring 0 {VRING_HELD:.6g}",
        "xtail bench_vtail tail_drain vdd 0 ring_tail",
        "vsense_tail tail_drain held_vring 0",
        f"xbench_prop up upb dn dnb bench_nbias bench_pbias bench_vtail {code_nodes(context['prop_code'])} vdd "
        "prop_drain vdd 0 pump_prop",
        "vsense_prop prop_drain held_vring 0",
        "htail tail_out 0 vsense_tail 1",
        "hprop prop_out 0 vsense_prop 1",
        "",
        *BIAS_NODESET,
        f".nodeset v(xbench_prop.rep_n)=0.31 v(xbench_prop.pref)={{vdd-0.26}} v(xbench_prop.dummy)={VRING_HELD:.6g}",
        "+ v(xbench_prop.amp_out)={vdd-0.18}",
    ]
    # After a noise run a source's [i] no longer matched the op, so the tail current comes from its device.
    echoes = {
        "tail": [("current_a", f"@n.xtail.{device.lower()}[ids]")],
        "prop_on": [("up_a", "@n.xbench_prop.nsteer_up[ids]"), ("dn_a", "@n.xbench_prop.nsteer_dn[ids]")],
    }
    names = [name for name, (deck_name, _, _) in RUNS.items() if deck_name == "noise_ring"]
    control = noise_control(vdd, names, echoes)
    return spice_frame.deck(env, "tail and proportional pump noise", body, control, klu=False, bench="loop_noise")


def int_deck(env, context):
    """Integral pump into a held vint, hold low, with the bias live."""
    vdd, vint = env["vdd"], context["vint"]
    body = [
        f"vdd vdd 0 {vdd:.6g}",
        *bias(vint),
        "",
        *detector(vdd),
        "",
        "* HELD VINT",
        f"vhold_vint held_vint 0 {vint:.6f}",
        f"xbench_int up upb dn dnb bench_nbias bench_pbias {code_nodes(context['int_code'])} 0 bench_vmid int_drain "
        "vdd 0 pump_int",
        "vsense_int int_drain held_vint 0",
        "hint int_out 0 vsense_int 1",
        "",
        *BIAS_NODESET,
        ".nodeset v(xbench_int.nref)=0.29 v(xbench_int.pref)={vdd-0.31} v(xbench_int.tail)={vdd-0.24}",
        f"+ v(xbench_int.dummy)={vint:.6f} v(xbench_int.side_a)=0.18 v(xbench_int.side_b)=0.18",
        "+ v(xbench_int.turn)={vdd-0.25}",
    ]
    echoes = {"int_on": [("up_a", "@n.xbench_int.nsteer_up[ids]"), ("dn_a", "@n.xbench_int.nsteer_dn[ids]")]}
    names = [name for name, (deck_name, _, _) in RUNS.items() if deck_name == "noise_int"]
    control = noise_control(vdd, names, echoes)
    return spice_frame.deck(env, "integral pump noise", body, control, klu=False, bench="loop_noise")


def check_context(context):
    low, high = model_params.VINT["low"], model_params.VINT["high"]
    if not low <= context["vint"] <= high:
        raise BenchError(f"vint {context['vint']:.4f} V lies outside {low} to {high} V")
    if not 0 <= context["band"] < model_params.BANDS:
        raise BenchError(f"band {context['band']} does not exist")
    for key in ("prop_code", "int_code"):
        if not model_params.CODE_RANGE[0] <= context[key] <= model_params.CODE_RANGE[1]:
            raise BenchError(f"{key} {context[key]} lies outside {model_params.CODE_RANGE}")
    duty_cycle(context)


def decks(env, context):
    check_context(context)
    return [("noise_vring", vring_deck(env, context)), ("noise_ring", ring_deck(env, context)),
            ("noise_int", int_deck(env, context))]


# RESULTS

def log_values(folder, name, keys):
    path = pathlib.Path(folder) / f"{name}.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    spice_frame.check_log(name, text)
    return spice_frame.echoed(text, keys)


def check_operating_point(values, context):
    """Raises when the lock-point run or a pump's DC currents leave their range."""
    vring = values["vring_v"]
    if abs(vring - VRING_HELD) > VRING_TOLERANCE:
        raise BenchError(f"vring at the lock point is {vring:.4f} V, more than {VRING_TOLERANCE * 1e3:.0f} mV "
                         f"from the held {VRING_HELD} V")
    target = N_LOCK * context["f_ref"]
    error = 100 * (values["ring_frequency_hz"] / target - 1)
    if abs(error) > FREQUENCY_LIMIT_PCT:
        raise BenchError(f"the ring runs {error:+.2f} % off {target / 1e9:.4g} GHz at band {context['band']}, "
                         f"vint {context['vint']:.4f} V")
    tail = abs(values["tail_current_a"])
    if not TAIL_RANGE_A[0] <= tail <= TAIL_RANGE_A[1]:
        raise BenchError(f"the tail carries {tail * 1e3:.4g} mA")
    for pump in ("prop_on", "int_on"):
        up, dn = abs(values[f"{pump}_up_a"]), abs(values[f"{pump}_dn_a"])
        if min(up, dn) <= 0 or 200 * abs(up - dn) / (up + dn) > MATCH_LIMIT_PCT:
            raise BenchError(f"{pump}: up {up * 1e6:.4g} uA against dn {dn * 1e6:.4g} uA")


def read(env, context):
    folder = pathlib.Path(env["folder"])
    values = {}
    values.update(log_values(folder, "noise_vring", ["vring_v", "ring_frequency_hz"]))
    values.update(log_values(folder, "noise_ring", ["tail_current_a", "prop_on_up_a", "prop_on_dn_a"]))
    values.update(log_values(folder, "noise_int", ["int_on_up_a", "int_on_dn_a"]))
    check_operating_point(values, context)
    duty = duty_cycle(context)

    figures = {"duty": duty, "vring_v": values["vring_v"], "vring_held_v": VRING_HELD, "vint_v": context["vint"],
               "noise_ring_frequency_ghz": values["ring_frequency_hz"] / 1e9,
               "tail_current_ma": abs(values["tail_current_a"]) * 1e3}
    for pump in ("prop_on", "int_on"):
        for side in ("up", "dn"):
            figures[f"{pump}_{side}_ua"] = abs(values[f"{pump}_{side}_a"]) * 1e6

    # Mean PSD of each source
    frequency = sweep()
    spectra = {name: read_spectrum(folder / f"{name}.txt")[1] for name in SOURCES}
    sources, mean, fits = {}, {}, {}
    for name, (block, kind, gated) in SOURCES.items():
        source = {"name": name, "block": block, "kind": kind}
        if gated:
            white, flicker, miss = fits[name] = white_flicker(frequency, spectra[name])
            if miss > FIT_LIMIT_PCT:
                raise BenchError(f"{name}: white plus 1/f misses the spectrum by {miss:.1f} % up to {FIT_STOP:.4g} Hz")
            source["white"], source["flicker"] = switched(white, flicker, duty)
            mean[name] = source["white"] + source["flicker"] / frequency
        else:
            source["table"] = [[float(f), float(psd)] for f, psd in zip(frequency, spectra[name])]
            mean[name] = spectra[name]
        sources[name] = source

    # Idle pumps against the rest of their node
    # An idle pump is taken as idle for the whole cycle, which overstates it by the duty.
    below = frequency <= FIT_STOP
    for name in IDLE:
        kind = SOURCES[name][1]
        others = sum(mean[other] for other in SOURCES if other != name and SOURCES[other][1] == kind)
        figures[f"{name}_share_pct"] = 100 * float(np.max(mean[name][below] / others[below]))
        if figures[f"{name}_share_pct"] < NEGLIGIBLE_PCT:
            del sources[name]

    # Figures of what goes to the budget
    for name, source in sources.items():
        white, flicker, miss = fits[name] if name in fits else white_flicker(frequency, spectra[name])
        figures[f"{name}_white_a2hz"] = white
        figures[f"{name}_corner_hz"] = flicker / white
        figures[f"{name}_fit_miss_pct"] = miss
        if "white" in source:
            figures[f"{name}_mean_white_a2hz"] = source["white"]
            figures[f"{name}_mean_corner_hz"] = source["flicker"] / source["white"]
    figures["tail_psd_1mhz_a2hz"] = psd_at(frequency, spectra["tail"], PROBE_HZ)
    return {"sources": list(sources.values()), "figures": figures}


# HAND RUN

def main():
    parser = spice_frame.hand_parser("noise of the bias, ring tail and pumps at the N = 16 lock point", "loop_noise",
                                    params=True)
    parser.add_argument("--table", default=str(ROOT / "rtl" / "bocquad_pump_table.sv"), help="pump table")
    arguments = parser.parse_args()
    env = spice_frame.hand_environment(arguments, "loop_noise")
    params = model_params.hand_params(arguments)
    band, vint = model_params.lock_point(params, N_LOCK)
    prop_code, int_code = model_params.read_pump_table(arguments.table)[N_LOCK, band]
    context = {"band": band, "vint": vint, "params": params, "prop_code": prop_code, "int_code": int_code,
               "reset_width_s": params["reset_width_s"], "f_ref": params["f_ref_hz"]}

    cpu = {}
    spice_frame.run_all(env, decks(env, context), cpu)
    result = read(env, context)

    print(f"band = {band}")
    print(f"prop_code = {prop_code}")
    print(f"int_code = {int_code}")
    spice_frame.print_figures(result["figures"])
    spice_frame.print_cpu(cpu)


if __name__ == "__main__":
    spice_frame.run_main(main, "loop_noise")
