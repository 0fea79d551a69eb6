import argparse
import math

import numpy as np

KEYS = ("kf", "ip", "kv", "ii", "cint", "n", "f_ref", "f_r", "f_rep")
MAY_BE_INFINITE = ("f_ref", "f_r", "f_rep")
N_RANGE = (10, 16)
BANDWIDTH_LIMITS_HZ = (12e6, 30e6)
PHASE_MARGIN_LIMIT_DEG = 55.0


# PARAMETER CHECKS

def _check_n(n):
    if isinstance(n, bool) or float(n) != int(n):
        raise ValueError(f"N must be an integer, got {n!r}")
    if not N_RANGE[0] <= int(n) <= N_RANGE[1]:
        raise ValueError(f"N must be within {N_RANGE[0]} to {N_RANGE[1]}, got {n}")
    return int(n)


def _positive(name, value, infinite_ok=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if math.isnan(value) or value <= 0.0:
        raise ValueError(f"{name} must be positive, got {value}")
    if math.isinf(value) and not infinite_ok:
        raise ValueError(f"{name} must be finite")
    return value


def check_params(params):
    """Return a checked copy of params with floats and an integer N."""
    if not isinstance(params, dict):
        raise ValueError("params must be a dict")
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ValueError(f"missing loop parameters: {', '.join(missing)}")
    checked = {}
    for key in KEYS:
        if key == "n":
            checked[key] = _check_n(params[key])
        else:
            checked[key] = _positive(key, params[key], key in MAY_BE_INFINITE)
    return checked


# LOOP GAIN

def _paths(s, p):
    """Bracket of L, the proportional path plus the integral path."""
    k_p = p["kf"] * p["ip"]
    k_i = p["kv"] * p["ii"] / p["cint"]
    w_r = 2.0 * math.pi * p["f_r"]
    w_rep = 2.0 * math.pi * p["f_rep"]
    proportional = k_p / (1.0 + s / w_r)
    integral = k_i / (s * (1.0 + s / w_rep))
    return proportional + integral


def _delay(s, p):
    return np.exp(-s / (2.0 * p["f_ref"]))


def open_loop(f_hz, params):
    """Complex open-loop gain L at the frequencies f_hz (Hz).

        L(s) = [K_P / (1 + s/w_r) + K_I / (s (1 + s/w_rep))] exp(-s T_ref/2) / (N s)

    K_P = kf * ip and K_I = kv * ii / cint are in Hz per cycle of phase error,
    so they act as rad/s with no 2 pi factor. f_r, f_rep or f_ref may be
    math.inf, which removes that pole or the sample delay.
    """
    p = check_params(params)
    f = np.asarray(f_hz, dtype=float)
    if np.any(f <= 0.0):
        raise ValueError("frequencies must be positive")
    s = 2j * math.pi * f
    return _paths(s, p) * _delay(s, p) / (p["n"] * s)


def _open_loop_phase_deg(f_hz, p):
    # Unwrapped by construction: the bracket stays within (-180, 0] degrees,
    # and the integrator and delay are added as exact terms.
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    bracket = np.degrees(np.angle(_paths(s, p)))
    delay = np.degrees(np.pi * np.asarray(f_hz) / p["f_ref"])
    return bracket - 90.0 - delay


# SEARCHES

def _log_grid(f_low=1e3, f_high=1e11, per_decade=200):
    decades = math.log10(f_high / f_low)
    return np.logspace(math.log10(f_low), math.log10(f_high), int(decades * per_decade) + 1)


def _first_drop(value, level):
    """Index i with value[i] >= level > value[i + 1], the first such crossing."""
    below = value < level
    hits = np.nonzero(~below[:-1] & below[1:])[0]
    if hits.size == 0:
        return None
    return int(hits[0])


def _bisect_log(func, f_low, f_high, steps=80):
    """func(f_low) >= 0 > func(f_high); returns the root on a log scale."""
    a, b = math.log(f_low), math.log(f_high)
    for _ in range(steps):
        m = 0.5 * (a + b)
        if func(math.exp(m)) >= 0.0:
            a = m
        else:
            b = m
    return math.exp(0.5 * (a + b))


def crossover_hz(params):
    """Frequency where |L| falls through 1."""
    p = check_params(params)
    f = _log_grid()
    magnitude = np.abs(open_loop(f, p))
    i = _first_drop(magnitude, 1.0)
    if i is None:
        raise ValueError("no unity-gain crossover between 1 kHz and 100 GHz")
    return _bisect_log(lambda x: abs(open_loop(x, p)) - 1.0, f[i], f[i + 1])


def phase_margin_deg(params):
    """Phase margin at the crossover, with the sample delay and both poles."""
    p = check_params(params)
    return 180.0 + float(_open_loop_phase_deg(crossover_hz(p), p))


def closed_loop_bandwidth_hz(params):
    """First frequency where |L/(1+L)| falls through -3 dB."""
    p = check_params(params)
    level = 1.0 / math.sqrt(2.0)

    def closed(x):
        gain = open_loop(x, p)
        return np.abs(gain / (1.0 + gain))

    f = _log_grid()
    i = _first_drop(closed(f), level)
    if i is None:
        raise ValueError("no -3 dB point between 1 kHz and 100 GHz")
    return _bisect_log(lambda x: float(closed(x)) - level, f[i], f[i + 1])


# PUMP SIZING

def pump_currents(kf_hz_per_a, kv_hz_per_v, c_int, n, f_c=12.5e6, ratio=6.0,
                  f_r=math.inf, f_rep=math.inf):
    """I_P and I_I (A) that place the crossover at f_c with w_c/w_z = ratio.

    The delay leaves |L| unchanged, and the poles are taken into account when
    given, so crossover_hz() returns f_c exactly.
    """
    kf = _positive("kf_hz_per_a", kf_hz_per_a)
    kv = _positive("kv_hz_per_v", kv_hz_per_v)
    c_int = _positive("c_int", c_int)
    n = _check_n(n)
    f_c = _positive("f_c", f_c)
    ratio = _positive("ratio", ratio)
    f_r = _positive("f_r", f_r, infinite_ok=True)
    f_rep = _positive("f_rep", f_rep, infinite_ok=True)

    w_c = 2.0 * math.pi * f_c
    s = 1j * w_c
    shape = 1.0 / (1.0 + s / (2.0 * math.pi * f_r)) \
        + (w_c / ratio) / (s * (1.0 + s / (2.0 * math.pi * f_rep)))
    k_p = n * w_c / abs(shape)
    k_i = k_p * w_c / ratio
    return k_p / kf, k_i * c_int / kv


# STEP RESPONSE

def phase_error_response(t_s, params, step_s=0.0, offset=0.0):
    """Phase error t_fb - t_ref (s) at times t_s after the start.

    The reference is delayed by step_s at t = 0, and the oscillator starts at
    a relative frequency error offset (-0.01 is 1 % slow), which the integral
    path holds until the loop corrects it. Solved by RK4 on the loop's state
    equations with the sample delay kept as a true delay of T_ref/2.
    """
    p = check_params(params)
    t_s = np.asarray(t_s, dtype=float)
    t_end = float(np.max(t_s)) if t_s.size else 0.0
    if t_end < 0.0:
        raise ValueError("times must not be negative")

    w_r = 2.0 * math.pi * p["f_r"]
    w_rep = 2.0 * math.pi * p["f_rep"]
    delay = 0.5 / p["f_ref"]

    # time step
    limits = [1.0 / (200.0 * crossover_hz(p))]
    if math.isfinite(w_r):
        limits.append(0.05 / w_r)
    if math.isfinite(w_rep):
        limits.append(0.05 / w_rep)
    dt = min(limits)
    lag = 0
    if delay > 0.0:
        lag = max(1, math.ceil(delay / dt))
        dt = delay / lag
    steps = max(1, math.ceil(t_end / dt))

    # Phase in seconds of fb timing. The detector output is error * f_ref in
    # cycles, and a frequency deviation df at the ring moves fb edges by
    # -df / (N f_ref) seconds per second.
    rate = 1.0 / (p["n"] * p["f_ref"]) if math.isfinite(p["f_ref"]) else 1.0 / p["n"]
    detector = p["f_ref"] if math.isfinite(p["f_ref"]) else 1.0
    v_start = offset / (rate * p["kv"])

    def derivative(state, error):
        tau, i_ring, v_int, v_rep = state
        drive = error * detector
        if math.isfinite(w_r):
            d_i = w_r * (p["ip"] * drive - i_ring)
        else:
            i_ring, d_i = p["ip"] * drive, 0.0
        d_v = p["ii"] * drive / p["cint"]
        if math.isfinite(w_rep):
            d_rep = w_rep * (v_int - v_rep)
        else:
            v_rep, d_rep = v_int, 0.0
        d_tau = -rate * (p["kf"] * i_ring + p["kv"] * v_rep)
        return np.array([d_tau, d_i, d_v, d_rep])

    state = np.array([0.0, 0.0, v_start, v_start])
    errors = np.empty(steps + 1)
    errors[0] = -step_s

    def delayed(k_half):
        # error at (k_half / 2) steps, less the delay; zero before the start
        if lag == 0:
            return None
        position = k_half / 2.0 - lag
        if position < 0.0:
            return 0.0
        low = int(math.floor(position))
        frac = position - low
        if frac == 0.0:
            return errors[low]
        return (1.0 - frac) * errors[low] + frac * errors[low + 1]

    def now(x):
        return x[0] - step_s

    for k in range(steps):
        if lag == 0:
            k1 = derivative(state, now(state))
            k2 = derivative(state + 0.5 * dt * k1, now(state + 0.5 * dt * k1))
            k3 = derivative(state + 0.5 * dt * k2, now(state + 0.5 * dt * k2))
            k4 = derivative(state + dt * k3, now(state + dt * k3))
        else:
            e0, e_half, e1 = delayed(2 * k), delayed(2 * k + 1), delayed(2 * k + 2)
            k1 = derivative(state, e0)
            k2 = derivative(state + 0.5 * dt * k1, e_half)
            k3 = derivative(state + 0.5 * dt * k2, e_half)
            k4 = derivative(state + dt * k3, e1)
        state = state + dt / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4)
        errors[k + 1] = state[0] - step_s

    grid = np.arange(steps + 1) * dt
    return np.interp(t_s, grid, errors)


# COMMAND LINE

def _table(base, currents_for):
    print(f"{'N':>3} {'ip_ua':>9} {'ii_ua':>8} {'fc_mhz':>8} {'bw_mhz':>8} {'pm_deg':>7}  verdict")
    for n in range(N_RANGE[0], N_RANGE[1] + 1):
        ip, ii = currents_for(n)
        p = dict(base, n=n, ip=ip, ii=ii)
        bandwidth = closed_loop_bandwidth_hz(p)
        margin = phase_margin_deg(p)
        good = BANDWIDTH_LIMITS_HZ[0] <= bandwidth <= BANDWIDTH_LIMITS_HZ[1] \
            and margin >= PHASE_MARGIN_LIMIT_DEG
        print(f"{n:>3} {ip * 1e6:9.2f} {ii * 1e6:8.3f} {crossover_hz(p) / 1e6:8.3f} "
              f"{bandwidth / 1e6:8.3f} {margin:7.2f}  {'pass' if good else 'FAIL'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="bocquad loop bandwidth and phase margin over N")
    parser.add_argument("--kf", type=float, required=True, help="ring gain at vring, Hz/A")
    parser.add_argument("--kv", type=float, required=True, help="ring gain at vint, Hz/V")
    parser.add_argument("--cint", type=float, required=True, help="integral capacitor, F")
    parser.add_argument("--f-r", type=float, default=math.inf, help="vring pole, Hz")
    parser.add_argument("--f-rep", type=float, default=math.inf, help="replica pole, Hz")
    parser.add_argument("--f-ref", type=float, default=312.5e6, help="reference, Hz")
    parser.add_argument("--ip", type=float, help="proportional current, A (default: sized at --design-n)")
    parser.add_argument("--ii", type=float, help="integral current, A (default: sized at --design-n)")
    parser.add_argument("--design-n", type=int, default=16)
    parser.add_argument("--f-c", type=float, default=12.5e6, help="crossover to size for, Hz")
    parser.add_argument("--ratio", type=float, default=6.0, help="w_c / w_z to size for")
    parser.add_argument("--per-n", action="store_true",
                        help="resize both pumps at every N, as the pump table does")
    parser.add_argument("--step-ps", type=float,
                        help="print the phase error response to this reference step at --design-n")
    parser.add_argument("--offset", type=float, default=0.0,
                        help="starting relative frequency error for --step-ps (-0.01 is 1 %% slow)")
    parser.add_argument("--t0-ns", type=float, default=0.0,
                        help="time of the first fb edge for --step-ps, ns")
    args = parser.parse_args(argv)

    try:
        def sized(n):
            return pump_currents(args.kf, args.kv, args.cint, n, args.f_c, args.ratio,
                                 args.f_r, args.f_rep)

        ip, ii = sized(args.design_n)
        if args.ip is not None:
            ip = args.ip
        if args.ii is not None:
            ii = args.ii
        base = dict(kf=args.kf, kv=args.kv, cint=args.cint, f_ref=args.f_ref,
                    f_r=args.f_r, f_rep=args.f_rep, n=args.design_n, ip=ip, ii=ii)
        check_params(base)
        print(f"pump_prop_ip = {ip:.6g}")
        print(f"pump_int_ii = {ii:.6g}")
        _table(base, sized if args.per_n else (lambda n: (ip, ii)))

        if args.step_ps is not None:
            _step_report(base, args.step_ps * 1e-12, args.offset, args.t0_ns * 1e-9)
    except ValueError as error:
        parser.error(str(error))


def _step_report(p, step_s, offset, t0):
    period = 1.0 / p["f_ref"]
    edges = t0 + period * np.arange(int(200e-9 / period))
    error = phase_error_response(edges, p, step_s, offset) * 1e12
    peak = int(np.argmax(np.abs(error)))
    outside = np.nonzero(np.abs(error) >= 5.0)[0]
    print(f"model_peak_error_ps = {error[peak]:.3f}")
    print(f"model_peak_time_ns = {edges[peak] * 1e9:.3f}")
    if outside.size == 0:
        print(f"model_settle_5ps_ns = {edges[0] * 1e9:.3f}")
    elif outside[-1] + 1 < edges.size:
        print(f"model_settle_5ps_ns = {edges[outside[-1] + 1] * 1e9:.3f}")
    else:
        print("model phase error still at or above 5 ps in the last cycle")
    print(f"{'cycle':>5} {'t_ns':>8} {'error_ps':>9}")
    for k in range(edges.size):
        print(f"{k:>5} {edges[k] * 1e9:8.3f} {error[k]:9.3f}")


if __name__ == "__main__":
    main()
