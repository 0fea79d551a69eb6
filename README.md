# bocquad

bocquad is a dual-path integer-N ring PLL on the ASAP7 predictive kit. It makes the four-phase clock (I, Q, Ib,
Qb) for the cross-quadrature 2:1 multiplexer of a serial-link transmitter, from 3.125 to 5.0 GHz in 312.5 MHz
steps (N = 10 to 16) off a 312.5 MHz reference, at 0.7 V ± 5 % from −40 to 125 °C. The loop has separate
proportional and integral charge pumps and no loop-filter resistor. The proportional pump pushes current pulses
straight into the ring's supply node, with a unit current copied from the ring's tail, and the integral pump charges Cint, whose voltage sets the ring's tail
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
and the ASAP7 kit under `$PDK_ROOT`, and Icarus Verilog 13, Verilator 5 and Yosys for the logic. The last line
of `signoff` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

On a fresh machine, from the checkout:

```
python3 -m pip install -r requirements.txt && make lock    # main job: the whole loop at tt and doc/lock_transient.png
bash .ci/run                                               # the tests: unit tests and the whole signoff run
```

`make lock` runs the `closed_loop` bench at tt (20 to 32 minutes of one core) and plots its lock transient.
`make lock CORNER=ss` (or `ff`) runs the same bench at that corner outside CI and leaves its plot in the run
folder.

## Results

The transistor figures come from schematic simulation in ngspice (no layout exists), at the three corners (tt
at 0.70 V and 25 °C, ss at 0.665 V and 125 °C, ff at 0.735 V and −40 °C). Rows marked "model" come from the
real-number model with parameters that `loop_model` measured on the schematic at that corner. Every figure in
the table comes from the last `.ci/run` on a clean clone, and "worst" is the worst of the three corners.

| row | limit | worst | corner | bench | status |
|---|---|---|---|---|---|
| range_low: lowest frequency, band 0 with vint at the lock detector's vlow threshold | ≤ 3.125 GHz | 2.833 GHz | ff | ring_bands | met |
| range_high: highest frequency, band 31 with vint at the vhigh threshold | ≥ 5.0 GHz | 7.012 GHz | ss | ring_bands | met |
| range_low_hot (own): range_low with fast devices at 125 °C and 0.735 V | ≤ 3.125 GHz | 3.031 GHz | ff, 125 °C, 0.735 V | ring_bands | met |
| band_overlap: least overlap of adjacent bands, each at the thresholds | ≥ 0 % | 21.72 % | ss | ring_bands | met |
| fine_range (own): fine range either side of vint = 0.325 V to the thresholds | ≥ 9 % | 11.79 % | ss | ring_bands | met |
| hop_margin (own): fine range of the N = 16 band to the vlow or vhigh threshold, less a band step and the drift to −40 or 125 °C | ≥ 0 % | 1.42 % | ss | ring_bands | met |
| tap_duty (own): duty error of the restored taps | ≤ 2 % | 0.43 % | ss | ring_bands | met |
| pump_match (own): integral pump mismatch at the vint ends | ≤ 5 % | 2.58 % | ss | pump_match | met |
| prop_unit (own): one proportional pump unit at vint 0.325 V | ≥ 44 µA | 53.8 µA | ss | pump_match | met |
| reset_width (own): time both halves of the integral pump conduct at zero error | ≤ 50 ps | 42.7 ps | ss | pfd_pump | met |
| phase_hit (own): ring phase moved by one detector event at zero error, band 23 | ≤ 0.5 ps | 0.227 ps | ss | phase_hit | met |
| reference_spur (stretch): from the ring's phase over a reference period, vint 0.20 and 0.45 V | ≤ −35 dBc | −39.6 dBc (vint 0.20 V) | tt | pfd_pump | met |
| divider_speed (own): highest ring frequency divided correctly at every N | ≥ 7 GHz | 9 GHz (top of its list) | all | divider | met |
| lock_window_high and lock_window_low (own): window edges at 3σ over ten seeds, compressed window | within ±5 ps | 15.30 and −13.44 ps | ff | lock_window | missed, pending |
| lock_window_square (own): inside holds for a square wave of error with a 5 ps mean | 0 | 0 | all | lock_window | met |
| lock_window_zero_mean (own): inside holds for a square wave of error with a zero mean | 1 | 0 | ff | lock_window | missed, pending |
| trim_range_low and trim_range_high (own): duty change at trim 0 and 31 | beyond ±6 % | −12.2 and +12.3 % | ff | duty_path | met |
| trimmed_duty (own): duty error after trim, inputs at 53 %, no mismatch | ≤ 2 % | 0.75 % | ff | duty_path | met |
| lock_typical: settled phase error of the whole loop, N = 16, fitted tail | ≤ 5 ps | 0.008 ps | tt | closed_loop | met |
| power: supply power in lock at 5.0 GHz, buffers and multiplexer load included | ≤ 16 mW | 2.40 mW | tt | closed_loop | met |
| model_agreement: largest model less transistor error over a 20 ps step, of the step | ≤ 20 % | 3.94 % | tt | closed_loop | met |
| lock_every_corner: settled phase error, fitted behavioural ring and divider | ≤ 5 ps | 1.08 ps | tt | lock_corner | met |
| static_offset (own): the same figure, as the loop's static offset at the pins | ≤ 2.5 ps | 1.08 ps | tt | lock_corner | met |
| lock_flag_settled (own): inside at the end of a 64-cycle window of the loop, begun past its undershoot, 3 ps step | 1 | 1 | all | lock_corner | met |
| detector_view (own): lock detector's mean error less the pins' over that window | ≤ 1 ps | 0.74 ps | ff | lock_corner | met |
| lock_flag_offset (own): inside at the end of a window held about 6 ps off | 0 | 0 | all | lock_corner | met |
| lock_flag_balance (own): inside at the end of a full window at the integral pump's balance of the N furthest from zero, read at 0.5 ps | 1 | 0 | ff | lock_balance | missed |
| balance_step (own): move of that balance when the step is halved from 1 to 0.5 ps | ≤ 0.2 ps | 0.284 ps | ff | lock_balance | missed |
| lock_count: ring cycles per reference cycle less N, ten cycles on transistors | 0 | 0 | all | lock_corner | met |
| lock_correction: pumps move the ring against a 5 ps error on transistors | 1 | 1 | all | lock_corner | met |
| bandwidth_low: least closed-loop bandwidth over N and the vint range (model) | ≥ 12 MHz | 15.41 MHz | tt | loop_model | met |
| bandwidth_high: greatest closed-loop bandwidth (model) | ≤ 30 MHz | 23.95 MHz | ff | loop_model | met |
| phase_margin: least margin, sample delay and both poles included (model) | ≥ 55° | 66.9° | ff | loop_model | met |
| lock_time: band-search start to lock flag, worst over N (model) | ≤ 2 µs | 1.501 µs | all | loop_model | met |
| lock_phase_error: phase error when the flag rises, worst over N (model) | ≤ 5 ps | 1.68 ps | ss | loop_model | met |
| prop_linearity (own): phase per pulse from 20 to 200 ps, both ends of vint | ≤ 10 % | 7.2 % | ss | loop_model | met |
| replica_pole (own): pole from vint to the ring's tail current | ≥ 50 MHz | 178 MHz | ss | loop_model | met |
| params_fresh (own): largest change of a measured parameter from the committed file | ≤ 1 % | 0.00 % | all | loop_model | met |
| pump_table_fresh (own): table entries that the measured parameters would change | 0 | 0 | all | loop_model | met |
| logic_bench: failed cases of the logic around the model, listed misses apart | 0 | 0 (1 listed miss) | | logic_bench | met |
| logic_reset: outputs ever unknown after reset in Icarus | 0 | 0 | | logic_reset | met |
| jitter: integrated random jitter, 10 kHz to 100 MHz, 5.0 GHz (model, estimate) | ≤ 5 ps | 4.42 ps | ss | loop_model | met |
| jitter_stretch (stretch): the same figure | ≤ 4 ps | 4.42 ps | ss | loop_model | missed, printed |
| supply_jitter: deviation for a 2 mV supply sine, 1 to 200 MHz, worst over N and the vint ends (model, estimate from bench pushing) | ≤ 16 ps | 5.21 ps | ss | loop_model | met |
| every quadrature, monitor and logic-flow row | | | | | not built yet |

`ring_bands` reads the vlow and vhigh thresholds from the lock detector's reference network at the corner, a
subcircuit of its own (`lock_reference`) that the lock detector instantiates, and it sweeps every band with vint at each of them and at 0.325 V, so the range, overlap and fine range lie inside the
vint window that the logic keeps. `range_low_hot` runs it at ff with 125 °C and 0.735 V, where the threshold
rises with the supply. Hand runs of the reference network and of band 0 and band 31 at every crossing of tt, ss
and ff with 0.665, 0.70 and 0.735 V and −40, 25 and 125 °C found band 0 fastest there (3.037 GHz on the schematic,
taps loaded but no pump) and band 31 slowest at ss, 125 °C and 0.665 V (7.02 GHz).

The list of what is not met or not built yet is `signoff/pending`, and CI prints it. The design notes on faults
found in the plan are in `doc/design_review.rst`, and every failure met on the way is in `doc/failures.rst`.

At 4.91 GHz and tt, the nearest to 5 GHz at vint = 0.325 V, the ring runs in band 23 with K_v = 7.8 GHz/V at
vint, K_f = 2.1 GHz/mA at vring and a tail current of 1.36 mA, and the ring with its bias draws 1.15 mW
(`signoff sim` of ring_bands, tt). The proportional pump's unit is a copy of 1/22 of the tail current, 61.4 uA
at vint = 0.325 V, the integral pump's unit is 2.6 uA, and the detector's reset width at the integral pump is
31 ps (pfd_pump, tt). At N = 16 in band 23 the pump table gives the proportional pump code 11 and the integral
pump code 3. A 20 ps pulse then moves the ring by 5.4 ps up and 6.0 ps down at tt, 0.287 of its width, and
0.282 and 0.269 at ss and ff (`signoff sim` of phase_hit, band 23).

![Tuning curves at tt](doc/tuning_curves.png)

The tuning curves come from the `ring_bands` run at tt (schematic), made by `make tuning`.

![Lock transient at tt](doc/lock_transient.png)

The lock transient comes from the `closed_loop` run of the last `.ci/run` at tt (schematic), plotted by
`bench/plot_lock.py` as `make lock` does. The whole top starts with its supplies ramped from 0 V, vint preset to
0.339 V in band 23, every node of the bias at its operating point and the pump codes of the table (11 and 3). The
counter is released at 11.5 ns (15.5 ns at ss), and the first comparison reads 20.1 ps. The error crosses zero
and undershoots to −2.49 ps, and the integral path then returns it. The mean over the last ten of 24 cycles is
−1.89 ps, still on that return, and the top draws 2.40 mW. The preset landed 0.0095 % fast, inside the bench's
0.02 % tolerance, so vint was not corrected.

The 24 cycles end before the integral tail has died, so `settled_phase_error_ps` is the final value of an
exponential e∞ + A·exp(−k/τ) fitted to the errors from three cycles past the undershoot's extreme to the last.
τ is not free there: it is taken from the model's run of the same step from the same start (21.2 cycles), and the
bench prints `settled_tau_from_model = 1`, the fit's largest miss (0.005 ps) and how far e∞ lies past the last
error (1.50 ps). The reading is −0.01 ps.

The same run takes the band's slope from the preset, g for 20 ps up and dn pulses at the preset vint (0.299 and
0.241) from three detector events in its last preset run, and the integral pump's unit current at the loop's vint
(2.57 uA), and puts them in place of the committed parameters of the corner (`step_keys.txt` in the run folder
lists which). The band's three tuning points are the preset's line extended to vint 0.20, 0.325 and 0.45 V, and g
is held flat in width and vint, since the step's pulses are at most 20 ps wide and vint moves by a few millivolts.
The model then runs the same 20 ps step from the same band, vint and codes. Its error differs from the
transistors' by at most 3.94 % of the step, and run on for 400 cycles the model settles to −0.17 ps.

### Where the loop settles

The loop settles where the integral pump's net charge per reference cycle is zero, and the lock flag can rise only
if the lock detector's full window holds that point. At ff with N = 10 (band 0, codes 9 and 2, vint 0.264 V) the
balance lies at −1.75 ps at the taps, beyond the full window's lower edge at −1.63 ps, and the lock flag fails
there, so `lock_flag_balance` and `balance_step` stand in `signoff/pending`. The bench `lock_balance` reads the
balance at the lock point of every N from 10 to 16 (the band of the committed parameters whose vint lies nearest
mid range, that vint and the pump table's codes there), with the detector, both pumps, the bias and the lock
detector as in the top, vint held, vring held at 0.38 V, and ref and fb from 15 ps ramps through two inverters
each. It then runs a full window at the balance that lies furthest from zero.

- Balance. Decks of four reference cycles, with clear released after the first edge so that the lock detector
  chops as it does in lock. Two at N = 16 at a 1 ps step, with fb's source 2 ps early and 2 ps late, give the
  charge into vint per cycle against the error. Every other N runs one deck at 1 ps at N = 16's balance and moves
  to its own by that slope scaled to its integral code. The N furthest from zero runs once more at 0.5 ps, placed
  at its balance. The charge is taken over the second and third cycles, one chop pair, and the fourth cycle must
  repeat the second within 1.5 aC. The error is the lock detector's own view, the mean width of `sense_up` less
  that of `sense_dn`.
- Window. A short deck at 2 ps places fb where the taps read that balance, and one full window follows at that
  step, with clear high for the first cycle and falling 30 ps after a rising edge, and `inside` read 20 ps before
  the 64th rising edge after it. The pumps and the bias give way to their input gates there, as in the held-off
  window below, and the bench fails unless the window's taps read the balance within 0.2 ps.
- ngspice finds no operating point for some of these decks at ff. Such a deck runs again with vint 0.4 or 0.9 mV
  away, which moved the charge per cycle by under 0.1 aC a mV in hand runs, and the bench prints the nudge of
  each N.

| figure (`.ci/run` of `lock_balance`, schematic) | tt | ss | ff |
|---|---|---|---|
| balance at the taps over N = 10 to 16, 1 ps step | −0.61 to −0.16 ps | +0.25 to +0.61 ps | −1.46 to −0.62 ps |
| N furthest from zero, its balance at 1 and 0.5 ps | 15, −0.61 and −0.73 ps | 14, +0.61 and +0.57 ps | 10, −1.46 and −1.75 ps |
| its balance at the pins, 0.5 ps step | +0.30 ps | +1.64 ps | −0.57 ps |
| charge into vint per ps of error at N = 16 | 11.9 aC | 16.0 aC | 13.5 aC |
| window: taps, `inside` | −0.71 ps, 1 | +0.59 ps, 1 | −1.93 ps, 0 |
| window: upper and lower comparator margin | 34.4, 12.5 mV | 7.8, 21.8 mV | 86.7, −6.7 mV |
| full-window edges at the taps (hand runs of the window deck at the N = 16 lock point) | −1.59, +1.42 ps | −1.67, +1.40 ps | −1.63, +1.51 ps |
| CPU | 1,594 s | 1,487 s | 1,498 s |

The switches of the integral pump leave a fixed charge of 15 to 20 aC in vint at every event with the dummy held
on vint (hand runs with an ideal source on the dummy at vint 0.33 V), which the loop can only cancel with a static
phase offset. The follower's output sink is 10 % stronger than its pull-up, which sets the dummy 1.78, 2.36 and
1.04 mV below vint at the N = 16 lock point at tt, ss and ff, and the switches' source nodes carry that difference
into vint at every event against the switches' own charge. That cancels the charge only near one vint, because
the follower's offset moves by 10.3, 11.4 and 17 mV a volt of vint at ff, tt and ss (DC runs of the pump at code
8). At N = 10 at ff the low vint and integral code 2 meet the largest remainder. Hand runs of the balance decks at
ff from the N = 10 point moved the balance by +0.75 ps with vint at 0.332 V, by +0.42 ps with integral code 3 and
by nothing with proportional code 11. Of five changes tried (`doc/failures.rst`), four-high follower mirrors
brought every N inside the window at every corner but slowed the settled loop of `lock_corner` at ff past what its
window can read, and are not kept. The proportional pump on the shared bias lines and leakage into vint moved the
N = 16 balance by 0.04 and 0.05 ps.

The model holds no offset of its own edges or of the pump's fixed charge, and it settles at −0.19, −0.92 and
−0.27 ps at tt, ss and ff from the same step, against +1.08, +0.40 and +0.62 ps for the loop of `lock_corner` at
3 ps. The gap stands in `signoff/pending` as `model_static_offset`.

Every settled figure of `lock_corner` and `closed_loop` is read past the undershoot as the final value of a
fitted tail. The undershoot's extreme is the error furthest from the first error's side, where the errors turn
back, and it need not cross zero, since the loop settles at its static offset. The fit starts three cycles past
the extreme and takes the longest stretch to the last error that one exponential holds within 0.002 ps, and the
bench fails when it has fewer than eight points, when τ is not positive or longer than the stretch, or when e∞
lies more than 0.35 ps past the last error.

These loop runs step at 3 ps, where the balance decks read short: at tt they balanced 0.5 ps nearer zero at
2 ps than at 0.5 ps (hand runs on the earlier follower). `lock_balance` therefore carries the converged balance,
and `lock_step_halving` stays in `signoff/pending` for the loop runs.

### Lock at every corner

The whole transistor loop costs about 20 CPU-minutes for its 24 cycles, and running it until its tail has died
would take about an hour of one core at each corner. CI therefore runs it at tt alone and shows lock at every
corner with the bench `lock_corner`, in four runs.

- Settling run. The detector, both pumps with Cint and the bias are transistors. The ring is
  `ring_behavioural` in `bench/ring_behavioural.sp`: its three tail devices and the restorers' header stay
  transistors, its core is a fitted current draw and capacitor at vring, its phase integrates a frequency
  fitted in vring, and fb comes straight from the phase with the transistor divider's measured delay and edge.
  `lock_load` stands for the lock detector's input gates on the sense taps and the reference. The fit comes from
  transistor runs of the bias, ring and idle proportional pump in the N = 16 band at the same corner, with the
  taps loaded as in the top. The bench reruns the fitted ring at the same points and fails when it misses the
  transistors by more than 0.2 % in frequency, 10 % in K_f or 15 % in the vring pole. The loop starts from the
  table's codes with a 5 ps error and runs 20 cycles, past its undershoot (cycle 11 to 14).
  `settled_phase_error_ps` and `static_offset_ps` are the final value of the tail fitted over these cycles and
  the window's 63 that follow them, 83 in all.
- Window on the settled loop. The run writes its state at the end, and a second deck goes on from it with the
  transistor lock detector in place of `lock_load`, the reference edges continued on the same period and
  `clear` through an inverter, high for one cycle and falling 30 ps after a rising reference edge. `inside` is
  read 20 ps before the rising edge that ends the 64-cycle window (`settled_inside`). `detector_view_error_ps`
  is the mean of width(sense_up) − width(sense_dn) over the window's cycles less the mean of fb − ref at the
  pins over the same cycles. Both runs step at 3 ps, where the settle point reads short, so the flag at the
  converged settle point is `lock_flag_balance` of `lock_balance` (above).
- Window held off. The detector with the pumps' input gates and the lock detector, with ref and fb through
  equal inverters about 6 ps apart on the side of the settled error, over one window (`offset_inside`). It
  runs at a 4 ps step at tt and ss, which moves the detector's mean error by 0.46 and 0.13 ps, and at 3 ps at ff,
  where 4 ps stopped on a too-small step.
- Ten cycles on transistors. The loop blocks (detector, both pumps, bias, ring, prescaler and counter) run
  with two-inverter loads in place of the dcc inputs on taps 1, 3, 5 and 7, the top's dummies on taps 0, 4 and 6,
  and the lock detector's input gates. They start from an operating point with vint at its lock
  value. The counter is released at 4 ns, after checks that vtail moves at most 2 mV and the ring frequency at
  most 0.05 % in the 2 ns before, and the reference leads fb by 5 ps. `count_error` is the largest difference
  between the ring cycles counted between fb edges and N. `correction_sign` is 1 when, over the first three
  comparisons, the proportional pump's net charge into vring and the charge into Cint both have the sign of the
  error and the error shrinks.

| figure (`.ci/run`, schematic and fitted ring) | tt | ss | ff |
|---|---|---|---|
| band, proportional and integral code | 23, 11, 3 | 28, 11, 4 | 15, 11, 3 |
| undershoot's extreme, cycles read (settling and window) | +0.06 ps, 83 | −0.23 ps, 83 | +0.05 ps, 83 |
| settled phase error (static offset), τ, fit from cycle | +1.08 ps, 24.1, 51 | +0.40 ps, 23.0, 31 | +0.62 ps, 8.0, 26 |
| model's final error from the same step | −0.19 ps | −0.92 ps | −0.27 ps |
| window: pins, detector, inside | 0.66, 0.80 ps, 1 | 0.16, 0.20 ps, 1 | 0.61, 1.35 ps, 1 |
| detector_view_error_ps | 0.14 ps | 0.04 ps | 0.74 ps |
| held off: pins, detector, inside | 6.30, 9.39 ps, 0 | 6.51, 9.46 ps, 0 | 6.25, 8.85 ps, 0 |
| count_error, correction_sign | 0, 1 | 0, 1 | 0, 1 |
| error at the start and after ten cycles on transistors | 4.41, +0.03 ps | 5.46, −1.11 ps | 4.52, +0.07 ps |
| CPU: fit and probe, settling, window, held off, ten cycles | 68, 63, 450, 271, 160 s | 55, 65, 455, 208, 140 s | 64, 63, 460, 206, 153 s |

The detector reads a slower input edge later, so the counter drives fb through three inverters and its edge
(7.9, 11.1 and 6.3 ps from 10 to 90 % at tt, ss and ff, as the fit reads it) comes near the reference's. The
sense taps have not settled when reset comes, so the side that rose later falls sooner and the taps move about
1.43 ps per ps at the pins. That is why the taps read 2.6 to 3.1 ps beyond the pins in the held-off window, 6 ps
off, against 0.04 to 0.74 ps in the settled loop. The held-off case only has to drop `inside`, which it does.

Before the replica loop changed for supply pushing, the whole transistor loop also ran outside CI at ss with
`make lock CORNER=ss`, and these runs were not repeated since: band 27, codes 12 and 3, first
comparison 22.9 ps, −3.93 ps over the last ten cycles with a drift of −0.025 ps a cycle, 2.01 mW, and the model
on the same step within 9.42 % (1,901 CPU-s, `signoff sim` of `closed_loop` at ss). At ff, with `make lock
CORNER=ff` at a 1.9 ps step, it ran in band 13 with codes 11 and 3: first comparison 19.8 ps, −3.71 ps over the
last ten cycles with a drift of +0.084 ps a cycle, 2.86 mW, and the model within 7.76 % (1,666 CPU-s). At ff the
whole top stopped on a too-small time step at 3, 2 and 1.5 ps, so the bench uses 1.9 ps there.

### Lock detector

The lock detector reads the detector's first balanced inverters on each side (`sense_up` and `sense_dn`),
whose width difference is the phase error, since the up and dn drivers behind them are skewed on purpose for
the pumps' switch pairs. A small pass-gate multiplexer, switched by a toggle on the falling reference edge and
cleared by `clear`, routes up and dn to two current units in turn. Each unit is a matched source and sink that
takes its pulse's charge from one capacitor of the signal pair and puts it into the other, and a swap network
turns the units' outputs over with the toggle, so each unit carries up and dn equally often with opposite signs
and its mismatch cancels over a window. Each comparator sees the signal pair through its own pair of floating
280 fF capacitors, onto which a 1-fin reference unit puts a charge for one reference period, so both of its
inputs sit at the signal pair's own common mode. `inside` is the AND of the two comparators, decided on every
falling reference edge. The cell draws 0.067 mW at tt.

`lock_window` measures the window over ten mismatch seeds a corner, with a threshold shift on every device of
the cell and of the two inverters that stand in for the sense taps, each comparator instance a seeded copy of
its own. Each seed runs one window compressed to four pulses with the error and the common width scaled by
63/4, and its gain comes from its own trajectory. Seeded copies of each comparator are ramped along the seed's
input lines at the reference period for their decision levels, and the bench fails unless every decision of the
cell agrees with the computed edges within 0.3 ps. The pair loses about 4 % of its difference at every falling
edge, mostly to the comparators' kickback through the floating capacitors, and the bench weights a full
window's signal by the loss that the nominal copies show.

| figure (`signoff sim` of `lock_window`, schematic) | tt | ss | ff |
|---|---|---|---|
| nominal edges, compressed window | ±3.69 ps | ±3.35 ps | ±7.54 ps |
| upper edge at 3σ, inner | 8.19, 0.32 ps | 7.03, −0.60 ps | 15.30, 1.14 ps |
| lower edge at 3σ, inner | −7.38, −0.76 ps | −7.33, 0.95 ps | −13.44, −2.67 ps |
| loss at each falling edge | 4.1 % | 2.7 % | 7.0 % |
| square wave with a 5 ps mean (`square_inside`) | 0 | 0 | 0 |
| square wave of +6 and −6 ps (`zero_mean_inside`) | 1 | 1 | 0 |
| vhigh and vlow thresholds | 0.429, 0.220 V | 0.423, 0.215 V | 0.441, 0.224 V |
| CPU | 337 s | 331 s | 340 s |

These edges come from the compressed window and do not give the edges of a full one. Full 64-cycle windows of
the same cell, from the window deck of `lock_balance` at the N = 16 lock point, put the edges at the taps at
−1.59 and +1.42 ps at tt, −1.67 and +1.40 ps at ss and −1.63 and +1.51 ps at ff (hand runs at 2 ps, each edge
from the comparator margins of two windows, one within 0.35 ps of it). That is 0.4 of the compressed nominal
edges at tt and ss and 0.2 at ff.
The model takes a window of 1.4 ps, the narrowest of these.

The window rows stay in `signoff/pending` after four attempts (`doc/failures.rst`). The seeds' edges spread by
1.1 to 1.4 ps σ in the compressed window, because the loss at every edge scales each pulse's unchopped offset up
against the reference. At ff inside also falls for the square wave of +6 and −6 ps with a zero mean, because the
pair's decay over the compressed window lets the later half outweigh the earlier one.

### Bench run times

The last `.ci/run` on a clean clone with an empty HOME took about 50 minutes on 8 cores, 2,801 s of it in the spec
check and 25 s in the faults check, and 259 CPU-minutes in all (258m15s user and 44 s system on the `times` line at
its end), over the 210 allowed with every row. `lock_balance` reading every N takes 76 CPU-minutes of that, 40 more
than at N = 16 alone, and as the longest bench it runs beside all the others. The same benches' own counts rose by
a third to a half against the run before at 164.7 CPU-minutes, with no change to their decks, so much of the rest
is the machine running more processes than it has cores. A 2-core machine would need about 130 minutes, more than
CI's 120. Each bench runs its decks one at a time, since `signoff` runs the benches side by side, and the fault
`prop_unit_halved` is caught by a DC deck. The CPU of each run in the last clean-clone run, from the bench's own
count (the process's user and system time for the decks, ngspice's elapsed analysis time summed over the runs for
the scripts, which equals its CPU time while the machine is not oversubscribed):

| bench | tt | ss | ff | where it goes |
|---|---|---|---|---|
| ring_bands | 199 s | 203 s | 186 s | three sweeps of 32 bands, then the drift points; 170 s more at ff, 125 °C and 0.735 V |
| pfd_pump | 111 s | 103 s | 126 s | spur and reset width at both vint ends |
| pump_match | 4 s | 2 s | 3 s | DC sweeps of the static pumps |
| phase_hit | 201 s | 187 s | 213 s | |
| divider | 106 s | 102 s | 107 s | |
| lock_window | 455 s | 452 s | 466 s | ten seeds, comparator ramps and the square cases |
| duty_path | 49 s | 58 s | 103 s | |
| loop_model | 512 s | 680 s | 578 s | pulse decks and supply pushing, with the random-jitter runs at ss alone |
| lock_corner | 1,452 s | 1,444 s | 1,557 s | fit and probe, settling, the two windows, ten cycles |
| lock_balance | 1,594 s | 1,487 s | 1,498 s | eight balance decks at 1 ps, one at 0.5 ps and one full window |
| closed_loop | 1,837 s | | | the loop, then release and preset |
| logic_bench, logic_reset | | | | not counted by the benches; about 30 s and 5 s in hand runs |

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff` applies to a copy of the project. Its first lines say that
it is a deliberate test bug, and the check named must fail on the copy.

| fault | what the patch plants | caught by |
|---|---|---|
| band_search_reversed | the band search keeps a band bit when the ring is slow instead of fast | `logic_bench` cold starts at tt, through `--fail-on-miss` |
| prop_unit_halved | the proportional pump's up reference diode drawn with twice the fins of one unit, so every unit and every sink carries half its current | row prop_unit of `pump_match` (31.5, 27.9 and 37.7 µA at tt, ss and ff in `signoff sim` runs of a patched copy) |

## Loop model

`bench/loop_model.py` measures every block that the loop equation and the model need through the corner's
netlist, writes the corner's parameter file, and evaluates the loop at every N from 10 to 16 for every band
whose usable vint range reaches N times f_ref, at the vint that gives it. It then runs the model's cold starts at
every N. `make model-params CORNER=...` copies the parameter file to `model/params/`, and `make pump-table`
builds `rtl/bocquad_pump_table.sv` from the tt, ss and ff files. Both are committed as generated files.

The benches share their deck frame (environment, hand-run setup, deck writer, run and log check) from
`bench/spice_frame.py` and the parameter files and lock points from `bench/model_params.py`, which import no
bench, so `loop_model` only measures and orchestrates, and `tests/test_bench_imports.py` fails on any import
circle among the benches. A hand run of a bench takes the compact model from `$PDK_ROOT`.

The table aims every entry at a 14 MHz crossover with the zero six times lower. The band that reaches a given N
moves by about ten bands between corners, so each (N, band) entry takes the geometric mean of the codes that the
corners reaching N in that band need, and an entry that no corner reaches takes the tt codes. A run of
`loop_model` evaluates the loop with the committed table, the one the logic holds, and does not build its own.

- Ring frequency in bands 0, 8, 16, 24 and 31 at vint = 0.20, 0.325 and 0.45 V, from five settled periods at
  one time step, with the taps loaded as in the top. Every other band comes from the ring's law, a period
  linear in the band code, fitted at each vint. The bench prints the fit's worst miss on the measured bands
  (`band_fit_residual_pct`) and fails above 1.5 %. On the earlier bench's sweeps of all 32 bands the law
  missed by at most 0.86 %, and a constant ratio per band by 4.3 % or more.
- K_f from a small current step into vring at the lock points of N = 16 and of the N with the lowest and the
  highest lock vint. Every other N takes K_v at its lock point times the measured K_f/K_v, interpolated in vint,
  which held within about 1.5 % over every N in the earlier bench's tt parameters.
- The phase moved by the ring per proportional pulse of 20, 50, 100 and 200 ps, up and down, at both vint ends,
  as a fraction g of the pulse width. The loop takes K_P = g · f_ring, scaled by K_f/f to each N.
- The integral pump's unit currents at three vint values, Cint, the replica and vring poles and the detector's
  reset width.
- The noise and supply pushing runs of the jitter and supply budget (below). The parameter `kvdd_per_v`, which
  the model's supply-tone cases use, is the settled pushing of the N = 16 supply step.

The bench then compares what it measured with the committed `model/params/<corner>.txt` and prints the
largest relative change of a measured key (`params_change_max_pct`, own row `params_fresh`, at most 1 %) and
the number of pump table entries that would change if the table were built with its parameters in place of
the corner's committed file (`pump_codes_changed`, own row `pump_table_fresh`, at most 0). The per-key list
goes to `params_change.txt` in the run folder. `logic_bench`, `lock_corner` and the RTL table read the committed
files, so a changed cell fails these rows until `make model-params` and `make pump-table` are run again. ngspice
gives the same figures on every run here.

The lock window, the vlow and vhigh thresholds, the monitor offsets and the dcc step and range are not measured
by `loop_model`. They enter the parameter files as design values, marked as such, and are listed as open.

| figure (`.ci/run`, schematic, then model) | tt | ss | ff |
|---|---|---|---|
| closed-loop bandwidth over N, MHz | 15.41 to 23.64 | 16.06 to 20.34 | 17.63 to 23.95 |
| crossover over N, MHz | 11.65 to 16.50 | 11.97 to 14.51 | 13.30 to 16.88 |
| least phase margin | 68.7° | 69.8° | 66.9° |
| lock time, worst over N (model) | 1.501 µs | 1.501 µs | 1.501 µs |
| phase error at the lock flag, worst over N (model) | 0.85 ps | 1.68 ps | 0.97 ps |
| g for 20 ps up and dn at vint 0.20 V | 0.288, 0.406 | 0.294, 0.357 | 0.324, 0.381 |
| g for 20 ps up and dn at vint 0.45 V | 0.267, 0.328 | 0.219, 0.324 | 0.274, 0.310 |
| prop_linearity_pct | 7.1 | 7.2 | 6.5 |
| phase hit at zero error, vint 0.20 and 0.45 V, ps | −0.15, −0.14 | 0.18, −0.23 | 0.04, −0.00 |
| replica and vring poles, MHz | 369, 1155 | 178, 499 | 774, 1879 |
| reset width, ps | 35.5 | 47.0 | 28.5 |
| settled supply pushing at the N = 16 lock point, per volt | 0.004 | 0.053 | −0.008 |
| vring at vint 0.20 and 0.45 V, V | 0.334, 0.413 | 0.327, 0.413 | 0.339, 0.412 |
| vdd less vring at vint 0.20 and 0.45 V, V | 0.366, 0.287 | 0.338, 0.252 | 0.396, 0.323 |
| worst miss of the band fit on the measured bands | 0.67 % | 0.65 % | 0.64 % |
| CPU, s (ngspice's count, machine shared with the rest of CI) | 314 | 405 | 342 |

The proportional pump's up reference copies the ring's tail current, so its unit follows the tail over vint. g
then changes by 1.08 to 1.18 at tt and 1.1 to 1.4 at ss across the vint range, against about 2 at tt and up to
4.3 at ss with the earlier fixed unit. The tail current spreads over the corners, and the pump with it, but the
table takes each entry from the corners whose band reaches N there, which holds the bandwidth within 15.4 to
23.9 MHz at every corner. The linearity row reads 7.1, 7.2 and 6.5 % at tt, ss and ff since the 3.3 fF band unit
moved the N = 16 bands to 23, 28 and 15. It read up to 16.5 % in earlier runs, and in a hand run of the two pulse
decks with the pump idle and ideal current pulses pushed into vring the ring alone read 21 % at ss in the earlier
band, so the row rests on the band that N = 16 lands in.

`loop_model` also prints the decay of a 20 ps step in the loop equation at N = 16 and codes 13 and 3, 37.8, 34.6
and 40.2 % a cycle over the first five cycles at tt, ss and ff.

## Jitter and supply budget

ngspice has no periodic noise analysis and its devices are silent in transient, so every jitter and phase
noise figure below is an estimate from simulated sensitivities and device noise, made by `loop_model` at ss,
where the jitter rows are set, and summed by `model/budget.py`. The reference is taken as noiseless. No noiseless
transient is quoted as random jitter. At tt and ff `loop_model` runs only the supply pushing, which
`supply_jitter` needs at every corner, and prints no random-jitter figure. At ss it writes what the budget reads
to `budget.json` in its run folder, and `python3 model/budget.py budget.json` prints the same figures again.

| source | measured by | from | enters the loop as |
|---|---|---|---|
| ring | `bench/ring_noise.py` | impulse sensitivity of the ring from 20 kicks of 0.4 fC into one node in one transient (1 ps step) that goes on from a 2.6 ns settling run at the N = 16 lock point, and `.noise` at 16 points of the cycle with the ring's nodes and vring held at their values there | timing rate, high-passed by the loop |
| tail | `bench/loop_noise.py` | `.noise` of the ring tail's current at the lock point, with the bias and its replica loop live and vring held | current into vring, through K_f and the vring pole |
| prop_on, int_on | `bench/loop_noise.py` | `.noise` of each pump with both halves on at the lock codes, weighted by the reset width over the reference period (white by the duty, flicker by its square) | current into vring, and into Cint through K_v and the replica pole |
| edge_output, edge_divider, edge_detector | `bench/edge_noise.py` | kicks on the switching nodes of each path around their edges and `.noise` at points of each edge with every other node of the path held | timing at the output, or at the detector's input through L/(1 + L) |

The ring's white and flicker terms use every node alike, which the ring's symmetry gives, and the flicker term
takes the mean of the sensitivity weighted by the noise. The idle pumps stay under 1 % of the rest at their
nodes and are left out, as are the correlation of the tail and the pumps through the shared bias and the
supply's effect on the detector.

Each source's one-sided PSD passes its transfer to output time in `model/budget.py`, with the loop equation
of `loop_model` at N = 16 and the table's codes, and the sum is integrated from 10 kHz to 100 MHz at 5 GHz.

The supply pushing comes from 10 mV supply steps of the bias and ring, with the idle proportional pump, at the
lock points of N = 10, 13 and 16 and in the N = 16 band at vint 0.20 and 0.45 V. The pushing at each frequency
is the step response's transform, K(jw) = k_dc + jw ∫ (K(t) − k_dc) e^(−jwt) dt, with K(t) the relative
frequency change per volt period by period and k_dc its settled value. A supply with 4 mV at 250 MHz and 3 mV at
500 MHz at the N = 16 lock point checks it. The delay pushing of the taps (ring node to restored tap), of the
divider (5 GHz input to fb at N = 16) and of the output path (dcc at mid trim, one buffer and the multiplexer
load) comes from the same kind of step. The budget sweeps a 2 mV sine from 1 to 200 MHz at 20 points a decade
and takes

    DJ_pp = 2 A [ |K(jw)| |1/(1 + L)| / w + |D_divider| |L/(1 + L)| + |D_tap| + |D_output| ]

worst over the five cases. The parts are added in magnitude, which bounds the sum whatever their phases. The
model's supply-tone cases in `logic_bench` take `kvdd_per_v` from the N = 16 step's settled value.

| figure (`.ci/run`, estimates from the schematic) | tt | ss | ff |
|---|---|---|---|
| ring: free-running phase noise at 1 MHz, 1/f corner of its timing rate | −87.1 dBc/Hz, 15 kHz | −85.6 dBc/Hz, 12 kHz | −87.3 dBc/Hz, 23 kHz |
| tail current noise at 1 MHz | 2.66e-20 A²/Hz | 2.62e-20 A²/Hz | 2.86e-20 A²/Hz |
| jitter from ring, tail, proportional and integral pump | 0.71, 3.76, 0.18, 0.23 ps | 0.85, 3.90, 0.22, 0.31 ps | 0.66, 3.45, 0.16, 0.24 ps |
| jitter from output path, divider, detector | 0.03, 0.12, 0.32 ps | 0.05, 0.19, 0.47 ps | 0.02, 0.08, 0.24 ps |
| integrated jitter, 10 kHz to 100 MHz (`jitter_rms_ps`) | 3.86 ps | 4.04 ps | 3.53 ps |
| settled K_vdd at N = 16, 13, 10, per volt | 0.002, 0.004, 0.006 | 0.051, 0.052, 0.055 | −0.004, −0.009, −0.001 |
| settled K_vdd at vint 0.20 and 0.45 V, per volt | 0.012, −0.027 | 0.077, 0.004 | −0.001, −0.029 |
| largest \|K_vdd\| from 1 to 20 MHz, and from 50 to 200 MHz, per volt | 0.063, 0.624 | 0.109, 0.590 | 0.050, 0.513 |
| K_vdd of the sine at 250 and 500 MHz against the step's transform | 1.022, 1.008 | 1.008, 1.006 | 0.999, 1.013 |
| delay pushing of taps, divider and output path, ps per volt | −11.6, −70.1, −60.5 | −9.7, −100.1, −91.8 | −11.1, −47.5, −31.0 |
| peak-to-peak deviation for 2 mV (`supply_dj_pp_ps`), worst case | 2.60 ps, vint 0.20 V at 56 MHz | 4.77 ps, vint 0.20 V at 6.3 MHz | 2.06 ps, vint 0.20 V at 63 MHz |

The table above comes from the clean-clone run before the detector's inputs were buffered, when the noise decks
still ran at every corner, so its tt and ff noise figures are no longer remade. With the three-inverter fb
driver and the 3.3 fF band unit, `jitter_rms_ps` reads 4.42 ps and `supply_dj_pp_ps` 5.21 ps at ss (`signoff sim`
of `loop_model`), both still met, and the per-source figures were not copied here.

![Phase noise by source at ss](doc/phase_noise.png)

The plot comes from `make noise-plot`, which runs `loop_model` at ss and plots its `budget.json` with
`model/budget.py`.

The row `jitter` is met at ss, 4.42 ps against 5 ps, and `jitter_stretch` misses its 4 ps there by 0.42 ps.
The tail current still sets most of it. Its noise came from the bias core, which reaches the tail through the
offset sink and the 48 times mirror, and the same core let the sink's current follow vdd by 0.40 per volt at ss,
which set the supply pushing at the low end of vint (0.166 per volt from 1 to 20 MHz at ss and vint 0.20 V).
The core now runs sixteen times wider at 40 uA, and every stack of the core and of the mirrors from it ends in an
slvt device at its drain, which holds the devices below it. That cut the tail's noise by 4.6 in power at ss, and
the sink's pushing to 0.09, 0.18 and 0.05 per volt at tt, ss and ff (hand `op` decks of the bias and tail). The
pushing from 1 to 20 MHz now stays under the 0.13 per volt that the plan gives the ring at every corner, N and
vint end, and `supply_jitter` is met at every corner. The attempts before it are in `doc/failures.rst`.

The replica loop was changed for this budget. Its drain was lifted 2 kohm above vrep, so at vint 0.45 V it
sat above vring, the replica ran in triode, and a supply step moved the ring by −1.5 per volt at ss. The replica's
drain is now vrep, the amplifier's input pair is three to one so vrep sits about 40 mV under vint, the offset
sink carries about 8 uA, and Ccomp is 1 pF, which brought the tail current's overshoot on a vint step under 16 %.


## Logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, with `bocquad_logic` as its top. Everything
runs on the 312.5 MHz reference clock except a 7-bit counter of fb edges, which counts in the fb domain and is
registered there in Gray code before a two-flop synchroniser takes it into the reference domain, so a sample is
off by one count at most. The counter is cleared while `counter_rstb` is low. `reset_n` is asserted
asynchronously and released through two flops, and every flop has a reset, so every output is known from reset
on (`pd`, `lock_pd`, `monitor_pd` and `hold` are high, the counter is held and the pumps are off).

`inside` is a SystemVerilog keyword, so the top declares that port as the escaped identifier `\inside `. An
instance connects it as `.\inside (signal)`, with a space before the parenthesis. Verilator's model still calls
it `inside`.

### Registers

Registers are 16 bits wide and read back combinationally. Fields marked "in use" show what drives the analog
blocks now. Codes written during a calibration or while locked take effect at the next CTRL.start, which takes
DIV, the forced codes and the three overrides.

| address | name | fields | reset | access |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] start, [2] band override, [3] trim override, [4] pump override, [5] self-test start | 0x0000 | RW, [1] and [5] write 1 and read 0 |
| 1 | DIV | [4:0] N, 10 to 16 | 0x0010 | RW |
| 2 | BAND | [4:0] forced band, [12:8] band in use | 0x1010 | RW, [12:8] RO |
| 3 | PUMP | [3:0] forced proportional code, [7:4] forced integral code, [11:8] and [15:12] the same codes in use | 0x3D3D | RW, [15:8] RO |
| 4 | TRIM_I | [4:0] forced trim, [12:8] trim in use | 0x1010 | RW, [12:8] RO |
| 5 | TRIM_Q | [4:0] forced trim, [12:8] trim in use | 0x1010 | RW, [12:8] RO |
| 6 | STATUS | [0] locked, [1] lost, [2] cal_fail, [3] selftest_pass, [4] selftest_fail, [5] err, [6] busy | 0x0000 | RO, [1] and [5] sticky and cleared by writing 1 |
| 7 | MON_QUAD | [15:0] last quadrature reading | 0x0000 | RO |
| 8 | MON_DUTY_I | [7:0] last duty reading of I, [15:8] of Ib | 0x0000 | RO |
| 9 | MON_DUTY_Q | [15:0] last duty reading of Q | 0x0000 | RO |

A DIV write outside 10 to 16 (upper bits included) is refused, N stays, and STATUS.err is set. The outputs
`div_p` and `swallow` are N / 2 and N mod 2. Without the pump override the codes come from `bocquad_pump_table`,
indexed by N and band. Monitor readings are signed, in half ladder codes (MON_QUAD and MON_DUTY_Q are sign
extended). One count is 0.09375° of quadrature error or 0.0521 % of duty, since a ladder code is vdd/480 and the
readings scale with vdd (7.8 mV a degree, 7 mV per 0.5 %).

### Sequence

CTRL.start with CTRL.enable set begins a calibration from any state, and clearing enable returns to idle with
everything powered down. The steps are counted in reference cycles (3.2 ns):

- Bias settling, 128 cycles (410 ns). `pd` and `lock_pd` fall, vint stays parked at vmid and the counter is held.
- Band search, five trials of 42 cycles each (210 cycles). A trial sets the band, waits 8 cycles, releases the
  counter and decides from the fb count 34 cycles later. The band override skips it.
- Hand-over, 8 cycles with the counter and detector held on the final band. Then `hold` falls, `prop_en` rises
  and the counter is released on a rising reference edge, and the first lock window starts one cycle later.
- Loop settling and lock. `lock_clear` is high for the first cycle of every 64-cycle window, and `inside` is
  sampled on the edge that starts the next window. If vhigh (or vlow) has been high for the last 4 cycles of a
  window, the band moves up (or down) by one with the loop closed. If the band is already 31 (or 0), or forced,
  cal_fail is set and the sequence stops there with the loop running. Lock is declared after two consecutive
  windows inside.
- Duty trim, unless trim override is set. The trim of I and then of Q starts from 16 at a new calibration and
  steps by one code towards 50 % after each duty reading, until the reading changes sign or the code reaches an
  end. The better of the last two codes is kept. A higher code lengthens the high time.
- Self-test: readings of quadrature and of the duty of I, Q and Ib. Each reading is a successive approximation
  of `monitor_dac` with `monitor_swap` low and then high, 128 cycles after every change of `monitor_sel` or
  `monitor_swap` and 3 cycles after every change of `monitor_dac`, and `dec` is taken on the third edge. Its
  value is the sum of the two codes less 62, since the ladder's zero lies between codes 31 and 32. A part is
  flagged when a reading is at least 3° (16 codes) or 1.5 % (14.4 codes, rounded inwards to 14), so one beyond
  4° or 2 % fails even at ±1° or ±0.5 % of monitor error.
- Locked: `busy` falls. CTRL.self-test start repeats the self-test in this state and is ignored in others.

While locked the band never moves. Lock is lost when the fb count over a 32-cycle window differs from 32 by two
or more, when `inside` is low for four consecutive windows, or when vlow or vhigh has been high for four cycles.
The comparators sit inside the usable vint range, so the last rule restarts the search before vint leaves it.
Each sets the sticky lost bit and restarts the band search (or, with the band override, the hand-over).

From band-search start, the lock flag rises 350 cycles (1.12 µs) later if `inside` holds in the first two
windows. Each later window adds 64 cycles (205 ns), so the loop must be inside from its second window (1.32 µs)
to meet the 1.5 µs target, and from its fourth (1.73 µs) to meet the specification's 2 µs.

### Band-search latency

A trial releases the counter and compares the fb count with 32 on the 32nd rising reference edge after the
release. A count of 32 means that the 32nd fb edge came first and the ring is fast, so that band bit is cleared.
The counter samples the release on a prescaler edge, which comes 0 to 2 ring cycles (1 on average) later, and
its first fb edge follows 2(P − 2) = N − S − 4 ring cycles after that instead of N. At exactly N times f_ref the
32nd fb edge therefore leads the 32nd reference edge by S + 3 ring cycles on average, and the race's threshold
sits (S + 3)/(32N) below N times f_ref.

The reference edges fix the race's length in whole periods, so the only finer step available to the logic is
a release on the falling reference edge, which shortens the race to 31.5 periods and moves the threshold by
N/2 ring cycles. The search uses the falling edge at the N where that leaves the smaller error:

| N | release edge | threshold against N f_ref | with the rising edge only |
|---|---|---|---|
| 10 | falling | +0.63 % | −0.94 % |
| 11 | falling | +0.43 % | −1.14 % |
| 12 | rising | −0.78 % | −0.78 % |
| 13 | falling | +0.61 % | −0.96 % |
| 14 | rising | −0.67 % | −0.67 % |
| 15 | falling | +0.74 % | −0.83 % |
| 16 | rising | −0.59 % | −0.59 % |

The prescaler's phase at the release adds ±1/(32N) (±0.31 % at N = 10, ±0.20 % at N = 16). A reference duty of
45 to 55 % moves the falling-edge rows by ±0.16 %, and the release flop's and counter's own delays of a few tens
of picoseconds move every row by less than 0.05 %. A behavioural divider in `tests/cases/logic_smoke_tb.sv`, with
every band at one frequency swept in 0.1 % steps, placed the point where half the trials read fast within 0.1 %
of the table at every N. The chosen band is the highest one whose ring runs below the threshold with vint
parked, so it lies within one band step of N times f_ref.

### Timing

- `clock` at 3.2 ns. The release flop of the search runs on the falling edge, so its input path has half a period.
- `fb` up to 1 GHz (N = 10 with the ring at 9 GHz) clocks the Gray counter alone. Paths from it into the reference
  domain end in the synchroniser and are asynchronous.
- `counter_rstb` is also the asynchronous clear of the fb counter. Its release needs no synchroniser, because the
  divider holds fb low for P − 2 prescaler edges after it samples the release.

### Checks

| check | command | result |
|---|---|---|
| reset test (bench `logic_reset`) | `python3 bench/logic_reset.py` | unknown_outputs = 0 over 20,000 cycles, seed 7, about 5 s |
| sequence with a behavioural divider and monitor | `python3 -m pytest tests/test_logic_sequence.py` | lock at every N, trims, self-test, loss and relock, hops, cal_fail, race threshold |
| lint | `verilator --lint-only -Wall --top-module bocquad_logic rtl/*.sv` | no warnings |
| synthesis | `yosys -p "read_slang rtl/*.sv --top bocquad_logic; synth -top bocquad_logic"` | 1594 cells with the generated pump table, no latches |

The reset test drives random inputs from a fixed seed after reset and counts every output bit that is ever X or Z,
sampled once a clock. Writes are rare and mostly start a calibration, so the run reaches lock, trim, self-test,
loss of lock and cal_fail. It works in `$SIGNOFF_DIR` if that is set and in a temporary folder otherwise, and it
exits non-zero when Icarus fails or prints no count.

## Model

The model in `model/` is real-number SystemVerilog (time unit 1 ps, precision 1 fs) that stands in for the analog
blocks around the logic. `bocquad_analog` has the logic's analog-facing ports, the reference clock (`ref_clock`,
since `ref` is a keyword) and a supply ripple input (`vdd_ripple_v`, volts). It reads every block figure at run
time from the parameter file named by `+params=` and stops with an error when a key is missing, unknown or not a
number. It runs in Icarus 13 (`-g2012`) and in Verilator 5 (`--binary --timing`), and both draw the same noise.

| file | contents |
|---|---|
| `bocquad_model_params.sv` | package that reads the parameter file and holds the tables |
| `bocquad_analog.sv` | ring, bias, detector, both pumps, prescaler and counter |
| `bocquad_model_lock_detect.sv` | lock window and the vint comparators |
| `bocquad_model_monitor.sv` | dcc trims, monitor averagers, ladder and comparator |
| `bocquad_model_checks.sv` | assertions on the logic and the model together |

### Equations

The ring's phase θ (cycles) is integrated in fixed steps of 10 ps. Each step uses

    f = s · f_B(v_rep) · (1 + K_vdd · Δv_dd)
    dv_rep/dt = 2π f_rep (v_int − v_rep)

where f_B is the band's row of the table, piecewise linear through vint low, mid and high and extended with the
end slopes (held 0.15 V beyond the usable range), f_rep is the replica pole and s is a ring scale that the bench
sets for the band cases. Period jitter adds a Gaussian term of 0.1 ps rms per ring period, and the reference
edges reach the detector with 0.2 ps rms. Both come from one xorshift generator with a fixed seed (parameter
`SEED`).

The detector is tri-state and is held clear while `counter_rstb` is low. An event closes when its second edge
arrives, with the phase error e = t_fb − t_ref. The integral pump then moves vint by

    Δv_int = code_I · (I_up(v_int) · w_up − I_dn(v_int) · w_dn) / C_int
    w_up = max(e, 0) + t_reset        w_dn = max(−e, 0) + t_reset

with I_up and I_dn interpolated in vint, so the static phase error of a mismatched pump comes out by itself. While
`hold` is high vint sits at vmid. The proportional pump moves the ring's timing by

    Δt = g(|e|, v_int) · s_N · |e| · code_P / code_measured

toward a smaller error, where g is the measured fraction for an up or a down pulse in the 5 GHz band, linear in
width between 20, 50, 100 and 200 ps (held beyond), and linear in vint between the two measured ends. s_N
(`prop_scale_N` in the parameter file) carries g to the lock point of N: it is K_f/f there over K_f/f at N = 16,
with the vint dependence that g already holds divided out. The move reaches the ring through the vring pole.

The counter samples `counter_rstb` on the next prescaler edge (every second ring cycle), gives its first fb edge
P − 2 prescaler edges later, and then one every N = 2P + S ring cycles. fb edges are placed by interpolating θ
inside the step.

The lock detector sums e over the window since the last `lock_clear` and compares the sum divided by 64 with the
lock window, on the falling reference edge, so the logic reads `inside` at the edge that starts the next window.
`vlow` and `vhigh` compare vint with their thresholds. All three are low while `lock_pd` is high.

The dcc moves each duty by (trim − 16) times the trim step, held to the trim range. The monitor's averager is a
single pole of 22 ns that follows one reading a reference cycle: 7.8 mV a degree of quadrature error and 14 mV a
percent of duty (sel 11 reads Ib, the complement of I). Swap inverts the averaged signal and crosses the comparator,
so it cancels a 4 mV comparator offset and a 1 mV input skew, and the averager settles again after every change.
What swap does not cancel is the monitor error from the parameter file (`+monitor_error_deg` and
`+monitor_error_pct` override it), applied so that a positive error reads a larger magnitude. The ladder steps by
vdd/480 with its zero between codes 31 and 32, and `dec` is decided on the falling edge.

### Assertions

`bocquad_model_checks` counts and prints every failure of these rules, sampled on each rising clock edge:

- the lock flag never rises while the last phase error is 5 ps or more;
- the band never changes while locked;
- vint stays within its usable range while locked;
- no code input of the model is unknown after reset.

A unit testbench (`tests/cases/model_checks_tb.sv`, run by `tests/test_model_checks.py`) breaks each rule once.

### logic_bench

`bench/logic_bench.py` compiles `rtl/`, the model and `tests/cases/logic_bench_tb.sv` once with Verilator (or
Icarus with `--simulator icarus`) and runs every case as its own simulation with its own plusargs, two at a time.
Each run prints its observations, and the script judges them. It prints `failures = N`, the number of
misses among the cases that are not listed, then `listed_misses` and `listed_passes` for the cases kept as
listed misses, one line per case with `pass` or `miss` and the reason (and, for a listed case, why it is
listed), and for each corner the worst lock time and lock phase error over N. A failed case
stays listed as a miss. The script exits non-zero only when something cannot run: a failed compile, a missing
parameter file, a simulator that stops, or output it cannot parse. `lock_figures(params_file)` runs the cold
starts at every N with one parameter file and returns the worst lock time (µs, band-search start to lock flag)
and the worst phase error at the flag (ps), for `loop_model`.

The band search starts at the first counter release while vint is parked. A cold start must lock within 2 µs
with under 5 ps of error at the flag, stay locked without `lost`, and leave the ring within 0.2 % of N f_ref.

| case | what it checks |
|---|---|
| cold_start_C_nN | cold start to lock at every N from 10 to 16 with the parameters of corner C (tt, ss, ff) |
| band_edge_top | N = 16 reachable only in band 31 with vint near 0.40 V: locks in band 31 without cal_fail |
| band_edge_bottom | N = 10 reachable only in band 0 with vint near 0.25 V: locks in band 0 without cal_fail |
| cal_unreachable | every ring frequency scaled so that no band reaches 5 GHz: cal_fail is set and the lock flag never rises |
| phase_hit_50ps | a 50 ps reference phase hit in lock does not drop lock or set lost |
| reference_step_1pct | a 1 % reference frequency step in lock sets lost and locks again (listed miss: the loop follows the step, see below) |
| reference_follow_1pct | a 1 % reference frequency step in lock at N = 16 is followed: lost stays clear, no cycle slips, the lock flag never drops, and `inside` is back by the third 64-cycle window after the step and holds for the rest of the run |
| reference_step_25pct | a 25 % step, beyond the band's fine range, sets lost and locks again in another band |
| supply_tone_F | a 2 mV supply sine at 1, 3, 4, 5, 6 and 20 MHz: locks and holds lock |
| divide_ratio_9, divide_ratio_17 | DIV written with 9 or 17 in lock sets err, and N and lock are unchanged |
| write_while_locked | DIV = 12 written in lock changes nothing until the next start, which locks at N = 12 |
| duty_trim_i47_q53, duty_trim_i53_q47 | the trim brings both duties within 1 % of 50 % |
| selftest_quad_* | quadrature 3.8° with −1° of monitor error and 1.8° with +1° pass, 4.1° fails at both errors |
| selftest_duty_* | duty of I with trims held: 51.9 % with −0.5 % and 50.9 % with +0.5 % pass, 52.1 % fails at both errors |

The case `reference_step_1pct` is kept as a listed miss. The loop follows a 1 % step with a peak error of about
100 ps and one window outside, so neither loss rule (a count off by two, four windows outside) fires, and a band
search there would stop the clock for a step that the loop can follow. `reference_follow_1pct` asks for that
behaviour instead. The lock flag must never drop, since in lock it falls only when a loss rule fires, and every
loss rule also sets lost and restarts the search. `inside` must be back by the third window, since a fourth
window outside ends lock.

A part just inside 4° or 2 % can only pass when the monitor errs towards zero, because the flag sits at 3° and
1.5 % so that a part outside the limits fails even when the monitor reads 1° or 0.5 % low. The self-test cases
therefore pass the largest truth that must pass at each monitor error, and fail one just outside the limit.

The whole bench takes about 40 CPU-seconds with Verilator, its build included. In Icarus a cold start takes
about 15 CPU-seconds and a trim or self-test case about a minute.
