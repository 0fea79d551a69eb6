import math
import pathlib

import numpy as np

import measure
import model_params
import spice_frame
from spice_frame import BenchError

ROOT = spice_frame.ROOT
F0 = 5.0e9
N_LOCK = 16
NODES = 8

# ISF transient
# The run goes on from loop_model's settle run, whose last rises give the kick
# spacing. The lock point from the band table misses 5 GHz by about 1 %, which
# over 50 cycles would bunch the kick phases, while the 3 ps step of the settle
# run reads the period 0.1 % long at ss. Four cycles pass before the first kick
# for the period read ahead of it. Each kick gets 1.5 cycles of settling and one
# cycle of fit window, which is also the next kick's window before it, and the
# spacing adds a twentieth of a cycle. Read again from runs with 1.5-cycle
# windows, the one-cycle window moved the mean and rms of h by 0.1 %, and one
# cycle of settling would have moved the mean by 2 to 5 %.
STEP = "1p"
STEP_S = 1e-12
KICKS = 20
KICK_CHARGE = 0.4e-15
KICK_EDGE = 1e-12
KICK_FLAT = 2e-12
LEAD_CYCLES = 4
LEAD_OFFSET = 0.37e-12  # off the 1 ps grid
SETTLE_CYCLES = 1.5
WINDOW_CYCLES = 1.0
SPACING_CYCLES = SETTLE_CYCLES + WINDOW_CYCLES + 1 / KICKS
KICK_GUARD = KICK_EDGE + 0.5 * KICK_FLAT + 1e-12  # before the centre
MIN_CROSSINGS = 6  # in each window of a kick
MAX_PHASE_GAP = 0.1  # cycles between neighbouring kick phases
MAX_RESIDUAL = 0.1  # of the largest shift

# Noise bias points
BIAS_POINTS = 16
NOISE_DECKS = 2
SWEEP = ("1k", "20g")
SWEEP_DECADE = 5
FLICKER_BAND_HZ = 1e6
FIT_LIMIT = 0.15
ISF_TABLE = "ring_isf.txt"


class Schedule:
    """Kick times of the ISF transient, in s, from the ring period."""

    def __init__(self, period, kicks=KICKS):
        self.period = period
        self.starts = (LEAD_CYCLES + np.arange(kicks) * SPACING_CYCLES) * self.period + LEAD_OFFSET
        self.centres = self.starts + KICK_EDGE + 0.5 * KICK_FLAT
        # A stop between grid points ended the run at tt with "timestep too small"
        # on its last step, so the stop is rounded up onto the grid.
        stop = self.starts[-1] + (SETTLE_CYCLES + WINDOW_CYCLES + 0.5) * self.period
        self.stop = math.ceil(stop / STEP_S - 1e-6) * STEP_S

    def source(self, charge):
        level = charge / (KICK_EDGE + KICK_FLAT)
        points = [(0.0, 0.0)]
        for start in self.starts:
            points += [(start, 0.0), (start + KICK_EDGE, level), (start + KICK_EDGE + KICK_FLAT, level),
                       (start + 2 * KICK_EDGE + KICK_FLAT, 0.0)]
        return f"ikick 0 xring.n0 {spice_frame.pwl(points)}"


def context_for(params, f0=F0):
    band, vint = model_params.lock_point(params, N_LOCK)
    return {"band": band, "vint": float(vint), "f0": f0, "params": params}


# DECKS

def period_decks(env, context):
    return [spice_frame.settle_deck(env, context["band"], context["vint"])]


def read_period(env):
    table = differences(measure.read_table(pathlib.Path(env["folder"]) / f"{spice_frame.SETTLE_NAME}.txt"))
    pair = spice_frame.DIFFERENCES[0]
    return ring_period(measure.crossings(table["time"], table[pair], 0.0, "rise"), spice_frame.SETTLE_STOP)


def isf_deck(env, context, charge=KICK_CHARGE, name="ring_isf"):
    schedule = Schedule(read_period(env))
    body = spice_frame.oscillator(env["vdd"], f"{context['vint']:.6f}", band=context["band"], pump=True)
    body = spice_frame.settled_start(env, body)
    body += ["", "* KICKS INTO N0", schedule.source(charge)]
    vectors = " ".join(spice_frame.RING_NODES + ["v(vring)"])
    control = [f"save {vectors}", f"tran {STEP} {schedule.stop:.6e} 0 {STEP}", f"wrdata {name}.txt {vectors}"]
    return name, spice_frame.deck(env, f"ring ISF, {charge * 1e15:.3g} fC kicks into n0", body, control,
                                 bench="ring_noise")


def isf_decks(env, context):
    return [isf_deck(env, context)]


def bias_cycle(env, table):
    """Node voltages at BIAS_POINTS phases of the last settled cycle before the first kick.

    Phase 0 is the rising zero crossing of n0 - n4, as for the kicks.
    """
    time = table["time"]
    rises = measure.crossings(time, table[spice_frame.DIFFERENCES[0]], 0.0, "rise")
    first = Schedule(read_period(env)).starts[0]
    before = rises[rises < first]
    if before.size < 2:
        raise BenchError("the ISF run has no whole cycle before the first kick")
    start, stop = before[-2], before[-1]
    times = start + (stop - start) * np.arange(BIAS_POINTS) / BIAS_POINTS
    names = spice_frame.RING_NODES + ["v(vring)"]
    missing = [name for name in names if name not in table]
    if missing:
        raise BenchError(f"the ISF table lacks {', '.join(missing)}")
    return [{name: float(np.interp(moment, time, table[name])) for name in names} for moment in times]


def noise_body(env, context, first):
    # The proportional pump only loads vring, which is forced here, so it is
    # left out. Newton from the previous point failed at every point and fell
    # back to gmin stepping, so noopiter goes there at once.
    body = spice_frame.oscillator(env["vdd"], f"{context['vint']:.6f}", band=context["band"])
    body = body[:body.index("* START")]
    body += [
        "* FORCED RING",
        f"vforce_ring vring 0 dc {first['v(vring)']:.6f}",
        *[f"vforce{k} force{k} 0 dc {first[f'v(xring.n{k})']:.6f}" for k in range(NODES)],
        "vsense force0 xring.n0 0",
        *[f"vsense{k} force{k} xring.n{k} 0" for k in range(1, NODES)],
        "",
        "* NOISE CURRENT INTO N0",
        "hsense out 0 vsense 1",
        "vinput input 0 dc 0 ac 1",
        "rinput input 0 1",
        ".nodeset v(xbias.ncore)=0.22 v(xbias.pcore)=0.39 v(vtail)=0.3 v(xbias.amp)=0.24",
        "+ v(nbias)=0.4 v(pbias)=0.26",
        ".options noopiter",
    ]
    return body


def noise_decks(env, context):
    """Noise decks for the bias points, built from the saved ISF waveform."""
    points = bias_cycle(env, differences(measure.read_table(env["folder"] / ISF_TABLE)))
    groups = np.array_split(np.arange(BIAS_POINTS), NOISE_DECKS)
    jobs = []
    for number, indices in enumerate(groups):
        control = []
        for index in indices:
            point = points[index]
            control.append(f"alter vforce_ring dc={point['v(vring)']:.6f}")
            control += [f"alter vforce{k} dc={point[f'v(xring.n{k})']:.6f}" for k in range(NODES)]
            # noise leaves the integrated plot current, so the spectrum is one back
            control += [f"noise v(out) vinput dec {SWEEP_DECADE} {SWEEP[0]} {SWEEP[1]}", "setplot previous",
                        f"wrdata ring_noise_point_{index}.txt onoise_spectrum", "destroy all"]
        body = noise_body(env, context, points[indices[0]])
        title = f"ring noise into n0 at bias points {indices[0]} to {indices[-1]}"
        jobs.append((f"ring_noise_{number}", spice_frame.deck(env, title, body, control, klu=False,
                                                             bench="ring_noise")))
    return jobs


# KICK SHIFTS

def edge_series(table):
    """Rising and falling zero crossings of the four differential pairs, n0 - n4 rising first."""
    series = []
    for name in spice_frame.DIFFERENCES:
        if name not in table:
            raise BenchError(f"the ISF table lacks {name}")
        for edge in ("rise", "fall"):
            series.append(measure.crossings(table["time"], table[name], 0.0, edge))
    return series


def differences(table):
    """Adds the differential pairs to a table of node voltages."""
    missing = [name for name in spice_frame.RING_NODES if name not in table]
    if missing:
        raise BenchError(f"the table lacks {', '.join(missing)}")
    table = dict(table)
    for k in range(NODES // 2):
        table[spice_frame.DIFFERENCES[k]] = table[f"v(xring.n{k})"] - table[f"v(xring.n{k + 4})"]
    return table


def ring_period(rises, before):
    rises = rises[rises < before]
    if rises.size < 4:
        raise BenchError(f"only {rises.size} rising crossings before {before * 1e9:.3f} ns")
    return float(np.median(np.diff(rises[-4:])))


def check_edges(series, period):
    for number, crossings in enumerate(series):
        if crossings.size < 2:
            raise BenchError(f"edge series {number} holds {crossings.size} crossings")
        steps = np.diff(crossings) / period
        bad = np.flatnonzero((steps < 0.5) | (steps > 1.5))
        if bad.size:
            raise BenchError(f"an edge is missing or doubled in series {number} near {crossings[bad[0]] * 1e9:.4f} ns")


def kick_shifts(series, kicks, period, settle=SETTLE_CYCLES, window=WINDOW_CYCLES, guard=0.0):
    """Delay of the ring edges caused by each kick, the kick phases and the worst fit residual.

    The crossings of every series in the window before a kick and in the window
    after its settling are fitted as a per-series offset plus a common period
    times the crossing index, plus one step from the kick. A positive shift
    means the edges come later. The phase is taken from the first series, the
    rising crossing of n0 - n4, in cycles from 0 to 1. The window before a
    kick closes guard ahead of its centre, because a crossing during the pulse
    moves with part of the charge.
    """
    kicks = np.asarray(kicks, float)
    if kicks.size == 0:
        raise BenchError("no kicks to read")
    check_edges(series, period)
    shifts, phases, residuals = [], [], []
    for number, kick in enumerate(kicks):
        open_ = kick - window * period
        if number:
            open_ = max(open_, kicks[number - 1] + settle * period)
        close = kick + (settle + window) * period
        if number + 1 < kicks.size:
            close = min(close, kicks[number + 1])
        rows, targets = [], []
        for index, crossings in enumerate(series):
            for position, crossing in enumerate(crossings):
                if open_ <= crossing < kick - guard:
                    after = 0.0
                elif kick + settle * period <= crossing < close:
                    after = 1.0
                else:
                    continue
                row = np.zeros(len(series) + 2)
                row[index] = 1.0
                row[-2] = position
                row[-1] = after
                rows.append(row)
                targets.append(crossing)
        matrix, targets = np.array(rows), np.array(targets)
        if matrix.size == 0:
            raise BenchError(f"no crossings around kick {number}")
        before = np.count_nonzero(matrix[:, -1] == 0)
        after = np.count_nonzero(matrix[:, -1] == 1)
        if min(before, after) < MIN_CROSSINGS:
            raise BenchError(f"kick {number} has {before} crossings before and {after} after, "
                             f"the fit needs {MIN_CROSSINGS} on each side")
        if not matrix[:, 0].any():
            raise BenchError(f"no rising crossing of n0 - n4 around kick {number}")
        used = matrix.any(axis=0)
        reduced = matrix[:, used]
        if np.linalg.matrix_rank(reduced) < reduced.shape[1]:
            raise BenchError(f"the edges around kick {number} cannot separate the shift from the period")
        solution, *_ = np.linalg.lstsq(reduced, targets, rcond=None)
        full = np.zeros(matrix.shape[1])
        full[used] = solution
        offset, local_period, shift = full[0], full[-2], full[-1]
        if abs(local_period / period - 1) > 0.05:
            raise BenchError(f"the period around kick {number} is {local_period * 1e12:.3f} ps")
        shifts.append(shift)
        phases.append(((kick - offset) / local_period) % 1.0)
        residuals.append(float(np.sqrt(np.mean((targets - reduced @ solution) ** 2))))
    return np.array(shifts), np.array(phases), max(residuals)


def read_isf(env, name="ring_isf", charge=KICK_CHARGE):
    """ISF h(x) in s/C at the kick phases, from one ISF run."""
    path = pathlib.Path(env["folder"]) / f"{name}.txt"
    table = differences(measure.read_table(path))
    schedule = Schedule(read_period(env))
    series = edge_series(table)
    period = ring_period(series[0], schedule.starts[0])
    if schedule.stop > table["time"][-1] + period:
        raise BenchError(f"{path} ends at {table['time'][-1] * 1e9:.3f} ns, before the last kick window")
    shifts, phases, residual = kick_shifts(series, schedule.centres, period, guard=KICK_GUARD)
    if residual > MAX_RESIDUAL * np.max(np.abs(shifts)):
        raise BenchError(f"the edge fit leaves {residual * 1e15:.2f} fs rms, over {MAX_RESIDUAL:.0%} "
                         f"of the largest shift")
    return {"h": shifts / charge, "phases": phases, "period": period, "residual": residual}


# NOISE SPECTRA

def read_spectrum(path):
    """Frequencies and current PSD in A^2/Hz from a wrdata file of onoise_spectrum."""
    path = pathlib.Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0] != ["frequency", "onoise_spectrum"]:
        raise BenchError(f"{path}: the header is not `frequency onoise_spectrum`")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 * SWEEP_DECADE or data.shape[1] != 2:
        raise BenchError(f"{path}: {len(lines) - 1} rows of two numbers, too few for the sweep")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise BenchError(f"{path}: frequencies do not rise or a density is not positive")
    return frequency, density ** 2


def loglog(x, xp, fp):
    return float(np.exp(np.interp(math.log(x), np.log(xp), np.log(fp))))


def fit_psd(frequency, psd, f0):
    """White level and flicker coefficient K of psd = white + K/f, and the worst misfit up to f0.

    The white level is the PSD at f0 less K/f0. Noise from the band switches and
    restorers reaches n0 through capacitors, so below the carrier it falls away,
    and only its value near f0 counts. K is a least-squares fit in relative
    error below FLICKER_BAND_HZ.
    """
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    low = frequency <= FLICKER_BAND_HZ
    if np.count_nonzero(low) < 3 or frequency[-1] < f0 or frequency[0] > FLICKER_BAND_HZ / 100:
        raise BenchError(f"the spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover "
                         f"the flicker band and {f0:.3g} Hz")
    at_carrier = loglog(f0, frequency, psd)
    white, flicker = at_carrier, 0.0
    for _ in range(3):
        f, s = frequency[low], psd[low]
        flicker = float(np.sum((s - white) / (s ** 2 * f)) / np.sum(1 / (s ** 2 * f ** 2)))
        white = at_carrier - flicker / f0
    if white <= 0 or flicker <= 0:
        raise BenchError(f"the PSD fit gives white {white:.3g} A^2/Hz and K {flicker:.3g} A^2")
    below = frequency <= f0
    misfit = float(np.max(np.abs((white + flicker / frequency[below]) / psd[below] - 1)))
    if misfit > FIT_LIMIT:
        raise BenchError(f"white plus 1/f misses the PSD by {misfit:.0%} below f0")
    return white, flicker, misfit


# RATE NOISE

def periodic_interp(x, xp, fp):
    """Linear interpolation of samples fp at phases xp (cycles) onto x, with period 1."""
    xp, fp = np.asarray(xp, float), np.asarray(fp, float)
    if xp.size < 2 or xp.size != fp.size:
        raise BenchError(f"{xp.size} phases with {fp.size} values cannot be interpolated")
    return np.interp(np.asarray(x, float) % 1.0, xp % 1.0, fp, period=1.0)


def cycle_mean(phases, values):
    """Mean over one cycle of values sampled at phases, trapezoids across the wrap."""
    phases, values = np.asarray(phases, float) % 1.0, np.asarray(values, float)
    if phases.size < 2 or phases.size != values.size:
        raise BenchError(f"{phases.size} phases with {values.size} values give no cycle mean")
    order = np.argsort(phases)
    x, y = phases[order], values[order]
    gaps = np.diff(np.concatenate((x, [x[0] + 1.0])))
    if gaps.max() > MAX_PHASE_GAP:
        raise BenchError(f"the kick phases leave a gap of {gaps.max():.3f} cycles")
    return float(np.sum(gaps * 0.5 * (y + np.roll(y, -1))))


def rate_noise(phases, h, noise_phases, white, flicker):
    """White W (1/Hz) and flicker F of the timing-rate noise, all eight nodes alike."""
    white_at = periodic_interp(phases, noise_phases, white)
    flicker_at = periodic_interp(phases, noise_phases, flicker)
    if np.any(flicker_at < 0) or np.any(white_at < 0):
        raise BenchError("a negative noise level")
    h = np.asarray(h, float)
    w = NODES * cycle_mean(phases, h ** 2 * white_at)
    f = NODES * cycle_mean(phases, h * np.sqrt(flicker_at)) ** 2
    return w, f


def phase_noise_dbc(white, flicker, f0, offset):
    # S_phi(f) = f0^2 (W + F/f) / f^2 in rad^2/Hz, free running, and L = S_phi / 2
    s_phi = f0 ** 2 * (white + flicker / offset) / offset ** 2
    return 10 * math.log10(s_phi / 2)


# READ

def read(env, context):
    folder = pathlib.Path(env["folder"])
    isf = read_isf(env)
    if isf["h"].size < KICKS:
        raise BenchError(f"{isf['h'].size} kicks read, expected {KICKS}")
    white, flicker, misfit = [], [], []
    for index in range(BIAS_POINTS):
        frequency, psd = read_spectrum(folder / f"ring_noise_point_{index}.txt")
        level, k, error = fit_psd(frequency, psd, context["f0"])
        white.append(level)
        flicker.append(k)
        misfit.append(error)
    noise_phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    w, f = rate_noise(isf["phases"], isf["h"], noise_phases, np.array(white), np.array(flicker))
    figures = {
        "ring_isf_points": isf["h"].size,
        "ring_isf_max_s_per_c": float(np.max(np.abs(isf["h"]))),
        "ring_isf_dc_s_per_c": cycle_mean(isf["phases"], isf["h"]),
        "ring_isf_rms_s_per_c": math.sqrt(cycle_mean(isf["phases"], isf["h"] ** 2)),
        "ring_isf_fit_residual_fs": isf["residual"] * 1e15,
        "ring_frequency_ghz": 1e-9 / isf["period"],
        "ring_noise_white_a2hz_max": max(white),
        "ring_noise_flicker_a2_max": max(flicker),
        "ring_noise_fit_misfit_pct": 100 * max(misfit),
        "ring_rate_white_per_hz": w,
        "ring_rate_flicker": f,
        "ring_flicker_corner_hz": f / w,
        "ring_pn_1mhz_dbc": phase_noise_dbc(w, f, context["f0"], 1e6),
    }
    source = {"name": "ring", "block": "ring", "kind": "ring_rate", "white": w, "flicker": f}
    return {"sources": [source], "figures": figures, "isf": isf}


def measure_corner(env, context, cpu, linearity=False):
    """Every stage of runs and the figures; linearity adds a run at half the kick charge."""
    spice_frame.run_all(env, period_decks(env, context), cpu)
    jobs = isf_decks(env, context)
    if linearity:
        jobs.append(isf_deck(env, context, KICK_CHARGE / 2, "ring_isf_half"))
    spice_frame.run_all(env, jobs, cpu)
    spice_frame.run_all(env, noise_decks(env, context), cpu)
    result = read(env, context)
    if linearity:
        half = read_isf(env, "ring_isf_half", KICK_CHARGE / 2)
        full = result["isf"]["h"]
        result["figures"]["ring_isf_linearity_pct"] = 100 * float(np.max(np.abs(half["h"] - full)) / np.max(np.abs(full)))
    return result


# MAIN

def main():
    parser = spice_frame.hand_parser("ring oscillator device noise from its ISF and .noise at bias points",
                                    "ring_noise", params=True)
    parser.add_argument("--linearity", action="store_true", help="also kick at half the charge and compare")
    arguments = parser.parse_args()
    env = spice_frame.hand_environment(arguments, "ring_noise")
    context = context_for(model_params.hand_params(arguments))
    print(f"ring_band = {context['band']}")
    print(f"ring_vint_v = {context['vint']:.4f}")

    cpu = {}
    result = measure_corner(env, context, cpu, arguments.linearity)
    spice_frame.print_figures(result["figures"])
    spice_frame.print_cpu(cpu)


if __name__ == "__main__":
    spice_frame.run_main(main, "ring_noise")
