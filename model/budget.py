import argparse
import json
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402

JITTER_BAND_HZ = (10e3, 100e6)
SUPPLY_BAND_HZ = (1e6, 200e6)
SUPPLY_AMPLITUDE_V = 2e-3
PER_DECADE = 100
SUPPLY_PER_DECADE = 20
KINDS = ("ring_rate", "vring_current", "vint_current", "input_time", "output_time")
RING_KEYS = ("f0", "kf", "kv", "cint", "f_r", "f_rep")
ESTIMATE = "estimate from simulated sensitivities and device noise; the reference is taken as noiseless"


# SOURCES

def _number(name, value, positive=False):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        raise ValueError(f"{name} must be {'positive' if positive else 'zero or positive'}, got {value}")
    return value


def check_source(source):
    """A checked copy of one noise source: name, block, kind and white + flicker/f or a table."""
    if not isinstance(source, dict):
        raise ValueError("a source must be a dict")
    for key in ("name", "block", "kind"):
        if not isinstance(source.get(key), str) or not source[key]:
            raise ValueError(f"source {source.get('name', '?')} has no {key}")
    if source["kind"] not in KINDS:
        raise ValueError(f"source {source['name']} has unknown kind {source['kind']!r}")
    checked = {key: source[key] for key in ("name", "block", "kind")}
    if "table" in source:
        table = np.asarray(source["table"], dtype=float)
        if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
            raise ValueError(f"source {source['name']} needs a table of [frequency, psd] rows")
        if not np.all(np.isfinite(table)) or np.any(table[:, 0] <= 0) or np.any(table[:, 1] < 0):
            raise ValueError(f"source {source['name']} has a bad table entry")
        if np.any(np.diff(table[:, 0]) <= 0):
            raise ValueError(f"source {source['name']} has table frequencies out of order")
        checked["table"] = table
    else:
        checked["white"] = _number(f"{source['name']} white", source.get("white"))
        checked["flicker"] = _number(f"{source['name']} flicker", source.get("flicker"))
    return checked


def source_psd(source, f_hz):
    """One-sided PSD of a source in its own unit, white + flicker/f or log-log from its table."""
    f = np.asarray(f_hz, dtype=float)
    if "table" not in source:
        return source["white"] + source["flicker"] / f
    table = source["table"]
    if f.min() < table[0, 0] * (1 - 1e-9) or f.max() > table[-1, 0] * (1 + 1e-9):
        raise ValueError(f"source {source['name']} covers {table[0, 0]:.3g} to {table[-1, 0]:.3g} Hz only")
    floor = max(table[:, 1].max() * 1e-30, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(table[:, 0]), np.log(np.maximum(table[:, 1], floor))))


# TRANSFERS

def check_ring(ring):
    missing = [key for key in RING_KEYS if key not in ring]
    if missing:
        raise ValueError(f"ring constants missing: {', '.join(missing)}")
    return {key: _number(key, ring[key], positive=True) for key in RING_KEYS}


def transfer(kind, f_hz, loop_params, ring):
    """|H|^2 from a source's PSD to the output's timing PSD in s^2/Hz.

    The ring's timing rate u = d(tau)/dt is -df/f0, so a rate source reaches the
    output as u/(j 2 pi f) through the error transfer 1/(1 + L). Currents into
    vring and vint become rates through K_f/f0 and K_v/f0 with their poles, and a
    current into vint is first integrated on Cint. Edge noise at the detector's
    input follows L/(1 + L), and edge noise behind the ring reaches the output unchanged.
    """
    f = np.asarray(f_hz, dtype=float)
    ring = check_ring(ring)
    gain = loop.open_loop(f, loop_params)
    error = np.abs(1 / (1 + gain)) ** 2
    rate = error / (2 * math.pi * f) ** 2
    if kind == "ring_rate":
        return rate
    if kind == "vring_current":
        return rate * (ring["kf"] / ring["f0"]) ** 2 / (1 + (f / ring["f_r"]) ** 2)
    if kind == "vint_current":
        return rate * (ring["kv"] / ring["f0"]) ** 2 / (2 * math.pi * f * ring["cint"]) ** 2 \
            / (1 + (f / ring["f_rep"]) ** 2)
    if kind == "input_time":
        return np.abs(gain / (1 + gain)) ** 2
    if kind == "output_time":
        return np.ones_like(f)
    raise ValueError(f"unknown kind {kind!r}")


# INTEGRATED JITTER

def frequency_grid(band=JITTER_BAND_HZ, per_decade=PER_DECADE):
    decades = math.log10(band[1] / band[0])
    return np.logspace(math.log10(band[0]), math.log10(band[1]), int(round(decades * per_decade)) + 1)


def integrate(psd, f_hz):
    """Integral of a PSD over f by the trapezoid rule in log f."""
    f = np.asarray(f_hz, dtype=float)
    y = np.asarray(psd, dtype=float) * f
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(np.log(f))))


def output_psd(sources, f_hz, loop_params, ring):
    """Output timing PSD in s^2/Hz of every source, by name."""
    result = {}
    for source in sources:
        source = check_source(source)
        if source["name"] in result:
            raise ValueError(f"two sources are named {source['name']}")
        result[source["name"]] = source_psd(source, f_hz) * transfer(source["kind"], f_hz, loop_params, ring)
    if not result:
        raise ValueError("no noise sources")
    return result


def jitter(sources, loop_params, ring, band=JITTER_BAND_HZ):
    """rms jitter in s of each source and of their sum, integrated over band."""
    f = frequency_grid(band)
    psd = output_psd(sources, f, loop_params, ring)
    by_source = {name: math.sqrt(integrate(value, f)) for name, value in psd.items()}
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))
    return by_source, total


def phase_noise_dbc(timing_psd, f0):
    """L(f) in dBc/Hz from a timing PSD, half the phase PSD (2 pi f0)^2 S_t."""
    return 10 * np.log10(0.5 * (2 * math.pi * f0) ** 2 * np.asarray(timing_psd, dtype=float))


# SUPPLY PUSHING

def pushing(f_hz, case):
    """K_vdd(j 2 pi f) per volt from the step response of a supply step.

    K(j w) = k_dc + j w integral of (K(t) - k_dc) exp(-j w t) dt, with K(t) held
    over each period after the step and at k_dc after the run, which gives a sum
    over the periods of (K_i - k_dc)(exp(-j w t0_i) - exp(-j w t1_i)).
    """
    w = 2 * math.pi * np.asarray(f_hz, dtype=float)[..., None]
    step = np.asarray(case["step"], dtype=float)
    start, end, gain = step[:, 0], step[:, 1], step[:, 2]
    terms = (gain - case["k_dc"]) * (np.exp(-1j * w * start) - np.exp(-1j * w * end))
    return case["k_dc"] + terms.sum(axis=-1)


def check_case(name, case):
    value = case.get("k_dc")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"supply case {name} has no usable k_dc")
    try:
        step = np.asarray(case.get("step"), dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"supply case {name} has a step response that is not a table of numbers") from None
    if step.ndim != 2 or step.shape[1] != 3 or step.shape[0] < 3 or not np.all(np.isfinite(step)):
        raise ValueError(f"supply case {name} needs a step response of [start, end, K] rows")
    if np.any(step[:, 0] < 0) or np.any(step[:, 1] <= step[:, 0]) or np.any(np.diff(step[:, 0]) <= 0):
        raise ValueError(f"supply case {name} has step periods out of order")


def supply_deviation_pp(f_hz, case, delays, loop_params, amplitude=SUPPLY_AMPLITUDE_V):
    """Peak-to-peak output deviation in s for a supply sine of amplitude at f_hz.

    The ring's frequency deviation integrates to A |K_vdd| / (2 pi f) of timing
    and passes the error transfer. The divider's delay pushing enters at the
    detector and follows L/(1 + L), and the tap, dcc and buffer delay pushing
    reaches the output unchanged. The parts are added in magnitude, which
    bounds the sum whatever their phases.
    """
    f = np.asarray(f_hz, dtype=float)
    gain = loop.open_loop(f, loop_params)
    ring = amplitude * np.abs(pushing(f, case)) / (2 * math.pi * f) * np.abs(1 / (1 + gain))
    divider = amplitude * abs(delays["divider"]) * np.abs(gain / (1 + gain))
    output = amplitude * (abs(delays["tap"]) + abs(delays["output"]))
    return 2 * (ring + divider + output)


def supply_sweep(cases, delays, band=SUPPLY_BAND_HZ, per_decade=SUPPLY_PER_DECADE):
    """Worst peak-to-peak deviation over (name, case, loop_params) cases, with its case and frequency."""
    for key in ("divider", "tap", "output"):
        value = delays.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"the {key} delay pushing is missing or not a number")
    f = frequency_grid(band, per_decade)
    worst = None
    for name, case, loop_params in cases:
        check_case(name, case)
        deviation = supply_deviation_pp(f, case, delays, loop_params)
        index = int(np.argmax(deviation))
        if worst is None or deviation[index] > worst[0]:
            worst = (float(deviation[index]), name, float(f[index]))
    if worst is None:
        raise ValueError("no supply cases")
    return worst


# COMMAND LINE

def read_inputs(path):
    """The budget inputs that loop_model writes: ring, loop, sources, supply cases and delays."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    for key in ("corner", "ring", "loop", "sources"):
        if key not in data:
            raise ValueError(f"{path} has no {key}")
    return data


def plot(data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = frequency_grid((1e3, 1e9), 50)
    psd = output_psd(data["sources"], f, data["loop"], data["ring"])
    by_source, total = jitter(data["sources"], data["loop"], data["ring"])
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=110)
    for name, value in psd.items():
        axes.semilogx(f, phase_noise_dbc(value, data["ring"]["f0"]), label=f"{name} ({by_source[name] * 1e12:.2f} ps)")
    axes.semilogx(f, phase_noise_dbc(sum(psd.values()), data["ring"]["f0"]), "k", linewidth=2,
                  label=f"total ({total * 1e12:.2f} ps rms, 10 kHz to 100 MHz)")
    axes.axvspan(*JITTER_BAND_HZ, color="0.93")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Output phase noise by source at {data['corner']}, {data['ring']['f0'] / 1e9:.1f} GHz (estimate)")
    axes.set_ylim(-160, -60)
    axes.grid(True, which="both", color="0.85", linewidth=0.5)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.99, 0.01, "generated by model/budget.py from a loop_model run", fontsize=6, ha="right")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter and supply budget from a loop_model run (estimates)")
    parser.add_argument("inputs", help="budget.json of a loop_model run")
    parser.add_argument("--plot", help="write the phase noise by source to this PNG")
    arguments = parser.parse_args(argv)
    try:
        data = read_inputs(arguments.inputs)
        by_source, total = jitter(data["sources"], data["loop"], data["ring"])
        print(f"# {ESTIMATE}")
        for name, value in by_source.items():
            print(f"jitter_{name}_ps = {value * 1e12:.4f}")
        print(f"jitter_rms_ps = {total * 1e12:.4f}")
        if "supply" in data:
            cases = [(case["name"], case, case["loop"]) for case in data["supply"]["cases"]]
            deviation, name, frequency = supply_sweep(cases, data["supply"]["delays"])
            print(f"supply_dj_pp_ps = {deviation * 1e12:.4f}")
            print(f"# worst at {frequency / 1e6:.2f} MHz in case {name}")
        if arguments.plot:
            plot(data, arguments.plot)
    except ValueError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
