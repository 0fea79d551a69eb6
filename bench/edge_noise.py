import itertools
import math
import pathlib
import re

import numpy as np

import measure
import spice_frame
from spice_frame import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONTEXT = {"f0": 5.0e9, "f_ref": 312.5e6, "n": 16}

# KICKS
# Each kick is a 1 ps current pulse of 0.05 fC. A kick run restarts from the
# reference state a little ahead of its kicks, so a run lasts under 100 ps
# even where the edges repeat every 3.2 ns (fb).
KICK_CHARGE = 0.05e-15
KICK_WIDTH = 1e-12
KICK_RAMP = 0.2e-12
# offsets from a node's mid-rail crossing, in units of its 20-80 % edge time
OFFSETS = (-1.2, -0.6, 0.0, 0.6, 1.2)
SMOOTH_OFFSETS = (-1.0, 0.0, 1.0)
LINEARITY = 0.5  # charge ratio of the optional check kick
LEAD = 8e-12  # restart ahead of the first kick
TAIL = 25e-12  # run on after the last output edge

# NOISE FIT
NOISE_SWEEP = "dec 1 1e3 1e10"
FIT_RANGE = (1e3, 1e10)

# A white level above this points to an ill-conditioned operating point, not to devices.
NOISE_LIMIT = 1e-18

STEP = "1p"
TRIM_CODE = 16  # dcc mid code
DIVIDER_CODES = {"p3": 1, "p2": 0, "p1": 0, "p0": 0, "s": 0}  # N = 16
# The detector resets after every event, so its events repeat at 2 GHz
# rather than at the reference rate to save run time.
DETECTOR_PERIOD = 500e-12
DETECTOR_HIGH = 200e-12
INPUT_EDGE = 15e-12


class Path:
    """One switching path: its subcircuit, sources, kicked nodes and the edges they move."""

    def __init__(self, name, output, kicked, subckt, sources, ports, settle, span, uic=False, smooth=()):
        self.name = name
        self.output = output  # node and direction of each measured edge, by group
        self.kicked = kicked  # node: (group, direction)
        self.subckt = subckt
        self.sources = sources
        self.ports = ports
        self.settle = settle  # the measured edges come after this time of the reference run
        self.span = span  # length of the reference run after settle
        self.uic = uic
        self.smooth = smooth  # kicked nodes that take SMOOTH_OFFSETS
        stray = [node for node in smooth if node not in kicked]
        if stray:
            raise BenchError(f"{name}: {stray[0]} takes smooth offsets but is not kicked")


# PATH CIRCUITS

def inverter(name, gate, out, fins_p, fins_n, supply="vdd", vt="lvt"):
    return [f"N{name}_p {out} {gate} {supply} {supply} pmos_{vt} l=20n nfin={fins_p}",
            f"N{name}_n {out} {gate} vss vss nmos_{vt} l=20n nfin={fins_n}"]


def output_path(vdd, f0):
    period = 1 / f0
    edge = INPUT_EDGE
    width = 0.5 * period - edge
    subckt = [
        ".subckt output_path src srcb trim4 trim3 trim2 trim1 trim0 vdd vss",
        *inverter("tap", "src", "in", 2, 2),
        *inverter("tapb", "srcb", "inb", 2, 2),
        "xdcc in inb trim4 trim3 trim2 trim1 trim0 out outb vdd vss dcc",
        "xbuf out clk vdd vss quad_buffer",
        "xbufb outb clkb vdd vss quad_buffer",
        "xload clk vdd vss mux_load",
        "xloadb clkb vdd vss mux_load",
        ".ends",
    ]
    # The stand-ins invert, so each source falls where its tap rises (as in duty_path.sp).
    sources = [
        f"vsrc src 0 pulse(0 {vdd:.6g} {0.5 * period - edge / 2:.6e} {edge:.3e} {edge:.3e} {width:.6e} {period:.6e})",
        f"vsrcb srcb 0 pulse(0 {vdd:.6g} {period - edge / 2:.6e} {edge:.3e} {edge:.3e} {width:.6e} {period:.6e})",
    ]
    sources += [f"vtrim{bit} trim{bit} 0 {vdd * ((TRIM_CODE >> bit) & 1):.6g}" for bit in range(5)]
    ports = "src srcb trim4 trim3 trim2 trim1 trim0 vdd 0"
    # The rising clk edge, on the five nodes of largest h in a run with all
    # ten dcc and buffer nodes kicked: clk, the two dcc inputs, the dcc
    # pre-driver of the rising side and the buffer's first stage. The others
    # (slow_a, slow_b, pre_b, out, outb) peaked at 2.1 ps/fC or less at tt.
    kicked = {
        "xdcc.in_a": ("clk", "fall"), "xdcc.inb_a": ("clk", "rise"), "xdcc.pre_a": ("clk", "rise"),
        "xbuf.mid": ("clk", "fall"), "clk": ("clk", "rise"),
    }
    return Path("output", {"clk": ("clk", "rise")}, kicked, subckt, sources, ports,
                settle=2 * period, span=0.5 * period)


def divider_path(vdd, f0):
    period = 1 / f0
    edge = INPUT_EDGE
    release = 3 * period
    codes = " ".join(DIVIDER_CODES)
    subckt = [
        f".subckt divider_path source rstb {codes} vdd vss",
        *inverter("source", "source", "source_b", 2, 2),
        *inverter("ring", "source_b", "ring", 2, 2),
        "xprescaler ring mc div vdd vss prescaler",
        f"xcounter div {codes} rstb mc fb vdd vss counter",
        *inverter("load", "fb", "load_out", 1, 2),
        "Cw_load_out load_out vss {cwire}",
        ".ends",
    ]
    sources = [
        f"vsource source 0 pulse(0 {vdd:.6g} {period / 2:.6e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})",
        f"vrstb rstb 0 pwl(0 0 {release:.6e} 0 {release + edge:.6e} {vdd:.6g})",
    ]
    sources += [f"v{name} {name} 0 {vdd * bit:.6g}" for name, bit in DIVIDER_CODES.items()]
    ports = f"source rstb {codes} vdd 0"
    # The nodes that set the fb edge: the counter's last stage (j3_n), its fb
    # driver (fb_a, fb_b) and fb, the prescaler output div that clocks it and
    # the prescaler latch node a that drives div. The other prescaler nodes (ckb, clk) had under 13 ps/fC
    # at tt against 65 ps/fC on j3_n. h changes slowly on the prescaler nodes,
    # so they take three offsets.
    kicked = {"xprescaler.a": ("fb", "fall"), "div": ("fb", "rise"), "xcounter.j3_n": ("fb", "fall"),
              "xcounter.fb_a": ("fb", "rise"), "xcounter.fb_b": ("fb", "fall"), "fb": ("fb", "rise")}
    # The first fb edge comes 13 input cycles after the release. Its path from
    # div to fb is the one of every later edge, so the reference run stops there.
    return Path("divider", {"fb": ("fb", "rise")}, kicked, subckt, sources, ports,
                settle=release + 13 * period, span=1.5 * period, uic=True, smooth=("xprescaler.a", "div"))


def detector_path(vdd):
    period = DETECTOR_PERIOD
    edge = INPUT_EDGE
    subckt = [
        ".subckt detector_path ref_src fb_src vdd vss",
        *inverter("ref_in", "ref_src", "ref", 2, 2),
        *inverter("fb_in", "fb_src", "fb", 2, 2),
        "xpfd ref fb vdd up upb dn dnb sense_up sense_dn vdd vss pfd",
        # Pump gate loads: the integral pump's switches and dummies and the
        # proportional pump's first driver stage, with their drains on the rails.
        "Nint_up vdd up vdd vdd pmos_slvt l=20n nfin=16",
        "Nint_upb vdd upb vdd vdd pmos_slvt l=20n nfin=16",
        "Nint_dn vss dn vss vss nmos_slvt l=20n nfin=16",
        "Nint_dnb vss dnb vss vss nmos_slvt l=20n nfin=16",
        *inverter("prop_up", "up", "prop_up", 5, 8),
        *inverter("prop_upb", "upb", "prop_upb", 12, 4),
        *inverter("prop_dn", "dn", "prop_dn", 4, 14),
        *inverter("prop_dnb", "dnb", "prop_dnb", 7, 7),
        *[f"Cw_{node} {node} vss {{cwire}}" for node in ("prop_up", "prop_upb", "prop_dn", "prop_dnb")],
        ".ends",
    ]
    # Both inputs rise together, as in lock. The stand-ins invert the sources.
    pulse = f"pulse({vdd:.6g} 0 {period / 2:.6e} {edge:.3e} {edge:.3e} {DETECTOR_HIGH - edge:.6e} {period:.6e})"
    sources = [f"vref_src ref_src 0 {pulse}", f"vfb_src fb_src 0 {pulse}"]
    ports = "ref_src fb_src vdd 0"
    # up and dn rise apart until the reset, so a run kicks one node on each
    # side. The flop output and the two nodes of the pass gate on each side
    # peaked at 24 to 43 ps/fC at tt, and the input buffer's output is taken with
    # them. The drivers (up_c, up, dn_c, dn) stayed under 10 ps/fC.
    kicked = {
        "xpfd.ref_in": ("up", "rise"), "xpfd.qn_ref": ("up", "fall"), "sense_up": ("up", "rise"),
        "xpfd.up_b": ("up", "rise"),
        "xpfd.fb_in": ("dn", "rise"), "xpfd.qn_fb": ("dn", "fall"), "sense_dn": ("dn", "rise"),
        "xpfd.dn_b": ("dn", "rise"),
    }
    return Path("detector", {"up": ("up", "rise"), "dn": ("dn", "rise")}, kicked, subckt, sources, ports,
                settle=2 * period, span=0.8 * period)


def paths(env, context):
    vdd = env["vdd"]
    found = [output_path(vdd, context["f0"]), divider_path(vdd, context["f0"]), detector_path(vdd)]
    for path in found:
        path.sources.insert(0, f"vdd vdd 0 {vdd:.6g}")
    return found


# NETLIST NODES

# nodes of an element by its first letter; a subcircuit call takes all but its last field
TERMINALS = {"n": 4, "m": 4, "c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "e": 4, "g": 4, "h": 2, "f": 2}


def netlist_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and element lines of every subcircuit in a netlist, by name."""
    found = {}
    current = None
    for line in netlist_lines(text):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {fields[1]} opens inside {current}")
            current = fields[1]
            found[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0].startswith(".ends"):
            current = None
        elif current is not None and not fields[0].startswith("."):
            found[current][1].append(fields)
    return found


def element_nodes(fields):
    kind = fields[0][0]
    if kind == "x":
        return [field for field in fields[1:-1] if "=" not in field], fields[-1]
    if kind not in TERMINALS:
        raise BenchError(f"element {fields[0]} is of no known kind")
    if len(fields) < TERMINALS[kind] + 1:
        raise BenchError(f"element {fields[0]} has too few fields")
    return fields[1:TERMINALS[kind] + 1], None


def internal_nodes(cells, name, prefix=""):
    if name not in cells:
        raise BenchError(f"no subcircuit {name} in the netlist")
    ports, elements = cells[name]
    nodes = []
    for fields in elements:
        connected, child = element_nodes(fields)
        nodes += [prefix + node for node in connected if node not in ports and node != "0"]
        if child is not None:
            nodes += internal_nodes(cells, child, f"{prefix}{fields[0]}.")
    return list(dict.fromkeys(nodes))


def path_nodes(env, path):
    """Every node inside the path's subcircuit, as ngspice names it below xpath."""
    texts = [pathlib.Path(name).read_text() for name in [env["netlist"], *includes()]]
    cells = subcircuits("\n".join(texts + path.subckt))
    nodes = internal_nodes(cells, f"{path.name}_path")
    missing = [node for node in list(path.kicked) + [node for node, _ in path.output.values()] if node not in nodes]
    if missing:
        raise BenchError(f"{path.name}: {missing[0]} is no node of the path")
    labels = [label(node) for node in nodes]
    if len(set(labels)) != len(labels):
        raise BenchError(f"{path.name}: two nodes share a source label")
    return nodes


def label(node):
    return node.replace(".", "_")


# DECKS

def includes():
    return [str(ROOT / "bench" / "mux_load.sp")]


def path_body(path, sources):
    return ["* PATH", *path.subckt, "", "* SOURCES", *sources, "", f"xpath {path.ports} {path.name}_path"]


def reference_deck(env, path):
    saved = [f"v(xpath.{node})" for node in path_nodes(env, path)]
    control = [f"save {' '.join(saved)}",
               f"tran {STEP} {path.settle + path.span:.6e} 0 {STEP}" + (" uic" if path.uic else ""),
               f"wrdata {path.name}_reference.txt {' '.join(saved)}"]
    return spice_frame.deck(env, f"edge noise {path.name} reference", path_body(path, path.sources), control,
                           bench="loop_model", includes=includes())


def offsets(path, node):
    return SMOOTH_OFFSETS if node in path.smooth else OFFSETS


def kick_runs(path, linearity=False):
    """Kicks of each run as (node, offset index, charge): none, a quiet one, then both signs at each node and offset."""
    first = next(iter(path.kicked))
    runs = [[], [(first, len(offsets(path, first)) // 2, 0.0)]]
    for sign in (1, -1):
        jobs = {group: [(node, index, sign * KICK_CHARGE) for node, (owner, _) in path.kicked.items()
                        if owner == group for index in range(len(offsets(path, node)))] for group in path.output}
        for kicks in itertools.zip_longest(*jobs.values()):
            runs.append([kick for kick in kicks if kick is not None])
    if linearity:
        runs.append([(first, len(offsets(path, first)) // 2, LINEARITY * KICK_CHARGE)])
    return runs


def kick_center(path, info, node, index):
    transition, width = info["nodes"][node]
    return transition + offsets(path, node)[index] * width


def kick_pulse(start, level):
    return f"0 {level:.6g} {start:.6e} {KICK_RAMP:.3e} {KICK_RAMP:.3e} {KICK_WIDTH - 2 * KICK_RAMP:.3e} 1"


def shifted(source, start):
    """A source as seen from a restart at time start."""
    match = re.search(r"(pulse|pwl)\((.*)\)$", source)
    if not match:
        return source
    try:
        fields = [spice_frame.spice_number(field) for field in match.group(2).split()]
    except (BenchError, ValueError):
        raise BenchError(f"cannot read the source {source!r}") from None
    if match.group(1) == "pulse":
        if len(fields) != 7:
            raise BenchError(f"a pulse source needs seven fields: {source!r}")
        first, second, delay, rise, fall, width, period = fields
        delay = (delay - start) % period - period
        text = f"pulse({first:.6g} {second:.6g} {delay:.6e} {rise:.6e} {fall:.6e} {width:.6e} {period:.6e})"
    else:
        times, values = np.array(fields[0::2]), np.array(fields[1::2])
        if times.size != values.size or times.size < 2:
            raise BenchError(f"a pwl source needs pairs of time and value: {source!r}")
        later = times > start
        points = [(0.0, float(np.interp(start, times, values)))] + list(zip(times[later] - start, values[later]))
        text = spice_frame.pwl(points)
    return source[:match.start()] + text


def kick_deck(env, path, info, linearity=False):
    start = info["start"]
    # An idle kick source waits past the end of the run, so that its
    # breakpoints do not crowd the time grid of the other runs.
    idle = kick_pulse(1.0, 0)
    kicks = [f"ikick_{label(node)} 0 xpath.{node} pulse({idle})" for node in path.kicked]
    state = [f"v(xpath.{node})={value:.6g}" for node, value in info["state"].items()]
    initial = [".ic " + " ".join(state[:8])] + ["+ " + " ".join(state[first:first + 8])
                                                for first in range(8, len(state), 8)]
    body = [*path_body(path, [shifted(source, start) for source in path.sources]), "", "* KICKS", *kicks, "",
            "* RESTART", *initial]
    outputs = " ".join(f"v(xpath.{node})" for node in sorted({node for node, _ in path.output.values()}))
    # The restart leaves out uic, so the first operating point holds the
    # nodes at their .ic values and settles the devices' internal nodes. With
    # uic these start at 0 and moved clk by 3 ps at tt.
    control = []
    for number, run in enumerate(kick_runs(path, linearity)):
        for node, index, charge in run:
            begin = kick_center(path, info, node, index) - KICK_WIDTH / 2 - start
            level = charge / (KICK_WIDTH - KICK_RAMP)
            control.append(f"alter @ikick_{label(node)}[pulse] = [ {kick_pulse(begin, level)} ]")
        control += [f"tran {STEP} {info['stop'] - start:.6e} 0 {STEP}",
                    f"wrdata {path.name}_kick{number}.txt {outputs}", "destroy all"]
        control += [f"alter @ikick_{label(node)}[pulse] = [ {idle} ]" for node, _, _ in run]
    return spice_frame.deck(env, f"edge noise {path.name} kicks", body, control, bench="loop_model",
                           includes=includes())


def held(source):
    """A pulse source at 0 and a pwl source at its last value, for the operating points."""
    match = re.search(r"(pulse|pwl)\((.*)\)$", source)
    if not match:
        return source
    level = match.group(2).split()[-1] if match.group(1) == "pwl" else "0"
    return source[:match.start()] + level


def noise_deck(env, path, info):
    """Noise into each kicked node at every kick offset, with every node of the path held at its bias."""
    # A node left free with all its devices off makes the noise solution nearly
    # singular, so every node is held, and each kicked node through a 0 V sense
    # source. The noise read there is then that of the devices on the node.
    nodes = path_nodes(env, path)
    force = []
    for node in nodes:
        name = label(node)
        if node in path.kicked:
            force += [f"vs_{name} xpath.{node} f_{name} 0", f"vf_{name} f_{name} 0 0",
                      f"h_{name} o_{name} 0 vs_{name} 1"]
        else:
            force.append(f"vf_{name} xpath.{node} 0 0")
    body = [*path_body(path, [held(line) for line in path.sources]), "", "* HELD NODES", *force, "",
            "* NOISE INPUT", "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
    control = []
    run = 0
    for node in path.kicked:
        for index in range(len(offsets(path, node))):
            values = info["bias"][node][index]
            control += [f"alter vf_{label(name)} dc = {values[name]:.6g}" for name in nodes]
            control += [f"noise v(o_{label(node)}) vnin {NOISE_SWEEP}",
                        f"echo noise_{label(node)}_{index} = $&noise{2 * run + 1}.onoise_spectrum"]
            run += 1
    control.append("echo noise_frequency = $&noise1.frequency")
    return spice_frame.deck(env, f"edge noise {path.name} noise", body, control, klu=False, bench="loop_model",
                           includes=includes())


def decks(env, context):
    """Reference runs first; with context["reference"] (from read_reference) the kick and noise decks."""
    if "reference" not in context:
        return [(f"{path.name}_reference", reference_deck(env, path)) for path in paths(env, context)]
    jobs = []
    for path in paths(env, context):
        info = context["reference"][path.name]
        jobs.append((f"{path.name}_kicks", kick_deck(env, path, info, context.get("linearity", False))))
        jobs.append((f"{path.name}_noise", noise_deck(env, path, info)))
    return jobs


# READING

SEARCH = 80e-12  # a kicked node switches at most this long before its output edge
RESTART_LIMIT = 0.5e-12
SHIFT_WINDOW = 20e-12


def table(path):
    try:
        return measure.read_table(path)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def column(table, name):
    if name not in table:
        raise BenchError(f"the waveform holds no {name}")
    return table[name]


def nearest(times, target, window):
    if times.size == 0:
        raise BenchError(f"no edge near {target * 1e9:.4f} ns")
    index = int(np.argmin(np.abs(times - target)))
    if abs(times[index] - target) > window:
        raise BenchError(f"no edge within {window * 1e12:.1f} ps of {target * 1e9:.4f} ns")
    return float(times[index])


def edge_shift(time, value, level, direction, expected, window):
    """Time of the edge nearest expected less expected, in s."""
    return nearest(measure.crossings(time, value, level, direction), expected, window) - expected


def edge_width(time, value, vdd, direction, edge):
    """20-80 % time of the edge of value through mid-rail nearest edge."""
    low = measure.crossings(time, value, 0.2 * vdd, direction)
    high = measure.crossings(time, value, 0.8 * vdd, direction)
    first, second = (low, high) if direction == "rise" else (high, low)
    start = first[first <= edge]
    stop = second[second >= edge]
    if not start.size or not stop.size:
        raise BenchError(f"an edge at {edge * 1e9:.4f} ns does not span 20 to 80 % of the supply")
    return float(stop[0] - start[-1])


def read_reference(env, context):
    """Edge times, node transitions, bias values and restart state of every path from the reference runs."""
    result = {}
    vdd = env["vdd"]
    for path in paths(env, context):
        waveform = table(env["folder"] / f"{path.name}_reference.txt")
        time = waveform["time"]
        nodes = path_nodes(env, path)
        values = {node: column(waveform, f"v(xpath.{node})") for node in nodes}
        edges = {}
        for node, direction in path.output.values():
            found = measure.crossings(time, values[node], vdd / 2, direction)
            found = found[found >= path.settle]
            if not found.size:
                raise BenchError(f"{path.name}: no {direction} edge of {node} after {path.settle * 1e9:.3f} ns")
            edges[node] = float(found[0])
        info = {"edges": edges, "nodes": {}, "bias": {}}
        for node, (group, direction) in path.kicked.items():
            edge = edges[path.output[group][0]]
            crossings = measure.crossings(time, values[node], vdd / 2, direction)
            crossings = crossings[(crossings > edge - SEARCH) & (crossings < edge + 5e-12)]
            if not crossings.size:
                raise BenchError(f"{path.name}: {node} has no {direction} edge before its output edge")
            transition = float(crossings[-1])
            width = max(edge_width(time, values[node], vdd, direction, transition), 2e-12)
            info["nodes"][node] = (transition, width)
            info["bias"][node] = [{name: float(np.interp(kick_center(path, info, node, index), time, values[name]))
                                   for name in nodes} for index in range(len(offsets(path, node)))]
        centers = [kick_center(path, info, node, index) for node in path.kicked
                   for index in range(len(offsets(path, node)))]
        start = min(centers) - KICK_WIDTH / 2 - LEAD
        stop = max(edges.values()) + TAIL
        if start <= 0 or stop > time[-1]:
            raise BenchError(f"{path.name}: the kick runs fall outside the reference run")
        info["start"], info["stop"] = start, stop
        info["state"] = {node: float(np.interp(start, time, values[node])) for node in nodes}
        result[path.name] = info
    return result


def sensitivities(env, context, reference):
    """h in s/C by path and node over the node's offsets, the half-kick ratios, restart errors and quiet shifts."""
    vdd = env["vdd"]
    result, linearity, restart, quiet = {}, {}, {}, {}
    for path in paths(env, context):
        info = reference[path.name]
        runs = kick_runs(path, context.get("linearity", False))
        waveforms = [table(env["folder"] / f"{path.name}_kick{number}.txt") for number in range(len(runs))]
        base = {}
        for group, (node, direction) in path.output.items():
            wave = waveforms[0]
            expected = info["edges"][node] - info["start"]
            base[group] = expected + edge_shift(wave["time"], column(wave, f"v(xpath.{node})"), vdd / 2, direction,
                                                expected, SHIFT_WINDOW)
        restart[path.name] = max(abs(base[group] + info["start"] - info["edges"][node])
                                 for group, (node, _) in path.output.items())
        if restart[path.name] > RESTART_LIMIT:
            raise BenchError(f"{path.name}: the unkicked restart moves the output edge by "
                             f"{restart[path.name] * 1e12:.2f} ps")
        shifts = {}
        half = None
        for wave, run in zip(waveforms[1:], runs[1:]):
            for node, index, charge in run:
                group = path.kicked[node][0]
                output, direction = path.output[group]
                shift = edge_shift(wave["time"], column(wave, f"v(xpath.{output})"), vdd / 2, direction,
                                   base[group], SHIFT_WINDOW)
                if charge == 0:
                    quiet[path.name] = abs(shift)
                elif abs(charge) == KICK_CHARGE:
                    shifts[node, index, charge > 0] = shift
                else:
                    half = (node, index, shift)
        missing = [(node, index) for node in path.kicked for index in range(len(offsets(path, node)))
                   for sign in (True, False) if (node, index, sign) not in shifts]
        if missing:
            raise BenchError(f"{path.name}: the kick on {missing[0][0]} at offset {missing[0][1]} was not read")
        # The two signs share their breakpoints, so half their difference
        # drops the shift that the time grid alone makes (the quiet shift).
        result[path.name] = {node: np.array([(shifts[node, index, True] - shifts[node, index, False])
                                             / (2 * KICK_CHARGE) for index in range(len(offsets(path, node)))])
                             for node in path.kicked}
        if half is not None:
            node, index, shift = half
            full = result[path.name][node][index] * KICK_CHARGE
            if full == 0:
                raise BenchError(f"{path.name}: the kick on {node} moved no edge")
            linearity[path.name] = shift / full
    return result, linearity, restart, quiet


def noise_values(text, name):
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the noise log holds {len(found)} lines for {name}, expected one")
    try:
        values = np.array([float(field) for field in found[0].split()])
    except ValueError:
        raise BenchError(f"{name}: {found[0]!r} is not a list of numbers") from None
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise BenchError(f"{name}: {values.size} values, or some not finite")
    return values


def fit_noise(frequency, density):
    """White level W and flicker coefficient K of a one-sided PSD W + K/f, fit on relative error."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 3:
        raise BenchError("a noise fit needs matching frequency and density, three points or more")
    if np.any(density <= 0) or np.any(frequency <= 0):
        raise BenchError("a noise density or frequency is not positive")
    design = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(density), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def read_noise(env, path):
    """White and flicker coefficients by kicked node, arrays over the node's offsets."""
    log = env["folder"] / f"{path.name}_noise.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"{log}: cannot read ({error})") from None
    frequency = noise_values(text, "noise_frequency")
    keep = (frequency >= FIT_RANGE[0]) & (frequency <= FIT_RANGE[1])
    result = {}
    for node in path.kicked:
        white, flicker = [], []
        for index in range(len(offsets(path, node))):
            name = f"noise_{label(node)}_{index}"
            amplitude = noise_values(text, name)
            if amplitude.size != frequency.size:
                raise BenchError(f"{name} has {amplitude.size} points, the sweep {frequency.size}")
            coefficients = fit_noise(frequency[keep], amplitude[keep] ** 2)
            if coefficients[0] > NOISE_LIMIT:
                raise BenchError(f"{path.name}: the noise into {node} at offset {index} is "
                                 f"{coefficients[0]:.3g} A^2/Hz, not a device level")
            white.append(coefficients[0])
            flicker.append(coefficients[1])
        result[node] = (np.array(white), np.array(flicker))
    return result


def edge_variance(h, white, spacing):
    """White variance of one edge, sum over nodes of the integral of h^2 S/2 with one-sided S, in s^2."""
    total = 0.0
    for node in h:
        total += float(np.sum(np.asarray(h[node]) ** 2 * np.asarray(white[node]) / 2) * spacing[node])
    return total


def flicker_coefficient(h, flicker, spacing):
    """F of the one-sided timing PSD F/f, sum over nodes of (integral of h sqrt(K))^2, in s^2."""
    total = 0.0
    for node in h:
        total += float(np.sum(np.asarray(h[node]) * np.sqrt(np.asarray(flicker[node]))) * spacing[node]) ** 2
    return total


def white_level(variance, rate):
    """One-sided white timing PSD in s^2/Hz of edges with this variance at this rate."""
    if rate <= 0 or variance < 0:
        raise BenchError(f"no white level from variance {variance} at rate {rate}")
    return 2 * variance / rate


def read(env, context):
    reference = context.get("reference") or read_reference(env, context)
    h, linearity, restart, quiet = sensitivities(env, context, reference)
    figures = {}
    sources = []
    for path in paths(env, context):
        info = reference[path.name]
        spacing = {node: (offsets(path, node)[1] - offsets(path, node)[0]) * info["nodes"][node][1]
                   for node in path.kicked}
        noise = read_noise(env, path)
        white = {node: noise[node][0] for node in path.kicked}
        flicker = {node: noise[node][1] for node in path.kicked}
        variance = edge_variance(h[path.name], white, spacing)
        coefficient = flicker_coefficient(h[path.name], flicker, spacing)
        if path.name == "output":
            source = {"name": "edge_output", "block": "dcc and quad buffer", "kind": "output_time",
                      "white": white_level(variance, context["f0"]), "flicker": coefficient}
        else:
            block = "prescaler and counter" if path.name == "divider" else "detector"
            source = {"name": f"edge_{path.name}", "block": block, "kind": "input_time",
                      "white": white_level(variance, context["f_ref"]), "flicker": coefficient}
        sources.append(source)
        figures[f"{path.name}_sigma_fs"] = 1e15 * math.sqrt(variance)
        figures[f"{path.name}_flicker_s2"] = coefficient
        for node in path.kicked:
            figures[f"{path.name}_peak_h_ps_per_fc_{label(node)}"] = 1e-3 * float(np.max(np.abs(h[path.name][node])))
            figures[f"{path.name}_peak_white_a2_per_hz_{label(node)}"] = float(np.max(white[node]))
        figures[f"{path.name}_restart_error_fs"] = 1e15 * restart[path.name]
        figures[f"{path.name}_quiet_shift_fs"] = 1e15 * quiet[path.name]
    for name, ratio in linearity.items():
        figures[f"{name}_half_kick_ratio"] = ratio
    return {"sources": sources, "figures": figures}


# CLI

def measure_corner(env, context, cpu=None, linearity=False):
    """Both stages of runs and the figures, with the CPU seconds of each deck added to cpu."""
    cpu = {} if cpu is None else cpu
    context = dict(context, linearity=linearity)
    context.pop("reference", None)
    spice_frame.run_all(env, decks(env, context), cpu)
    context["reference"] = read_reference(env, context)
    spice_frame.run_all(env, decks(env, context), cpu)
    return read(env, context), cpu


def main():
    parser = spice_frame.hand_parser("device noise to edge time in the divider, detector and output path", "edge_noise")
    parser.add_argument("--linearity", action="store_true", help="add a run at half the kick charge")
    arguments = parser.parse_args()
    env = spice_frame.hand_environment(arguments, "edge_noise")

    result, cpu = measure_corner(env, CONTEXT, linearity=arguments.linearity)
    spice_frame.print_figures(result["figures"])
    for source in result["sources"]:
        print(f"{source['name']}_white_s2_per_hz = {source['white']:.6g}")
        print(f"{source['name']}_flicker_s2 = {source['flicker']:.6g}")
    spice_frame.print_cpu(cpu)


if __name__ == "__main__":
    spice_frame.run_main(main, "edge_noise")
