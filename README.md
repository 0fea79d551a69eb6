# bocquad

bocquad is a dual-path integer-N ring PLL on the ASAP7 predictive kit. It makes the four-phase clock (I, Q, Ib,
Qb) for the cross-quadrature 2:1 multiplexer of a serial-link transmitter, from 3.125 to 5.0 GHz in 312.5 MHz
steps (N = 10 to 16) off a 312.5 MHz reference, at 0.7 V ± 5 % from −40 to 125 °C. The loop has separate
proportional and integral charge pumps and no loop-filter resistor. The proportional pump pushes current pulses
straight into the ring's supply node, and the integral pump charges Cint, whose voltage sets the ring's tail
current through a replica bias loop. This is a pre-layout design, and every figure below comes from schematic
simulation in ngspice.

```
            +-----+  up/dn  +-----------+  pulses into vring
 ref ------>|     |-------->| pump_prop |--------------------------------+
            | pfd |         +-----------+                                |
 fb  +----->|     |-------->| pump_int  |--vint--+                       v
     |      +-----+         |  + Cint   |        |   +------+  vtail  +------+  taps  +-----+  +-------------+
     |                      +-----------+        +-->| bias |-------->| ring |------->| dcc |->| quad_buffer |--> i ib q qb
     |   +-------------+                         |   +------+         +------+  (x2)  +-----+  +-------------+
     |   | lock_detect |<------------------------+                       | tap2                      |
     |   +-------------+  inside, vlow, vhigh                            v                    +---------+
     |      +---------+   +-----------+                            (prescaler)                | monitor |--> dec
     +------| counter |<--| prescaler |<-----------------------------------+                   +---------+
            +---------+   +-----------+
```

## Running it

The project needs the `signoff` command, the project's sign-off tool, installed on the machine, with ngspice 45
and the ASAP7 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine, from the checkout:

```
python3 -m pip install -r requirements.txt && make lock    # main job: the whole loop at tt and doc/lock_transient.png
bash .ci/run                                               # the tests: unit tests and the whole signoff run
```

`make lock` runs the `closed_loop` bench at tt (about 50 minutes of one core) and plots its lock transient.

## Results

All figures come from schematic simulation in ngspice (no layout exists), from one `signoff run` of this
configuration at the three corners (tt at 0.70 V and 25 °C, ss at 0.665 V and 125 °C, ff at 0.735 V and
−40 °C). "Worst" is the worst of the three corners.

| row | limit | worst | corner | bench | status |
|---|---|---|---|---|---|
| range_low: lowest frequency, vint at 0.20 V | ≤ 3.125 GHz | 2.853 GHz | ff | ring_bands | met |
| range_high: highest frequency, vint at 0.45 V | ≥ 5.0 GHz | 7.964 GHz | ss | ring_bands | met |
| band_overlap: least overlap of adjacent bands | ≥ 0 % | 41.95 % | tt | ring_bands | met |
| fine_range (own): fine range either side of vint = 0.325 V | ≥ 9 % | 17.34 % | ss | ring_bands | met |
| tap_duty (own): duty error of the restored taps | ≤ 2 % | 0.44 % | ss | ring_bands | met |
| pump_match (own): integral pump mismatch at the vint ends | ≤ 5 % | 2.52 % | ss | pfd_pump | met |
| phase_hit (own): ring phase moved by one detector event at zero error | ≤ 0.5 ps | 0.30 ps | ss | phase_hit | met |
| reference_spur (stretch): from the ring's phase over a reference period | ≤ −35 dBc | −41.7 dBc | tt | pfd_pump | met |
| divider_speed (own): highest ring frequency divided correctly at every N | ≥ 7 GHz | 9 GHz (top of its list) | all | divider | met |
| lock_window_high and lock_window_low (own) | within ±5 ps | ±3.52 ps | ff | lock_window | met |
| lock_window_tone (own): inside holds for a zero-mean 6 ps square wave | 1 | 1 | all | lock_window | met |
| trim_range_low and trim_range_high (own): duty change at trim 0 and 31 | beyond ±6 % | −12.2 and +12.4 % | ff | duty_path | met |
| trimmed_duty (own): duty error after trim, inputs at 53 %, no mismatch | ≤ 2 % | 0.75 % | ff | duty_path | met |
| lock_typical: settled phase error of the whole loop, N = 16 | ≤ 5 ps | 3.89 ps | tt | closed_loop | met |
| power: supply power in lock at 5.0 GHz, buffers and multiplexer load included | ≤ 16 mW | 2.32 mW | tt | closed_loop | met |
| model_agreement | | | | closed_loop | not built yet (no model) |
| every model, jitter, quadrature, monitor, lock-at-corner and logic row | | | | | not built yet |

The list of what is not met or not built yet is `signoff/pending`, and CI prints it. The design notes on faults
found in the plan are in `doc/design_review.rst`, and every failure met on the way is in `doc/failures.rst`.

At 5 GHz and tt the ring runs in band 22 with K_v = 8.1 GHz/V at vint, K_f = 2.1 GHz/mA at vring and a tail
current of 1.37 mA, and the ring with its bias draws 1.11 mW (ring_bands, tt). The proportional and integral
pump units are 61.5 uA and 2.6 uA, and the detector's reset width is 33 ps (pfd_pump, tt). The loop runs the
proportional pump at code 13 and the integral pump at code 3. A 20 ps pulse then moves the ring by 4.3 ps up and
5.1 ps down at tt, 0.235 of its width against the designed 0.25 (phase_hit, tt).

![Tuning curves at tt](doc/tuning_curves.png)

The tuning curves come from the `ring_bands` run at tt (schematic), made by `make tuning`.

![Lock transient at tt](doc/lock_transient.png)

The lock transient comes from a `signoff sim` run of `closed_loop` at tt (schematic), made by `make lock`. The
whole top powers up from 0 V with vint preset to 0.3352 V in band 22, the counter is released at 11.5 ns, and
the first comparison reads 19.5 ps. The error falls by about 21 % a cycle (15.6, 12.2, 9.4 ps), which a loop
with a crossover near 11 MHz gives, crosses zero after nine cycles and overshoots to −4.06 ps at cycle 20. From
there the integral path returns it by about 0.05 ps a cycle. The mean over the last ten of 24 cycles is
−3.89 ps. After the zero crossing no cycle moves the error by more than 0.92 ps.

### Bench run times

The closed loop sets the length of a CI run, since it runs on one core for about 50 minutes while the other
benches share the rest of the machine. The spec check of the last `.ci/run` on a clean clone took 2,713 s on 8
cores, and the whole run 45 minutes. The CPU time of single runs, from ngspice's own count where the bench
prints it:

| bench | CPU of one run | source |
|---|---|---|
| ring_bands | 186 to 237 s at tt | `signoff sim` at tt while other runs shared the machine |
| divider | 223 s wall at tt | `signoff sim` at tt, two benches at once |
| lock_window | 164 s at tt, 133 s at ss, 131 s at ff | `signoff sim` |
| duty_path | 177 s at tt, 161 s at ss, 228 s at ff | CI run |
| phase_hit | 9.6 min wall at tt, 6.9 at ss, 9.6 at ff | `signoff sim`, three runs at once |
| pfd_pump | 5.6 min wall at tt | `signoff sim` |
| closed_loop | 3,019 s at tt: 309 s preset search and 2,711 s release and loop runs | `signoff sim` at tt, ngspice's count |
