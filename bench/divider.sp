divider: prescaler and counter over input frequency and N

.include ../cells/prescaler.sp
.include ../cells/counter.sp

.param period=200p edge=15p
.param release={3*period}
* expected first fb edge, good to one input cycle
.param first={release+13*period+100p}
.param change2={first+17*period} change3={first+27*period} change4={first+38*period}
.param change5={first+50*period} change6={first+63*period} change7={first+77*period}

vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vss vss 0 0

* CLOCK
vsource source 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Nmp_source source_b source vdd_bench vdd_bench pmos_lvt l=20n nfin=2
Nmn_source source_b source vss vss nmos_lvt l=20n nfin=2
Nmp_ring ring source_b vdd_bench vdd_bench pmos_lvt l=20n nfin=2
Nmn_ring ring source_b vss vss nmos_lvt l=20n nfin=2

* RELEASE
vrelease release_b 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
Xrelease vss vdd_bench release_b rstb INVx1_ASAP7_75t_R

* CODES
* The sequence is N = 16 10 11 12 13 14 15, one fb period each. Each code change
* falls one to three input cycles after the fb edge that opens its period, before
* the counter samples s and loads P for that period.
vp3 p3_src 0 pwl(0 {vdd} {change2} {vdd} {change2+edge} 0)
vp2 p2_src 0 pwl(0 0 {change2} 0 {change2+edge} {vdd})
vp1 p1_src 0 pwl(0 0 {change4} 0 {change4+edge} {vdd})
vp0 p0_src 0 pwl(0 0 {change2} 0 {change2+edge} {vdd} {change4} {vdd} {change4+edge} 0
+ {change6} 0 {change6+edge} {vdd})
vs s_src 0 pwl(0 0 {change3} 0 {change3+edge} {vdd} {change4} {vdd} {change4+edge} 0
+ {change5} 0 {change5+edge} {vdd} {change6} {vdd} {change6+edge} 0 {change7} 0 {change7+edge} {vdd})
Rp3 p3_src p3 1k
Rp2 p2_src p2 1k
Rp1 p1_src p1 1k
Rp0 p0_src p0 1k
Rs s_src s 1k

* DIVIDER AND DETECTOR LOAD
xprescaler ring mc div vdd vss prescaler
xcounter div p3 p2 p1 p0 s rstb mc fb vdd vss counter
* fb drives the gates of one detector set stage, 1 pmos fin and 2 nmos fins.
Nload_p load_out fb vdd_bench vdd_bench pmos_lvt l=20n nfin=1
Nload_n load_out fb vss vss nmos_lvt l=20n nfin=2
Cw_load_out load_out vss {cwire}

.options method=trap klu

.control
let expected = vector(7)
let expected[0] = 16
let expected[1] = 10
let expected[2] = 11
let expected[3] = 12
let expected[4] = 13
let expected[5] = 14
let expected[6] = 15
let fmax = 0
let fmin = 0
let power = 0
let released = 0
let job = 0

* POWER AT 5 GHZ, FMAX FROM THE TOP, FMIN FROM THE BOTTOM
foreach f 5.0 9.0 8.0 7.5 7.0 6.5 6.0 5.0 2.0 2.5 3.0
  let job = job + 1
  let skip = 0
  if job > 1
    if job < 9
      if fmax > 0
        let skip = 1
      end
    end
  end
  if job > 8
    if fmin > 0
      let skip = 1
    end
  end

  if skip = 0
    let cycle = 1e-9/$f
    let periods = 7
    let tstop = 3*cycle + 13*cycle + 100p + 93*cycle
    if job = 1
      let periods = 1
      let tstop = 3*cycle + 13*cycle + 100p + 18*cycle
    end
    alterparam period = $&cycle
    reset
    save v(vdd) v(fb) v(rstb) i(vdd)

*   The dynamic nodes of the prescaler float at DC, so the run starts from uic.
*   The step is held under 2 ps because longer steps lose Newton convergence on
*   the finFET models, and exactly 2 ps can land a step next to a source breakpoint.
    tran 1p $&tstop 0 1.9p uic

*   FB EDGES AFTER THE RELEASE
    let times = time
    let fbwave = v(fb)
    let rstbwave = v(rstb)
    let supply = i(vdd)
    let half = 0.5*v(vdd)[0]
    let npoints = length(times)
    let edges = vector(12)
    let indices = vector(12)
    let count = 0
    let trelease = 0
    let k = 1
    while k < npoints
      if trelease = 0
        if rstbwave[k] >= half
          if rstbwave[k-1] < half
            let trelease = times[k-1] + (half - rstbwave[k-1])*(times[k] - times[k-1])/(rstbwave[k] - rstbwave[k-1])
          end
        end
      else
        if fbwave[k] >= half
          if fbwave[k-1] < half
            if count < 12
              let edges[count] = times[k-1] + (half - fbwave[k-1])*(times[k] - times[k-1])/(fbwave[k] - fbwave[k-1])
              let indices[count] = k
            end
            let count = count + 1
          end
        end
      end
      let k = k + 1
    end

*   PERIODS AGAINST N
    let pass = 0
    if count = periods + 1
      let pass = 1
      let m = 0
      while m < periods
        let miss = (edges[m+1] - edges[m])/cycle - expected[m]
        if abs(miss) > 0.25
          let pass = 0
        end
        let m = m + 1
      end
    end
    echo "point $f GHz: $&count fb edges, pass $&pass"

*   RELEASE AND POWER
    if job = 1
      if count > 1
        let released = (edges[0] - trelease)/cycle
        let charge = 0
        let k = indices[0]
        while k < indices[1]
          let charge = charge - 0.5*(supply[k] + supply[k-1])*(times[k] - times[k-1])
          let k = k + 1
        end
        let power = 1e3*v(vdd)[0]*charge/(times[indices[1]] - times[indices[0]])
      end
    end

    if job > 1
      if pass = 1
        if job < 9
          let fmax = $f
        else
          let fmin = $f
        end
      end
    end
  end
end

echo "divider_fmax_ghz = $&fmax"
echo "divider_fmin_ghz = $&fmin"
echo "divider_power_mw = $&power"
echo "fb_release_cycles = $&released"

* CPU TIME
* The shell execs cat, so the parent of cat is ngspice itself.
set self_stat = ( `exec cat /proc/self/stat` )
set ngspice_stat = ( `cat /proc/$self_stat[4]/stat` )
let cpu = ($ngspice_stat[14] + $ngspice_stat[15])/100
echo "divider_cpu_s = $&cpu"
.endc

.end
