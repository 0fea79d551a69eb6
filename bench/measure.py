import math
import numbers
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """Raised for every input that cannot give a trustworthy figure."""


# INPUT CHECKS

def _series(name, data):
    try:
        array = np.asarray(data)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a numeric array: {error}") from None
    if array.dtype.kind not in "iuf":
        raise MeasureError(f"{name} must be numeric, got dtype {array.dtype}")
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    array = array.astype(float)
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name}[{bad[0]}] is {array[bad[0]]}")
    return array


def _scalar(name, number):
    if isinstance(number, bool) or not isinstance(number, numbers.Real):
        raise MeasureError(f"{name} must be a real number, got {number!r}")
    number = float(number)
    if not math.isfinite(number):
        raise MeasureError(f"{name} is {number}")
    return number


def _check_increasing(name, array):
    steps = np.diff(array)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        index = bad[0] + 1
        raise MeasureError(
            f"{name} does not increase at index {index} ({array[index - 1]:.12g} then {array[index]:.12g})"
        )


def _waveform(time, value):
    time = _series("time", time)
    value = _series("value", value)
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} samples but value has {value.size}")
    if time.size < 2:
        raise MeasureError(f"need at least two samples, got {time.size}")
    _check_increasing("time", time)
    return time, value


# WAVEFORM FILES

_NUMBER = re.compile(r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?")


def _line_numbers(lines, first):
    """File line numbers of the non-blank lines from index first on."""
    return [index + 1 for index in range(first, len(lines)) if lines[index].strip()]


def _diagnose(path, names, lines, first):
    for number in _line_numbers(lines, first):
        fields = lines[number - 1].split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            if not _NUMBER.fullmatch(field):
                raise MeasureError(f"{path}: line {number}, column {name}: {field!r} is not a number")


def read_table(path):
    """Read a wrdata file (header of names, first `time`) into a dict of columns."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    lines = text.splitlines()
    header_index = next((index for index, line in enumerate(lines) if line.strip()), None)
    if header_index is None:
        raise MeasureError(f"{path}: file is empty")

    # Header
    names = lines[header_index].split()
    if all(_NUMBER.fullmatch(name) for name in names):
        raise MeasureError(f"{path}: line {header_index + 1} holds numbers, the header line is missing")
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, expected 'time'")
    seen = set()
    for name in names:
        if name in seen:
            raise MeasureError(f"{path}: column {name!r} appears twice")
        seen.add(name)

    body = lines[header_index + 1:]
    if not any(line.strip() for line in body):
        raise MeasureError(f"{path}: header only, no data rows")

    # Rows
    # numpy parses fast and refuses ragged rows and malformed numbers, but gives poor
    # line numbers. On failure the rows are checked again one by one to name the line.
    try:
        values = np.loadtxt(body, dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        _diagnose(path, names, lines, header_index + 1)
        raise MeasureError(f"{path}: cannot parse the data rows ({error})") from None
    if values.shape[1] != len(names):
        raise MeasureError(f"{path}: data rows have {values.shape[1]} fields, the header has {len(names)}")

    # loadtxt takes nan, inf and overflowing exponents without complaint
    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        row, column = bad[0]
        number = _line_numbers(lines, header_index + 1)[row]
        field = lines[number - 1].split()[column]
        raise MeasureError(f"{path}: line {number}, column {names[column]}: {field!r} is not a finite number")

    # Time order
    # wrdata prints 8 digits unless the deck sets numdgt, so a long run with fine time
    # steps can print the same time twice.
    time = values[:, 0]
    bad = np.flatnonzero(np.diff(time) <= 0)
    if bad.size:
        row = bad[0] + 1
        number = _line_numbers(lines, header_index + 1)[row]
        raise MeasureError(
            f"{path}: time does not increase at line {number} ({time[row - 1]:.12g} then "
            f"{time[row]:.12g}), set numdgt=12 in the deck if the values repeat"
        )

    return {name: values[:, column].copy() for column, name in enumerate(names)}


# EDGES

def crossings(time, value, level, edge):
    """Times where value crosses level in the given direction ("rise" or "fall").

    Samples lying exactly on the level are skipped, so a signal that only touches the
    level gives no crossing, and a crossing through such samples is placed at the
    first of them.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, value = _waveform(time, value)
    level = _scalar("level", level)

    side = (value > level).astype(int) - (value < level).astype(int)
    off_level = np.flatnonzero(side)
    sides = side[off_level]
    if edge == "rise":
        turns = np.flatnonzero((sides[:-1] < 0) & (sides[1:] > 0))
    else:
        turns = np.flatnonzero((sides[:-1] > 0) & (sides[1:] < 0))

    # Interpolate from the last sample before the edge to the next sample
    before = off_level[turns]
    after = before + 1
    t0, t1 = time[before], time[after]
    v0, v1 = value[before], value[after]
    fraction = (level - v0) / (v1 - v0)
    return np.where(v1 == level, t1, t0 + fraction * (t1 - t0))


def _rises_after(time, value, level, start):
    start = _scalar("start", start)
    rises = crossings(time, value, level, "rise")
    return rises[rises >= start]


def frequency(time, value, level, start=0.0):
    """Frequency in Hz from the rising crossings at or after start."""
    rises = _rises_after(time, value, level, start)
    if rises.size < 3:
        raise MeasureError(f"need at least three rising crossings after start, got {rises.size}")
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def duty_cycle(time, value, level, start=0.0):
    """Mean fraction of each rise-to-rise period spent above level, at or after start."""
    rises = _rises_after(time, value, level, start)
    if rises.size < 3:
        raise MeasureError(f"need at least two full periods after start, got {max(rises.size - 1, 0)}")
    falls = crossings(time, value, level, "fall")

    # Rises and falls alternate, so the first fall after each rise lies inside its period
    first_fall = np.searchsorted(falls, rises[:-1], side="right")
    high = falls[first_fall] - rises[:-1]
    period = np.diff(rises)
    return float(np.mean(high / period))


# PHASE

def _edge_list(name, edges):
    edges = _series(name, edges)
    if edges.size == 0:
        raise MeasureError(f"{name} has no edges")
    _check_increasing(name, edges)
    return edges


def edge_offsets(reference, feedback):
    """Each feedback edge less its nearest reference edge, in s (positive when feedback is late)."""
    reference = _edge_list("reference", reference)
    feedback = _edge_list("feedback", feedback)
    if reference.size < 2:
        raise MeasureError("reference needs at least two edges to give a period")
    half_period = 0.5 * float(np.median(np.diff(reference)))

    # Nearest reference edge, the earlier one on a tie
    later = np.clip(np.searchsorted(reference, feedback), 0, reference.size - 1)
    earlier = np.clip(later - 1, 0, reference.size - 1)
    take_later = np.abs(reference[later] - feedback) < np.abs(feedback - reference[earlier])
    nearest = np.where(take_later, later, earlier)
    offsets = feedback - reference[nearest]

    # Slips and missing edges
    far = np.flatnonzero(np.abs(offsets) > half_period)
    if far.size:
        index = far[0]
        raise MeasureError(
            f"feedback edge at {feedback[index]:.6g} s is {offsets[index]:.4g} s from the nearest "
            f"reference edge, more than half a period ({half_period:.4g} s), a cycle slip or missing edge"
        )
    # A dropped or doubled feedback edge leaves every offset small, so the pairing is
    # checked too. Consecutive feedback edges must land on consecutive reference edges.
    jumps = np.flatnonzero(np.diff(nearest) != 1)
    if jumps.size:
        index = jumps[0] + 1
        raise MeasureError(
            f"feedback edge at {feedback[index]:.6g} s does not follow the reference edge "
            f"after the previous one, a cycle slip or missing edge"
        )
    return offsets


# POWER

def mean_power(time, current, supply, start, stop):
    """Average of supply * current over [start, stop], in W.

    current is the current delivered by the supply. ngspice reports the branch current
    of a voltage source flowing into its positive node, which is negative for a supply
    that delivers power, so callers pass -i(vdd). supply is a voltage in V, either a
    constant or a waveform on the same time points.
    """
    time, current = _waveform(time, current)
    if isinstance(supply, numbers.Real):
        supply = _scalar("supply", supply)
    else:
        supply = _series("supply", supply)
        if supply.size != time.size:
            raise MeasureError(f"supply has {supply.size} samples but time has {time.size}")
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if not start < stop:
        raise MeasureError(f"empty window, start {start:.6g} s is not before stop {stop:.6g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s lies outside the data ({time[0]:.6g} to {time[-1]:.6g} s)"
        )

    power = supply * current

    # Trapezoids over the window with interpolated ends
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_power = np.concatenate(
        ([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)])
    )
    energy = np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time))
    return float(energy / (stop - start))


# STATISTICS

def three_sigma(errors):
    """abs(mean) + 3 * sample standard deviation of signed errors."""
    # Keep the signs. Folding to magnitudes first would read about 2.61 sigma for a
    # zero-mean Gaussian error.
    errors = _series("errors", errors)
    if errors.size < 2:
        raise MeasureError(f"need at least two values, got {errors.size}")
    return float(abs(np.mean(errors)) + 3.0 * np.std(errors, ddof=1))


def worst(values):
    """The value of largest magnitude, with its sign (the first one on a tie)."""
    values = _series("values", values)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values[np.argmax(np.abs(values))])



# SETTLING TAIL

TAIL_SKIP = 3
TAIL_POINTS = 8
TAIL_RESIDUAL = 0.002e-12


def undershoot_extreme(errors):
    """Index of the error furthest on the side away from the first error, where the errors turn back.

    The loop settles at its static offset, not at zero, so the undershoot need
    not cross zero. It must lie between the first and the last error.
    """
    errors = _series("errors", errors)
    if errors.size < 2:
        raise MeasureError(f"need at least two errors, got {errors.size}")
    if errors[0] == 0:
        raise MeasureError("the first error is exactly zero, so no side can be told")
    index = int(np.argmax(-np.sign(errors[0]) * errors))
    if index in (0, errors.size - 1):
        raise MeasureError("the errors never turn back, so there is no undershoot to read past")
    return index


def _tail_fit(cycles, errors, tau):
    basis = np.column_stack([np.ones_like(cycles), np.exp(-(cycles - cycles[0]) / tau)])
    (final, amplitude), *_ = np.linalg.lstsq(basis, errors, rcond=None)
    miss = float(np.max(np.abs(basis @ np.array([final, amplitude]) - errors)))
    return float(final), float(amplitude), miss


def _best_tau(cycles, errors, span):
    # Coarse grid in log tau, then golden-section refinement about its best point
    grid = np.geomspace(0.2, 10.0 * span, 400)
    misses = [_tail_fit(cycles, errors, value)[2] for value in grid]
    best = int(np.argmin(misses))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if _tail_fit(cycles, errors, left)[2] < _tail_fit(cycles, errors, right)[2]:
            high = right
        else:
            low = left
    return 0.5 * (low + high)


def _whole(name, number):
    if isinstance(number, bool) or not isinstance(number, numbers.Integral) or number < 0:
        raise MeasureError(f"{name} must be a whole number, got {number!r}")
    return int(number)


def settled_tail(errors, tau=None, skip=TAIL_SKIP, min_points=TAIL_POINTS, residual_limit=TAIL_RESIDUAL,
                 reach_limit=None):
    """Final value of e_inf + A exp(-k/tau) fitted to the errors past the undershoot's extreme, k counting cycles.

    No error earlier than `skip` cycles after the extreme is used, so the fast
    part of the loop's answer has died. With tau searched, the fit takes the
    longest run of errors up to the last one whose tau lies within its span and
    whose largest miss is within residual_limit. A tail whose time constant
    shrinks as it nears its end is then read on its end. With tau given, every
    error from the skip on is used. The reading is refused when fewer than
    min_points errors are left, when no such fit exists, or when e_inf lies more
    than reach_limit past the last error. Returns a dict with final,
    amplitude, tau, residual (the largest miss), reach (e_inf less the last
    error), start and points.
    """
    errors = _series("errors", errors)
    skip = _whole("skip", skip)
    min_points = _whole("min_points", min_points)
    if min_points < 3:
        raise MeasureError(f"min_points must be at least 3 for two fitted values, got {min_points}")
    residual_limit = _scalar("residual limit", residual_limit)
    extreme = undershoot_extreme(errors)
    first = extreme + skip
    if errors.size - first < min_points:
        raise MeasureError(f"{max(errors.size - first, 0)} errors past the undershoot at cycle {extreme}, "
                           f"at least {min_points} needed")

    found = None
    if tau is None:
        refusal = ""
        for start in range(first, errors.size - min_points + 1):
            cycles = np.arange(start, errors.size, dtype=float)
            span = float(cycles[-1] - cycles[0])
            trial = _best_tau(cycles, errors[start:], span)
            final, amplitude, miss = _tail_fit(cycles, errors[start:], trial)
            if not 0 < trial <= span:
                refusal = f"its time constant of {trial:.3g} cycles is longer than its span of {span:.0f} cycles"
            elif miss > residual_limit:
                refusal = f"it misses an error by {miss * 1e12:.4f} ps, more than {residual_limit * 1e12:.4f} ps"
            else:
                found = start, trial, final, amplitude, miss
                break
        if found is None:
            raise MeasureError(f"no exponential fits the tail past cycle {first}: on its last {min_points} errors "
                               f"{refusal}")
    else:
        tau = _scalar("tau", tau)
        if tau <= 0:
            raise MeasureError(f"the tail's time constant must be positive, got {tau:.3g} cycles")
        cycles = np.arange(first, errors.size, dtype=float)
        final, amplitude, miss = _tail_fit(cycles, errors[first:], tau)
        if miss > residual_limit:
            raise MeasureError(f"the tail fit with a time constant of {tau:.3g} cycles misses an error by "
                               f"{miss * 1e12:.4f} ps, more than {residual_limit * 1e12:.4f} ps")
        found = first, tau, final, amplitude, miss

    start, tau, final, amplitude, miss = found
    reach = final - float(errors[-1])
    if reach_limit is not None and abs(reach) > _scalar("reach limit", reach_limit):
        raise MeasureError(f"the fitted final value lies {reach * 1e12:.3f} ps past the last error, more than "
                           f"{reach_limit * 1e12:.3f} ps, so the tail has not died enough to read")
    return {"final": final, "amplitude": amplitude, "tau": float(tau), "residual": miss, "reach": reach,
            "start": int(start), "points": int(errors.size - start)}
