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

## Results

STATUS_TABLE

## Running it

The project needs the `signoff` command (installed on the machine, not part of this repository), ngspice with the
ASAP7 models under `$PDK_ROOT`, Python 3 and the packages in `requirements.txt`. `signoff` is the project's
sign-off: it runs the benches at the three corners and holds every figure to the specification. Only a run whose
last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

On a fresh machine:

| command | what it does |
|---|---|
| `make lock CORNER=tt N=16` | the main job: the whole transistor loop at one corner, and the lock transient plot `doc/lock_transient.png` |
| `bash .ci/run` | installs what the project uses, then runs `make test`: the unit tests, `signoff run` on every configuration, and the list of open items |

`make lock` refuses a corner other than tt, ss or ff and an N outside 10 to 16 before it starts anything.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block |
| `top/` | the top level `bocquad`, included by the benches |
| `bench/` | ngspice benches, the closed-loop script, the measurement library and plots |
| `model/` | the linear loop calculator |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | unit tests of the measurement code and the loop calculator |
| `doc/` | design review, failure notes and plots |
