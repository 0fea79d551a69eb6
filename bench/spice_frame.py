import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
STEP = "3p"
# signoff runs the benches side by side, so each bench runs its decks one at a
# time and the machine is not oversubscribed.
WORKERS = 1
PROP_CODE = 13  # the idle proportional pump of the oscillator decks
OSDI = pathlib.Path("asap7") / "models" / "osdi" / "bsimcmg.osdi"


class BenchError(Exception):
    pass


# SPICE TEXT

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_SPICE_NUMBER = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)


def spice_number(text):
    match = _SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def header_params(text):
    """The .param values of a signoff header."""
    params = {}
    for line in text.splitlines():
        fields = line.split(None, 1)
        if len(fields) < 2 or fields[0].lower() != ".param":
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", fields[1]):
            params[name.lower()] = spice_number(value)
    return params


def evaluate(expression, params):
    """A value such as 4p or {4p*cap_scale}: numbers and parameters joined by * and /."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    tokens = re.split(r"\s*([*/])\s*", text.strip())
    value = None
    operator = "*"
    for index, token in enumerate(tokens):
        if index % 2:
            operator = token
            continue
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            if token.lower() not in params:
                raise BenchError(f"parameter {token!r} in {expression!r} is not set")
            number = params[token.lower()]
        else:
            number = spice_number(token)
        if value is None:
            value = number
        elif operator == "*":
            value *= number
        else:
            value /= number
    if value is None:
        raise BenchError(f"empty value {expression!r}")
    return value


def subcircuit_value(netlist, subcircuit, device, params):
    """The value of one resistor or capacitor inside a subcircuit of a netlist."""
    inside = False
    found = []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == subcircuit
        elif head == ".ends":
            inside = False
        elif inside and fields[0] == device:
            if len(fields) < 4:
                raise BenchError(f"{device} in {subcircuit} has no value: {line.strip()!r}")
            found.append(evaluate(fields[3], params))
    if len(found) != 1:
        raise BenchError(f"{subcircuit} holds {len(found)} devices named {device}, expected one")
    return found[0]


# RUNS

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


def spiceinit():
    """ngspice's init file for a hand run: one thread, and the compact model of the kit under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is unset, so the kit's compact model cannot be found")
    model = pathlib.Path(root) / OSDI
    if not model.is_file():
        raise BenchError(f"{model}: no such file, so PDK_ROOT holds no asap7 kit")
    return f"set num_threads=1\nosdi {model}\n"


def hand_parser(description, bench, params=False):
    """Command line of a bench run by hand, with the inputs that signoff would pass."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", required=True, choices=CORNERS)
    parser.add_argument("--header", help="signoff header (build/inputs16/CORNER/header.spice)")
    parser.add_argument("--netlist", help="cell netlist (build/inputs16/CORNER/cells.spice)")
    parser.add_argument("--vdd", type=float, help="supply in V (the header's vdd)")
    parser.add_argument("--folder", help=f"run folder (build/{bench}/CORNER)")
    if params:
        parser.add_argument("--params", help="model parameters (model/params/CORNER.txt)")
    return parser


def hand_environment(arguments, bench):
    """The run environment of a hand run, as environment() gives it under signoff."""
    inputs = ROOT / "build" / "inputs16" / arguments.corner
    header = pathlib.Path(arguments.header or inputs / "header.spice").resolve()
    netlist = pathlib.Path(arguments.netlist or inputs / "cells.spice").resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    vdd = arguments.vdd
    if vdd is None:
        vdd = header_params(header.read_text()).get("vdd")
        if vdd is None:
            raise BenchError(f"{header} sets no vdd")
    init = spiceinit()
    folder = pathlib.Path(arguments.folder or ROOT / "build" / bench / arguments.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    return {"corner": arguments.corner, "vdd": vdd, "header": str(header), "netlist": str(netlist), "folder": folder}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def print_cpu(cpu):
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")


def run_main(main, bench):
    """Runs a bench's main and turns a bench failure into a message and exit status 1."""
    try:
        main()
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)


def check_log(name, text):
    """CPU seconds of a finished ngspice run; raises on an abort or error in its log."""
    if re.search(r"timestep too small|simulation aborted|doAnalyses|Error:|error on line", text, re.IGNORECASE):
        raise BenchError(f"ngspice failed in {name}")
    cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not cpu:
        raise BenchError(f"{name} printed no analysis time, so its run did not finish")
    return sum(float(value) for value in cpu)


def run(env, name, text):
    folder = env["folder"]
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} in {name}, see {log}")
    try:
        return check_log(name, output)
    except BenchError as error:
        raise BenchError(f"{error}, see {log}") from None


def run_all(env, jobs, cpu):
    """Runs (name, text) decks, at most WORKERS at once, and adds their CPU time to cpu."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run, env, name, text) for name, text in jobs}
        for name, future in futures.items():
            cpu[name] = future.result()


def echoed(text, names):
    """Values of `name = number` lines in an ngspice log."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the log holds {len(found)} lines for {name}, expected one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} = {found[0]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is {values[name]}")
    return values


# DECKS

TAPLOAD = [
    "* TAP LOAD",
    "* A dcc, prescaler or dummy input with its wire, then the next gate.",
    ".subckt tapload in vdd vss",
    "Nfirst_p mid in vdd vdd pmos_lvt l=20n nfin=2",
    "Nfirst_n mid in vss vss nmos_lvt l=20n nfin=2",
    "Nsecond_p out mid vdd vdd pmos_lvt l=20n nfin=2",
    "Nsecond_n out mid vss vss nmos_lvt l=20n nfin=2",
    "Cw_mid mid vss {cwire}",
    "Cw_out out vss {cwire}",
    ".ends",
]

RING_START = [
    ".ic v(xring.n0)=0.23 v(xring.n1)=0.2 v(xring.n2)=0.2 v(xring.n3)=0.2",
    "+ v(xring.n4)=0.17 v(xring.n5)=0.2 v(xring.n6)=0.2 v(xring.n7)=0.2",
    ".nodeset v(xbias.ncore)=0.22 v(xbias.pcore)=0.39 v(vtail)=0.3 v(xbias.amp)=0.24",
    "+ v(nbias)=0.4 v(pbias)=0.26 v(vring)=0.38",
]

RING_SWING = 0.38  # V, about vring
DIFFERENCES = [f"v(xring.n{k})-v(xring.n{k + 4})" for k in range(4)]
RING_NODES = [f"v(xring.n{k})" for k in range(8)]


def bits(value, width):
    return [(value >> position) & 1 for position in reversed(range(width))]


def deck(env, title, body, control, klu=True, bench="loop_model", includes=()):
    # ngspice starts with Sparse 1.3 here. KLU runs these decks about a quarter
    # faster to the same waveforms, but .noise fails with it, so a noise deck
    # passes klu=False.
    lines = [
        f"bocquad {bench} {title}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *[f".include {path}" for path in includes],
        ".options method=trap rshunt=1e10" + (" klu" if klu else ""),
        "",
        *TAPLOAD,
        "",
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


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def band_sources(vdd, band=None, schedule=None):
    """Band code sources, static or stepping through (start time, code) slots."""
    lines = []
    for position in reversed(range(5)):
        if schedule is None:
            lines.append(f"vband{position} band{position} 0 {vdd * ((band >> position) & 1):.6g}")
            continue
        points = []
        for start, code in schedule:
            level = vdd * ((code >> position) & 1)
            points += [(start, points[-1][1] if points else level), (start + 20e-12, level)]
        lines.append(f"vband{position} band{position} 0 {pwl(points)}")
    return lines


def oscillator(vdd, vint, band=None, schedule=None, inject="0", supply=None, pump=False):
    """Bias and ring with loaded taps; pump adds the idle proportional pump at code 13 on vring."""
    lines = [
        "* SUPPLY AND CONTROLS",
        f"vdd vdd 0 {supply if supply is not None else f'{vdd:.6g}'}",
        f"vint vint 0 {vint}",
        f"iinject 0 vring {inject}",
        *band_sources(vdd, band, schedule),
        "",
        "* OSCILLATOR",
        "xbias vint 0 vtail nbias pbias vmid vdd 0 bias",
        "xring vtail vring band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring",
        *[f"xload{k} p{k} vdd 0 tapload" for k in range(8)],
    ]
    if pump:
        code = " ".join("vdd" if bit else "0" for bit in bits(PROP_CODE, 4))
        lines += ["xprop 0 vdd 0 vdd nbias pbias vtail " + code + " vdd vring vdd 0 pump_prop"]
    return lines + ["", "* START", *RING_START]


def start_section(body):
    """Index of the shared ring start in an oscillator body."""
    start = [index for index, line in enumerate(body) if line == "* START"]
    if len(start) != 1 or body[start[0] + 1:start[0] + 1 + len(RING_START)] != RING_START:
        raise BenchError("the oscillator body does not hold the shared ring start")
    return start[0]


def swinging_start(body):
    """The oscillator body with its ring started at full swing rather than near the trip point.

    From the small kick of the shared start, the growing swing rang the replica
    loop for about 2.5 ns at tt. From full swing it settled to 0.004 per V of K
    within 2 ns.
    """
    # The two .ic lines of the shared start give way, and its .nodeset stays.
    start = start_section(body)
    levels = [0.5 * RING_SWING + 0.45 * RING_SWING * math.sin(-k * math.pi / 4) for k in range(8)]
    line = ".ic " + " ".join(f"v(xring.n{k})={level:.4f}" for k, level in enumerate(levels))
    return body[:start + 1] + [line] + body[start + 3:]


# SETTLED START
# Even from full swing the ring needs about 3 ns at ss before its frequency
# holds to 1e-5, because the band plates, the restorer inputs and the pump's
# dummy follower settle with time constants near 0.6 ns. The ISF run and the
# N = 16 supply case therefore go on from the last state of one shared run at
# that lock point. The settle run takes the 3 ps step of that case and stops on
# its grid, 867 steps in, so that the case is the former run cut in two. The
# tap delay is read from crossings between samples, and a change of step or of
# grid there moved its pushing by a quarter at ss.
SETTLE_NAME = "ring_settle"
SETTLE_STEP = "3p"
SETTLE_STOP = 2.601e-9
DRIVEN = ("vdd", "vint", "band0", "band1", "band2", "band3", "band4")
_STATE_LINE = re.compile(r"\.ic v\(([^()\s]+)\) = (\S+)")
_STATE_TIME = re.compile(r"\* Recorded at simulation time: (\S+)")


def settle_deck(env, band, vint):
    body = swinging_start(oscillator(env["vdd"], f"{vint:.6f}", band=band, pump=True))
    vectors = " ".join(RING_NODES + ["v(vring)"])
    control = [f"save {vectors}", f"tran {SETTLE_STEP} {SETTLE_STOP:.6e} 0 {SETTLE_STEP}",
               f"wrdata {SETTLE_NAME}.txt {vectors}", f"wrnodev {SETTLE_NAME}.ic"]
    return SETTLE_NAME, deck(env, "settled ring at the N = 16 lock point", body, control)


def read_node_state(path):
    """Recording time and node voltages by node name of an ngspice wrnodev file."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    state, recorded = {}, None
    for number, line in enumerate(lines, 1):
        line = line.strip()
        stamp = _STATE_TIME.fullmatch(line)
        if stamp:
            recorded = spice_number(stamp.group(1))
            continue
        if not line or line.startswith("*"):
            continue
        match = _STATE_LINE.fullmatch(line)
        if not match:
            raise BenchError(f"{path}: line {number} is not `.ic v(node) = value`")
        node = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path}: line {number}, {node}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value) or node in state:
            raise BenchError(f"{path}: line {number}, {node} is {value} or appears twice")
        state[node] = value
    if recorded is None:
        raise BenchError(f"{path}: no recording time")
    if not state:
        raise BenchError(f"{path}: no node voltages")
    return recorded, state


def read_state(path, time):
    """Node voltages by node name from an ngspice wrnodev file written at time."""
    recorded, state = read_node_state(path)
    if not math.isclose(recorded, time, rel_tol=1e-6):
        raise BenchError(f"{path}: written at {recorded} s, expected the end of the run at {time:.6g} s")
    missing = [node for node in [f"xring.n{k}" for k in range(8)] + ["vring"] if node not in state]
    if missing:
        raise BenchError(f"{path}: no voltage for {', '.join(missing)}")
    return state


def restart(body, state):
    """The oscillator body started from a saved state in place of the shared ring start.

    The sources set their own nodes, so the state's values there are left out.
    Without uic the operating point holds every other node at its value and
    settles the devices' inner nodes, which ngspice does not save.
    """
    start = start_section(body)
    values = [f"v({node})={value:.9g}" for node, value in state.items() if node not in DRIVEN]
    lines = [".ic " + " ".join(values[first:first + 6]) for first in range(0, len(values), 6)]
    return body[:start] + ["* RESTART", *lines] + body[start + 1 + len(RING_START):]


def settled_start(env, body):
    return restart(body, read_state(pathlib.Path(env["folder"]) / f"{SETTLE_NAME}.ic", SETTLE_STOP))


# WAVEFORMS

def period_means(time, value, edges):
    """Mean of value over each period between consecutive edges, at the period's middle."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    at_edges = np.interp(edges, time, integral)
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(at_edges) / np.diff(edges)
