import math
import pathlib

import numpy as np
import pytest

import loop_noise as ln
from spice_frame import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DUTY = 35e-12 * 312.5e6


def write_spectrum(path, frequency, psd, header="frequency onoise_spectrum"):
    lines = [f" {header}"] + [f" {f:.12e}  {s:.12e} " for f, s in zip(frequency, psd)]
    path.write_text("\n".join(lines) + "\n")
    return path


def context(**changes):
    values = {"band": 22, "vint": 0.3307, "params": {}, "prop_code": 11, "int_code": 3,
              "reset_width_s": 35e-12, "f_ref": 312.5e6}
    values.update(changes)
    return values


# SPECTRA

def test_spectrum_read_back(tmp_path):
    frequency = ln.sweep()
    psd = 1e-19 + 5e-15 / frequency
    read_f, read_psd = ln.read_spectrum(write_spectrum(tmp_path / "s.txt", frequency, psd))
    assert read_f == pytest.approx(frequency, rel=1e-12)
    assert read_psd == pytest.approx(psd, rel=1e-12)
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e9)
    assert frequency.size == 61


@pytest.mark.parametrize("damage", ["garbled", "short_row", "nan", "zero", "negative", "header", "truncated",
                                    "empty"])
def test_spectrum_refuses_damage(tmp_path, damage):
    frequency = ln.sweep()
    psd = np.full(frequency.size, 1e-20)
    path = write_spectrum(tmp_path / "s.txt", frequency, psd)
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[10] = lines[10].replace("e-20", "x-20")
    elif damage == "short_row":
        lines[10] = lines[10].split()[0]
    elif damage == "nan":
        lines[10] = f"{frequency[9]:.12e} nan"
    elif damage == "zero":
        lines[10] = f"{frequency[9]:.12e} 0.0"
    elif damage == "negative":
        lines[10] = f"{frequency[9]:.12e} -1e-20"
    elif damage == "header":
        lines[0] = "frequency inoise_spectrum"
    elif damage == "truncated":
        lines = lines[:-5]
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        ln.read_spectrum(path)


def test_spectrum_missing_file(tmp_path):
    with pytest.raises(BenchError):
        ln.read_spectrum(tmp_path / "absent.txt")


def test_fit_recovers_white_and_flicker():
    frequency = ln.sweep()
    white, flicker = 1.1e-19, 5.5e-15
    psd = white + flicker / frequency
    # A bend above the fit band is left out
    psd = np.where(frequency > ln.FIT_STOP, psd * 0.3, psd)
    fitted_white, fitted_flicker, miss = ln.white_flicker(frequency, psd)
    assert fitted_white == pytest.approx(white, rel=1e-9)
    assert fitted_flicker == pytest.approx(flicker, rel=1e-9)
    assert fitted_flicker / fitted_white == pytest.approx(50e3, rel=1e-9)
    assert miss < 1e-6


def test_fit_refuses_a_spectrum_without_flicker():
    frequency = ln.sweep()
    with pytest.raises(BenchError):
        ln.white_flicker(frequency, 1e-20 - 1e-18 / frequency * 1e-3)
    with pytest.raises(BenchError):
        ln.white_flicker(frequency[:3], np.ones(3))


def test_psd_between_points_is_log_log():
    frequency = ln.sweep()
    psd = 1e-15 / frequency
    assert ln.psd_at(frequency, psd, 1.3e6) == pytest.approx(1e-15 / 1.3e6, rel=1e-9)
    with pytest.raises(BenchError):
        ln.psd_at(frequency, psd, 2e9)


# DUTY WEIGHTING

def test_duty_scales_white_once_and_flicker_twice():
    white, flicker = ln.switched(4e-21, 3e-16, 0.01)
    assert white == pytest.approx(4e-23, rel=1e-12)
    assert flicker == pytest.approx(3e-20, rel=1e-12)
    white, flicker = ln.switched(1.0, 1.0, DUTY)
    assert white == pytest.approx(DUTY, rel=1e-12)
    assert flicker == pytest.approx(DUTY ** 2, rel=1e-12)


def test_duty_from_reset_width():
    assert ln.duty_cycle(context()) == pytest.approx(0.0109375, rel=1e-12)
    with pytest.raises(BenchError):
        ln.duty_cycle(context(reset_width_s=0.0))
    with pytest.raises(BenchError):
        ln.switched(1.0, 1.0, 1.5)


# NETLIST

TAIL_NETLIST = """.subckt other vtail vring vdd vss
Nmt1 vring vtail vdd vdd pmos_lvt l=20n nfin=4
.ends
.subckt ring vtail vring band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
Nmt1 t1 vtail vdd vdd pmos_lvt l=20n nfin=1152
Nmt2 t2 vtail t1 vdd pmos_lvt l=20n nfin=1152
Nmt3 vring vtail t2 vdd pmos_lvt l=20n nfin=1152
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_vring vring vss {cwire}
Nsp0a sp0 n0 vring vring pmos_slvt l=20n nfin=210
Nmh vrest vtail vdd vdd pmos_lvt l=20n nfin=48
.ends
"""


def test_tail_is_the_stack_from_vring_to_vdd():
    lines, device = ln.ring_tail(TAIL_NETLIST)
    assert device == "Nmt3"
    assert lines[0] == ".subckt ring_tail vtail vring vdd vss"
    assert [line.split()[0] for line in lines[1:-1]] == ["Nmt1", "Nmt2", "Nmt3", "Cw_t1", "Cw_t2"]
    assert lines[-1] == ".ends"


def test_tail_of_the_ring_cell():
    lines, device = ln.ring_tail((ROOT / "cells" / "ring.sp").read_text())
    assert device == "Nmt3"
    assert sum(line.startswith("Nmt") for line in lines) == 3
    assert not any(line.startswith("Nmh") for line in lines)


def test_tail_refuses_a_broken_stack():
    with pytest.raises(BenchError):
        ln.ring_tail(TAIL_NETLIST.replace("Nmt2 t2 vtail t1", "Nmt2 t2 vbias t1"))
    with pytest.raises(BenchError):
        ln.ring_tail(TAIL_NETLIST.replace(".subckt ring ", ".subckt rings "))


# DECKS

def env(tmp_path):
    return {"corner": "tt", "vdd": 0.7, "header": "header.spice", "netlist": str(ROOT / "cells" / "ring.sp"),
            "folder": tmp_path}


def test_noise_runs_write_their_own_plots():
    control = ln.noise_control(0.7, ["tail", "prop_idle", "prop_on"], {"prop_on": [("up_a", "@n.x.m[ids]")]})
    plots = [line for line in control if line.startswith("setplot")]
    assert plots == ["setplot noise1", "setplot noise3", "setplot noise5"]
    alters = [line for line in control if line.startswith("alter")]
    assert alters == ["alter vup dc=0.7", "alter vupb dc=0", "alter vdn dc=0.7", "alter vdnb dc=0"]
    assert control.index(alters[0]) > control.index("wrdata prop_idle.txt onoise_spectrum")
    assert 'echo "prop_on_up_a = $&prop_on_up_a"' in control


def test_decks_wire_the_codes_and_the_noise_input(tmp_path):
    decks = dict(ln.decks(env(tmp_path), context()))
    assert list(decks) == ["noise_vring", "noise_ring", "noise_int"]
    for name in ("noise_ring", "noise_int"):
        text = decks[name]
        assert " klu" not in text
        assert "vbench_vint bench_vint 0 0.330700 ac 1" in text
    # prop code 11 and int code 3, most significant bit first
    assert "bench_vtail vdd 0 vdd vdd vdd prop_drain" in decks["noise_ring"]
    assert "bench_pbias 0 0 vdd vdd 0 bench_vmid int_drain" in decks["noise_int"]
    assert "noise v(tail_out) vbench_vint dec 10 1000 1e+09" in decks["noise_ring"]
    assert "@n.xtail.nmt3[ids]" in decks["noise_ring"]
    assert "vband4 band4 0 0.7" in decks["noise_vring"]


@pytest.mark.parametrize("changes", [{"vint": 0.5}, {"band": 32}, {"prop_code": 0}, {"int_code": 16},
                                     {"reset_width_s": -1e-12}])
def test_decks_refuse_a_point_off_its_range(tmp_path, changes):
    with pytest.raises(BenchError):
        ln.decks(env(tmp_path), context(**changes))


# RESULTS

TAIL = (1.1e-19, 5e-15)
PROP_ON = (5e-21, 4e-16)
INT_ON = (1e-23, 2e-19)


def write_run(folder, vring=0.379, frequency_hz=4.95e9, up=697e-6, dn=702e-6, idle=(2e-23, 2e-21), skip=()):
    logs = {
        "noise_vring": {"vring_v": vring, "ring_frequency_hz": frequency_hz},
        "noise_ring": {"tail_current_a": -1.4e-3, "prop_on_up_a": -up, "prop_on_dn_a": dn},
        "noise_int": {"int_on_up_a": -7.9e-6, "int_on_dn_a": 7.8e-6},
    }
    for name, values in logs.items():
        text = "".join(f"{key} = {value:.6g}\n" for key, value in values.items() if key not in skip)
        (folder / f"{name}.log").write_text(text + "Total analysis time (seconds) = 1.5\n")
    frequency = ln.sweep()
    levels = {"tail": TAIL, "prop_idle": (idle[0], idle[1] * 1e3), "prop_on": PROP_ON,
              "int_idle": (1.2e-30, 0.0), "int_on": INT_ON}
    for name, (white, flicker) in levels.items():
        if name not in skip:
            write_spectrum(folder / f"{name}.txt", frequency, white + flicker / frequency)


def test_read_gives_the_budget_sources(tmp_path):
    write_run(tmp_path)
    duty = ln.duty_cycle(context())
    result = ln.read(env(tmp_path), context())
    sources = {source["name"]: source for source in result["sources"]}
    assert list(sources) == ["tail", "prop_on", "int_on"]
    assert sources["tail"]["kind"] == "vring_current"
    assert sources["prop_on"]["kind"] == "vring_current"
    assert sources["int_on"]["kind"] == "vint_current"
    assert sources["tail"]["table"][0] == pytest.approx([1e3, TAIL[0] + TAIL[1] / 1e3])
    assert len(sources["tail"]["table"]) == 61
    assert sources["prop_on"]["white"] == pytest.approx(duty * PROP_ON[0], rel=1e-9)
    assert sources["prop_on"]["flicker"] == pytest.approx(duty ** 2 * PROP_ON[1], rel=1e-9)
    assert sources["int_on"]["white"] == pytest.approx(duty * INT_ON[0], rel=1e-9)
    assert sources["int_on"]["flicker"] == pytest.approx(duty ** 2 * INT_ON[1], rel=1e-9)

    figures = result["figures"]
    assert figures["tail_white_a2hz"] == pytest.approx(TAIL[0], rel=1e-9)
    assert figures["tail_corner_hz"] == pytest.approx(TAIL[1] / TAIL[0], rel=1e-9)
    assert figures["tail_psd_1mhz_a2hz"] == pytest.approx(TAIL[0] + TAIL[1] / 1e6, rel=1e-9)
    assert figures["prop_on_corner_hz"] == pytest.approx(PROP_ON[1] / PROP_ON[0], rel=1e-9)
    assert figures["prop_on_mean_corner_hz"] == pytest.approx(duty * PROP_ON[1] / PROP_ON[0], rel=1e-9)
    assert figures["tail_current_ma"] == pytest.approx(1.4)
    assert all(math.isfinite(value) for value in figures.values())


def test_read_keeps_an_idle_pump_that_matters(tmp_path):
    write_run(tmp_path, idle=(3e-21, 2e-18))
    result = ln.read(env(tmp_path), context())
    names = [source["name"] for source in result["sources"]]
    assert names == ["tail", "prop_idle", "prop_on", "int_on"]
    assert result["figures"]["prop_idle_share_pct"] > ln.NEGLIGIBLE_PCT
    assert result["figures"]["prop_idle_corner_hz"] == pytest.approx(1e3 * 2e-18 / 3e-21, rel=1e-9)


@pytest.mark.parametrize("fault", [
    {"vring": 0.43},
    {"frequency_hz": 4.5e9},
    {"up": 400e-6},
    {"skip": ("prop_on",)},
    {"skip": ("int_idle",)},
    {"skip": ("vring_v",)},
])
def test_read_refuses_a_bad_run(tmp_path, fault):
    write_run(tmp_path, **fault)
    with pytest.raises(BenchError):
        ln.read(env(tmp_path), context())


def test_read_refuses_an_aborted_log(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "noise_ring.log"
    log.write_text(log.read_text() + "doAnalyses: Too many iterations without convergence\n")
    with pytest.raises(BenchError):
        ln.read(env(tmp_path), context())
