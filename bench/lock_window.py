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
# the pulses of cycles 1 to 63 and the comparators decide on the falling edge
# of cycle 63.
PERIOD = 3.2e-9
FIRST_EDGE = 0.3e-9  # rising clk edge of cycle 0
FIRST_PERIOD = 1.6e-9  # cycle 0 only needs its falling edge under clear
CLK_EDGE = 10e-12
CLEAR_DELAY = 30e-12  # from the rising edge, as from a flop of the logic
SETTLE = 0.3e-9  # from a falling clk edge to reading the comparators' latches and inside
INTEGRATED = 63

# COMPRESSED WINDOW
# The runs integrate SHORT pulses, two in each chop phase, with the error and
# the common width scaled by INTEGRATED/SHORT, so the charge of every unit, the
# common-mode drift and any loss that goes with the pulse width match a full
# window. Charge and loss that come with each pulse edge or each chop swap are
# counted SHORT times instead of 63.
SHORT = 4
SCALE = INTEGRATED / SHORT
AGREE_PS = 0.3  # a window run this close to a computed edge may decide either way

# SEEDED RUNS
# Each seed runs one window whose first half and second half differ in error,
# so its own gain comes from its signal trajectory. Even seeds sit just
# outside the nominal upper edge and odd seeds outside the lower one, so their
# decisions check the computed edges.
SEED_HALVES_PS = (9.5, -0.5)

# EDGE LOSS
# The signal pair loses a fraction of its difference at every falling clk edge
# (the chop swap moves the bus nodes between the pair, and the comparators
# kick back). A full window has 62 such edges between its first pulse and its
# decision and the compressed one SHORT - 1, so the bench reads that loss from
# the nominal copy's signal across each edge and weights the signal of a full
# window by it. The reference charge on the floating capacitors is not lost.
EDGE_READ = 0.3e-9  # after the falling edge

# COMPARATOR RAMPS
# Every comparator copy sees its inputs move along the line that the window
# runs give, one step of mean error a clk cycle at the reference period,
# across the error where its two inputs meet.
RAMP_HALF_PS = 2.0  # 1.2 ps missed a seed's lower edge at ss
RAMP_STEP_PS = 0.25
RAMP_CYCLES = 17

# VINT FLAGS
# vint steps across the vlow threshold in two of the nominal copies and across
# vhigh in the third. Two copies interleave their steps.
VLOW_RANGE = (0.21, 0.23)
VHIGH_RANGE = (0.42, 0.45)  # 0.42 to 0.44 never set vhigh at ff, where ref_high sits at 0.439 V

# PULSES
# The sense taps fall 80 ps after the reference edge, and both pulses end on
# the common reset.
PULSE_DELAY = 80e-12
COMMON_WIDTH = 40e-12
TAP_EDGE = 15e-12
TAP_FINS = {"n": 2, "p": 2}  # as the pfd's sense taps
DRIVER_FINS = {"n": 4, "p": 4}  # the pfd's first inverter behind each tap

# MISMATCH
BASE_SEED = 20261222
SEEDS = 10

# RUN
STEP = "4p"  # 8 ps stopped at tt on a clock edge
# Three decks of four or five copies each, because one deck of every copy steps
# at every copy's edges.
WINDOW_DECKS = 3


# CELL COPIES

def subcircuits(netlist_text):
    """Every subcircuit of a netlist by name, from .subckt to .ends."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s.*?^\.ends\b[^\n]*$", netlist_text,
                             re.MULTILINE | re.DOTALL | re.IGNORECASE):
        found[match.group(1).lower()] = match.group(0)
    return found


def cell_text(netlist_text):
    """The lock_detect subcircuit of a netlist."""
    text = subcircuits(netlist_text).get("lock_detect")
    if text is None:
        raise BenchError("the netlist holds no lock_detect subcircuit")
    return text


def ports(text):
    """Port names of a subcircuit text."""
    return text.splitlines()[0].split()[2:]


def instances(text):
    """(name, nets, subcircuit) of every subcircuit instance in a subcircuit text."""
    found = []
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "Xx":
            if len(fields) < 3:
                raise BenchError(f"instance line {line!r} has no nets")
            found.append((fields[0], fields[1:-1], fields[-1].lower()))
    return found


COMPARATORS = ("Xneg", "Xpos")


def cell_instances(netlist_text):
    """Each subcircuit instance of the cell: its subcircuit, its text and, by port, the cell net it is wired to."""
    library = subcircuits(netlist_text)
    found = {}
    for name, nets, subcircuit in instances(cell_text(netlist_text)):
        if subcircuit not in library:
            raise BenchError(f"instance {name} uses {subcircuit}, which the netlist does not hold")
        text = library[subcircuit]
        names = ports(text)
        if len(names) != len(nets):
            raise BenchError(f"instance {name} has {len(nets)} nets for {len(names)} ports of {subcircuit}")
        found[name] = {"subcircuit": subcircuit, "text": text, "nets": dict(zip(names, nets))}
    return found


def comparators(netlist_text):
    """The two window comparators of the cell, as cell_instances gives them."""
    found = {name: value for name, value in cell_instances(netlist_text).items() if name in COMPARATORS}
    if set(found) != set(COMPARATORS):
        raise BenchError(f"the cell's comparators are {sorted(found)}, expected Xneg and Xpos")
    for name, comparator in found.items():
        for port in ("clk", "q", "vdd", "vss"):
            if port not in comparator["nets"]:
                raise BenchError(f"{comparator['subcircuit']} has no port {port}")
    return found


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


def shifts(names_fins, sigma_fin, seed, stream=0):
    """delvtrand of each device of one seed and stream, sigma_fin/sqrt(nfin), in device order."""
    if sigma_fin <= 0:
        raise BenchError(f"vt_sigma_fin is {sigma_fin}")
    rng = np.random.default_rng([BASE_SEED, seed, stream])
    return {name: float(rng.normal(0.0, sigma_fin / math.sqrt(nfin))) for name, nfin in names_fins}


def seeded_copy(text, name, delta, renamed=None):
    """The subcircuit renamed, with each device's delvtrand set and its instances pointed at renamed subcircuits."""
    renamed = renamed or {}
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
        elif fields and fields[0][0] in "Xx":
            if fields[0] not in renamed:
                raise BenchError(f"no seeded subcircuit for instance {fields[0]}")
            head = " ".join(fields[:-1] + [renamed[fields[0]]]) + " "
        lines.append(head + ("$" + comment if comment else ""))
    return "\n".join(lines)


def seeded_cell(netlist_text, seed, sigma_fin):
    """Subcircuit texts of one seed: its comparators and other instances first, then the cell, and the names of each.

    Each instance takes a random stream of its own, the comparators 2 and 3 and the others 4 on in name order.
    """
    cell = cell_text(netlist_text)
    comparators(netlist_text)
    found = cell_instances(netlist_text)
    order = sorted(COMPARATORS) + sorted(name for name in found if name not in COMPARATORS)
    renamed, texts = {}, []
    for stream, instance in enumerate(order, start=2):
        subcircuit = found[instance]
        name = f"{subcircuit['subcircuit']}_seed{seed}_{instance.lower()}"
        delta = shifts(devices(subcircuit["text"]), sigma_fin, seed, stream)
        texts.append(seeded_copy(subcircuit["text"], name, delta))
        renamed[instance] = name
    name = f"lock_detect_seed{seed}"
    texts.append(seeded_copy(cell, name, shifts(devices(cell), sigma_fin, seed), renamed))
    return texts, name, renamed


def tap_fins(netlist_text):
    """Fins of the tap inverters, which copy the pfd's sense taps; checked against the pfd when the netlist holds it."""
    for side, fins in TAP_FINS.items():
        match = re.search(rf"^Nup_in_{side}\s.*?\bnfin\s*=\s*(\d+)", netlist_text, re.MULTILINE | re.IGNORECASE)
        if match and int(match.group(1)) != fins:
            raise BenchError(f"the pfd's sense tap Nup_in_{side} has {match.group(1)} fins, the bench {fins}")
    return dict(TAP_FINS)


# SCHEDULE

def cycles(errors):
    """(rise, period, error) of every clk cycle, cycle 0 (under clear, shorter) first."""
    return [(FIRST_EDGE + (FIRST_PERIOD + (index - 1) * PERIOD if index else 0.0),
             PERIOD if index else FIRST_PERIOD, error) for index, error in enumerate(errors)]


def clock_source(schedule, vdd, inverted=True):
    """clk_src, which an inverter turns into clk: it falls on each rising clk edge (or rises, not inverted)."""
    high, low = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, high)]
    for rise, period, _ in schedule:
        fall = rise + period / 2
        points += [(rise - CLK_EDGE / 2, high), (rise + CLK_EDGE / 2, low),
                   (fall - CLK_EDGE / 2, low), (fall + CLK_EDGE / 2, high)]
    return spice_frame.pwl(points)


def tap_input(schedule, side, vdd, common=COMMON_WIDTH):
    """Active-low drive of one sense tap: a pulse after every rising edge."""
    points = [(0.0, vdd)]
    for rise, _, error in schedule:
        start = rise + PULSE_DELAY + (max(-error, 0.0) if side == "up" else max(error, 0.0))
        end = rise + PULSE_DELAY + abs(error) + common
        points += [(start, vdd), (start + TAP_EDGE, 0.0), (end, 0.0), (end + TAP_EDGE, vdd)]
    return spice_frame.pwl(points)


def staircase(schedule, values, settle=50e-12):
    """PWL that takes one value a cycle, stepping just after each rising clk edge."""
    if len(values) != len(schedule):
        raise BenchError(f"{len(values)} values for {len(schedule)} cycles")
    points = [(0.0, values[0])]
    for (rise, _, _), previous, value in zip(schedule[1:], values[:-1], values[1:]):
        points += [(rise + settle, previous), (rise + settle + 10e-12, value)]
    return spice_frame.pwl(points)


def flag_steps(span, copies, count):
    """vint of each of several copies over count cycles, interleaved steps across span."""
    if copies < 1 or count < 1:
        raise BenchError(f"no flag steps for {copies} copies of {count} cycles")
    values = np.linspace(span[0], span[1], copies * count)
    return [[float(value) for value in values[index::copies]] for index in range(copies)]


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
    if len(copy["errors"]) != len(schedule):
        raise BenchError(f"copy {tag} has {len(copy['errors'])} errors for {len(schedule)} cycles")
    own = [(rise, period, error) for (rise, period, _), error in zip(schedule, copy["errors"])]
    supply = f"vdd_{tag}"
    two = {"n": 2, "p": 2}
    delta = tap_shifts(tag, copy["seed"], fins, sigma_fin)
    common = COMMON_WIDTH * copy.get("width_scale", SCALE)
    lines = [
        f"* COPY {tag}",
        f"vdd_{tag} {supply} 0 {vdd}",
        f"vqn_up_{tag} qn_up_{tag} 0 {tap_input(own, 'up', vdd, common)}",
        f"vqn_dn_{tag} qn_dn_{tag} 0 {tap_input(own, 'dn', vdd, common)}",
        f"vvint_{tag} vint_{tag} 0 {copy.get('vint', '0.33')}",
        f"vpd_{tag} pd_{tag} 0 {copy.get('pd', '0')}",
    ]
    lines += inverter(f"tap_up_{tag}", f"qn_up_{tag}", f"up_{tag}", supply, fins, delta)
    lines += inverter(f"tap_dn_{tag}", f"qn_dn_{tag}", f"dn_{tag}", supply, fins, delta)
    # The taps also drive the pfd's own output stages. Left with the cell's pass
    # gates alone, they switched so fast at ff that the step collapsed there.
    for side in ("up", "dn"):
        lines += inverter(f"driver_{side}_{tag}", f"{side}_{tag}", f"driver_{side}_{tag}", supply, DRIVER_FINS)
        lines.append(f"Cdriver_{side}_{tag} driver_{side}_{tag} 0 1f")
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


def window_deck(env, title, copies, netlist_text, sigma_fin, schedule, stop, nets):
    """One transient of several copies on one clock and clear, each with its own taps and supply."""
    vdd = env["vdd"]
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
            texts, name, _ = seeded_cell(netlist_text, copy["seed"], sigma_fin)
            cells += texts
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
        vectors += [f"v(x{tag}.{node})" for node in nets]
        vectors += [f"v(inside_{tag})", f"v(vlow_{tag})", f"v(vhigh_{tag})", f"v(vint_{tag})", f"i(vdd_{tag})"]
    control = [
        f"tran 1p {stop:.6e} 0 {STEP}",
        f"wrdata {title}.txt " + " ".join(vectors),
    ]
    return spice_frame.deck(env, title, cells + [""] + body, control, klu=True, bench="lock_window")


def ramp_deck(env, title, ramps, netlist_text, sigma_fin, schedule):
    """Copies of each comparator, seeded as in their cells, whose inputs walk along their window lines."""
    vdd = env["vdd"]
    found = comparators(netlist_text)
    two = {"n": 2, "p": 2}
    body = [
        "* CLOCK",
        f"vclk clkw_src 0 {clock_source(schedule, vdd, inverted=False)}",
        f"vdd_ramp vdd_ramp 0 {vdd}",
        "",
    ]
    cells, vectors = [], []
    seeded = {}
    for ramp in ramps:
        instance, seed, tag = ramp["instance"], ramp["seed"], ramp["tag"]
        if seed is None:
            name = found[instance]["subcircuit"]
        else:
            if seed not in seeded:
                texts, _, renamed = seeded_cell(netlist_text, seed, sigma_fin)
                cells += texts[:-1]
                seeded[seed] = renamed
            name = seeded[seed][instance]
        names = ports(found[instance]["text"])
        wiring = []
        body.append(f"* RAMP {tag}")
        for port in names:
            if port == "clk":
                body += inverter(f"clk_{tag}", "clkw_src", f"clk_{tag}", "vdd_ramp", two)
                wiring.append(f"clk_{tag}")
            elif port == "q":
                body += inverter(f"load_{tag}", f"q_{tag}", f"load_{tag}", "vdd_ramp", {"n": 2, "p": 1})
                body.append(f"Cload_{tag} load_{tag} 0 1f")
                wiring.append(f"q_{tag}")
            elif port == "vdd":
                wiring.append("vdd_ramp")
            elif port == "vss":
                wiring.append("0")
            else:
                offset, slope = ramp["lines"][port]
                levels = [offset + slope * value for value in ramp["errors"]]
                body.append(f"v{port}_{tag} {port}_{tag} 0 {staircase(schedule, levels)}")
                wiring.append(f"{port}_{tag}")
        body.append(f"x{tag} {' '.join(wiring)} {name}")
        # The comparator evaluates from the start, so its cross-coupled pair starts on
        # the side of q. Left to the operating point it sat balanced at ff, and the
        # first steps collapsed as it resolved.
        high, low = (vdd, 0) if ramp["start_high"] else (0, vdd)
        body.append(f".ic v(q_{tag})={high} v(x{tag}.a)={low} v(x{tag}.b)={high}")
        body.append("")
        vectors.append(f"v(q_{tag})")
    body.append(".options abstol=1e-9")
    stop = schedule[-1][0] + PERIOD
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


def column(table, name):
    if name not in table:
        raise BenchError(f"the run holds no {name}")
    return table[name]


def window_reading(table, tag, schedule, vdd, nets):
    """One copy's window run: each comparator net before the last evaluation, the signal difference
    before every evaluation and at release, both comparator decisions and inside at the sample."""
    time = table["time"]
    decision = decision_time(schedule)
    reading = {"nets": {net: sample(time, column(table, f"v(x{tag}.{net})"), decision - 5e-12) for net in nets}}
    signal = column(table, f"v(x{tag}.sig_p)") - column(table, f"v(x{tag}.sig_n)")
    reading["signal"] = np.array([1e3 * sample(time, signal, rise + period / 2 - 5e-12)
                                  for rise, period, _ in schedule[1:SHORT + 1]])
    reading["after"] = np.array([1e3 * sample(time, signal, rise + period / 2 + EDGE_READ)
                                 for rise, period, _ in schedule[1:SHORT]])
    reading["start"] = 1e3 * sample(time, signal, schedule[1][0] + PULSE_DELAY - 10e-12)
    for node in ("pos_q", "neg_q"):
        reading[node] = sample(time, column(table, f"v(x{tag}.{node})"), decision + SETTLE) > vdd / 2
    reading["inside"] = sample(time, column(table, f"v(inside_{tag})"), decision + SETTLE) > vdd / 2
    return reading


def line_through(errors, values):
    """(offset, slope) of the straight line through two (error, value) points."""
    errors = measure._series("errors", errors)
    values = measure._series("values", values)
    if errors.size != 2 or values.size != 2:
        raise BenchError("a line takes exactly two points")
    if errors[0] == errors[1]:
        raise BenchError("a line needs two distinct errors")
    slope = (values[1] - values[0]) / (errors[1] - errors[0])
    return float(values[0] - slope * errors[0]), float(slope)


def trajectory(start, signal, errors):
    """Checked signal and errors of one window run, the signal before each pulse, and each pulse's chop phase."""
    signal = measure._series("signal", signal)
    errors = measure._series("errors", errors)
    start = measure._scalar("start", start)
    if signal.size != errors.size:
        raise BenchError("signal and errors differ in length")
    previous = np.concatenate([[start], signal[:-1]])
    return signal, errors, previous, np.arange(signal.size) % 2


def fit_gain(start, signal, errors, leak):
    """Gain and offsets of one trajectory at a known leak:
    S[j] - S[j-1] = -leak*S[j-1] + gain*error[j] + offset[phase]. Units: mV and ps."""
    leak = measure._scalar("leak", leak)
    signal, errors, previous, phase = trajectory(start, signal, errors)
    matrix = np.column_stack([errors, (phase == 0).astype(float), (phase == 1).astype(float)])
    if signal.size < 4 or np.linalg.matrix_rank(matrix) < 3:
        raise BenchError("the trajectory cannot separate gain and offsets (too few cycles or distinct errors)")
    target = signal - previous + leak * previous
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    return {"gain": float(solution[0]), "offset": solution[1:3],
            "residual_mv": float(np.sqrt(np.mean(residual ** 2)))}


def equivalent_error(errors, leak):
    """Constant error that ends a window of per-pulse errors at the same signal, given the leak a cycle."""
    errors = measure._series("errors", errors)
    leak = measure._scalar("leak", leak)
    weights = (1 - leak) ** np.arange(errors.size - 1, -1, -1)
    return float(np.sum(weights * errors) / np.sum(weights))


def seed_lines(nominal_lines, values, error, ratio):
    """(offset, slope) by port for a seed: its own values at one error, the nominal slopes times its gain ratio."""
    lines = {}
    for port, (_, slope) in nominal_lines.items():
        if port not in values:
            raise BenchError(f"no value for port {port}")
        lines[port] = (values[port] - ratio * slope * error, ratio * slope)
    return lines


def edge_loss(before, after):
    """Fraction of the signal lost across a falling edge, least squares over (before, after) pairs."""
    before = measure._series("before", before)
    after = measure._series("after", after)
    if before.size != after.size or before.size == 0:
        raise BenchError("the signal before and after the edges differ in count or are empty")
    power = float(np.sum(before ** 2))
    if power == 0:
        raise BenchError("no signal to read an edge loss from")
    return 1.0 - float(np.sum(before * after)) / power


def loss_weight(loss, pulses):
    """Mean weight at the decision of pulses 1 to pulses, where pulse j crosses pulses - j lossy edges."""
    loss = measure._scalar("loss", loss)
    if pulses < 1:
        raise BenchError(f"a window needs a pulse, got {pulses}")
    if not -1 < loss < 1:
        raise BenchError(f"an edge loss of {loss}")
    return float(np.mean((1 - loss) ** np.arange(pulses)))


def full_edge(compressed, signal_line, factor):
    """Error (ps) at which a full window gives the comparator the signal that the compressed window gives
    at its edge, from the seed's signal line (offset, slope) and the full window's weight against the
    compressed one's."""
    offset, slope = signal_line
    if slope <= 0 or factor <= 0:
        raise BenchError(f"a signal slope of {slope} mV/ps and a window weight of {factor}")
    return ((offset + slope * compressed) / factor - offset) / slope


def fit_leak(trajectories):
    """Least-squares fit of the signal difference over several window runs, cycle by cycle:
    S[j] - S[j-1] = -leak*S[j-1] + gain[phase]*error + offset[phase], the phase alternating from 0 on the
    first pulse of each run. trajectories holds (start, signal, errors) with the signal in mV and the
    error of each pulse in ps."""
    rows, targets = [], []
    for start, signal, error in trajectories:
        signal, error, previous, phase = trajectory(start, signal, error)
        rows.append(np.column_stack([-previous, error * (phase == 0), error * (phase == 1),
                                     (phase == 0).astype(float), (phase == 1).astype(float)]))
        targets.append(signal - previous)
    if not rows:
        raise BenchError("no trajectory to fit")
    matrix, target = np.vstack(rows), np.concatenate(targets)
    if matrix.shape[0] < 8:
        raise BenchError(f"need at least 8 cycles to fit, got {matrix.shape[0]}")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BenchError("the runs cannot separate leak, gain and offset (too few distinct errors)")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    return {"leak": float(solution[0]), "gain": solution[1:3], "offset": solution[3:5],
            "residual_mv": float(np.sqrt(np.mean(residual ** 2)))}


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
        raise BenchError(f"the decisions disagree with any single level ({low:.3f} on the low side, "
                         f"{high:.3f} on the high side)")
    return (low + high) / 2, high - low


def ramp_errors(center, sign):
    """Mean error (ps) of every cycle of a comparator ramp across center, from inside the window outwards."""
    return [center + sign * (RAMP_STEP_PS * max(index - 1, 0) - RAMP_HALF_PS) for index in range(RAMP_CYCLES)]


def crossing(lines):
    """Error where a comparator's two sides meet, from (offset, slope) by port: inp (and refp) on one
    side, inn (and refn) on the other."""
    if set(lines) not in ({"inp", "inn"}, {"inp", "refp", "inn", "refn"}):
        raise BenchError(f"a comparator with inputs {sorted(lines)}, expected inp and inn, or those and refp and refn")
    plus = [port for port in ("inp", "refp") if port in lines]
    minus = [port for port in ("inn", "refn") if port in lines]
    offset = sum(lines[port][0] for port in plus) - sum(lines[port][0] for port in minus)
    slope = sum(lines[port][1] for port in plus) - sum(lines[port][1] for port in minus)
    if slope == 0:
        raise BenchError("the comparator's input difference does not move with the error")
    return -offset / slope


def ramp_edge(table, tag, schedule, errors, sign, vdd):
    """Window edge (ps) where a comparator copy's decisions turn from inside to outside."""
    decisions = [sample(table["time"], column(table, f"v(q_{tag})"), rise + period / 2 + SETTLE) > vdd / 2
                 for rise, period, _ in schedule]
    level, _ = decision_level(errors[1:], decisions[1:], inside_below=sign > 0)
    return level


def agreement(reading, error, edges, tolerance=AGREE_PS):
    """Messages for every decision of a window run that contradicts the computed edges by more than tolerance."""
    problems = []
    for node, edge, inside in (("pos_q", edges["pos"], error < edges["pos"]),
                               ("neg_q", edges["neg"], error > edges["neg"])):
        if abs(error - edge) > tolerance and reading[node] != inside:
            problems.append(f"{node} is {int(reading[node])} at {error:+.2f} ps against an edge at {edge:+.3f} ps")
    expected = reading["pos_q"] and reading["neg_q"]
    if reading["inside"] != expected:
        problems.append(f"inside is {int(reading['inside'])} while pos_q and neg_q give {int(expected)}")
    return problems


def spread(edges, sign):
    """Outer (|mean| + 3 std) and inner (|mean| - 3 std) figure of signed edges, given the sign."""
    edges = measure._series("edges", edges)
    outer = measure.three_sigma(edges)
    inner = 2 * abs(float(np.mean(edges))) - outer
    return sign * outer, sign * inner


def flag_threshold(name, levels, flags, set_below):
    """vint threshold of a flag from its decisions: set below the threshold (set_below) or above it."""
    try:
        middle, _ = decision_level(levels, flags, set_below)
    except BenchError as error:
        raise BenchError(f"{name} flag: {error}") from None
    return middle


def seed_figures(edges):
    """Figures over the seeds from each seed's (pos, neg) edges, by seed number."""
    if len(edges) < 2:
        raise BenchError(f"need two or more seeds, got {len(edges)}")
    seeds = sorted(edges)
    high = np.array([edges[seed][0] for seed in seeds])
    low = np.array([edges[seed][1] for seed in seeds])
    if np.any(high <= 0) or np.any(low >= 0):
        raise BenchError("a seed's window does not hold zero error")
    figures = {}
    figures["lock_window_pos_ps"], figures["lock_window_pos_inner_ps"] = spread(high, 1.0)
    figures["lock_window_neg_ps"], figures["lock_window_neg_inner_ps"] = spread(low, -1.0)
    figures["lock_window_pos_worst_ps"] = float(np.max(high))
    figures["lock_window_pos_worst_seed"] = float(seeds[int(np.argmax(high))])
    figures["lock_window_pos_worst_inner_ps"] = float(np.min(high))
    figures["lock_window_neg_worst_ps"] = float(np.min(low))
    figures["lock_window_neg_worst_seed"] = float(seeds[int(np.argmin(low))])
    figures["lock_window_neg_worst_inner_ps"] = float(np.max(low))
    figures["lock_window_pos_sigma_ps"] = float(np.std(high, ddof=1))
    figures["lock_window_neg_sigma_ps"] = float(np.std(low, ddof=1))
    figures["seeds"] = float(len(seeds))
    return figures


# CASES

PD_TAIL = 1.2e-9  # run after power-down, the current read over the last PD_WINDOW
PD_WINDOW = 0.6e-9
SQUARES = {"square_up": (12.0, -2.0), "square_down": (-12.0, 2.0)}  # ps, first half then second
ZERO_MEAN = (6.0, -6.0)


def decision_time(schedule):
    """Falling clk edge of the last pulse's cycle, where the window is decided."""
    rise, period, _ = schedule[SHORT]
    return rise + period / 2


def stop_time(schedule):
    return decision_time(schedule) + SETTLE + 0.05e-9


def groups(items, count):
    size = -(-len(items) // count)
    return [items[start:start + size] for start in range(0, len(items), size)]


def case_copies(vdd, schedule):
    """The nominal copies: the square cases, whose mean errors also give the nominal lines, and a zero-mean
    case with power-down after its sample."""
    half = SHORT // 2
    sample_time = decision_time(schedule) + SETTLE
    low = flag_steps(VLOW_RANGE, 2, len(schedule))
    high = flag_steps(VHIGH_RANGE, 1, len(schedule))
    steps = {"square_up": ("vlow", low[0]), "zero_mean": ("vlow", low[1]), "square_down": ("vhigh", high[0])}
    copies = []
    for tag, (first, second) in list(SQUARES.items()) + [("zero_mean", ZERO_MEAN)]:
        errors = [0.0] + [first * SCALE * 1e-12] * half + [second * SCALE * 1e-12] * half + [0.0]
        flag, vint = steps[tag]
        copy = {"tag": tag, "seed": None, "errors": errors, "vint": staircase(schedule, vint), "steps": vint,
                "flag": flag}
        if tag == "zero_mean":
            copy["pd"] = spice_frame.pwl([(0, 0), (sample_time + 40e-12, 0), (sample_time + 50e-12, vdd)])
        copies.append(copy)
    return copies


def inside_at_sample(table, tag, schedule, vdd):
    return sample(table["time"], column(table, f"v(inside_{tag})"), decision_time(schedule) + SETTLE) > vdd / 2


def read_cases(tables, schedule, vdd):
    """Square and zero-mean figures, and the current in power-down, from the tables that hold each case."""
    for tag in list(SQUARES) + ["zero_mean"]:
        if tag not in tables:
            raise BenchError(f"no run holds the {tag} case")
    figures = {}
    square = [inside_at_sample(tables[tag], tag, schedule, vdd) for tag in SQUARES]
    figures["square_inside"] = float(any(square))
    table = tables["zero_mean"]
    figures["zero_mean_inside"] = float(inside_at_sample(table, "zero_mean", schedule, vdd))
    time = table["time"]
    end = time[-1]
    figures["pd_current_ua"] = 1e6 * measure.mean_power(time, -column(table, "i(vdd_zero_mean)"), 1.0,
                                                        end - PD_WINDOW, end)
    return figures


# STAGES

def copy_tag(seed):
    return f"s{seed}"


def seed_errors(seed):
    """Per-pulse errors (s) of a seed's window, cycle 0 and the sampling cycle at zero."""
    sign = 1.0 if seed % 2 == 0 else -1.0
    half = SHORT // 2
    first, second = (sign * value * SCALE * 1e-12 for value in SEED_HALVES_PS)
    return [0.0] + [first] * half + [second] * half + [0.0]


def pulse_errors(copy):
    """Per-pulse errors (ps) of a copy's window."""
    return np.array(copy["errors"][1:SHORT + 1]) * 1e12


def flag_decisions(table, tag, name, steps, schedule, vdd):
    """(vint, flag) of one copy at every evaluation up to the window's sample."""
    levels, decisions = [], []
    for (rise, period, _), level in zip(schedule[:SHORT + 1], steps):
        read = rise + period / 2 + SETTLE
        levels.append(level)
        decisions.append(sample(table["time"], column(table, f"v({name}_{tag})"), read) > vdd / 2)
    return levels, decisions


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
    found = comparators(netlist_text)
    inputs = {instance: {port: net for port, net in comparator["nets"].items()
                         if port not in ("clk", "q", "vdd", "vss")} for instance, comparator in found.items()}
    nets = sorted({"sig_p", "sig_n", "pos_q", "neg_q"} | {net for wired in inputs.values() for net in wired.values()})
    seeds = list(range(arguments.seeds))

    # WINDOW RUNS
    schedule = cycles([0.0] * (SHORT + 2))
    nominal_copies = case_copies(vdd, schedule)
    copies = nominal_copies + [{"tag": copy_tag(seed), "seed": seed, "errors": seed_errors(seed)} for seed in seeds]
    jobs = []
    for index, group in enumerate(groups(copies, WINDOW_DECKS)):
        title = f"window{index}"
        stop = stop_time(schedule) + (PD_TAIL if any("pd" in copy for copy in group) else 0.0)
        jobs.append((title, window_deck(env, title, group, netlist_text, sigma_fin, schedule, stop, nets), group))
    spice_frame.run_all(env, [(title, text) for title, text, _ in jobs], cpu)

    readings, tables, flags = {}, {}, {"vlow": ([], []), "vhigh": ([], [])}
    for title, _, group in jobs:
        table = read_run(env["folder"] / f"{title}.txt")
        for copy in group:
            tag = copy["tag"]
            readings[tag] = window_reading(table, tag, schedule, vdd, nets)
            tables[tag] = table
            if "flag" in copy:
                levels, decisions = flag_decisions(table, tag, copy["flag"], copy["steps"], schedule, vdd)
                flags[copy["flag"]][0].extend(levels)
                flags[copy["flag"]][1].extend(decisions)
    figures = read_cases(tables, schedule, vdd)
    figures["vlow_threshold_v"] = flag_threshold("vlow", *flags["vlow"], set_below=True)
    figures["vhigh_threshold_v"] = flag_threshold("vhigh", *flags["vhigh"], set_below=False)
    zero = tables["zero_mean"]
    figures["lock_detect_power_mw"] = 1e3 * measure.mean_power(zero["time"], -column(zero, "i(vdd_zero_mean)"), vdd,
                                                               schedule[1][0], schedule[SHORT][0])

    # LINES AND RAMPS
    # The square cases give the leak, the nominal gain and every port's slope,
    # each seed its own gain and its ports' values at its one error.
    squares = [copy for copy in nominal_copies if copy["tag"] in SQUARES]
    leak = fit_leak([(readings[copy["tag"]]["start"], readings[copy["tag"]]["signal"], pulse_errors(copy))
                     for copy in squares])
    nominal_gain = float(np.mean(leak["gain"]))
    square_errors = [equivalent_error(pulse_errors(copy), leak["leak"]) / SCALE for copy in squares]
    square_readings = [readings[copy["tag"]] for copy in squares]
    loss = edge_loss(np.concatenate([reading["signal"][:SHORT - 1] for reading in square_readings]),
                     np.concatenate([reading["after"] for reading in square_readings]))
    factor = loss_weight(loss, INTEGRATED) / loss_weight(loss, SHORT)
    nominal_signal = line_through(square_errors, [1e3 * (reading["nets"]["sig_p"] - reading["nets"]["sig_n"])
                                                  for reading in square_readings])
    signal_lines = {None: nominal_signal}
    ramp_schedule = cycles([0.0] * RAMP_CYCLES)
    ramps, fits, run_errors = [], {None: leak}, {}
    for seed in [None] + seeds:
        for instance, sign in (("Xpos", 1.0), ("Xneg", -1.0)):
            nominal_lines = {port: line_through(square_errors, [reading["nets"][net] for reading in square_readings])
                             for port, net in inputs[instance].items()}
            if seed is None:
                lines = nominal_lines
            else:
                reading = readings[copy_tag(seed)]
                pulses = np.array(seed_errors(seed)[1:SHORT + 1]) * 1e12
                fits[seed] = fit_gain(reading["start"], reading["signal"], pulses, leak["leak"])
                run_errors[seed] = equivalent_error(pulses, leak["leak"]) / SCALE
                values = {port: reading["nets"][net] for port, net in inputs[instance].items()}
                ratio = fits[seed]["gain"] / nominal_gain
                lines = seed_lines(nominal_lines, values, run_errors[seed], ratio)
                signal = 1e3 * (reading["nets"]["sig_p"] - reading["nets"]["sig_n"])
                signal_lines[seed] = seed_lines({"s": nominal_signal}, {"s": signal}, run_errors[seed], ratio)["s"]
            ramps.append({"instance": instance, "seed": seed, "sign": sign, "lines": lines,
                          "tag": f"{instance.lower()}_{'nom' if seed is None else f's{seed}'}",
                          "errors": ramp_errors(crossing(lines), sign), "start_high": True})
    spice_frame.run_all(env, [("ramps", ramp_deck(env, "ramps", ramps, netlist_text, sigma_fin, ramp_schedule))], cpu)
    table = read_run(env["folder"] / "ramps.txt")

    edges, compressed, problems = {}, {}, []
    for seed in [None] + seeds:
        found_edges = {}
        for ramp in ramps:
            if ramp["seed"] == seed:
                key = "pos" if ramp["instance"] == "Xpos" else "neg"
                found_edges[key] = ramp_edge(table, ramp["tag"], ramp_schedule, ramp["errors"], ramp["sign"], vdd)
        checks = zip(SQUARES, square_errors) if seed is None else [(copy_tag(seed), run_errors[seed])]
        for tag, error in checks:
            problems += [f"copy {tag}: {text}" for text in agreement(readings[tag], error, found_edges)]
        edges[seed] = tuple(full_edge(found_edges[key], signal_lines[seed], factor) for key in ("pos", "neg"))
        compressed[seed] = (found_edges["pos"], found_edges["neg"])
    if problems:
        raise BenchError("the cell's decisions disagree with the computed edges: " + "; ".join(problems))

    nominal = edges.pop(None)
    figures.update(seed_figures(edges))
    figures["lock_window_pos_nominal_ps"] = nominal[0]
    figures["lock_window_neg_nominal_ps"] = nominal[1]
    figures["lock_window_pos_compressed_nominal_ps"] = compressed[None][0]
    figures["lock_window_neg_compressed_nominal_ps"] = compressed[None][1]
    figures["lock_window_edge_loss_pct"] = 100 * loss
    figures["lock_window_full_weight"] = factor
    figures["lock_window_gain_mv_ps"] = nominal_gain * INTEGRATED
    figures["lock_window_gain_spread_pct"] = 100 * float(np.std([fits[seed]["gain"] for seed in seeds], ddof=1)) / nominal_gain
    figures["lock_window_compressed_leak_pct"] = 100 * leak["leak"]
    figures["lock_window_fit_residual_mv"] = max(fit["residual_mv"] for fit in fits.values())

    with open(env["folder"] / "lock_window_seeds.txt", "w") as handle:
        handle.write("seed pos_ps neg_ps compressed_pos_ps compressed_neg_ps gain_mv_ps run_error_ps\n")
        handle.write(f"nominal {nominal[0]:.4f} {nominal[1]:.4f} {compressed[None][0]:.4f} {compressed[None][1]:.4f} "
                     f"{nominal_gain * INTEGRATED:.4f} -\n")
        for seed, (high, low) in sorted(edges.items()):
            handle.write(f"{seed} {high:.4f} {low:.4f} {compressed[seed][0]:.4f} {compressed[seed][1]:.4f} "
                         f"{fits[seed]['gain'] * INTEGRATED:.4f} {run_errors[seed]:.4f}\n")
    spice_frame.print_figures(figures)
    print(f"lock_window_cpu_s = {sum(cpu.values()):.1f}")


if __name__ == "__main__":
    spice_frame.run_main(main, "lock_window")
