bocquad loop closed on behavioural blocks at N = 16
.include ../bench/behavioural.sp

* LOOP PARAMETERS

.param vdd = 0.7
.param div_n = 16
.param ring_f0 = 5e9
.param ring_kv = 3e9
.param ring_kf = 1.5e12
.param ring_g = 5m
.param ring_cvring = 6.4p           $ vring pole 124.3 MHz
.param ring_frep = 50e6
.param pump_int_cint = 4p

* From python3 model/loop.py --kf 1.5e12 --kv 3e9 --cint 4e-12 --f-r 124.3e6 --f-rep 50e6 --design-n 16
.param pump_prop_ip = 850.738u
.param pump_int_ii = 22.2723u

* STARTING STATE

* vint starts 1 % below its lock value, and the reference runs 20 ps late
* against the first fb edge, which a locked ring places at 0.4 ns.
.param vint_start = {0.99*ring_vint0}
.param ref_step = 20p
.csparam first_edge = {0.4n + ref_step}

* SUPPLY AND REFERENCE

vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} {0.4n + ref_step - 7.5p} 15p 15p {1.6n - 15p} 3.2n)

* LOOP

Xpfd ref fb up upb dn dnb vdd 0 pfd_model
Xprop up dn vring vdd 0 pump_prop_model
Xint up dn vint vdd 0 pump_int_model
Xring vint vring p0 p1 p2 p3 p4 p5 p6 p7 phase vdd 0 ring_model
Xdiv phase fb vdd 0 divider_model

* The phase integrator has no DC path, so the run starts from .ic with uic
* and every state node is set here.
.ic v(vint)={vint_start} v(xring.vrep)={vint_start} v(vring)={ring_vring0} v(phase)=-2

* Hold the step to 0.5 ps. The detector's input bridges are late by up to one
* step, and at 2 ps the error in the tail came out 1 to 1.4 ps high.
.options method=trap
.tran 0.5p 200n 0 0.5p uic

.control
run
rusage time

* ERROR PER REFERENCE CYCLE
let vth = 0.5*v(vdd)[0]
let cycles = 62
let edge_time = vector(cycles)
let phase_error = vector(cycles)
echo "cycle ref_edge_ns phase_error_ps"
let k = 0
while k < cycles
  let edge_time[k] = first_edge + k*3.2e-9
  let window = edge_time[k] - 1.6e-9
  if window < 0
    let window = 0
  end
  meas tran error trig v(ref) val=$&vth rise=1 td=$&window targ v(fb) val=$&vth rise=1 td=$&window
  let phase_error[k] = error
  let edge_ns = edge_time[k]*1e9
  let error_ps = error*1e12
  echo "cycle $&k $&edge_ns $&error_ps"
  let k = k + 1
end

* SETTLING
let settled = mean(phase_error[52,61])
let last_outside = -1
let k = 0
while k < cycles
  if abs(phase_error[k]) >= 5e-12
    let last_outside = k
  end
  let k = k + 1
end
let peak = vecmax(abs(phase_error))

* FIGURES
let settled_ps = settled*1e12
let peak_ps = peak*1e12
echo "settled_phase_error_ps = $&settled_ps"
if last_outside < cycles - 1
  let settle_ns = edge_time[last_outside + 1]*1e9
  echo "settle_5ps_ns = $&settle_ns"
else
  echo "phase error still at or above 5 ps in the last cycle"
end
echo "peak_abs_phase_error_ps = $&peak_ps"
.endc

.end
