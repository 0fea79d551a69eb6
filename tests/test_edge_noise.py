import numpy as np
import pytest

import edge_noise
from loop_model import BenchError


# EDGE SHIFT

def ramp_edges(times, direction, width=10e-12):
    time = np.linspace(0, 1e-9, 2001)
    value = np.zeros_like(time)
    for edge in times:
        step = np.clip((time - edge) / width + 0.5, 0, 1) * 0.7
        value = value + (step if direction == "rise" else -step)
    return time, value - value.min()


def test_edge_shift_reads_known_shift():
    time, value = ramp_edges([300e-12 + 0.8e-12], "rise")
    shift = edge_noise.edge_shift(time, value, 0.35, "rise", 300e-12, 50e-12)
    assert shift == pytest.approx(0.8e-12, abs=1e-15)


def test_edge_shift_sign_and_scale():
    time, value = ramp_edges([300e-12 - 0.4e-12], "rise")
    shift = edge_noise.edge_shift(time, value, 0.35, "rise", 300e-12, 50e-12)
    assert shift == pytest.approx(-0.4e-12, abs=1e-15)
    assert shift != pytest.approx(-0.8e-12, abs=1e-14)


def test_edge_shift_refuses_swapped_edge():
    time, value = ramp_edges([300e-12], "fall")
    with pytest.raises(BenchError):
        edge_noise.edge_shift(time, value, 0.35, "rise", 300e-12, 50e-12)


def test_edge_shift_missing_edge_raises():
    time, value = ramp_edges([700e-12], "rise")
    with pytest.raises(BenchError):
        edge_noise.edge_shift(time, value, 0.35, "rise", 300e-12, 50e-12)


# VARIANCE AND FLICKER

def test_edge_variance_one_sided():
    # h = 2e3 s/C over 10 ps and S = 4e-24 A^2/Hz one-sided: h^2 S / 2 * 10 ps
    h = {"node": np.full(5, 2e3)}
    white = {"node": np.full(5, 4e-24)}
    variance = edge_noise.edge_variance(h, white, {"node": 2e-12})
    assert variance == pytest.approx(4e6 * 4e-24 / 2 * 10e-12, rel=1e-12)


def test_edge_variance_adds_nodes():
    h = {"a": np.array([1e3, 2e3]), "b": np.array([3e3, 0.0])}
    white = {"a": np.array([1e-24, 1e-24]), "b": np.array([2e-24, 5e-24])}
    variance = edge_noise.edge_variance(h, white, {"a": 1e-12, "b": 2e-12})
    expected = (1e6 + 4e6) * 1e-24 / 2 * 1e-12 + 9e6 * 2e-24 / 2 * 2e-12
    assert variance == pytest.approx(expected, rel=1e-12)


def test_flicker_coefficient():
    h = {"a": np.array([1e3, 1e3]), "b": np.array([-2e3, 2e3])}
    flicker = {"a": np.array([4e-18, 4e-18]), "b": np.array([1e-18, 1e-18])}
    coefficient = edge_noise.flicker_coefficient(h, flicker, {"a": 1e-12, "b": 1e-12})
    # node a: (2 * 1e3 * 2e-9 * 1e-12)^2, node b cancels
    assert coefficient == pytest.approx((2 * 1e3 * 2e-9 * 1e-12) ** 2, rel=1e-12)


def test_white_level():
    assert edge_noise.white_level(1e-26, 5e9) == pytest.approx(4e-36, rel=1e-12)
    assert edge_noise.white_level(1e-26, 312.5e6) == pytest.approx(6.4e-35, rel=1e-12)
    with pytest.raises(BenchError):
        edge_noise.white_level(1e-26, 0)


def test_fit_noise_recovers_white_and_flicker():
    frequency = np.logspace(3, 10, 8)
    density = 3e-24 + 5e-18 / frequency
    white, flicker = edge_noise.fit_noise(frequency, density)
    assert white == pytest.approx(3e-24, rel=1e-6)
    assert flicker == pytest.approx(5e-18, rel=1e-6)


# GARBLED INPUT

def test_noise_values_garbled_raises():
    with pytest.raises(BenchError):
        edge_noise.noise_values("noise_out_0 = 1e-12 abc 2e-12\n", "noise_out_0")
    with pytest.raises(BenchError):
        edge_noise.noise_values("noise_out_0 =\n", "noise_out_0")
    with pytest.raises(BenchError):
        edge_noise.noise_values("nothing here\n", "noise_out_0")


def test_noise_values_reads_line():
    values = edge_noise.noise_values("noise_out_0 = 1e-12 2e-12 3e-12\n", "noise_out_0")
    assert values == pytest.approx([1e-12, 2e-12, 3e-12])


def test_fit_noise_refuses_bad_density():
    with pytest.raises(BenchError):
        edge_noise.fit_noise([1e3, 1e4, 1e5], [1e-24, 0.0, 1e-24])


def test_missing_waveform_raises(tmp_path):
    env = {"vdd": 0.7, "folder": tmp_path}
    with pytest.raises(BenchError):
        edge_noise.read_reference(env, edge_noise.CONTEXT)


def test_kick_runs_cover_every_node_with_both_signs():
    for path in edge_noise.paths({"vdd": 0.7}, edge_noise.CONTEXT):
        runs = edge_noise.kick_runs(path)
        kicked = [(node, index, charge) for run in runs for node, index, charge in run]
        for node in path.kicked:
            for index in range(len(edge_noise.offsets(path, node))):
                for charge in (edge_noise.KICK_CHARGE, -edge_noise.KICK_CHARGE):
                    assert kicked.count((node, index, charge)) == 1
        assert runs[0] == [] and [charge for _, _, charge in runs[1]] == [0.0]
        for run in runs:
            groups = [path.kicked[node][0] for node, _, _ in run]
            assert len(groups) == len(set(groups))
        extra = edge_noise.kick_runs(path, linearity=True)
        assert len(extra) == len(runs) + 1
        assert extra[-1][0][2] == pytest.approx(edge_noise.LINEARITY * edge_noise.KICK_CHARGE)


# RESTART AND HELD NODES

NETLIST = """* cells
.subckt pfd ref fb en up upb dn dnb sense_up sense_dn vdd vss
Nup up ref mid vss nmos_lvt l=20n nfin=1 $ drive
Nmid mid fb vss vss nmos_lvt l=20n nfin=1
Cw_mid mid vss {cwire}
Nupb upb up vdd vdd pmos_lvt l=20n
+ nfin=1
Ndn dn fb vss vss nmos_lvt l=20n nfin=1
Ndnb dnb dn vss vss nmos_lvt l=20n nfin=1
.ends pfd
"""


def detector_env(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    return {"vdd": 0.7, "folder": tmp_path, "netlist": str(netlist), "header": str(tmp_path / "header.spice")}


def test_path_nodes_walk_subcircuits(tmp_path):
    env = detector_env(tmp_path)
    path = edge_noise.detector_path(0.7)
    path.kicked = {"xpfd.mid": ("up", "rise"), "up": ("up", "rise")}
    nodes = edge_noise.path_nodes(env, path)
    assert "xpfd.mid" in nodes and "up" in nodes and "prop_dnb" in nodes
    assert not {"vdd", "vss", "0", "ref_src", "xpfd.vdd"} & set(nodes)


def test_noise_deck_holds_every_node_but_the_sensed(tmp_path):
    env = detector_env(tmp_path)
    path = edge_noise.detector_path(0.7)
    path.kicked = {"xpfd.mid": ("up", "rise"), "dn": ("dn", "rise")}
    nodes = edge_noise.path_nodes(env, path)
    bias = {node: [{name: 0.1 for name in nodes}] * len(edge_noise.offsets(path, node)) for node in path.kicked}
    text = edge_noise.noise_deck(env, path, {"bias": bias})
    lines = text.splitlines()
    for node in nodes:
        name = edge_noise.label(node)
        held = [line for line in lines if line.startswith(f"vf_{name} xpath.{node} 0 ")]
        if node in path.kicked:
            assert not held
            assert f"vs_{name} xpath.{node} f_{name} 0" in lines
            assert f"vf_{name} f_{name} 0 0" in lines
        else:
            assert len(held) == 1
    runs = sum(len(edge_noise.offsets(path, node)) for node in path.kicked)
    assert sum(line.startswith("alter vf_") for line in lines) == runs * len(nodes)


def test_unknown_element_raises():
    with pytest.raises(BenchError):
        edge_noise.internal_nodes(edge_noise.subcircuits(".subckt a x y\nQ1 x y z npn\n.ends\n"), "a")


def test_shifted_pulse_and_pwl():
    pulse = edge_noise.shifted("v1 a 0 pulse(0 0.7 100p 10p 10p 90p 200p)", 350e-12)
    fields = pulse[pulse.index("(") + 1:-1].split()
    assert float(fields[2]) == pytest.approx(-50e-12)  # 100p - 350p, one period on
    pwl = edge_noise.shifted("v2 b 0 pwl(0 0 600p 0 615p 0.7)", 1e-9)
    assert pwl == "v2 b 0 pwl(0.000000e+00 0.7)"
    assert edge_noise.shifted("v3 c 0 0.7", 1e-9) == "v3 c 0 0.7"
