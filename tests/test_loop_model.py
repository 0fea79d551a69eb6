import argparse
import math
import pathlib
import tomllib

import numpy as np
import pytest

import loop_model as lm
import model_params
import spice_frame

loop = lm.loop
CASES = pathlib.Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9


def sine_table(frequency, stop, step=1 * PS, phase=0.0):
    time = np.arange(0.0, stop, step)
    table = {"time": time}
    for k, name in enumerate(spice_frame.DIFFERENCES):
        table[name] = np.sin(2 * math.pi * frequency * time + phase - k * math.pi / 4)
    return table


def synthetic_params(gain=0.2, kf_scale=None):
    """A full parameter set with linear tuning curves and a 3.5 % band step."""
    params = {"corner": "tt", "f_ref_hz": model_params.REFERENCE_HZ, "prop_code_measured": 13.0}
    params.update({f"vint_{end}_v": value for end, value in model_params.VINT.items()})
    params.update(model_params.DESIGN)
    for band in range(model_params.BANDS):
        centre = 3.0e9 * 1.035 ** band
        for end, vint in model_params.VINT.items():
            params[f"ring_freq_hz_{band}_{end}"] = centre * (1 + 0.8 * (vint - 0.325))
    for side in ("up", "dn"):
        for width in model_params.WIDTHS_PS:
            for end in ("low", "high"):
                params[f"prop_gain_{side}_{width}_{end}"] = gain
        for end in model_params.VINT:
            params[f"int_{side}_a_{end}"] = 2.5e-6
    params.update({"vmid_v": 0.325, "cint_f": 4e-12, "replica_pole_hz": 60e6, "vring_pole_hz": 1e9,
                   "reset_width_s": 33e-12, "kvdd_per_v": 0.1})
    for n in model_params.N_VALUES:
        params[f"kf_hz_per_a_{n}"] = (kf_scale or {}).get(n, 1.0) * 2e12 * n / 16
        params[f"prop_scale_{n}"] = 1.0
    return params


# SPICE TEXT

def test_spice_number():
    assert spice_frame.spice_number("4p") == pytest.approx(4e-12)
    assert spice_frame.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_frame.spice_number("2K") == pytest.approx(2e3)
    assert spice_frame.spice_number("3e-3") == pytest.approx(3e-3)
    with pytest.raises(spice_frame.BenchError):
        spice_frame.spice_number("cap_scale")


def test_cint_from_netlist_and_header():
    header = spice_frame.header_params((CASES / "loop_model_header.spice").read_text())
    assert header["cap_scale"] == pytest.approx(1.2)
    assert header["vdd"] == pytest.approx(0.665)
    netlist = (CASES / "loop_model_netlist.sp").read_text()
    assert spice_frame.subcircuit_value(netlist, "pump_int", "Cint", header) == pytest.approx(4.8e-12)
    assert spice_frame.subcircuit_value(netlist, "other", "Cint", header) == pytest.approx(10.8e-12)


def test_cint_missing_or_unset():
    netlist = (CASES / "loop_model_netlist.sp").read_text()
    with pytest.raises(spice_frame.BenchError):
        spice_frame.subcircuit_value(netlist, "pump_int", "Cint", {})
    with pytest.raises(spice_frame.BenchError):
        spice_frame.subcircuit_value(netlist, "pump_int", "Cbig", {"cap_scale": 1.0})
    with pytest.raises(spice_frame.BenchError):
        spice_frame.subcircuit_value(netlist + netlist, "pump_int", "Cint", {"cap_scale": 1.0})
    with pytest.raises(spice_frame.BenchError):
        spice_frame.evaluate("{4p*}", {})


def test_evaluate_divides():
    assert spice_frame.evaluate("{24.5e3*res_scale/2}", {"res_scale": 1.2}) == pytest.approx(14.7e3)


# LOGS

def test_check_log():
    assert spice_frame.check_log("a", "x\nTotal analysis time (seconds) = 12.5\n") == pytest.approx(12.5)
    text = "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2.5\n"
    assert spice_frame.check_log("a", text) == pytest.approx(3.5)


@pytest.mark.parametrize("text", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9\nTotal analysis time (seconds) = 3\n",
    "simulation aborted\nTotal analysis time (seconds) = 3\n",
    "no timing line here\n",
])
def test_check_log_fails(text):
    with pytest.raises(spice_frame.BenchError):
        spice_frame.check_log("a", text)


def test_echoed():
    text = "Doing analysis\nint_up_a_low = 2.6468E-06\nvmid_v = 0.32492\n"
    values = spice_frame.echoed(text, ["int_up_a_low", "vmid_v"])
    assert values == {"int_up_a_low": pytest.approx(2.6468e-6), "vmid_v": pytest.approx(0.32492)}


@pytest.mark.parametrize("text", ["vmid_v = 0.3\n", "vmid_v = 0.3\nvmid_v = 0.3\nx = 1\n",
                                  "vmid_v = abc\nx = 1\n", "vmid_v = nan\nx = 1\n"])
def test_echoed_fails(text):
    with pytest.raises(spice_frame.BenchError):
        spice_frame.echoed(text, ["vmid_v", "x"])


# STARTS

def state_text(time="2.601e-09", extra=()):
    lines = ["* Intermediate Transient Solution", "* Circuit: bocquad loop_model settle",
             f"* Recorded at simulation time: {time}", ".ic v(vdd) = 0.7", ".ic v(vint) = 0.330693",
             ".ic v(band4) = 0.7", ".ic v(vring) = 0.378967", ".ic v(xprop.dummy) = 0.379312"]
    lines += [f".ic v(xring.n{k}) = {0.05 * k:g}" for k in range(8)]
    return "\n".join(lines + list(extra)) + "\n"


def test_read_state_known_answer(tmp_path):
    path = tmp_path / "ring_settle.ic"
    path.write_text(state_text())
    state = spice_frame.read_state(path, 2.601e-9)
    assert state["vring"] == pytest.approx(0.378967)
    assert state["xprop.dummy"] == pytest.approx(0.379312)
    assert state["xring.n7"] == pytest.approx(0.35)
    assert len(state) == 13


@pytest.mark.parametrize("text", [
    state_text(time="2.2e-09"),
    state_text().replace("* Recorded at simulation time: 2.601e-09\n", ""),
    state_text(extra=[".ic v(xring.c0_0) = abc"]),
    state_text(extra=[".ic v(xring.c0_0) = nan"]),
    state_text(extra=[".ic v(vring) = 0.4"]),
    state_text(extra=["v(xring.c0_0) = 0.01"]),
    state_text().replace(".ic v(xring.n3) = 0.15\n", ""),
    "",
])
def test_read_state_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "ring_settle.ic"
    path.write_text(text)
    with pytest.raises(spice_frame.BenchError):
        spice_frame.read_state(path, 2.601e-9)


def test_read_state_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice_frame.BenchError, match="cannot read"):
        spice_frame.read_state(tmp_path / "ring_settle.ic", 2.601e-9)


def test_restart_takes_the_state_but_not_the_sources(tmp_path):
    path = tmp_path / "ring_settle.ic"
    path.write_text(state_text())
    body = spice_frame.restart(spice_frame.oscillator(0.7, "0.330693", band=22, pump=True), spice_frame.read_state(path, 2.601e-9))
    text = "\n".join(body)
    assert "* START" not in body and not any(line in body for line in spice_frame.RING_START)
    held = " ".join(line for line in body if line.startswith(".ic "))
    assert "v(xring.n4)=0.2 " in held + " " and "v(vring)=0.378967" in held and "v(xprop.dummy)=0.379312" in held
    for node in ("vdd", "vint", "band4"):
        assert f"v({node})=" not in held
    assert "vdd vdd 0 0.7" in text and body.index("* RESTART") > body.index("* OSCILLATOR")


def test_swinging_start_puts_the_ring_at_full_swing():
    body = spice_frame.swinging_start(spice_frame.oscillator(0.7, "0.33", band=22))
    start = body.index("* START")
    fields = dict(field.split("=") for field in body[start + 1].split()[1:])
    # n0 at the middle of the swing, n2 at its bottom and n6 at its top
    assert float(fields["v(xring.n0)"]) == pytest.approx(0.19)
    assert float(fields["v(xring.n2)"]) == pytest.approx(0.019)
    assert float(fields["v(xring.n6)"]) == pytest.approx(0.361)
    assert body[start + 2:start + 4] == spice_frame.RING_START[2:]


def test_starts_refuse_a_body_without_the_shared_start():
    body = spice_frame.swinging_start(spice_frame.oscillator(0.7, "0.33", band=22))
    with pytest.raises(spice_frame.BenchError, match="shared ring start"):
        spice_frame.swinging_start(body)
    with pytest.raises(spice_frame.BenchError, match="shared ring start"):
        spice_frame.restart(body, {"vring": 0.38})


def test_settle_deck_writes_its_state(tmp_path):
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7, "folder": tmp_path}
    name, text = spice_frame.settle_deck(env, 22, 0.330693)
    assert name == spice_frame.SETTLE_NAME
    assert f"wrnodev {spice_frame.SETTLE_NAME}.ic" in text and f"tran {spice_frame.SETTLE_STEP} {spice_frame.SETTLE_STOP:.6e}" in text
    assert "vint vint 0 0.330693" in text and "pump_prop" in text


# HAND RUNS

def made_up_kit(root, kit="asap7"):
    model = root / kit / "models" / "osdi" / "bsimcmg.osdi"
    model.parent.mkdir(parents=True)
    model.write_bytes(b"")
    return model


@pytest.fixture(autouse=True)
def kit_root(tmp_path, monkeypatch):
    """A made-up PDK_ROOT holding the compact model, so that no test reads the installed kit."""
    root = tmp_path / "pdk"
    made_up_kit(root)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def hand_arguments(tmp_path, **changes):
    inputs = tmp_path / "inputs"
    inputs.mkdir(exist_ok=True)
    (inputs / "header.spice").write_text("* tt\n.param vdd=0.7\n.param cwire=1.5e-16\n")
    (inputs / "cells.spice").write_text("* cells\n")
    values = {"corner": "tt", "header": str(inputs / "header.spice"), "netlist": str(inputs / "cells.spice"),
              "vdd": None, "folder": str(tmp_path / "run"), "params": None}
    values.update(changes)
    return argparse.Namespace(**values)


def test_hand_environment_takes_the_header_vdd_and_writes_the_init(tmp_path):
    env = spice_frame.hand_environment(hand_arguments(tmp_path), "ring_noise")
    assert env["vdd"] == pytest.approx(0.7)
    assert env["corner"] == "tt" and env["folder"] == (tmp_path / "run").resolve()
    assert env["header"] == str((tmp_path / "inputs" / "header.spice").resolve())
    init = (tmp_path / "run" / ".spiceinit").read_text()
    assert init == f"set num_threads=1\nosdi {tmp_path / 'pdk' / 'asap7' / 'models' / 'osdi' / 'bsimcmg.osdi'}\n"
    assert spice_frame.hand_environment(hand_arguments(tmp_path, vdd=0.63), "ring_noise")["vdd"] == pytest.approx(0.63)


def test_hand_environment_defaults_to_the_build_inputs(tmp_path, monkeypatch):
    monkeypatch.setattr(spice_frame, "ROOT", tmp_path)
    inputs = tmp_path / "build" / "inputs16" / "ss"
    inputs.mkdir(parents=True)
    (inputs / "header.spice").write_text(".param vdd=0.63\n")
    (inputs / "cells.spice").write_text("* cells\n")
    arguments = argparse.Namespace(corner="ss", header=None, netlist=None, vdd=None, folder=None)
    env = spice_frame.hand_environment(arguments, "supply_push")
    assert env["netlist"] == str(inputs / "cells.spice")
    assert env["folder"] == tmp_path / "build" / "supply_push" / "ss"
    assert env["vdd"] == pytest.approx(0.63)


def test_hand_environment_refuses_missing_inputs(tmp_path):
    with pytest.raises(spice_frame.BenchError, match="no such file"):
        spice_frame.hand_environment(hand_arguments(tmp_path, netlist=str(tmp_path / "absent.spice")), "loop_noise")
    arguments = hand_arguments(tmp_path)
    pathlib.Path(arguments.header).write_text("* no supply\n.param cwire=1.5e-16\n")
    with pytest.raises(spice_frame.BenchError, match="sets no vdd"):
        spice_frame.hand_environment(arguments, "loop_noise")


def test_spiceinit_takes_the_kit_from_pdk_root(tmp_path, monkeypatch):
    other = tmp_path / "elsewhere"
    model = made_up_kit(other)
    monkeypatch.setenv("PDK_ROOT", str(other))
    assert spice_frame.spiceinit().splitlines() == ["set num_threads=1", f"osdi {model}"]
    assert "/opt/pdk" not in spice_frame.spiceinit()


def test_spiceinit_refuses_a_root_without_the_kit(tmp_path, monkeypatch):
    wrong = tmp_path / "wrong"
    made_up_kit(wrong, kit="nokit")
    monkeypatch.setenv("PDK_ROOT", str(wrong))
    with pytest.raises(spice_frame.BenchError, match="no such file"):
        spice_frame.spiceinit()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice_frame.BenchError, match="PDK_ROOT is unset"):
        spice_frame.spiceinit()
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(spice_frame.BenchError, match="PDK_ROOT is unset"):
        spice_frame.spiceinit()


def test_hand_environment_writes_nothing_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice_frame.BenchError, match="PDK_ROOT"):
        spice_frame.hand_environment(hand_arguments(tmp_path), "ring_noise")
    assert not (tmp_path / "run").exists()


def test_hand_params_checks_the_corner(tmp_path):
    assert model_params.hand_params(hand_arguments(tmp_path))["corner"] == "tt"
    with pytest.raises(spice_frame.BenchError, match="corner tt"):
        model_params.hand_params(hand_arguments(tmp_path, corner="ss", params=str(model_params.committed_params_path("tt"))))


def test_hand_parser_needs_a_known_corner():
    parser = spice_frame.hand_parser("test", "ring_noise", params=True)
    assert parser.parse_args(["--corner", "ff", "--params", "p.txt"]).params == "p.txt"
    with pytest.raises(SystemExit):
        parser.parse_args(["--corner", "fs"])


def test_run_main_turns_a_failure_into_exit_one(capsys):
    def failing():
        raise spice_frame.BenchError("no lock point")

    with pytest.raises(SystemExit) as stop:
        spice_frame.run_main(failing, "ring_noise")
    assert stop.value.code == 1
    assert capsys.readouterr().err == "ring_noise: no lock point\n"


# RING MEASUREMENTS

def test_slot_frequency_known_answer():
    table = sine_table(4.8e9, 3 * NS)
    series = lm.crossing_series(table)
    frequency, drift = lm.slot_frequency(series, 0.5 * NS, 3 * NS)
    assert frequency == pytest.approx(4.8e9, rel=1e-5)
    assert drift < 1e-4


def test_slot_frequency_too_short():
    series = lm.crossing_series(sine_table(4.8e9, 3 * NS))
    with pytest.raises(spice_frame.BenchError):
        lm.slot_frequency(series, 0.5 * NS, 1.4 * NS)


def test_band_schedule_covers_the_measured_bands_once():
    slots = lm.band_schedule(0.2, "ss")
    assert [code for *_, code in slots] == list(lm.MEASURED_BANDS)
    for (start, settle, stop, _), following in zip(slots, slots[1:]):
        assert start < settle < stop == following[0]


def measured_from(law, bands=lm.MEASURED_BANDS):
    return {(band, end): law(band, vint) for band in bands for end, vint in model_params.VINT.items()}


def period_law(band, vint):
    return 1 / (0.48e-9 - 0.0085e-9 * band - 0.6e-9 * (vint - 0.2))


def test_band_fit_fills_every_band_from_the_law():
    table, residual = lm.band_fit(measured_from(period_law))
    assert residual < 1e-9
    assert len(table) == model_params.BANDS * len(model_params.VINT)
    for band in range(model_params.BANDS):
        for end, vint in model_params.VINT.items():
            assert table[f"ring_freq_hz_{band}_{end}"] == pytest.approx(period_law(band, vint), rel=1e-9)


def test_band_fit_residual_catches_a_wrong_law_or_band():
    # A constant ratio a band is the nearest wrong law, and one band 3 % off is a misread slot.
    _, residual = lm.band_fit(measured_from(lambda band, vint: 2.1e9 * 1.035 ** band))
    assert residual > lm.BAND_FIT_LIMIT_PCT
    measured = measured_from(period_law)
    measured[16, "mid"] *= 1.03
    _, residual = lm.band_fit(measured)
    assert lm.BAND_FIT_LIMIT_PCT < residual < 3


def test_band_fit_fails_on_too_few_or_falling_bands():
    with pytest.raises(spice_frame.BenchError):
        lm.band_fit(measured_from(period_law, bands=(0, 31)))
    with pytest.raises(spice_frame.BenchError):
        lm.band_fit(measured_from(lambda band, vint: period_law(31 - band, vint)))


def test_period_means_known_answer():
    time = np.linspace(0, 10 * NS, 10001)
    middle, means = spice_frame.period_means(time, 2 * time / NS, np.array([1, 3, 4]) * NS)
    assert middle == pytest.approx(np.array([2, 3.5]) * NS)
    assert means == pytest.approx([4.0, 7.0])


def test_window_frequency_known_answer():
    frequency, edges = lm.window_frequency(sine_table(5.2e9, 3 * NS))
    assert frequency == pytest.approx(5.2e9, rel=1e-5)
    assert edges[0] >= lm.START and edges.size == lm.PERIODS + 1
    with pytest.raises(spice_frame.BenchError):
        lm.window_frequency(sine_table(5.2e9, 2 * NS))


def test_step_difference_removes_the_reference():
    reference = sine_table(5e9, 6 * NS)
    stepped = sine_table(5e9, 6 * NS)
    drift = 0.4 + 0.01 * reference["time"] / NS
    reference["v(vring)"] = drift
    stepped["v(vring)"] = drift + np.where(reference["time"] > 2 * NS, 3e-3, 0.0)
    time, difference = lm.step_difference(stepped, reference, "v(vring)")
    assert time[0] > lm.START
    assert difference[time < 1.9 * NS] == pytest.approx(0.0, abs=1e-9)
    assert difference[time > 2.2 * NS] == pytest.approx(3e-3, rel=1e-6)


@pytest.mark.parametrize("tau", [0.4 * NS, 2.0 * NS])
def test_step_time_constant(tau):
    time = np.arange(0, 10 * NS, 0.2 * NS)
    value = np.where(time > 2 * NS, -3e-3 * (1 - np.exp(-(time - 2 * NS) / tau)), 0.0)
    value = value + 2e-5 * np.sin(2 * math.pi * time / (0.37 * NS))
    assert lm.step_time_constant(time, value, 2 * NS) == pytest.approx(tau, rel=0.05)


def test_step_time_constant_fails_without_step():
    time = np.arange(0, 10 * NS, 0.2 * NS)
    with pytest.raises(spice_frame.BenchError):
        lm.step_time_constant(time, np.zeros_like(time), 2 * NS)
    with pytest.raises(spice_frame.BenchError):
        lm.step_time_constant(time, time, 9.9 * NS)


# PROPORTIONAL PULSES

def shifted_crossings(period, stop, times, shifts, offset=0.0):
    crossings = offset + period * np.arange(int(stop / period))
    for time, shift in zip(times, shifts):
        crossings = np.where(crossings > time, crossings + shift, crossings)
    return crossings


def test_phase_shifts_known_answer():
    times = np.array([2.0, 3.6, 5.2]) * NS
    shifts = np.array([-3.3, 4.1, 0.05]) * PS
    rises = shifted_crossings(200 * PS, 7 * NS, times, shifts)
    falls = shifted_crossings(200 * PS, 7 * NS, times, shifts, offset=93 * PS)
    found, residual = lm.phase_shifts(rises, falls, times, 0.8 * NS, 1.2 * NS)
    assert found == pytest.approx(shifts, abs=1e-15)
    assert residual < 1e-15


def test_phase_shifts_needs_crossings_between_events():
    times = np.array([2.0, 2.5]) * NS
    rises = shifted_crossings(200 * PS, 4 * NS, times, [0, 0])
    with pytest.raises(spice_frame.BenchError):
        lm.phase_shifts(rises, rises + 90 * PS, times, 0.8 * NS, 1.2 * NS)


def pulse(time, rise, fall, edge=5 * PS):
    return 0.7 * np.clip((time - rise) / edge + 0.5, 0, 1) * np.clip((fall - time) / edge + 0.5, 0, 1)


@pytest.mark.parametrize("first, second", [("up", "dn"), ("dn", "up")])
def test_pulse_overlap_both_orders(first, second):
    time = np.arange(0, 2 * NS, 0.5 * PS)
    waves = {first: pulse(time, 1.00 * NS, 1.05 * NS), second: pulse(time, 1.01 * NS, 1.062 * NS)}
    overlap = lm.pulse_overlap(time, waves["up"], waves["dn"], 0.35, 0.9 * NS, 1.5 * NS)
    assert overlap == pytest.approx(40 * PS, abs=0.01 * PS)


def test_pulse_overlap_fails():
    time = np.arange(0, 2 * NS, 0.5 * PS)
    up = pulse(time, 1.00 * NS, 1.05 * NS)
    with pytest.raises(spice_frame.BenchError):
        lm.pulse_overlap(time, up, pulse(time, 1.06 * NS, 1.1 * NS), 0.35, 0.9 * NS, 1.5 * NS)
    with pytest.raises(spice_frame.BenchError):
        lm.pulse_overlap(time, up, np.zeros_like(time), 0.35, 0.9 * NS, 1.5 * NS)


def test_clock_skews_sign():
    starts = lm.event_times()
    time = np.arange(0, starts[-1] + 2 * NS, 1 * PS)
    ref = sum(pulse(time, start, start + 0.5 * NS) for start in starts)
    fb = sum(pulse(time, start + 30 * PS, start + 0.5 * NS) for start in starts)
    assert lm.clock_skews(time, ref, fb, 0.35) == pytest.approx(np.full(len(starts), 30 * PS), abs=0.01 * PS)
    with pytest.raises(spice_frame.BenchError):
        lm.clock_skews(time, ref, np.zeros_like(time), 0.35)


def gains(**changes):
    values = {f"prop_gain_{side}_{width}_{end}": 0.2 for side in ("up", "dn") for width in model_params.WIDTHS_PS
              for end in ("low", "high")}
    values.update(changes)
    return values


def test_linearity_picks_the_worst_in_either_order():
    assert lm.linearity_pct(gains()) == pytest.approx(0.0)
    one = gains(prop_gain_up_50_high=0.224, prop_gain_dn_200_low=0.19)
    other = gains(prop_gain_up_50_high=0.19, prop_gain_dn_200_low=0.224)
    assert lm.linearity_pct(one) == pytest.approx(12.0)
    assert lm.linearity_pct(other) == pytest.approx(12.0)
    assert lm.linearity_pct(gains(prop_gain_dn_20_low=0.1)) == pytest.approx(100.0)


def test_linearity_fails_on_a_wrong_sign_or_missing_key():
    with pytest.raises(spice_frame.BenchError):
        lm.linearity_pct(gains(prop_gain_up_20_low=-0.2))
    values = gains()
    del values["prop_gain_dn_100_high"]
    with pytest.raises(KeyError):
        lm.linearity_pct(values)


# RING TABLE USE

def test_lock_vint_and_gain():
    params = synthetic_params()
    band = 10
    centre = 3.0e9 * 1.035 ** band
    assert model_params.lock_vint(params, band, centre) == pytest.approx(0.325)
    assert model_params.lock_vint(params, band, centre * 1.05) == pytest.approx(0.325 + 0.05 / 0.8)
    assert model_params.lock_vint(params, band, centre * 1.2) is None
    assert model_params.ring_gain(params, band, 0.3) == pytest.approx(0.8 * centre)


def test_lock_point_takes_the_vint_nearest_the_middle():
    params = synthetic_params()
    target = 16 * model_params.REFERENCE_HZ
    band, vint = model_params.lock_point(params, 16)
    candidates = [abs(model_params.lock_vint(params, b, target) - 0.325) for b in range(model_params.BANDS)
                  if model_params.lock_vint(params, b, target) is not None]
    assert len(candidates) > 1
    assert abs(vint - 0.325) == pytest.approx(min(candidates))
    assert 3.0e9 * 1.035 ** band * (1 + 0.8 * (vint - 0.325)) == pytest.approx(target)


def test_lock_point_fails_out_of_range():
    params = synthetic_params()
    for band in range(model_params.BANDS):
        for end in model_params.VINT:
            params[f"ring_freq_hz_{band}_{end}"] *= 0.5
    with pytest.raises(spice_frame.BenchError):
        model_params.lock_point(params, 16)


def test_gain_targets_take_16_and_the_vint_extremes():
    points = {n: (n, 0.30 + 0.001 * n) for n in model_params.N_VALUES}
    points[12] = (12, 0.25)
    points[14] = (14, 0.36)
    assert lm.gain_targets(points) == [12, 14, 16]
    points[16] = (16, 0.40)
    assert lm.gain_targets(points) == [12, 14, 16]


def test_ring_gains_interpolate_kf_over_kv_in_vint():
    params = synthetic_params()
    points = {n: model_params.lock_point(params, n) for n in model_params.N_VALUES}

    def ratio(vint):
        return 2e-4 * (1 + 4 * (vint - 0.3))

    truth = {n: model_params.ring_gain(params, band, vint) * ratio(vint) for n, (band, vint) in points.items()}
    measured = {n: truth[n] for n in lm.gain_targets(points)}
    found = lm.ring_gains(params, points, measured)
    assert set(found) == set(model_params.gain_keys())
    for n in model_params.N_VALUES:
        assert found[f"kf_hz_per_a_{n}"] == pytest.approx(truth[n], rel=1e-9)

    # Beyond the measured vints the ratio is held, not extrapolated.
    vint = min(points[n][1] for n in measured)
    outside = dict(points)
    outside[13] = (points[13][0], vint - 0.01)
    held = lm.ring_gains(params, outside, measured)["kf_hz_per_a_13"]
    assert held == pytest.approx(model_params.ring_gain(params, points[13][0], vint - 0.01) * ratio(vint), rel=1e-9)


# LOOP

def test_proportional_fraction_interpolates_the_reciprocal():
    params = synthetic_params()
    for side in ("up", "dn"):
        params[f"prop_gain_{side}_20_low"] = 0.4
        params[f"prop_gain_{side}_20_high"] = 0.2
    params["prop_gain_dn_20_high"] = 0.3
    params["prop_gain_up_20_high"] = 0.1
    assert lm.proportional_fraction(params, 0.2) == pytest.approx(0.4)
    assert lm.proportional_fraction(params, 0.45) == pytest.approx(0.2)
    assert lm.proportional_fraction(params, 0.325) == pytest.approx(1 / 3.75)
    params["prop_gain_dn_20_low"] = -0.5
    with pytest.raises(spice_frame.BenchError):
        lm.proportional_fraction(params, 0.3)


def test_gains_need_the_ring_gain_at_every_n():
    params = synthetic_params()
    del params["kf_hz_per_a_13"]
    with pytest.raises(spice_frame.BenchError):
        lm.Gains(params)


def test_step_decay_matches_the_proportional_fraction():
    # Each pulse moves the ring by g of its width, so a step falls by about g a cycle.
    fast = lm.step_decay_pct(lm.Gains(synthetic_params(gain=0.2)), codes=(13, 1))
    slow = lm.step_decay_pct(lm.Gains(synthetic_params(gain=0.1)), codes=(13, 1))
    assert 17 < fast < 27
    assert 8 < slow < 14


def test_pump_codes_hit_the_crossover():
    gains_ = lm.Gains(synthetic_params(gain=0.3))
    codes = lm.pump_codes(gains_)
    assert set(codes) == {(n, band) for n in model_params.N_VALUES for band in range(model_params.BANDS)}
    for n in model_params.N_VALUES:
        band, _ = gains_.lock[n]
        prop, integral = codes[n, band]
        assert 8 <= prop <= 14
        p = gains_.loop_params(n, band, prop, integral)
        # Rounding to a whole code moves the crossover by up to 1/16.
        assert loop.crossover_hz(p) == pytest.approx(lm.CROSSOVER_HZ, rel=0.08)


def test_pump_codes_clip_at_the_top_code():
    # A fraction of 0.15 at code 13 needs more than code 15.
    gains_ = lm.Gains(synthetic_params(gain=0.15))
    codes = lm.pump_codes(gains_)
    for n in model_params.N_VALUES:
        band, _ = gains_.lock[n]
        assert codes[n, band][0] == 15
        p = gains_.loop_params(n, band, *codes[n, band])
        assert loop.crossover_hz(p) < 0.95 * lm.CROSSOVER_HZ


def test_pump_codes_follow_the_ring_gain():
    base = lm.pump_codes(lm.Gains(synthetic_params(gain=0.3)))
    scaled = lm.pump_codes(lm.Gains(synthetic_params(gain=0.3, kf_scale={10: 2.0})))
    band = lm.Gains(synthetic_params(gain=0.3)).lock[10][0]
    assert base[10, band][0] in (11, 12)
    assert abs(scaled[10, band][0] - base[10, band][0] / 2) <= 1
    assert scaled[16, band] == base[16, band]


def shifted_params(gain, bands):
    """synthetic_params with every band's tuning curve moved down by `bands` band steps."""
    params = synthetic_params(gain=gain)
    for band in range(model_params.BANDS):
        for end in model_params.VINT:
            params[f"ring_freq_hz_{band}_{end}"] /= 1.035 ** bands
    return params


def test_pump_codes_take_each_band_from_the_corners_that_reach_it():
    slow = lm.Gains(shifted_params(0.3, 3))
    fast = lm.Gains(synthetic_params(gain=0.45))
    merged = lm.pump_codes(fast, slow)
    alone = {"fast": lm.pump_codes(fast), "slow": lm.pump_codes(slow)}
    seen = set()
    for n in model_params.N_VALUES:
        target = n * model_params.REFERENCE_HZ
        for band in range(model_params.BANDS):
            reach = [name for name, gains in (("fast", fast), ("slow", slow))
                     if model_params.lock_vint(gains.params, band, target) is not None]
            seen.add(tuple(reach))
            if reach == ["fast"]:
                assert merged[n, band] == alone["fast"][n, band]
            elif reach == ["slow"]:
                assert merged[n, band] == alone["slow"][n, band]
            elif not reach:
                assert merged[n, band] == alone["fast"][n, band]
    assert seen == {(), ("fast",), ("slow",), ("fast", "slow")}

    # Where both reach, the code lies between the two, whichever order they come in.
    shared = [band for band in range(model_params.BANDS)
              if all(model_params.lock_vint(g.params, band, 12 * model_params.REFERENCE_HZ) is not None for g in (fast, slow))]
    assert shared
    for band in shared:
        low, high = sorted((alone["fast"][12, band][0], alone["slow"][12, band][0]))
        assert high - low >= 3
        assert low < merged[12, band][0] < high
        assert lm.pump_codes(slow, fast)[12, band][0] == merged[12, band][0]


def test_loop_figures_need_every_code():
    gains_ = lm.Gains(synthetic_params(gain=0.2))
    codes = lm.pump_codes(gains_)
    points = lm.loop_figures(gains_, codes)
    assert {point["n"] for point in points} == set(model_params.N_VALUES)
    assert all(point["bw"] > point["fc"] for point in points)
    band = gains_.lock[12][0]
    del codes[12, band]
    with pytest.raises(spice_frame.BenchError):
        lm.loop_figures(gains_, codes)


# JITTER AND SUPPLY BUDGET

def test_budget_runs_the_noise_at_the_jitter_corner_alone():
    assert lm.budget_blocks("ss") == ("ring_noise", "loop_noise", "edge_noise", "supply_push")
    assert lm.budget_blocks("tt") == ("supply_push",)
    assert lm.budget_blocks("ff") == ("supply_push",)
    for corner in ("", "SS", "sf"):
        with pytest.raises(spice_frame.BenchError):
            lm.budget_blocks(corner)


def test_jitter_corner_is_where_the_locked_jitter_rows_sit():
    with open(spice_frame.ROOT / "signoff" / "bocquad.limits.toml", "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["figure"] == "loop_model.jitter_rms_ps"]
    assert rows
    assert all(row.get("corners") == [lm.JITTER_CORNER] for row in rows)


def budget_results(blocks):
    gains_ = lm.Gains(synthetic_params(gain=0.3))
    case = {"name": "n16", "n": 16, "k_dc": 0.01, "step": [[0.0, 1e-10, 0.02], [1e-10, 2e-10, 0.01]]}
    results = {"blocks": blocks, "supply_push": {"ring_cases": [case], "divider_delay_s_per_v": -7e-11,
                                                 "tap_delay_s_per_v": -1e-11, "output_delay_s_per_v": -6e-11}}
    for index, block in enumerate(lm.NOISE_BLOCKS):
        if block in blocks:
            results[block] = {"sources": [{"name": f"source_{index}", "block": block}]}
    return gains_, lm.pump_codes(gains_), results


def test_budget_inputs_leave_out_the_noise_where_it_did_not_run():
    gains_, codes, results = budget_results(("supply_push",))
    inputs = lm.budget_inputs({"corner": "tt"}, gains_, codes, results)
    assert set(inputs) == {"corner", "loop", "supply"}
    assert inputs["supply"]["delays"] == {"divider": -7e-11, "tap": -1e-11, "output": -6e-11}

    gains_, codes, results = budget_results(lm.budget_blocks("ss"))
    inputs = lm.budget_inputs({"corner": "ss"}, gains_, codes, results)
    assert [source["name"] for source in inputs["sources"]] == ["source_0", "source_1", "source_2"]
    assert inputs["ring"]["f0"] == 16 * model_params.REFERENCE_HZ
    assert inputs["ring"]["kf"] == gains_.params["kf_hz_per_a_16"]


# PARAMETER FILE

def test_params_round_trip(tmp_path):
    params = synthetic_params()
    path = tmp_path / "tt.txt"
    path.write_text(lm.format_params(params, "tt"))
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by make model-params CORNER=tt (bench/loop_model.py); do not edit"
    assert lines[lines.index(f"lock_window_s {model_params.DESIGN['lock_window_s']:.6g}") - 1] == "# design value, not measured"
    again = model_params.read_params(path)
    assert again["corner"] == "tt"
    for key, value in params.items():
        if key != "corner":
            assert again[key] == pytest.approx(value, rel=1e-5)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("cint_f 4e-12", "cint_f 4e-12 F"),
    lambda text: text.replace("cint_f 4e-12", "cint_f four"),
    lambda text: text.replace("cint_f 4e-12\n", ""),
    lambda text: text.replace("cint_f 4e-12", "cint_f nan"),
    lambda text: text.replace("CORNER=tt", "CORNER=ss"),
    lambda text: text + "vmid_v 0.3\n",
    lambda text: "",
])
def test_params_garbled(tmp_path, change):
    path = tmp_path / "tt.txt"
    path.write_text(change(lm.format_params(synthetic_params(), "tt")))
    with pytest.raises(spice_frame.BenchError):
        model_params.read_params(path)


def test_params_missing_file(tmp_path):
    with pytest.raises(spice_frame.BenchError):
        model_params.read_params(tmp_path / "none.txt")


# FRESH AGAINST COMMITTED

def test_params_change_known_difference_in_both_orders():
    committed = synthetic_params()
    fresh = dict(committed, cint_f=4.2e-12, replica_pole_hz=61.2e6)
    changes = lm.params_change(fresh, committed)
    assert set(changes) == set(lm.measured_keys())
    assert changes["cint_f"] == pytest.approx(5.0)
    assert changes["replica_pole_hz"] == pytest.approx(2.0)
    assert max(changes, key=changes.get) == "cint_f"
    assert changes["kf_hz_per_a_12"] == 0.0

    fresh = dict(committed, cint_f=4.08e-12, replica_pole_hz=66e6)
    changes = lm.params_change(fresh, committed)
    assert max(changes, key=changes.get) == "replica_pole_hz"
    assert changes["replica_pole_hz"] == pytest.approx(10.0)
    assert lm.params_change(committed, fresh)["replica_pole_hz"] == pytest.approx(100 * 6 / 66)


def test_params_change_leaves_out_only_the_design_values():
    committed = synthetic_params()
    fresh = dict(committed, lock_window_s=5e-12)
    assert max(lm.params_change(fresh, committed).values()) == 0.0
    assert "lock_window_s" not in lm.measured_keys() and "corner" not in lm.measured_keys()
    assert "kf_hz_per_a_16" in lm.measured_keys() and "ring_freq_hz_31_high" in lm.measured_keys()


def test_params_change_fails_on_a_missing_key_or_corner():
    committed = synthetic_params()
    fresh = dict(committed)
    del fresh["kf_hz_per_a_10"]
    with pytest.raises(spice_frame.BenchError):
        lm.params_change(fresh, committed)
    with pytest.raises(spice_frame.BenchError):
        lm.params_change(dict(committed, corner="ss"), committed)


def write_corner(folder, params, corner):
    path = folder / f"{corner}.txt"
    path.write_text(lm.format_params(dict(params, corner=corner), corner))
    return path


def committed_set(folder, gains):
    paths = {corner: write_corner(folder, synthetic_params(gain=gain), corner) for corner, gain in zip(spice_frame.CORNERS, gains)}
    table = lm.pump_codes(*[lm.Gains(model_params.read_params(path)) for path in paths.values()])
    return paths, table


def test_pump_table_changes_none_for_the_committed_parameters(tmp_path):
    paths, table = committed_set(tmp_path, (0.3, 0.25, 0.35))
    for corner in spice_frame.CORNERS:
        assert lm.pump_table_changes(model_params.read_params(paths[corner]), table, paths) == {}


@pytest.mark.parametrize("corner", spice_frame.CORNERS)
def test_pump_table_changes_count_the_entries_of_a_changed_corner(tmp_path, corner):
    paths, table = committed_set(tmp_path, (0.3, 0.3, 0.3))
    fresh = dict(synthetic_params(gain=0.15), corner=corner)
    others = [lm.Gains(fresh if name == corner else model_params.read_params(path)) for name, path in paths.items()]
    expected = lm.pump_codes(*others)
    changed = lm.pump_table_changes(fresh, table, paths)
    assert changed
    assert set(changed) == {key for key in table if expected[key] != table[key]}
    for key, (old, new) in changed.items():
        assert old == table[key] and new == expected[key]
        assert new[0] > old[0]


def test_pump_table_changes_fail_on_a_garbled_or_missing_file(tmp_path):
    paths, table = committed_set(tmp_path, (0.3, 0.25, 0.35))
    fresh = model_params.read_params(paths["tt"])
    paths["ss"].write_text(paths["ss"].read_text().replace("cint_f 4e-12", "cint_f four"))
    with pytest.raises(spice_frame.BenchError):
        lm.pump_table_changes(fresh, table, paths)
    paths["ss"].unlink()
    with pytest.raises(spice_frame.BenchError):
        lm.pump_table_changes(fresh, table, paths)
    with pytest.raises(spice_frame.BenchError):
        lm.pump_table_changes(dict(fresh, corner="sf"), table, paths)


def test_write_changes_names_the_largest(tmp_path):
    committed = synthetic_params()
    fresh = dict(committed, cint_f=4.2e-12)
    changes = lm.params_change(fresh, committed)
    path = tmp_path / "params_change.txt"
    lm.write_changes(path, fresh, committed, changes, {(16, 22): ((12, 3), (13, 3))})
    lines = path.read_text().splitlines()
    assert lines[0] == "largest change: cint_f, 5 %"
    assert "cint_f 4e-12 4.2e-12 5" in lines
    assert lines[-1] == "16 22 12 3 13 3"
    lm.write_changes(path, committed, committed, lm.params_change(committed, committed), {})
    assert path.read_text().splitlines()[0] == "largest change: none"


# PUMP TABLE FILE

def table_codes():
    return {(n, band): (1 + (n + band) % 15, 1 + (n * band) % 15) for n in model_params.N_VALUES for band in range(model_params.BANDS)}


def test_pump_table_round_trip(tmp_path):
    path = tmp_path / "table.sv"
    path.write_text(lm.format_pump_table(table_codes(), "model/params/tt.txt"))
    text = path.read_text()
    assert text.splitlines()[0].startswith("// Generated by make pump-table")
    assert "module bocquad_pump_table" in text
    assert model_params.read_pump_table(path) == table_codes()


@pytest.mark.parametrize("change", [
    lambda text: text.replace("{5'd12, 5'd7}: begin", "{5'd12, 5'd7}: begun"),
    lambda text: "\n".join(line for line in text.splitlines() if "{5'd12, 5'd7}" not in line),
    lambda text: text.replace("{5'd12, 5'd7}", "{5'd12, 5'd8}"),
    lambda text: text.replace("// Generated", "// Written by hand"),
])
def test_pump_table_garbled(tmp_path, change):
    path = tmp_path / "table.sv"
    path.write_text(change(lm.format_pump_table(table_codes(), "model/params/tt.txt")))
    with pytest.raises(spice_frame.BenchError):
        model_params.read_pump_table(path)


def test_pump_table_code_out_of_range(tmp_path):
    codes = table_codes()
    codes[14, 3] = (0, 3)
    path = tmp_path / "table.sv"
    path.write_text(lm.format_pump_table(codes, "model/params/tt.txt"))
    with pytest.raises(spice_frame.BenchError):
        model_params.read_pump_table(path)



# BENCH CODES

def deck_code(path, instance):
    """Proportional code wired on `instance` of pump_prop in a deck."""
    for line in (spice_frame.ROOT / path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == instance and fields[-1] == "pump_prop":
            bits = fields[8:12]
            high = {"phase_hit.sp": "vdd", "pfd_pump.sp": "high"}[pathlib.Path(path).name]
            return sum(1 << (3 - k) for k, bit in enumerate(bits) if bit == high)
    raise AssertionError(f"{instance} not found in {path}")


def test_benches_run_the_tables_code_at_the_five_ghz_lock_point():
    # phase_hit and pfd_pump wire the codes by hand, so they must follow the table,
    # and phase_hit must also run its ring in the band of those codes.
    gains_ = lm.Gains(model_params.read_params(spice_frame.ROOT / "model" / "params" / "tt.txt"))
    band = gains_.lock[16][0]
    prop, integral = model_params.read_pump_table(spice_frame.ROOT / "rtl" / "bocquad_pump_table.sv")[16, band]
    assert deck_code("bench/phase_hit.sp", "Xprop") == prop
    assert deck_code("bench/pfd_pump.sp", "Xprop") == prop

    lines = [line.split() for line in (spice_frame.ROOT / "bench" / "phase_hit.sp").read_text().splitlines()]
    xint = [fields for fields in lines if fields and fields[0] == "Xint" and fields[-1] == "pump_int"]
    xring = [fields for fields in lines if fields and fields[0] == "Xring" and fields[-1] == "ring"]
    assert len(xint) == 1 and len(xring) == 1
    value = lambda bits: sum(1 << (len(bits) - 1 - k) for k, bit in enumerate(bits) if bit == "vdd")
    assert value(xint[0][7:11]) == integral
    assert value(xring[0][3:8]) == band


def test_deck_code_reads_the_bits_in_order(tmp_path, monkeypatch):
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "phase_hit.sp").write_text("Xprop up upb dn dnb nbias pbias vtail vdd vss vss vdd vdd vring vdd vss pump_prop\n")
    monkeypatch.setattr(spice_frame, "ROOT", tmp_path)
    assert deck_code("bench/phase_hit.sp", "Xprop") == 9
    with pytest.raises(AssertionError):
        deck_code("bench/phase_hit.sp", "Xother")
