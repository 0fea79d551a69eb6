duty_path: I and Q duty correctors and quad buffers into the mux clock loads
.include ../cells/dcc.sp
.include ../cells/quad_buffer.sp
.include mux_load.sp

* SUPPLIES
vdd vdd 0 {vdd}
vtap vtap 0 {vdd}
vload vload 0 {vdd}

* RING TAP STAND-INS
* Each source drives an inverter, so its low time sets the tap's high time. The
* control block rewrites the pulses for every frequency and duty.
.subckt tap in out vdd vss
Ntap_n out in vss vss nmos_lvt l=20n nfin=2
Ntap_p out in vdd vdd pmos_lvt l=20n nfin=2
.ends
vsrc_i src_i 0 pulse(0 {vdd} 92.5p 15p 15p 85p 200p)
vsrc_q src_q 0 pulse(0 {vdd} 142.5p 15p 15p 85p 200p)
vsrc_ib src_ib 0 pulse(0 {vdd} 192.5p 15p 15p 85p 200p)
vsrc_qb src_qb 0 pulse(0 {vdd} 242.5p 15p 15p 85p 200p)
Xtap_i src_i i vtap 0 tap
Xtap_q src_q q vtap 0 tap
Xtap_ib src_ib ib vtap 0 tap
Xtap_qb src_qb qb vtap 0 tap

* TRIM CODES
vtrim_i4 trim_i4 0 0
vtrim_i3 trim_i3 0 0
vtrim_i2 trim_i2 0 0
vtrim_i1 trim_i1 0 0
vtrim_i0 trim_i0 0 0
vtrim_q4 trim_q4 0 0
vtrim_q3 trim_q3 0 0
vtrim_q2 trim_q2 0 0
vtrim_q1 trim_q1 0 0
vtrim_q0 trim_q0 0 0

* CLOCK PATH
Xdcc_i i ib trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 dcc_i dcc_ib vdd 0 dcc
Xdcc_q q qb trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 dcc_q dcc_qb vdd 0 dcc
Xbuf_i dcc_i clk_i vdd 0 quad_buffer
Xbuf_ib dcc_ib clk_ib vdd 0 quad_buffer
Xbuf_q dcc_q clk_q vdd 0 quad_buffer
Xbuf_qb dcc_qb clk_qb vdd 0 quad_buffer
Xload_i clk_i vload 0 mux_load
Xload_ib clk_ib vload 0 mux_load
Xload_q clk_q vload 0 mux_load
Xload_qb clk_qb vload 0 mux_load

.options method=trap

.control
save i ib q qb clk_i clk_ib clk_q clk_qb vdd#branch
let supply = @vdd[dc]
let half = supply/2
let edge = 15e-12

* Every analysis opens a new plot, so the state that must live from one point to
* the next is written to the const plot by name.
* Points 0 and 1 are the range ends and 2 to 10 the codes 12 to 20, all at
* 5.0 GHz with 50 % taps. Points 11 and 12 are the range ends at 3.125 GHz.
* Points 13 to 18 search and check the trim with every tap at 53 %, and points
* 19 to 24 do the same with Ib and Qb the exact complements of I and Q at 53 %.
let duty_at = vector(32)
let delay_at = vector(32)
let period = 200e-12
let duty = 0.5
let complement = 0
let code_i = 0
let code_q = 0
let kept_i = 0
let kept_q = 0
let step_mean = 0
let dcc_range_low_pct = 0
let dcc_range_high_pct = 0
let dcc_range_low_pct_3g = 0
let dcc_range_high_pct_3g = 0
let dcc_step_max_pct = 0
let delay_low = 0
let delay_high = 0
let separate = vector(8)
let paired = vector(8)
let point = 0
while point < 25

  * POINT SETUP
  let const.period = 200e-12
  let const.duty = 0.5
  let const.complement = 0
  if point = 0
    let const.code_i = 0
  end
  if point = 1
    let const.code_i = 31
  end
  if (point >= 2) & (point <= 10)
    let const.code_i = point + 10
  end
  if point = 11
    let const.period = 320e-12
    let const.code_i = 0
  end
  if point = 12
    let const.period = 320e-12
    let const.code_i = 31
  end
  if point < 13
    let const.code_q = code_i
  end
  if point >= 13
    let const.duty = 0.53
  end
  if point >= 19
    let const.complement = 1
  end
  if (point = 13) | (point = 19)
    let const.kept_i = 0
    let const.kept_q = 0
  end
  let search_step = point - 13 - 6*floor((point - 13)/6)
  if (point >= 13) & (search_step < 5)
    let const.code_i = kept_i + 2^(4 - search_step)
    let const.code_q = kept_q + 2^(4 - search_step)
  end
  if (point >= 13) & (search_step = 5)
    let const.code_i = kept_i
    let const.code_q = kept_q
  end

  * SOURCES
  * A tap of duty D that rises at phase p has its source pulse start at
  * (p + D) periods, less half an edge, and stay high for 1 - D periods less
  * an edge. With complement set, Ib and Qb rise when I and Q fall.
  let duty_b = duty - complement*(2*duty - 1)
  let width = (1 - duty)*period - edge
  let width_b = (1 - duty_b)*period - edge
  let start_i = duty*period - edge/2
  let start_q = start_i + period/4
  let start_ib = (0.5 + complement*(duty - 0.5) + duty_b)*period - edge/2
  let start_qb = start_ib + period/4
  alter @vsrc_i[pulse] = [ 0 $&supply $&start_i $&edge $&edge $&width $&period ]
  alter @vsrc_q[pulse] = [ 0 $&supply $&start_q $&edge $&edge $&width $&period ]
  alter @vsrc_ib[pulse] = [ 0 $&supply $&start_ib $&edge $&edge $&width_b $&period ]
  alter @vsrc_qb[pulse] = [ 0 $&supply $&start_qb $&edge $&edge $&width_b $&period ]

  * TRIM BITS
  alter vtrim_i4 dc = supply*floor(code_i/16)
  alter vtrim_i3 dc = supply*(floor(code_i/8) - 2*floor(code_i/16))
  alter vtrim_i2 dc = supply*(floor(code_i/4) - 2*floor(code_i/8))
  alter vtrim_i1 dc = supply*(floor(code_i/2) - 2*floor(code_i/4))
  alter vtrim_i0 dc = supply*(code_i - 2*floor(code_i/2))
  alter vtrim_q4 dc = supply*floor(code_q/16)
  alter vtrim_q3 dc = supply*(floor(code_q/8) - 2*floor(code_q/16))
  alter vtrim_q2 dc = supply*(floor(code_q/4) - 2*floor(code_q/8))
  alter vtrim_q1 dc = supply*(floor(code_q/2) - 2*floor(code_q/4))
  alter vtrim_q0 dc = supply*(code_q - 2*floor(code_q/2))

  * RUN
  * One cycle settles the slow nodes, and the second is measured. Steps are
  * held to 2 ps, 100 a cycle at 5 GHz.
  let settle = period
  let stop = 3*period + 150e-12
  tran 1p $&stop 0 2p

  * EDGES
  meas tran rise_in when v(i)=$&half rise=1 td=$&settle
  meas tran fall_in when v(i)=$&half fall=1 td=rise_in
  meas tran rise_i when v(clk_i)=$&half rise=1 td=rise_in
  meas tran fall_i when v(clk_i)=$&half fall=1 td=rise_i
  meas tran next_i when v(clk_i)=$&half rise=1 td=fall_i
  meas tran rise_ib when v(clk_ib)=$&half rise=1 td=$&settle
  meas tran fall_ib when v(clk_ib)=$&half fall=1 td=rise_ib
  meas tran next_ib when v(clk_ib)=$&half rise=1 td=fall_ib
  meas tran rise_q when v(clk_q)=$&half rise=1 td=rise_i
  meas tran fall_q when v(clk_q)=$&half fall=1 td=fall_i
  meas tran next_q when v(clk_q)=$&half rise=1 td=fall_q
  meas tran rise_qb when v(clk_qb)=$&half rise=1 td=$&settle
  meas tran fall_qb when v(clk_qb)=$&half fall=1 td=rise_qb
  meas tran next_qb when v(clk_qb)=$&half rise=1 td=fall_qb
  let duty_i = 100*(fall_i - rise_i)/(next_i - rise_i)
  let duty_ib = 100*(fall_ib - rise_ib)/(next_ib - rise_ib)
  let duty_q = 100*(fall_q - rise_q)/(next_q - rise_q)
  let duty_qb = 100*(fall_qb - rise_qb)/(next_qb - rise_qb)
  let path = 0.5*(rise_i - rise_in + fall_i - fall_in)
  let quad = 360*((rise_q - rise_i) + (fall_q - fall_i))/2/period - 90

  * BOOKKEEPING
  if point = 0
    let const.dcc_range_low_pct = duty_i - 50
  end
  if point = 1
    let const.dcc_range_high_pct = duty_i - 50
  end
  if (point >= 2) & (point <= 10)
    let const.duty_at[point + 10] = duty_i
    let const.delay_at[point + 10] = path
  end
  if point = 11
    let const.dcc_range_low_pct_3g = duty_i - 50
  end
  if point = 12
    let const.dcc_range_high_pct_3g = duty_i - 50
  end
  if point = 10
    let const.step_mean = abs(duty_at[20] - duty_at[12])/8
    let const.delay_low = delay_at[12]
    let const.delay_high = delay_at[12]
    let code = 12
    while code < 20
      let step = abs(duty_at[code + 1] - duty_at[code])
      if step > dcc_step_max_pct
        let const.dcc_step_max_pct = step
      end
      let code = code + 1
      let delay_now = delay_at[code]
      if delay_now < delay_low
        let const.delay_low = delay_now
      end
      if delay_now > delay_high
        let const.delay_high = delay_now
      end
    end
  end
  if (point >= 13) & (search_step < 5)
    * Each pair is trimmed on its I-against-Ib duty difference, which is what the
    * monitor reads. The half-step threshold rounds to the nearest code.
    let error_i = (duty_i - duty_ib)/2
    let error_q = (duty_q - duty_qb)/2
    if error_i <= step_mean/2
      let const.kept_i = code_i
    end
    if error_q <= step_mean/2
      let const.kept_q = code_q
    end
  end
  if point = 18
    let const.separate[0] = duty_i
    let const.separate[1] = duty_ib
    let const.separate[2] = duty_q
    let const.separate[3] = duty_qb
    let const.separate[4] = code_i
    let const.separate[5] = code_q
    let const.separate[6] = quad
    let const.separate[7] = path
  end
  if point = 24
    let const.paired[0] = duty_i
    let const.paired[1] = duty_ib
    let const.paired[2] = duty_q
    let const.paired[3] = duty_qb
    let const.paired[4] = code_i
    let const.paired[5] = code_q
    let const.paired[6] = quad
    let const.paired[7] = path
  end
  let const.point = point + 1
end

* RESULTS
let worst_separate = 0
let worst_paired = 0
let output = 0
while output < 4
  let error_separate = abs(separate[output] - 50)
  let error_paired = abs(paired[output] - 50)
  if error_separate > worst_separate
    let worst_separate = error_separate
  end
  if error_paired > worst_paired
    let worst_paired = error_paired
  end
  let output = output + 1
end
let duty_trimmed_error_pct = worst_separate
if worst_paired > worst_separate
  let duty_trimmed_error_pct = worst_paired
end
let duty_error_separate_pct = worst_separate
let duty_error_paired_pct = worst_paired
let trim_code_i = separate[4]
let trim_code_q = separate[5]
let trim_code_paired_i = paired[4]
let trim_code_paired_q = paired[5]
let quad_error_deg = separate[6]
let quad_error_paired_deg = paired[6]
let path_delay_ps = 1e12*separate[7]
let path_delay_paired_shift_ps = 1e12*(paired[7] - separate[7])
let path_delay_trim_spread_ps = 1e12*(delay_high - delay_low)
let range_low = dcc_range_low_pct
let range_high = dcc_range_high_pct
let range_low_3g = dcc_range_low_pct_3g
let range_high_3g = dcc_range_high_pct_3g
let step_max = dcc_step_max_pct

* The last point is the paired search at its result, 5.0 GHz.
meas tran tap_fall_qb when v(qb)=$&half fall=1 td=$&settle
meas tran tap_rise_qb when v(qb)=$&half rise=1 td=tap_fall_qb
meas tran tap_next_qb when v(qb)=$&half fall=1 td=tap_rise_qb
let tap_duty_qb_pct = 100*(tap_next_qb - tap_rise_qb)/(tap_next_qb - tap_fall_qb)
meas tran tap_fall_i when v(i)=$&half fall=1 td=rise_in
meas tran tap_next_i when v(i)=$&half rise=1 td=tap_fall_i
let tap_duty_i_pct = 100*(tap_fall_i - rise_in)/(tap_next_i - rise_in)
let cycle_start = 2*period
let cycle_end = 3*period
meas tran supply_current avg i(vdd) from=$&cycle_start to=$&cycle_end
let path_power_mw = -1000*supply*supply_current
let low = 0.2*supply
let high = 0.8*supply
meas tran edge_rise trig v(clk_i) val=$&low rise=1 td=$&settle targ v(clk_i) val=$&high rise=1 td=$&settle
meas tran edge_fall trig v(clk_i) val=$&high fall=1 td=$&settle targ v(clk_i) val=$&low fall=1 td=$&settle
let load_edge_rise_ps = 1e12*edge_rise
let load_edge_fall_ps = 1e12*edge_fall

echo "dcc_range_low_pct = $&range_low"
echo "dcc_range_high_pct = $&range_high"
echo "dcc_range_low_pct_3g = $&range_low_3g"
echo "dcc_range_high_pct_3g = $&range_high_3g"
echo "dcc_step_max_pct = $&step_max"
echo "tap_duty_i_pct = $&tap_duty_i_pct"
echo "tap_duty_qb_pct = $&tap_duty_qb_pct"
echo "trim_code_i = $&trim_code_i"
echo "trim_code_q = $&trim_code_q"
echo "trim_code_paired_i = $&trim_code_paired_i"
echo "trim_code_paired_q = $&trim_code_paired_q"
echo "duty_error_separate_pct = $&duty_error_separate_pct"
echo "duty_error_paired_pct = $&duty_error_paired_pct"
echo "duty_trimmed_error_pct = $&duty_trimmed_error_pct"
echo "quad_error_deg = $&quad_error_deg"
echo "quad_error_paired_deg = $&quad_error_paired_deg"
echo "path_delay_ps = $&path_delay_ps"
echo "path_delay_paired_shift_ps = $&path_delay_paired_shift_ps"
echo "path_delay_trim_spread_ps = $&path_delay_trim_spread_ps"
echo "load_edge_rise_ps = $&load_edge_rise_ps"
echo "load_edge_fall_ps = $&load_edge_fall_ps"
echo "path_power_mw = $&path_power_mw"

* CPU TIME
* The shell execs cat, so the parent of cat is ngspice itself.
set self_stat = ( `exec cat /proc/self/stat` )
set ngspice_stat = ( `cat /proc/$self_stat[4]/stat` )
let cpu = ($ngspice_stat[14] + $ngspice_stat[15])/100
echo "duty_path_cpu_s = $&cpu"
.endc
.end
