import math

import numpy as np
import pytest

import ring_noise as rn
import spice_frame

PS = 1e-12
PERIOD = 200 * PS


def ring_table(kicks, shifts, stop, step=0.5 * PS):
    """Node voltages of an ideal ring whose edges move later by shifts[k] from kicks[k] on."""
    time = np.arange(0.0, stop, step)
    delay = np.zeros_like(time)
    for kick, shift in zip(kicks, shifts):
        delay += np.where(time >= kick, shift, 0.0)
    table = {"time": time}
    for k in range(rn.NODES):
        phase = 2 * math.pi * ((time - delay) / PERIOD - k / rn.NODES)
        table[f"v(xring.n{k})"] = 0.2 + 0.2 * np.tanh(3 * np.sin(phase))
    return rn.differences(table)


# KICK SHIFTS

def test_kick_shifts_recover_known_jumps():
    spacing = 3.05 * PERIOD
    kicks = 1.0e-9 + 0.37 * PS + spacing * np.arange(6)
    shifts = np.array([0.3, -0.2, 0.05, 0.45, -0.1, 0.2]) * PS
    table = ring_table(kicks, shifts, kicks[-1] + 3.5 * PERIOD)
    series = rn.edge_series(table)
    found, phases, residual = rn.kick_shifts(series, kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=0.005 * PS)
    assert residual < 0.01 * PS


def test_kick_phases_from_rising_crossing():
    kicks = 1.0e-9 + np.array([0.0, 3.25, 6.5]) * PERIOD
    table = ring_table(kicks, np.zeros(3), kicks[-1] + 3.5 * PERIOD)
    _, phases, _ = rn.kick_shifts(rn.edge_series(table), kicks, PERIOD)
    # n0 - n4 rises where the sine of n0 crosses upward, at whole periods
    assert phases == pytest.approx([0.0, 0.25, 0.5], abs=0.002)


def test_kick_shifts_raise_on_missing_edge():
    kicks = 1.0e-9 + np.arange(3) * 3.05 * PERIOD
    table = ring_table(kicks, np.zeros(3), kicks[-1] + 3.5 * PERIOD)
    series = rn.edge_series(table)
    series[3] = np.delete(series[3], 8)
    with pytest.raises(spice_frame.BenchError, match="missing"):
        rn.kick_shifts(series, kicks, PERIOD)


def test_kick_shifts_raise_without_room_after_the_kick():
    kicks = 1.0e-9 + np.arange(3) * 3.05 * PERIOD
    table = ring_table(kicks, np.zeros(3), kicks[-1] + 1.6 * PERIOD)
    with pytest.raises(spice_frame.BenchError, match="crossings"):
        rn.kick_shifts(rn.edge_series(table), kicks, PERIOD)


# RATE NOISE

def test_rate_noise_constant_h_and_noise():
    phases = np.arange(20) / 20
    noise_phases = np.arange(16) / 16
    h, white, flicker = 500.0, 2e-22, 4e-18
    w, f = rn.rate_noise(phases, np.full(20, h), noise_phases, np.full(16, white), np.full(16, flicker))
    assert w == pytest.approx(8 * h ** 2 * white)
    assert f == pytest.approx(8 * h ** 2 * flicker)


def test_rate_noise_sine_isf_averages_out_of_flicker():
    phases = np.arange(40) / 40
    h = 400 * np.sin(2 * math.pi * phases) + 100
    w, f = rn.rate_noise(phases, h, np.arange(16) / 16, np.full(16, 1e-22), np.full(16, 1e-18))
    assert w == pytest.approx(8 * (400 ** 2 / 2 + 100 ** 2) * 1e-22, rel=1e-3)
    assert f == pytest.approx(8 * 100 ** 2 * 1e-18, rel=1e-3)


def test_cycle_mean_takes_uneven_phases():
    phases = np.array([0.95, 0.03, 0.12, 0.2, 0.28, 0.37, 0.45, 0.53, 0.62, 0.7, 0.78, 0.87])
    values = np.cos(2 * math.pi * phases) + 2
    assert rn.cycle_mean(phases, values) == pytest.approx(2.0, abs=0.05)


def test_cycle_mean_raises_on_gap():
    with pytest.raises(spice_frame.BenchError, match="gap"):
        rn.cycle_mean(np.array([0.0, 0.1, 0.2, 0.5]), np.ones(4))


def test_periodic_interp_wraps():
    xp = np.arange(4) / 4
    fp = np.array([0.0, 1.0, 2.0, 3.0])
    assert rn.periodic_interp([0.875, 1.125, -0.125], xp, fp) == pytest.approx([1.5, 0.5, 1.5])


def test_phase_noise_formula():
    # f0^2 W / f^2 at 1 MHz from 5 GHz is 25e6 W, halved
    assert rn.phase_noise_dbc(1e-16, 0.0, 5e9, 1e6) == pytest.approx(10 * math.log10(25e6 * 1e-16 / 2))


# PSD FIT

def test_fit_psd_finds_white_and_flicker():
    frequency = np.logspace(3, math.log10(20e9), 74)
    psd = 2e-22 + 5e-18 / frequency
    white, flicker, misfit = rn.fit_psd(frequency, psd, 5e9)
    assert white == pytest.approx(2e-22, rel=1e-3)
    assert flicker == pytest.approx(5e-18, rel=1e-3)
    assert misfit < 1e-3


def test_fit_psd_raises_on_a_bad_shape():
    frequency = np.logspace(3, math.log10(20e9), 74)
    psd = 2e-22 + 5e-14 / frequency ** 2
    with pytest.raises(spice_frame.BenchError):
        rn.fit_psd(frequency, psd, 5e9)


def test_fit_psd_raises_when_the_sweep_stops_short():
    frequency = np.logspace(3, 9, 40)
    with pytest.raises(spice_frame.BenchError, match="cover"):
        rn.fit_psd(frequency, 1e-22 + 1e-18 / frequency, 5e9)


# SPECTRUM FILES

def test_read_spectrum_squares_the_density(tmp_path):
    path = tmp_path / "point.txt"
    frequency = np.logspace(3, 10, 36)
    rows = "\n".join(f" {f:.12e}  {1e-11:.12e}" for f in frequency)
    path.write_text(" frequency           onoise_spectrum\n" + rows + "\n")
    found, psd = rn.read_spectrum(path)
    assert found == pytest.approx(frequency)
    assert psd == pytest.approx(np.full(36, 1e-22))


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum\n",
    " frequency onoise_spectrum\n" + "1e3 1e-11\n" * 20,
    " frequency onoise_spectrum\n" + "".join(f"{10 ** (3 + k / 5):.6e} abc\n" for k in range(20)),
    " time v(out)\n" + "".join(f"{10 ** (3 + k / 5):.6e} 1e-11\n" for k in range(20)),
])
def test_read_spectrum_raises_on_garbled_file(tmp_path, text):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(spice_frame.BenchError):
        rn.read_spectrum(path)


def test_read_spectrum_raises_on_missing_file(tmp_path):
    with pytest.raises(spice_frame.BenchError, match="cannot read"):
        rn.read_spectrum(tmp_path / "absent.txt")


# SCHEDULE AND PERIOD

def test_schedule_leads_by_four_cycles_and_steps_a_twentieth():
    schedule = rn.Schedule(PERIOD)
    assert schedule.starts[0] == pytest.approx(4 * PERIOD + 0.37 * PS)
    assert np.diff(schedule.starts) == pytest.approx(np.full(19, 2.55 * PERIOD))
    assert schedule.stop >= schedule.starts[-1] + 3 * PERIOD
    assert schedule.stop < schedule.starts[-1] + 3 * PERIOD + rn.STEP_S
    assert schedule.stop / rn.STEP_S == pytest.approx(round(schedule.stop / rn.STEP_S), abs=1e-6)
    phases = np.sort((schedule.centres / PERIOD) % 1.0)
    assert np.diff(phases) == pytest.approx(np.full(19, 0.05), abs=1e-9)


def test_kick_shifts_recover_known_jumps_at_the_schedule_spacing():
    schedule = rn.Schedule(PERIOD)
    shifts = 0.3 * PS * np.sin(2 * math.pi * np.arange(rn.KICKS) / rn.KICKS) - 0.1 * PS
    table = ring_table(schedule.centres, shifts, schedule.stop)
    found, phases, residual = rn.kick_shifts(rn.edge_series(table), schedule.centres, PERIOD, guard=rn.KICK_GUARD)
    assert found == pytest.approx(shifts, abs=0.005 * PS)
    assert residual < 0.01 * PS
    assert not found == pytest.approx(2 * shifts, abs=0.05 * PS)


def settle_table(path, period=PERIOD):
    time = np.arange(0.0, spice_frame.SETTLE_STOP + 1 * PS, 3 * PS)
    lines = [" ".join(["time"] + spice_frame.RING_NODES + ["v(vring)"])]
    for moment in time:
        nodes = [0.2 + 0.2 * math.sin(2 * math.pi * (moment / period - k / rn.NODES)) for k in range(rn.NODES)]
        lines.append(" ".join(f"{value:.12e}" for value in [moment] + nodes + [0.38]))
    path.write_text("\n".join(lines) + "\n")


def test_read_period_from_the_settle_run(tmp_path):
    settle_table(tmp_path / "ring_settle.txt", 201.3 * PS)
    assert rn.read_period({"folder": tmp_path}) == pytest.approx(201.3 * PS, rel=1e-5)


def test_read_period_refuses_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(Exception, match="no such file"):
        rn.read_period({"folder": tmp_path})
    settle_table(tmp_path / "ring_settle.txt")
    lines = (tmp_path / "ring_settle.txt").read_text().splitlines()
    (tmp_path / "ring_settle.txt").write_text("\n".join([lines[0].replace("v(xring.n4)", "v(xring.n9)")] + lines[1:]))
    with pytest.raises(spice_frame.BenchError, match="lacks"):
        rn.read_period({"folder": tmp_path})
    (tmp_path / "ring_settle.txt").write_text("\n".join(lines[:40]) + "\n")
    with pytest.raises(spice_frame.BenchError, match="rising crossings"):
        rn.read_period({"folder": tmp_path})
