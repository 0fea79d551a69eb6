lock_window: lock_detect window in ps, tone rejection and vint flags

.include ../cells/lock_detect.sp

* Each window is compressed to 8 cycles. The pulses are 8 times as wide (a
* common 320 ps instead of 40 ps) and carry 8 times the error, so the
* integrators end with the same charges as after 64 cycles at the listed
* error. All figures are given as the mean error of a 64-cycle window.
.param tref=3.2n
.param tclk=1.7n
.param cycles=8
.param scale={64/cycles}
.param tpulse={40p*scale}
.param tpfd=80p
.param error_first=0
.param error_second=0
.param vint_start=0.33
.param vint_step=0
.param pd_time=1

* pulse starts and common end in each half of the window
.param up_start_first={max(-error_first*scale, 0)}
.param dn_start_first={max(error_first*scale, 0)}
.param end_first={tpulse + abs(error_first*scale)}
.param up_start_second={max(-error_second*scale, 0)}
.param dn_start_second={max(error_second*scale, 0)}
.param end_second={tpulse + abs(error_second*scale)}

* SUPPLIES
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vpd pd_src 0 pwl(0 0 {pd_time} 0 {pd_time + 10p} {vdd})
Rpd pd_src pd 1k

* CLOCK
* clk starts high and rises at tclk + k*tref. Cycle 0 is the first of the window.
vclk_src clk_src 0 pulse(0 {vdd} {tclk - tref/2 - 5p} 10p 10p {tref/2 - 10p} {tref})
Nn_clk clk clk_src 0 0 nmos_lvt l=20n nfin=2
Np_clk clk clk_src vdrive vdrive pmos_lvt l=20n nfin=2

* CLEAR
* Falls 30 ps after the clk edge of cycle 0, as from a flop of the logic.
vclear_src clear_src 0 pwl(0 0 {tclk + 25p} 0 {tclk + 35p} {vdd})
Nn_clear clear clear_src 0 0 nmos_lvt l=20n nfin=2
Np_clear clear clear_src vdrive vdrive pmos_lvt l=20n nfin=2

* UP AND DN
* Two pulse trains in series carry the two halves of the window, so the tone
* case can change the sign of the error halfway.
vup_first up_half 0 pulse({vdd} 0 {tclk + tpfd + up_start_first - 5p} 10p 10p {end_first - up_start_first - 10p} {tref} {cycles/2})
vup_second up_src up_half pulse(0 {-vdd} {tclk + cycles/2*tref + tpfd + up_start_second - 5p} 10p 10p {end_second - up_start_second - 10p} {tref} {cycles})
Nn_up up up_src 0 0 nmos_lvt l=20n nfin=2
Np_up up up_src vdrive vdrive pmos_lvt l=20n nfin=2

vdn_first dn_half 0 pulse({vdd} 0 {tclk + tpfd + dn_start_first - 5p} 10p 10p {end_first - dn_start_first - 10p} {tref} {cycles/2})
vdn_second dn_src dn_half pulse(0 {-vdd} {tclk + cycles/2*tref + tpfd + dn_start_second - 5p} 10p 10p {end_second - dn_start_second - 10p} {tref} {cycles})
Nn_dn dn dn_src 0 0 nmos_lvt l=20n nfin=2
Np_dn dn dn_src vdrive vdrive pmos_lvt l=20n nfin=2

* VINT
* Steps of vint_step a cycle at the falling clk edges, where the flags decide.
vvint vint_src 0 pwl(0 {vint_start} {tclk + tref/2} {vint_start}
+ {tclk + (cycles - 0.5)*tref} {vint_start + (cycles - 1)*vint_step})
Rvint vint_src vint 1k
Cvint vint 0 200f

* DEVICE UNDER TEST
Xdut up dn vint clk clear pd inside vlow vhigh vdd 0 lock_detect

* Every latch starts on a defined side, because the operating point of a
* latch in hold can settle on its metastable solution.
.ic v(xdut.pos_q)={vdd} v(xdut.neg_q)={vdd} v(xdut.high_q)=0 v(xdut.low_q)=0
+ v(xdut.hold_a)=0 v(xdut.hold_c)=0

* LOADS
Nn_load_inside load_inside inside 0 0 nmos_lvt l=20n nfin=2
Np_load_inside load_inside inside vdrive vdrive pmos_lvt l=20n nfin=2
Nn_load_vlow load_vlow vlow 0 0 nmos_lvt l=20n nfin=2
Np_load_vlow load_vlow vlow vdrive vdrive pmos_lvt l=20n nfin=2
Nn_load_vhigh load_vhigh vhigh 0 0 nmos_lvt l=20n nfin=2
Np_load_vhigh load_vhigh vhigh vdrive vdrive pmos_lvt l=20n nfin=2
Nn_load_up load_up up 0 0 nmos_lvt l=20n nfin=4   $ stands for the pumps
Np_load_up load_up up vdrive vdrive pmos_lvt l=20n nfin=4
Nn_load_dn load_dn dn 0 0 nmos_lvt l=20n nfin=4
Np_load_dn load_dn dn vdrive vdrive pmos_lvt l=20n nfin=4

* The load outputs need a real capacitance. Left bare, they switch in well
* under a picosecond and Newton fails at the 4 ps step.
Cload_inside load_inside 0 1f
Cload_vlow load_vlow 0 1f
Cload_vhigh load_vhigh 0 1f
Cload_up load_up 0 1f
Cload_dn load_dn 0 1f

* abstol is raised to 1 nA, the HSPICE default. At 1 pA Newton stalled at
* source breakpoints on the branch currents of the stimulus sources, which
* carry only gate current.
.options method=trap abstol=1e-9

.control
set noaskquit
let tref = 3.2e-9
let tclk = 1.7e-9
let cycles = 8
let t_sample = tclk + cycles*tref
let t_decide = tclk + (cycles - 0.5)*tref - 20e-12
let t_stop = t_sample + 20e-12
let pd_at = t_sample + 50e-12
let pd_from = t_sample + 1e-9
let t_stop_pd = t_sample + 3e-9

* The time step is held to 4 ps. With larger steps Newton can diverge at a
* fast edge, and ngspice does not recover from a diverged BSIM-CMG iterate.
* A 64-cycle window then costs about 150 s, hence the compressed windows.

* ERROR SWEEP
* Each run also steps vint across one flag threshold, 4 mV a cycle.
let errors = vector(2)
let errors[0] = -4.5
let errors[1] = 4.5
let ramp_start = vector(2)
let ramp_start[0] = 0.205
let ramp_start[1] = 0.415
let inside_at = vector(2)
let margin_pos = vector(2)
let margin_neg = vector(2)
* vint at the nearest decisions on each side: vlow set, vlow clear, vhigh clear, vhigh set
let limits = vector(4)
let limits[0] = 0
let limits[1] = 1
let limits[2] = 0
let limits[3] = 1
alterparam vint_step=4e-3
let point = 0
while point lt 2
  let error_run = errors[point]*1e-12
  let start_run = ramp_start[point]
  alterparam error_first=$&error_run
  alterparam error_second=$&error_run
  alterparam vint_start=$&start_run
  reset
  tran 20p $&t_stop 0 4p
  let half = v(vdd)[0]/2
  meas tran level find v(inside) at=$&t_sample
  meas tran up_level find v(xdut.sum_up) at=$&t_decide
  meas tran dn_level find v(xdut.sum_dn) at=$&t_decide
  meas tran up_ref_level find v(xdut.sum_up_ref) at=$&t_decide
  meas tran dn_ref_level find v(xdut.sum_dn_ref) at=$&t_decide
  let inside_at[point] = level gt half
  let margin_pos[point] = up_level - dn_ref_level
  let margin_neg[point] = dn_level - up_ref_level

  * flag after each decision, against vint at that decision
  let cycle = 0
  while cycle lt cycles
    let t_edge = tclk + (cycle + 0.5)*tref
    let t_read = t_edge + tref/2 - 50e-12
    meas tran vint_edge find v(vint) at=$&t_edge
    meas tran low_flag find v(vlow) at=$&t_read
    meas tran high_flag find v(vhigh) at=$&t_read
    if point eq 0
      if low_flag gt half
        if vint_edge gt limits[0]
          let limits[0] = vint_edge
        end
      else
        if vint_edge lt limits[1]
          let limits[1] = vint_edge
        end
      end
    else
      if high_flag gt half
        if vint_edge lt limits[3]
          let limits[3] = vint_edge
        end
      else
        if vint_edge gt limits[2]
          let limits[2] = vint_edge
        end
      end
    end
    let cycle = cycle + 1
  end
  let point = point + 1
end

* TONE
* +6 ps for the first half of the window and -6 ps for the second, then
* power-down at the end.
alterparam error_first=6e-12
alterparam error_second=-6e-12
alterparam vint_start=0.33
alterparam vint_step=0
alterparam pd_time=$&pd_at
reset
tran 20p $&t_stop_pd 0 4p
meas tran tone_level find v(inside) at=$&t_sample
meas tran tone_up find v(xdut.sum_up) at=$&t_decide
meas tran tone_dn find v(xdut.sum_dn) at=$&t_decide
meas tran tone_up_ref find v(xdut.sum_up_ref) at=$&t_decide
meas tran tone_dn_ref find v(xdut.sum_dn_ref) at=$&t_decide
meas tran supply_current avg i(vdd) from=$&tclk to=$&t_sample
meas tran pd_supply_current avg i(vdd) from=$&pd_from to=$&t_stop_pd
let vdd_level = v(vdd)[0]

* FIGURES
* The margins are linear in the error, so each side's window edge is the
* zero of the line through the two runs. tone_reading_ps is the mean error
* that the same line gives for the end of the tone window.
let tone_inside = tone_level gt vdd_level/2
let lock_window_pos_ps = errors[0] + (errors[1] - errors[0])*margin_pos[0]/(margin_pos[0] - margin_pos[1])
let lock_window_neg_ps = errors[0] + (errors[1] - errors[0])*margin_neg[0]/(margin_neg[0] - margin_neg[1])
let window_bracketed = (inside_at[0] eq 0) and (inside_at[1] eq 0) and (tone_inside eq 1)
let gain_pos = (margin_pos[1] - margin_pos[0])/(errors[1] - errors[0])
let tone_reading_ps = errors[0] + (tone_up - tone_dn_ref - margin_pos[0])/gain_pos
let vlow_threshold_v = (limits[0] + limits[1])/2
let vhigh_threshold_v = (limits[2] + limits[3])/2
let lock_detect_power_mw = -supply_current*vdd_level*1e3
let pd_current_ua = -pd_supply_current*1e6

echo "lock_window_pos_ps = $&lock_window_pos_ps"
echo "lock_window_neg_ps = $&lock_window_neg_ps"
echo "window_bracketed = $&window_bracketed"
echo "tone_inside = $&tone_inside"
echo "tone_reading_ps = $&tone_reading_ps"
echo "vlow_threshold_v = $&vlow_threshold_v"
echo "vhigh_threshold_v = $&vhigh_threshold_v"
echo "lock_detect_power_mw = $&lock_detect_power_mw"
echo "pd_current_ua = $&pd_current_ua"

* CPU TIME
* The shell execs cat, so the parent of cat is ngspice itself.
set self_stat = ( `exec cat /proc/self/stat` )
set ngspice_stat = ( `cat /proc/$self_stat[4]/stat` )
let cpu = ($ngspice_stat[14] + $ngspice_stat[15])/100
echo "lock_window_cpu_s = $&cpu"
.endc

.end
