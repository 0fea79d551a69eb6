import numpy as np
import pytest

from plot_lock import read_model, read_offsets, running_mean

NS = 1e-9


def test_running_mean_of_a_constant_is_the_constant():
    time = np.linspace(0, 20 * NS, 2001)
    grid, mean = running_mean(time, np.full(time.size, 0.4), 3.2 * NS)
    assert np.allclose(mean, 0.4)
    assert grid[0] == pytest.approx(3.2 * NS)


def test_running_mean_removes_a_ripple_of_one_window():
    time = np.linspace(0, 32 * NS, 64001)
    ripple = 0.4 + 0.1 * np.sign(np.sin(2 * np.pi * time / (0.2 * NS)))
    _, mean = running_mean(time, ripple, 3.2 * NS)
    assert np.max(np.abs(mean - 0.4)) < 2e-3


def test_running_mean_lags_a_ramp_by_half_a_window():
    time = np.linspace(0, 20 * NS, 2001)
    grid, mean = running_mean(time, time / NS, 4 * NS)
    assert np.allclose(mean, grid / NS - 2.0)


def test_offsets_file_needs_two_columns(tmp_path):
    path = tmp_path / "phase_error.txt"
    path.write_text("# time offset\n1e-9\n2e-9\n")
    with pytest.raises(ValueError):
        read_offsets(path)


def test_missing_offsets_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_offsets(tmp_path / "absent.txt")


def test_model_errors_are_cut_to_the_run(tmp_path):
    path = tmp_path / "model_phase_error.txt"
    path.write_text("# offset\n2e-11\n1.4e-11\n1e-11\n7e-12\n")
    assert read_model(path, 3) == pytest.approx([2e-11, 1.4e-11, 1e-11])


def test_a_run_without_model_output_plots_the_transistors_alone(tmp_path):
    assert read_model(tmp_path / "model_phase_error.txt", 3) is None


def test_short_or_garbled_model_output_fails(tmp_path):
    path = tmp_path / "model_phase_error.txt"
    path.write_text("2e-11\n1.4e-11\n")
    with pytest.raises(ValueError):
        read_model(path, 3)
    path.write_text("2e-11\nabc\n1e-11\n")
    with pytest.raises(ValueError):
        read_model(path, 3)
