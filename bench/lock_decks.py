import pathlib

import numpy as np

import measure
import spice_frame
from closed_loop import bits

ROOT = pathlib.Path(__file__).resolve().parent.parent
BEHAVIOURAL = ROOT / "bench" / "ring_behavioural.sp"
N = 16

# Steps of 4 ps and more collapse at the detector's events at ff.
SETTLING_STEP = "3p"


def pulse_widths(time, value, level, starts, stops):
    """Width of the one high pulse that rises inside each window [start, stop), in s."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    widths = []
    for start, stop in zip(starts, stops):
        inside = rises[(rises >= start) & (rises < stop)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} rising edges between {start:.6g} and {stop:.6g} s, expected one")
        after = falls[falls > inside[0]]
        if after.size == 0 or after[0] >= stop:
            raise measure.MeasureError(f"the pulse at {inside[0]:.6g} s does not fall before {stop:.6g} s")
        widths.append(after[0] - inside[0])
    return np.array(widths)


# At ff the loop's operating point came out as NaN with rshunt at 1e12. 1e10 leaks
# 33 pA from vint, about 0.01 ps of static error against the integral pump.
def deck(env, title, body, control, klu=False):
    return spice_frame.deck(env, title, body, control, klu=klu, bench="lock_corner", includes=[BEHAVIOURAL])


def rails(bits_list):
    return " ".join("vdd" if bit else "0" for bit in bits_list)


def reference_driver():
    return [
        "* REFERENCE DRIVER",
        "vdd_drive vdd_drive 0 {vdd}",
        "Nmp_ref_a ref_mid ref_source vdd_drive vdd_drive pmos_lvt l=20n nfin=2",
        "Nmn_ref_a ref_mid ref_source 0 0 nmos_lvt l=20n nfin=2",
        "Nmp_ref_b ref_pin ref_mid vdd_drive vdd_drive pmos_lvt l=20n nfin=4",
        "Nmn_ref_b ref_pin ref_mid 0 0 nmos_lvt l=20n nfin=4",
    ]


def loop_blocks(setting, en):
    """Detector, pumps and bias as in the top, with the lock detector's input load."""
    code_prop = rails(bits(setting["prop"], 4))
    code_int = rails(bits(setting["int"], 4))
    return [
        "* DETECTOR, PUMPS AND BIAS",
        f"xpfd ref_pin fb {en} up upb dn dnb sense_up sense_dn vdd 0 pfd",
        f"xpump_prop up upb dn dnb nbias pbias vtail {code_prop} vdd vring vdd 0 pump_prop",
        f"xpump_int up upb dn dnb nbias pbias {code_int} 0 vmid vint vdd 0 pump_int",
        "xbias vint 0 vtail nbias pbias vmid vdd 0 bias",
        "xlock sense_up sense_dn vint ref_pin vdd 0 lock_load",
    ]


def behavioural_parameters(fit, divider):
    lines = [".param " + " ".join(f"{name}={value:.9g}" for name, value in fit.items())]
    lines += [f".param div_n={N} div_edge={divider['edge']:.6g} div_delay={divider['delay']:.6g}"]
    return lines
