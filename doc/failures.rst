Design failures
===============

Each entry gives the symptom, its cause, the fix and the run that showed it. Runs are named by bench and
corner. Attempts at a row that is still missed are numbered, so that three recorded attempts can be shown.

Closed loop
-----------

The row ``lock_typical`` took fifteen attempts, all at tt with ``bench/closed_loop.py``.

Attempt 1: no DC operating point for the whole top
  ``op`` and the transient's own operating point failed for the whole top (gmin and source stepping both
  failed). Bisecting the top showed the counter as the cause: with its kit flip-flops clocked from a mid-rail
  tap, ngspice found no DC solution, while the ring, bias, pumps, detector, lock detector and monitor solved
  without it. The bench now solves the operating point without the divider and starts every run from it with
  ``uic``.

Attempt 2: ring stopped after the start
  In the first release run the ring stopped within a nanosecond. The kit counter's outputs start from the zero
  state of ``uic``, so fb rose once, the detector latched dn, and with no reference edge to clear it the
  proportional pump drained vring. The bench now keeps the pumps off until the counter is released and gives
  the reference one early edge to clear the detector.

Attempt 3: detector left with up high
  With that early edge the release run ended with up high when the pumps were to be enabled, so the early
  edge had set up rather than cleared dn. The bench stops with an error in that case. The run also showed the
  cost: 268 s of CPU for 8.8 ns of the top without the lock detector, monitor and integral pump.

CPU cost of the kit cells
  A 2 ns transient of the ring, bias and their loads took 10 s of CPU. Adding the detector (two kit
  flip-flops) raised it to 20 s, and adding the kit-cell counter and prescaler to 40 s. The kit's flip-flop
  netlists carry their extracted parasitics, several hundred resistors and capacitors each, some of a few
  micro-ohms. At the measured rate a 60 ns loop run would take about an hour, so the closed-loop bench is kept
  out of the configuration. The counter and the detector were then rewritten with own TSPC flip-flops. A 2 ns
  run of prescaler and counter fell from 19 to 20 s of CPU to 7.3 to 7.6 s at tt, the ``divider`` bench from
  10 to 16 minutes a corner to about 4, and the counter's operating point with rstb low now converges. Every
  loop run from attempt 4 on uses them.

Attempt 4: the early reference edge set up instead of clearing dn
  The bench stopped with "v(xtop.up) is high when the pumps are enabled". fb started near 0.45 V and fell, so
  dn was never set, and the bench's early reference edge at 1.5 ns set up, which nothing cleared before the
  release. The detector now has an input ``en`` that holds both set stages in reset, and the top drives it
  from the counter's release (``rstb``). The detector is therefore clear at every release by construction, and
  the early edge is gone. Seen in ``closed_loop`` at tt, run by hand on the landed tree.

Attempt 5: preset measured while the bias slewed
  Band 16 read 4.886 GHz against 4.035 GHz once settled, 21 % high, and the correction moved vint to 0.558 V,
  outside the usable range, unchecked. ``op`` ignores ``.ic``, so the search's operating point left vint
  floating at 0.523 V and every run started with the bias set for it. Each search run now solves its own
  operating point with vint held by a source at that run's value, and a preset outside 0.20 to 0.45 V stops
  the bench. Seen in ``closed_loop`` at tt, run by hand.

Attempt 6: no operating point for the whole top
  gmin stepping, source stepping and the transient's operating point all failed for the whole top. The four
  quad buffers behind the dcc's cross-coupled pair at mid-rail, and the integral pump with the lock detector,
  were each enough to make it fail. The whole-top runs now start as the chip does. The supplies ramp from 0 V
  in 200 ps with every node at 0 V except the preset vint on Cint and a 0.2 V kick on half of the ring's nodes,
  since ngspice has no noise to start a symmetric ring. The bias settles in about 8 ns at tt, and the loop is
  released at 11.5 ns. The search runs keep an operating point, on the top without divider, lock detector,
  monitor, integral pump and buffers. Seen in ``closed_loop`` at tt, run by hand.

Attempt 7: phase step placed by the ramp start
  ``ref_pin`` crosses 16.4 ps after the PWL ramp starts, so the first error read 3.1 ps instead of 20 ps. The
  release run now measures the driver's delay from ramp start to the crossing at ``ref_pin`` (16.3 ps at tt),
  and the loop run starts each ramp that much earlier. The bench fails if the first comparison is more than
  5 ps from the step. Seen in ``closed_loop`` at tt, run by hand.

Attempt 8: the uic start left the supply out
  The initial conditions held only ``xtop.*`` nodes, so vdd stepped from 0 to 0.7 V at the first time point and
  kicked every node with a capacitor to vdd up by about 0.7 V. The operating point was also solved with
  ``prop_en`` low. The proportional pump's up gate line (1.6 pF behind a one-fin switch) started at 1.40 V and
  was still at 0.79 V after 20 reference cycles, so the up half delivered nothing and the loop ran away (19,
  38, 45 … 559 ps over 20 cycles, ring 1.2 % slow). The power-up start of attempt 6 takes the supply with it.
  A power-up run of the landed pump showed the same hazard in the cell itself. The up gate line stayed at
  0.69 V and the down gate line had reached only 0.095 V after 12 ns, because 10 uA slews 1.6 pF by 6 mV a
  nanosecond. Seen in ``closed_loop`` at tt, run by hand, and in a 12 ns power-up of the whole top at tt.

Attempt 9: locked in frequency but not in phase
  With the start mended the error went 19, 39, 51, 55, 50, 38, 22, 6, -10, -22 … -56 ps over 20 cycles, with
  vint still moving 0.1 mV a cycle at 70 ns. The first detector event alone cost the ring 34 to 42 ps. The
  proportional pump's dummy node sat at 0.10 V at the release and took 15 to 20 ns to reach vring's mean
  (0.40 V), and until then each dn pulse dragged vring down to 0.25 to 0.35 V. At every event up and dn were
  both high for about 58 ps, and dn stayed high about 12 ps longer than up. A 1.5 pF capacitor on vring, tried
  in the bench only, made the dips shallower but longer and the hit about 10 ps larger. The pump was reworked
  (see the proportional path below), and the own row ``phase_hit`` now holds the hit per event at zero error
  to 0.5 ps at every corner. Seen in ``closed_loop`` at tt, run by hand.

Attempt 10: cost and time step
  A 70 ns loop run took 966 to 1,250 CPU-seconds (14 to 18 s a ns) with trap at 2.5 to 3 ps. At 3 ps the run
  with the vring capacitor stopped with "timestep too small" at ``xtop.xpfd.ref_top``, and the per-cycle errors
  moved by 2 to 7 ps between 3 and 2.5 ps. With the pump under rework a 4 ps limit stopped with the same message at
  ``xtop.xpfd.ref_x``, and KLU in place of the default solver took 179 s against 185 s for a 12 ns power-up,
  so the bench stays at 3 ps. Seen in hand runs of the release deck at tt.

Attempt 11: preset taken while the ring still settled
  The error ran from 21.5 ps down to -32 ps and came back by only 1 ps a cycle, with vint falling 1 mV in
  80 ns. The release run had measured the ring over 8 to 10 ns, while it still moved from 4.972 to 5.0035 GHz,
  so the corrected preset ran 0.22 % fast. The release is now at 11.5 ns, the frequency is taken over the last
  2 ns before it, and the bench fails if the two halves of that window differ by more than 0.05 %. Single
  periods still differ by up to 0.1 % from one to the next, so each half holds five periods. Seen in
  ``closed_loop`` at tt, run by hand.

Attempt 12: overshoot outlasts the run
  With the reworked pump and the settled preset the loop locks. The error reads 19.5, 16.3, 13.3, 10.8 … 0.8
  ps over the first nine cycles, overshoots to -5.8 ps at cycle 20, and returns by about 0.05 ps a cycle. The
  mean over cycles 15 to 24 is -5.47 ps against 5 ps. A pulse moves the ring by 0.18 of its width at tt
  against the designed 0.25 (``phase_hit``), so the crossover sits nearer the integral zero than designed and
  the overshoot is larger than the 2 ps of the linear model. Raising the proportional code in proportion (10
  to 13), or a pump that keeps its full gain, is the next attempt. Supply power in lock was 2.19 mW. Seen in
  ``closed_loop`` at tt (``signoff sim``). The same bench run by hand with 14 cycles at a 1.5 ps step moved
  the mean of cycles 5 to 14 by 0.19 ps against the 3 ps step.

Attempt 13: proportional code raised to 13 (hand run)
  The same bench, run by hand from a copy with the proportional code at 13 in place of 10, gave 19.5, 15.6,
  12.2, 9.4 … 0.1 ps over the first nine cycles, an overshoot to -4.06 ps at cycle 20, and a mean of -3.89 ps
  over cycles 15 to 24, with 2.32 mW. That met the row, but ``phase_hit`` and ``pfd_pump`` had not been run at
  code 13.

Attempt 14: code 13 in every bench (met)
  ``closed_loop``, ``phase_hit`` and ``pfd_pump`` now run the proportional pump at code 13. The phase hit is
  0.045, 0.299 and 0.255 ps at tt, ss and ff, the spur -41.7, -51.6 and -48.6 dBc, and the loop settles at
  -3.89 ps with 2.32 mW, as in the hand run. Seen in ``signoff sim`` runs of the three benches at their
  corners.

Attempt 15: codes from the pump table (met)
  The bench now takes the pump codes that the logic's table gives at N = 16 in its band, 15 and 3 in band 22.
  The error reads 19.5, 15.1, 11.5, 8.5 … -0.2 ps over the first nine cycles, overshoots to -3.23 ps at cycle
  19, and the mean over cycles 15 to 24 is -3.16 ps, with 2.41 mW. The phase hit at code 15 is 0.081, 0.292
  and 0.237 ps at tt, ss and ff, and the spur -41.5, -51.3 and -47.5 dBc. Seen in ``signoff sim`` runs of
  ``closed_loop`` at tt and of ``phase_hit`` and ``pfd_pump`` at their corners.

Time step halved at code 13 (open)
  The same bench run by hand at a 1.5 ps step read -4.63 ps against -3.89 ps at 3 ps. The preset search
  itself moved vint from 0.3352 to 0.3346 V. The two runs part by 0.1 ps within five cycles and by 0.74 ps at
  cycle 20, so the time step still moves the settled error by more than 0.5 ps, although both runs meet the
  row. A run at 0.75 ps takes about three hours of one core. Seen in a hand run of ``closed_loop`` at tt.

Time step halved with the pump on the tail current (open)
  The landed bench, with codes 12 and 3 in band 22, was run by hand at a 1.5 ps step. Its first comparison
  read 19.5 ps as in CI, the error undershot to -3.46 ps at cycle 19, and the mean over cycles 15 to 24 was
  -3.42 ps, against -2.68 ps at 3 ps in the last clean-clone CI run. The two part by 0.74 ps, as with the
  fixed pump, so the step still moves the settled error by more than 0.5 ps while both meet the row. The run
  took 3,384 CPU-s. Seen in a hand run of ``closed_loop`` at tt with ``--step 1.5p``.

Release before the bias settles at ss
  At ss the bias takes about 9 ns to start, and vtail still moved 2.3 mV in the 2 ns before the release at
  11.5 ns, so the bench stopped at its own settling check. The counter is now released at 15.5 ns at ss, where
  vtail moves 0.44 mV in that window, and the check is kept. The loop then locks at ss with a first error of
  22.8 ps, an undershoot and -3.93 ps over the last ten cycles, at 2.01 mW. Seen in ``closed_loop`` at ss
  (``signoff sim``).

No operating point at ff in the preset search
  The reduced top's first run at ff stopped with too small a time step at the first time point, at
  ``xtop.xpfd.ref_top``. A 10 Gohm shunt on every node in place of 1 Tohm lets it converge, as in the ring's
  own benches. Seen in ``closed_loop`` at ff.

Whole loop at ff
  With the start mended the whole top at ff still stopped on a too-small step: at 3 ps in the release run at
  5.7 ns, at 2 ps in the loop run at 6.3 ns and again at 17.5 ns (the second reference edge after the
  release), and at 1.5 ps in the pulse deck at 6.0 ns. A 1 Gohm shunt, 100 ohm in series with the reference
  and rstb sources, and shifting every reference edge by 0.37 ps did not help. At 1.9 ps, hand runs got
  through the release run, the pulse deck and the loop's first 25 ns, so the bench now runs ff at 1.9 ps. The
  whole run there then locked at -3.71 ps over the last ten cycles with 2.86 mW. Seen in ``closed_loop`` at ff
  (``make lock CORNER=ff``) and in hand decks of its runs.

Lock at every corner
--------------------

Each of these was seen in ``lock_corner`` while it was built, at the corner named.

Internal nodes at a uic start
  Starting the ten transistor cycles with ``uic`` from an operating point threw vtail to 0.82 V at the first
  step, and it still moved 4 mV in the check window, because BSIM-CMG's internal nodes take no initial value
  and start at 0 V. The run now solves its first time point with every external node held at its operating
  value. With the divider's nodes free that point was singular, so they are held at 0 V as well. tt.

Step collapse in the settling run
  With the largest step at 7 to 10 ps the settling run stopped at the detector's events ("trouble with node
  ref_mid"), and gear, tighter tolerances, breakpoints and KLU did not help. 4 ps failed at ff. The run uses
  3 ps at every corner.

Cost of a fixed settling run
  A fixed run of 120 cycles cost 501 CPU-s at tt. The run now pauses every five cycles and stops once the error
  moves less than 0.02 ps a cycle over ten cycles. The pause notes that ngspice prints tripped the log check,
  so they are counted against its "condition met" lines and removed before the check. tt.

Correction sign from pulse widths
  The first cut read the correction from the up and dn widths at half supply and gave 0 at tt (-14.4 ps for a
  +4.9 ps error), because the detector's drivers cross half supply at different points on purpose. The sign is
  now read from the proportional pump's net charge into vring and the charge into Cint. tt.

Reference driver delay
  After the release moved to 3.0 ns the calibration edge of the reference fell before time zero, and the
  driver's delay read about 200 ps. The calibration edge sits at 0.3 ns. tt.

No operating point at ff
  The operating point turned to NaN at ff with 1 Tohm shunts. 10 Gohm shunts fix it and leak about 33 pA from
  vint, about 0.01 ps of static error. A settling run that aborted there then paused without end, so the run
  now stops when the transient makes no progress, and the log check fails the bench.

Rounded reference edges
  The settling errors jumped by 0.023 ps at 100 ns, because the reference times were written with six
  decimals and edges past 100 ns were rounded to 0.1 ps. They are written with nine. tt and ss.

Behavioural ring ran backwards at ff
  With the replica loop changed for supply pushing, the fitted ring's check runs at ff read a phase that fell
  to -33 cycles by 2.2 ns, so no period was left to fit the vring pole. Their operating point had taken the
  bias core's zero-current state, and the core started only in the transient. The behavioural decks now carry
  the bias's nodeset, as the transistor decks did, and the same deck then advances at 5 GHz from the start.
  Seen in ``lock_corner`` at ff in a clean-clone CI run and a hand rerun of its deck.

Settle point set by the integral pump's follower, attempt 1 at ``model_static_offset`` (fixed in part)
  Run to 120 cycles, the settling run ended at -1.46, -2.42 and -1.45 ps at tt, ss and ff, while ``pfd_pump``
  read a static offset of -0.27, -0.24 and -0.49 ps and the model settled at -0.16 ps. A hand deck of the same
  blocks at tt held vint at the settled 0.3395 V through 10 ohm, kept the fitted ring on vring and drove fb with
  the settling run's own edge at a set skew. The holding source's charge per event crosses zero at -1.42 ps at
  the pins, so the loop settles where the integral pump's net charge balances. Each candidate was then changed
  in that deck alone, at -1.5 and 0 ps of skew:

  - proportional pump held off: -0.0015 against -0.0010 fC an event at -1.5 ps, about 0.04 ps
  - no edges at all: -0.0007 fC a cycle of leakage into vint, about 0.05 ps
  - integral code 8 in place of 3: the zero moves to -0.88 ps, so most of the offset is a fixed charge of about
    7 aC an event, which weighs 2.7 times more at code 3 than in ``pfd_pump`` at code 8
  - the pump's dummy node held at vint by an ideal source: the zero moves to -0.67 ps
  - edges: ``qn_ref`` falls 9.88 ps after ``ref_pin`` crosses half supply and ``qn_fb`` 10.22 ps after fb, so
    the detector sees fb 0.33 ps later than the pins do (0.48 ps at zero skew). ``ref_pin`` carries the lock
    detector's clock gates and rises more slowly, and the set stages trip below half supply.

  The follower that holds the dummy node sat 1.11 mV above vint at tt (``op`` of bias and pump: 2.6 mV at vint
  0.20 V falling to 0 at 0.45 V, and 1.5 mV at ss near 0.35 V). The source nodes carry that difference into vint
  at every event. The follower's nmos output is now 3 % wider than four times its side (264 and 66 fins), which
  centres its offset on vint = 0.35 V (0.01, 0.13 and 0.23 mV there at tt, ss and ff, +1.6 to +2.2 mV at 0.20 V
  and -0.7 to -1.2 mV at 0.45 V). The hand deck then balances at -0.82 ps. ``pfd_pump`` reads ``pump_match_pct`` 2.07, 2.58 and
  2.45 % and a static offset of +0.23, +0.39 and -0.07 ps at tt, ss and ff, and ``phase_hit`` 0.009 and
  0.135 ps at tt and ss. ``lock_corner`` settles at -1.04, -1.46 and
  -1.17 ps at tt, ss and ff (fitted tail, see below), and ``closed_loop`` at -1.04 ps at tt. What is left comes from
  the input edges and the detector's own asymmetry, which the model does not hold. Seen in hand decks built from
  the settling deck of ``lock_corner`` at tt, ``op`` decks of bias and pump at each corner, and ``signoff sim``
  runs of ``lock_corner``, ``closed_loop`` and ``pfd_pump``.

Balance measured for the model, attempt 2 at ``model_static_offset`` (not kept)
  The model settles at -0.18, -0.73 and -0.32 ps at tt, ss and ff from the committed parameters
  (``lock_corner``) and at -0.16 ps at tt with the keys that ``closed_loop`` measured, against -1.04, -1.46 and
  -1.17 ps on transistors, so it misses them by 0.86, 0.73 and 0.85 ps. A
  measurement of the integral balance for ``loop_model`` was tried, with ``ref`` through the bench driver and
  the lock detector's clock gates and fb through a 2-fin inverter with the counter's gates on it. At tt it
  balanced at +1.6 ps (-4.27, -3.25 and -2.19 ps of skew gave -0.049, -0.042 and -0.031 fC an event), against
  -0.82 ps with the counter's fitted edge, because the detector's set stages trip below half supply and weigh
  the edge rates. The figure at the pins therefore rests on the real fb edge, which only the counter gives, and
  the measurement was not kept. Seen in hand runs of that deck at tt.

Detector inputs on the pins, attempt 3 at ``model_static_offset`` (open)
  The detector's set stages sat on ref_pin and fb and trip below half supply, so the slower fb edge reached
  them 0.33 ps later than the pins showed. Two balanced inverters now buffer each input, and ``lock_corner``
  read -0.94, -1.19 and -0.15 ps at tt, ss and ff (clean-clone CI run) against the model's -0.18, -0.73 and
  -0.31 ps. Started 5 ps off, the settling run reads -0.92 ps at tt (``signoff sim``) and -0.93 and -0.21 ps at
  ss and ff (hand runs of the CI run's decks with the reference moved), so the model misses by 0.74, 0.20 and
  0.10 ps. At its converged step (see the time step below) the transistors settle near -1.9 ps at tt and
  -2.0 ps at ff, about 1.7 ps from the model, whose detector has no offset of its own edges. Seen in
  ``lock_corner`` at tt and hand runs of its settling deck at ss and ff.

Settling read on the undershoot (fixed)
  The settling test (the error moves less than 0.02 ps a cycle over ten cycles) also fired at the flat bottom
  of the undershoot. ``closed_loop`` at tt read -3.00 ps over cycles 14 to 23 around its -3.06 ps minimum, and
  ``lock_corner`` at ss stopped at -2.68 ps on its way back to -2.42 ps. Both benches now read the settled
  error as the final value of e_inf + A exp(-k/tau), fitted past the undershoot's extreme. One exponential
  from the extreme to cycle 62 of the CI run's tt settling deck read -1.16 ps against -1.46 ps after 120
  cycles, with a miss of only 0.027 ps, because the tail quickens as it nears its end. Fits over the last 15
  cycles ending at cycle 45, 50, 55, 58 and 62 read tau 33, 25, 19, 16 and 14 cycles and finals of -0.98,
  -1.20, -1.35, -1.40 and -1.43 ps. The fit therefore takes the longest stretch up to the last error that one
  exponential holds within 0.002 ps with tau inside its span, and ``lock_corner`` refuses a final value more
  than 0.35 ps past the last error. On that tt run it reads -1.41 ps at cycle 62. At ss the tail is one
  exponential of 30 cycles, and the reading after 64 cycles (-1.46 ps) lies 0.03 ps from that of a run to 120
  cycles (-1.43 ps).

  The settling run now stops once the first, middle and last error past the undershoot put the tail's end
  within 0.3 ps of the last error. ``closed_loop`` ends 6 cycles past its extreme, too soon for a time
  constant of its own, so it takes the model's from its run of the same step (20.5 cycles at tt). On the first
  24 cycles of the CI run's tt settling deck that reading gives -1.29 ps against -1.46 ps, so it can land short.
  The settling run took 244, 326 and 152 CPU-s at tt, ss and ff, against 292, 223 and 263 s before. At ss it
  grew because the old test stopped on the undershoot at cycle 41, and its 30-cycle tail needs 64 cycles to
  read. Seen in the settling runs of ``lock_corner`` at every corner and in ``closed_loop`` at tt.

Settling figure and time step (open)
  At tt the settled error read -1.41 ps at cycle 22 with a 5 ps step and -1.53 ps at cycle 51 with 3 ps, and the
  undershoot deepened from -1.44 to -2.46 ps. The CI run's settling deck rerun by hand at 1.5 ps undershoots to
  -3.02 ps, and its settling test fires at the bottom of the undershoot, at cycle 26 and -2.93 ps. At cycle 26 the
  3 ps and 1.5 ps runs differ by 0.81 ps, so the figure still moves with the step, as in ``closed_loop``. Both
  meet the row. Each run took about 185 CPU-s. Seen in hand runs of the settling deck of ``lock_corner`` at tt.

  The halving was repeated with the trimmed follower and the fitted tail. At 3 ps the settling deck undershoots
  to -2.45 ps at cycle 14, stops after 49 cycles and reads -1.04 ps (tau 11.4 cycles, largest miss 0.0017 ps,
  0.13 ps past the last error, 196 CPU-s). At 1.5 ps it undershoots to -2.97 ps at cycle 17, stops after 59
  cycles and reads -1.92 ps (tau 20.5 cycles, largest miss 0.0017 ps, 0.18 ps past the last error, 542 CPU-s).
  The two runs part by 0.25 ps at cycle 10 and by 1.04 ps at cycle 40, and the settled errors differ by 0.88 ps,
  so the figure still moves with the step by more than 0.5 ps. At 0.75 ps the same deck undershoots to -3.08 ps
  at cycle 17, stops after 54 cycles and reads -2.13 ps (tau 21.5 cycles, largest miss 0.0016 ps, 0.21 ps past
  the last error, 975 CPU-s). The steps from 3 to 1.5 and from 1.5 to 0.75 ps move the figure by 0.88 and 0.21
  ps, so it converges near -2.2 ps at tt, about twice what the 3 ps step of the bench reads.

  The decks of the ``lock_corner`` runs at ss and ff were also run at 1.5 ps. At ss the errors follow those at
  3 ps within 0.02 ps, and the reading is -1.56 ps against -1.46 ps (tau 23.1 against 28.7 cycles, 59 against 64
  cycles, 416 CPU-s), a difference that comes from where the fit stops. At ff the undershoot deepens from -2.41
  to -3.37 ps and the reading moves from -1.17 to -1.86 ps (tau 11.9 cycles, 44 cycles, 315 CPU-s). Seen in hand
  runs of the settling decks that ``lock_corner`` writes at each corner, with the step halved, and at tt
  quartered.

  With the detector's inputs buffered the halving was repeated on the settling decks of the last clean-clone CI
  run, each run for a fixed 100 cycles and read by the fitted tail. At tt the reading moves from -0.95 ps at
  3 ps to -1.68 ps at 1.5 ps and -1.86 ps at 0.75 ps (0.72 then 0.19 ps), and at ff from -0.22 to -1.54 and
  -1.86 ps (1.32 then 0.33 ps). At ss it moves from -0.95 to -1.07 ps. The undershoot deepens with the step at
  tt and ff (-2.61, -2.78 and -2.84 ps at tt, -2.80, -3.13 and -3.33 ps at ff) but not at ss. The figure thus
  converges near -1.9 ps at tt and near -2.0 ps at ff, and the bench's 3 ps step reads the offset about 1 ps
  short at tt and 1.7 ps short at ff. The converged figures still meet ``static_offset`` (2.5 ps) by about
  0.5 ps. The runs took 375, 718 and 1,418 CPU-s at tt, and 374, 735 and 1,605 CPU-s at ff. Seen in hand runs
  of the CI run's settling decks at each corner, with the step halved, and at tt and ff quartered.

Lock detector load on the pump nets
  The settling run hung ``lock_load``, which stands for the lock detector's input gates, on up and dn, while
  the top connects the lock detector to the sense taps. Moving it to the sense taps and the taps themselves
  moved the settle point at tt: a run of the bench before both changes fitted -1.04 ps, and the run on this
  branch fits +0.50 ps and ends at +0.41 ps after 76 cycles. At ss the tail then slowed to a time constant of
  32.7 cycles, the run reached its cap of 120 cycles at -0.81 ps, and the tail could not be read. At ff the run
  stopped after 46 cycles at +0.70 ps, past an overshoot to +0.74 ps, and the fitted tail missed an error by
  0.13 ps. At both corners the bench stopped before the lock flag's windows. tt, ss and ff (``signoff sim``).

Settle point of the window deck
  With the present lock detector in place of ``lock_load`` the loop moves to another settle point during the
  window: from +0.41 to +0.29 ps at tt, and from -0.81 to -1.40 ps at ss within ten cycles. ``lock_load``
  copies the input gates of the chopped lock detector that is being designed, not those of the present cell.
  tt (``signoff sim``) and ss (hand run of the bench's windows on the settled state of the ss run).

Settled state in six digits
  ``wrnodev`` prints six significant digits, which puts the ring's phase (about 1000 V after 76 cycles) up to
  0.1 ps off and vint 0.5 uV off. The window deck takes phase, vint and vring from the last row of the settling
  run's waveforms. A 30-cycle hand settling run continued with ``lock_load`` in place picked up within 0.1 ps of
  its last error and went on along the same tail. Hand runs at tt.

Held-off window stopped at the first reset
  The held-off deck, with the pumps' gates in place of the pumps, stopped with too small a time step at the
  detector's first reset after the start ("trouble with node ref_mid", singular matrix at ``xpfd.up_c``), with
  and without KLU and at abstol 1 nA. The stand-ins for the pumps' first driver stages had bare outputs. With
  1 fF on them for the drivers behind, the deck runs. Hand runs at tt.

No operating point for the held-off window at ff (open)
  Started with the detector's nodes held at the settled loop's values, the held-off deck found no operating
  point at ff ("Transient op failed, timestep too small", trouble with node ref_mid). Started from its own
  operating point it converged at ff and read 0 with the pins at +6.27 ps, and at tt it read the same figures
  as the held start (6.344 ps at the pins, 6.654 ps at the taps), but at ss gmin and source stepping then
  failed. The deck keeps the held start, which serves tt and ss. Hand runs of the held-off deck on the settled
  states of the tt, ss and ff runs.

Applied error of the held-off window
  With the ref and fb sources 6 ps apart the pins read -7.85 ps, because ref_pin also drives the lock
  detector's clock gates and fb drove the detector alone. fb now carries ``lock_load``'s clock gates as well,
  and the pins read 6.34 ps at tt. Hand runs at tt and ``signoff sim``.

Lock detector moves the settle point (open)
  Read over the settling run with ``lock_load`` and the window with the transistor lock detector, the loop
  moves from the settling run's level to a new one within the window, and the tail fitted past cycle 26 to 35
  settles at -1.46, -1.70 and -0.18 ps at tt, ss and ff, against -0.92, -1.14 and -0.15 ps for the settling run
  alone read to its own tail (clean-clone CI run). The window's pins had read -1.56 and -1.75 ps at tt and ss
  before, so ``lock_load`` does not carry what moves the balance. The real top has the lock detector, so the
  figure with it stands as the loop's static offset. At tt the settling run ends at -1.25 ps, the window's first
  cycle, where clear is released, reads -0.50 ps, and the pins then reach -1.74 ps four cycles later and creep
  back to -1.51 ps by the window's end. A kick at the window's start alone would have died to about 0.05 ps by
  then at the loop's time constant of 25 cycles, so the level itself has moved, by about 0.6 ps. A window
  deck with the lock detector's vint input held by its own source read the same within 0.01 ps, so the vint
  comparators do not cause it. The lock detector's load on the sense taps, which ``lock_load`` copies only in
  part, remains the likely cause, and it was not tested alone.
  Seen in ``lock_corner`` at tt, ss and ff (``signoff sim``) and a hand run of its tt window deck.

First integrated pulse under clear (open)
  The sense pulses begin 19.5 ps after the rising edge of ref_pin at tt and clear falls 30.2 ps after it, so
  the first pulses of a window start about 11 ps before clear is released and end about 35 ps after. The lock
  detector's own window bench starts its pulses 80 ps after the edge. In the same cycle the pins read 1.17 ps
  against 0.31 ps in the next cycle, and the detector less the pins 1.44 ps against 0.88 ps, so the clear edge
  also disturbs the loop's first comparison. The cause was not traced. tt (``signoff sim``).

Detector view at ss, attempt 1 at ``detector_view``
  The sense taps' width difference less the pins' error reads 0.885 ps at tt, 1.199 ps at ss and 0.809 ps at
  ff against 1 ps, steady over the window, with the pfd's 2-fin sense taps and the present lock detector on
  them. In the held-off window, where ref and fb come from equal drivers with equal loads, the same
  difference reads 0.310 ps at +6.34 ps (tt), -0.350 ps at -5.50 ps (ss) and 0.266 ps at +6.27 ps (ff). This suggests that most of the window's figure comes with
  the fitted ring's fb edge, whose shape differs from that of ref_pin at the detector's inputs, rather than
  from the taps, but no run has tested that alone. tt
  (``signoff sim``), ss and ff (hand runs of the bench's windows on the settled states of the ss and ff runs).

CPU of the lock flag's windows (open)
  The window on the settled loop took 491.5 CPU-s and the held-off window 281.7 CPU-s at tt, 773 CPU-s
  together against about 450 planned. In the hand runs the window took 361.4 CPU-s at ss and 389.7 CPU-s at
  ff, and the held-off window 194.4 CPU-s at ss and, started from its own operating point, 198.4 CPU-s at ff.
  The window runs at the settling run's 3 ps step to keep its settle point, and the lock detector nearly
  doubles the loop's cost a cycle (7.7 against 4.2 CPU-s). tt (``signoff sim``), ss and ff (hand runs).

  Longer steps do not serve. The held-off window at 6 and 10 ps and the settled window at 6 ps stopped on a
  too-small step at ref_mid (tt), and at 4 ps the held-off window ran at tt, with its detector reading moved
  by 0.46 ps, but stopped at ff at 95.6 ns. Device evaluation takes nine tenths of a run (2.2 Newton
  iterations a time point, about 4.4 us a device evaluation on the held-off deck), so KLU in the ten-cycle
  deck and ``bypass`` in the held-off deck changed nothing. The settling run now starts 5 ps off, not 20 ps,
  and reaches its stop test after 59, 44 and 24 cycles at tt, ss and ff against 74, 59 and 69, and each bench
  runs one deck at a time. Seen in hand runs of the CI run's decks at tt, ss and ff.

  That clean-clone CI run took 162.4 CPU-minutes. The settling run now stops after 20 cycles, past its
  undershoot, and the tail is read over those and the window's 63 cycles that follow, so the window also
  serves the settled reading. The held-off window runs at 4 ps at tt and ss. ``lock_corner`` then took 941, 933
  and 1,028 CPU-s at tt, ss and ff (``signoff sim``, three runs side by side), and the next clean-clone CI run
  took 145.0 CPU-minutes. There the two windows took 741, 736 and 812 CPU-s at tt, ss and ff and the seeded
  ``lock_window`` 317, 313 and 323 CPU-s, 54 CPU-minutes against the 40 meant for them, so this entry stays open.
  The next clean-clone run made the same simulations in 158.7 CPU-minutes, with 60 of them in the windows and
  seeds, so the machine alone moves the count by about a tenth.
  The seeded window's decks from that run, rerun at 6 ps in place of 4 ps, stopped on a too-small step in all
  three window decks at ff and in the ramp deck at tt (hand runs).

Settled loop outside the full window, at ``lock_flag_balance`` (fixed)
  Read at a converged step the integral pump balanced at -2.31 ps at the sense taps at tt, and the lock
  detector's full window ended at -1.54 ps, so the lock flag could not rise in the settled loop.
  ``lock_balance`` on the earlier follower read -2.17 ps at 1 ps and -2.31 ps at 0.5 ps, and its full window at
  that error read inside low with the lower comparator 11.9 mV outside (hand run of the bench at tt). Hand runs
  of its balance decks with clear held read -1.84, -2.23, -2.32 and -2.36 ps at 2, 1, 0.5 and 0.25 ps, so the
  3 ps settling run of ``lock_corner`` read the balance about 1 ps short, and full windows at 1 ps at two errors
  put the edges at -1.54 and +1.35 ps.

  At 11.9 aC a ps the pump took a fixed 27 aC into vint at every event. Single changes, each in the balance decks
  at tt and 1 ps, moved the balance by +0.11 and +0.33 ps (upb's pull-up at 5 and 6 fins), -1.07 ps (dn's
  pull-down at 2 fins), -0.45 ps (up's pull-up at 2 fins) and +1.73 ps (the follower's output sink at 280 and
  70 fins). The follower moves it about 1 ps per mV that the dummy sits below vint, because the switches' source
  nodes carry that difference into vint at every event. From vint 0.22 to 0.43 V the balance moved by 2.5 ps
  with the earlier follower and by 1.9 ps with a sink of 284 and 71 fins, both with clear held. The sink now has
  282 and 70 fins, which sets the dummy 1.78, 2.36 and 1.04 mV below vint at tt, ss and ff (282 against 280 fins
  moved the balance by only 0.03 ps). The balance reads -0.56, +0.55 and -0.96 ps at the three corners, and full
  windows put the edges at -1.62 and +1.41, -1.68 and +1.40, and -1.51 and +1.46 ps, so the least margin is
  0.55 ps, at ff. What is left moves with the corner by about 1.5 ps, more than one trim can take out. Seen in
  ``signoff sim`` runs of ``lock_balance`` at each corner and hand runs of its decks.

Balance at N = 10 at ff, at ``lock_flag_balance`` (open)
  Read at every N, the integral pump balanced at -1.75 ps at the sense taps at ff with N = 10 (band 0, codes 9
  and 2, vint 0.264 V), and the full window there read inside low with the lower comparator 6.7 mV outside.
  The other N at ff lay at -0.62 to -0.77 ps at 1 ps (``signoff sim`` of ``lock_balance`` at ff, commit
  edfd30b).

  Hand runs of its balance decks at ff and 1 ps, from the N = 10 point, moved the balance by +0.75 ps with vint
  at 0.332 V, by +0.42 ps with integral code 3 and by nothing with proportional code 11. The fixed charge, read
  as the part of the charge per cycle that does not scale from integral code 2 to 4, was 15.9 aC at ff at vint
  0.332 V with an ideal source holding the dummy on vint, and 13.7 to 15.9 aC over vint 0.22 to 0.43 V. Runs
  with one pair switching put 15.8, 15.0 and 9.7 aC on the nmos pair and -0.6, 3.8 and 10.1 aC on the pmos
  pair at ff, tt and ss. With the follower in place it fell from +6.3 to -2.2 aC over the same vint at ff,
  because the follower's offset moved by 10.3, 11.4 and 17 mV a volt of vint at ff, tt and ss (DC runs of the
  pump at code 8, idle). So the dummy's offset cancels the switches' charge only near one vint, and the low
  vint and low code of N = 10 at ff meet the largest remainder. Each attempt below ran in the balance decks, from
  one reading moved by the slope.

Attempt 1: twice the integral current, at ``lock_flag_balance``
  The local bias copy at 4 fins and Cint at 8 pF left the fixed charge the same in aC, so N = 10 at ff read
  -0.64 ps, but ss moved to +1.1 ps and ``pump_match`` read 8.8 % at ss against 5 %, from the sources' headroom.

Attempt 2: narrower source cascodes, at ``lock_flag_balance``
  With the sources' top devices at one and two times the width of the devices below them, the fixed charge at
  vint 0.264 V rose from 5.2 to 7.6 aC over the corners to 7.1 to 17.7 aC, and the sources' mismatch moved with
  vint.

Attempt 3: dn's pull-down at 4 fins, at ``lock_flag_balance``
  The fixed charge at ff stayed within 0.2 aC over vint, but with the follower's sink at 5 % over its pull-up
  tt and ss read -1.0 to -1.3 ps.

Attempt 4: a stronger sink, at ``lock_flag_balance``
  With the follower's sink 12.5 and 15 % over its pull-up every corner moved by about 1 ps for each 2 %, ss to
  +1.3 and +2.0 ps.

Attempt 5: four-high follower mirrors, at ``lock_flag_balance`` (not kept)
  Every mirror of the follower as a stack of four with the top device four times wider, as in the pump's
  sources, halved the offset's move with vint (5.1, 5.9 and 10 mV a volt in the same DC runs). With the sink 7 %
  over its pull-up the balances over N = 10 to 16 spanned -0.21 to +0.11, +0.72 to +0.94 and -0.39 to -0.26 ps
  at tt, ss and ff at 1 ps, the furthest read -0.36, +0.90 and -0.55 ps at 0.5 ps, and full windows there read
  inside high with 18.5, 4.7 and 28.2 mV of least margin (``signoff sim`` runs and hand runs of the window
  deck). Hand runs at the crossings of 0.665 and 0.735 V with -40 and 125 C, at the corners' N = 10 and 16 lock
  points, read -1.23 to +1.09 ps. But in the clean-clone CI run of commit f4d9648 the loop of ``lock_corner`` at
  ff no longer settled inside its window: past a fast recovery from the window's restart its error still rose
  by 0.0043 ps a cycle at the last of 83 cycles, so no exponential with a time constant inside the stretch fits
  the tail, and every row of ``lock_corner`` at ff gave no value. tt and ss settled at +1.19 and +0.79 ps at the
  pins with time constants of 18.5 and 27.3 cycles. With two-high mirrors the same bench at ff settles at
  +0.62 ps with a time constant of 8.0 cycles (``signoff sim`` at ff), so the deeper mirrors slowed the
  settling itself. The change is not kept, and the row stays open.

Window deck of ``lock_balance``
  The first window decks ran at 4 ps and read the taps 0.2 to 0.9 ps away from a short deck at the same step
  and skew, because the taps' reading at that step jumped by up to 0.6 ps with the skew, so no short deck could
  place the window within 0.2 ps. At 2 ps, with the pumps and the bias replaced by their input gates, a short
  deck and the window read the same taps within 0.02 ps, and the window's margins lay within 2 mV (about 0.1 ps)
  of those of the whole deck at 1 ps, at 0.3 of its CPU. The balance decks first held clear high, and then
  released it after their first edge so that the lock detector chops as in lock, which moved the balance by
  0.02 ps at tt and 0.04 ps at ff. The lock detector found no operating point at ff until its latches were given
  a side by nodeset. Hand runs at tt and ff, and ``signoff sim`` runs at each corner.

Detector view after the balance moved, attempt 2 at ``detector_view``
  With the dummy below vint the loop of ``lock_corner`` settles at +0.40, -0.41 and +0.26 ps at tt, ss and ff,
  and the lock flag holds in its window at every corner, but the detector's mean error less the pins' there
  grew from 0.46, 0.74 and 0.59 ps to 0.80, 1.14 and 1.01 ps against 1 ps. In that window the taps read 0.8 to
  1.4 ps after the pins at zero error, and they move about 1.4 ps per ps at the pins (the balance decks of
  ``lock_balance`` show the same slope), so the figure grows as the settle point moves later. Meeting it at ss
  would take the balance about 0.5 ps earlier there, which leaves ff 0.2 ps inside its full window, so the trim
  was kept and the row is listed. Clean-clone CI run.

Detector view and fb's edge, attempt 3 at ``detector_view`` (fixed)
  The detector reads a slower input edge later. In hand runs of the balance decks at tt and 1 ps, with ref_pin
  rising in 6.3 ps, fb from an ideal source with a 6.4, 9.0 and 12.5 ps edge made the taps read -0.44, +0.20 and
  +0.90 ps at zero error at the pins, and fb through the bench's inverter (3.2 ps) -1.19 ps, each taken back to
  zero from about -1.5 ps at the pins along the slope below. The counter's one 2-fin inverter on j3_n gave fb a
  12.5 ps edge at tt, and ``lock_corner``'s fitted divider copies it. Each sense tap also drives the detector's
  first output stages and has not settled when reset comes, so the side that rose later falls sooner and the
  taps move 1.43 ps per ps at the pins. A 4-fin inverter alone gave 10.4 ps, because j3_n itself is slow. Three
  inverters of 1, 2 and 2 fins give 7.3 ps at tt and 1 ps (7.9, 11.1 and 6.3 ps at tt, ss and ff as
  ``lock_corner`` reads them at 3 ps), with the divider still correct to 9 GHz, and ``edge_noise`` kicks the two
  new nodes too. The row then reads 0.165, 0.131 and 0.630 ps at tt, ss and ff, and the loop settles at +1.07,
  +0.61 and +0.64 ps at the pins, while the taps hold the same balance. The settled loop no longer crosses zero
  on its way from +5 ps, so the tail's reading now starts from the turning point of the undershoot, wherever it
  lies. ``signoff sim`` runs of ``lock_corner`` and ``divider`` at each corner and of ``closed_loop`` at tt, and
  hand runs of the balance and probe decks.

Loop rows of the model
----------------------

Bandwidth at ss, attempt 1 at ``bandwidth_low``
  The least closed-loop bandwidth reads 10.25 MHz at ss against 12 MHz (13.30 at tt, 12.94 at ff). The pump
  table is built at tt and indexed by band, and the band that reaches a given N moves by about ten bands
  between corners. The proportional fraction g falls from 0.35 at vint 0.20 V to 0.08 at 0.45 V at ss,
  because the pump's unit current is fixed while the tail current grows with vint. N = 10 at ss lands in band
  15, where the tt table gives codes 9 and 2, and the crossover is 7.3 MHz. A pump whose current follows the
  tail's is the next attempt. Seen in ``loop_model`` at the three corners (``signoff sim``).

Linearity of the proportional path, attempt 1 at ``prop_linearity``
  From 20 to 200 ps the phase moved per pulse grows by 44, 66 and 36 % at tt, ss and ff. At vint 0.20 V the
  pump carries about as much current as the tail, so a long dn pulse nearly stalls the ring (g from 0.36 to
  0.52 at tt). At ss and vint 0.45 V the up half gives only 0.08 of the width against 0.22 for dn, with 0.22 V
  between vdd and vring. Seen in ``loop_model`` at the three corners.

Pump on the tail current, attempt 2 at ``bandwidth_low`` and ``prop_linearity`` (trial, not kept)
  The pump's up reference was taken from a copy of the ring's tail (3 x 52 fins against 3 x 1152) mirrored
  into ``pref``, and the steering switches were halved to 160 fins. The pump then carries 0.54 to 0.60 of the
  tail at every corner and vint. The phase hit stayed within its row (0.054, 0.164 and 0.348 ps at tt, ss and
  ff), and pump_match and the spur held at tt and ss.

  - Linearity from 20 to 200 ps fell to 17.4, 13.7 and 13.3 % at tt, ss and ff. Most of what is left is charge
    at the switching edges. A 20 ps up pulse delivered 5.6 of a nominal 10.8 fC at tt and vint 0.20 V, of which
    1.75 fC went to gate feedthrough and 1.1 fC to sharing with the dummy.
  - g at vint 0.20 V was 1.09 to 1.26 times g at 0.45 V at tt, but 1.38 to 1.58 times at ss, where the ring's
    own gain falls at the high end.
  - With the table built for the fixed pump, the bandwidth ran 14.6 to 23.4 MHz at tt, 11.6 to 16.8 MHz at ss
    and 21.3 to 38.4 MHz at ff. The tail current, and now the pump with it, spreads over the corners, where the
    constant-gm reference held the fixed pump flat, so no single table fits 12 to 30 MHz at every corner.
  - The pump's gate lines settle with vtail, 10.1 ns after a supply ramp at tt and 12.5 ns at ss.

  The trial was not kept. The next attempt should hold the pump to the tail's current over vint but not over
  the corners, for example a reference that mixes a tail copy with the constant-gm current. Seen in
  ``signoff sim`` runs of ``phase_hit`` at the three corners, ``pfd_pump`` at tt and ss and ``loop_model``
  at the three corners, and in hand runs of a pulse-width copy of ``phase_hit``.

Pump on the tail current and a table from every corner, attempt 3 at ``bandwidth_low`` (met)
  The pump of attempt 2 was kept, with the driver sizes of the linearity attempt below, and the table is now
  built from the tt, ss and ff parameter files. Each (N, band) entry takes the geometric mean of the codes that
  the corners reaching N in that band need, aimed at a 14 MHz crossover in place of 12.5 MHz. The band that
  reaches an N tells the corners apart, so the spread of the tail current over corners no longer reaches the
  bandwidth. The bandwidth reads 14.7 to 23.9 MHz at tt, 15.0 to 20.2 MHz at ss and 17.8 to 24.1 MHz at ff,
  with at least 66.8 degrees of margin. The table gives codes 12 and 3 at N = 16 in band 22, and at those codes
  the whole loop settles at -2.68 ps with 2.35 mW, the phase hit is 0.145, 0.075 and 0.19 ps at tt, ss and ff,
  and a 20 ps pulse moves the ring by 0.287, 0.287 and 0.283 of its width. Seen in ``.ci/run`` (``loop_model``
  at the three corners, ``closed_loop`` at tt, ``phase_hit`` and ``pfd_pump`` at the three corners).

Linearity, attempt 3 at ``prop_linearity``
  With the pump on the tail current the row read 17.4, 13.7 and 13.3 % at tt, ss and ff. Hand runs of
  loop_model's two pulse decks split the rest between pump and ring.

  - At tt and vint 0.20 V a dn pulse delivered about 1.2 fC less than its nominal charge at every width, which
    gives 11 of the 17 %. The charge was lost in the 14 to 16 ps in which both switches of a steering pair
    conduct, while the leading switch's edge has already moved vring 10 to 40 mV away from the dummy node.
  - With the pump idle and trapezoidal current pulses of the measured size pushed into vring, the ring alone
    reads 9.0 % at tt and 21.2 % at ss. At ss and vint 0.45 V a 200 ps up pulse moves it 21 % more per
    picosecond than a 20 ps one, and a dn pulse 11 % less, and the curvature changes sign between corners. So
    no pump that pushes vring meets 10 % at ss.
  - Five changes were tried. Break before make (22.9 % at tt), 2 pF on vring (24.6 % at ss), balanced drivers
    (18.2 % at ss) and half-size feedthrough-cancelling devices (13.1 % at ss) did worse than driver sizes that
    halve the overlap to about 8 ps, which were kept. Those first moved the phase hit at ss to 0.66 ps (hand
    run of ``phase_hit`` at code 15), and the up dummy's first stage now trims it back.

  The row reads 6.9, 13.3 and 7.8 % at tt, ss and ff with the kept drivers, and stays open at ss, where the
  dn pulses at vint 0.45 V are what is left. Seen in ``loop_model`` at the three corners and in hand runs of
  its pulse decks with each pump variant.

  When the 3.3 fF band unit moved the N = 16 bands from 22, 27 and 14 to 23, 28 and 15, the row read 7.05, 7.19
  and 6.46 % at tt, ss and ff with no change to the pump (``signoff sim`` runs of ``loop_model``), so it is met
  now. It has moved by several percent between earlier runs of one corner (5.2 to 13.3 % at ss), and the ring
  alone still reads about 21 % at ss in the earlier band, so it rests on the band that N = 16 lands in.

Cost of the loop model
  The bench took 33 CPU-minutes a corner. Five measured bands a vint with a fit of the period linear in the
  band code (worst residual 0.59 to 0.66 %), K_f at three N, one supply deck fewer and KLU bring it to 350 to
  470 CPU-s on this machine. Tried and not kept:

  - a 3 ps step in the pulse decks, which aborted at ff with too small a step at vring;
  - a 4 ps step, which moved the 20 ps dn shift at vint 0.20 V by -0.35 ps, and 5 ps, which aborted at tt;
  - events 2.1 ns apart in place of 2.4, which raised g for the 20 ps up pulse at vint 0.20 V by 8 %;
  - two supply runs serving as each other's reference, which moved the vring pole to 1202 MHz or the replica
    pole to 692 MHz by which step came first;
  - a 1 ns window for the vring step, which read its pole as 1263 MHz against 1455 MHz.

  Seen in ``loop_model`` at tt, ss and ff (``signoff sim``) and in hand decks of its runs.

vint outside its range while locked
  A 25 % reference step left the loop locked while vint ran past 0.45 V, and the model's range assertion fired
  3,815 times, because vlow and vhigh were ignored while locked and only three windows fell outside. Lock is
  now also lost when vlow or vhigh holds for four cycles, which restarts the search in another band. Seen in
  ``logic_bench`` case ``reference_step_25pct``.

A 1 % reference step does not set lost (listed miss)
  The loop tracks a 1 % step with a peak error of about 100 ps, and at most one 64-cycle window reads outside,
  so neither loss rule fires and the case misses. The case asks for a loss that the reviewed loss rules
  (a count off by two, four windows outside) exclude for a step the loop can follow. We keep the rules: the
  loop follows the step without slipping a cycle, the ring stays at N times the new reference, and a band
  search there would stop the clock for nothing. The case stays in as a listed miss, printed apart from the
  failures, and the case ``reference_follow_1pct`` asks for the wanted behaviour. Seen in ``logic_bench``.

Jitter and supply
-----------------

Supply pushing at the top of the vint range, attempt 1 at ``supply_jitter`` (fixed)
  A 10 mV supply step in the 5 GHz band lowered the ring frequency at vint 0.45 V, settling over about 5 ns
  to -1.49 per volt at ss and -0.36 at tt, against +0.08 at vint 0.20 V. The replica's drain sat 2 kohm above
  vrep, which put it 84 mV above vring at ss (0.529 against 0.445 V). The replica then had 0.136 V of
  headroom against the tail's 0.22 V, sat in triode, and the loop overcorrected every supply change. Twice
  the tail and replica width made it worse (-1.3 per volt). The replica's drain is now vrep itself, and the
  amplifier's vint side is three times its vrep side, so vrep sits about 40 mV under vint and the replica
  never has less headroom than the tail. The offset sink grew from 16 to 26 fins to keep the tuning. The
  settled pushing then read +0.05 to +0.11 per volt at vint 0.20, 0.325 and 0.45 V at the three corners in
  those hand runs. The budget's own supply steps in the clean-clone CI run read 0.015 to 0.146 per volt, the
  largest at ss and vint 0.20 V, where the pushing from 1 to 20 MHz reaches 0.166 per volt against the plan's
  0.13, while ``supply_jitter`` reads 8.16 ps against 16 ps. Seen in hand runs of the oscillator deck of
  ``loop_model`` with a supply step, and in ``loop_model`` at the three corners.

Replica loop ringing after the drain change
  ``lock_corner`` stopped at tt and ff with "the ring moves from 5.0013 to 4.9985 GHz before the release".
  With the replica's drain on vrep the replica pole rose to 742 MHz at tt and 2.07 GHz at ff, and the tail
  current overshot a 5 mV vint step by 21 and 33 %. Ccomp went from 0.5 to 1 pF, which gives 7 and 16 % and
  poles of 358, 143 and 766 MHz at tt, ss and ff. The replica loop then takes about 2 ns to recover from the
  ring's start in ``lock_corner`` (released at 4 ns now, against 3 ns). Seen in ``lock_corner`` at tt and ff
  and in hand runs of a vint step.

Tail noise from the bias core, attempt 1 at ``jitter`` (not kept)
  The first budget at ss read 8.48 ps rms, 8.43 ps of it from the tail current (1.2e-19 A^2/Hz, flat to
  100 MHz). A per-device breakdown at tt put about 80 % of the tail noise in the constant-gm core, which
  reaches the tail through the offset sink and the 48 times mirror. An RC filter on the sink's gate, fed from
  ncore, cut it to 3.85 ps with 25 kohm and 2 pF (a noiseless gate gives a floor of 3.39 ps, the replica, Rv
  and the sink's own devices), while 500 kohm and 1 pF left the resistor's own noise at 7.6e-20 A^2/Hz at
  1 MHz. On ncore the filter drew the core down at power-up, and the whole top's 15 ns power-up at tt left the
  core off. Seen in hand runs of ``bench/loop_noise.py`` through ``model/budget.py`` at ss and in
  ``closed_loop`` at tt.

Tail noise from the bias core, attempt 2 at ``jitter`` (not kept)
  The filter then hung on its own copy of the core's diode at eight times the core's current, with
  12.5 kohm and 4 pF (3 MHz). ``loop_model`` read 3.99 ps at ss, and from a power-up of the bias alone the sink
  gate settled within 1 % in 263, 373 and 169 ns at tt, ss and ff, against the 410 ns of bias settling. But
  the whole transistor loop at tt then settled at -9.66 ps against 5 ps, with a model step error of 39.6 %
  against 20 %, and the release run read the ring 0.13 % slower than the preset search. The same bench without
  the filter read -2.71 ps and 11.1 %, with the preset within 0.003 %. With 0.5 pF of Ccomp it read -9.64 ps
  and 39.7 %, and with the supplies on from the start -10.63 ps and 44.3 %. Every one of these runs started
  the bias at its operating point. The cause was not found, so the filter was taken out and ``jitter`` stays
  open. Seen in ``closed_loop`` at tt (``signoff sim``, four runs) and ``loop_model`` at the three
  corners.

Tail noise and supply pushing from the bias core, attempt 3 at ``jitter`` (met)
  A ``.noise`` breakdown by device of the tail deck at ss and the N = 16 lock point put 82 to 89 % of the
  tail noise (1.2e-19 A^2/Hz from 100 kHz to 100 MHz) in the core's devices and Rs. The same core set the
  supply pushing at the low end of vint. Its current rose 0.26 per volt with vdd and its PMOS mirror's output
  0.41, because the drains of Nmc4 and Nmc2 follow vdd, so the offset sink moved 0.40 per volt at ss. At vint
  0.20 V the sink carries about half of the replica current, which gave the tail 0.27 per volt there with
  vring held. Longer stacks of one flavour did not help (five PMOS 0.41, three NMOS 0.40). The core is now 16
  times wider at 16 times the current (40 uA, Rs 1.53 kohm), which cuts its relative noise by 4 in amplitude,
  and every stack of the core and of the mirrors from it ends in an slvt device at its drain, which holds the
  devices below it, and the PMOS stacks start with rvt, which deepens that effect. The sink then moves 0.09, 0.18 and
  0.05 per volt at tt, ss and ff, its current and the pump bias currents stay within 6 % of the old design,
  and the tail noise at ss reads 2.5e-20 A^2/Hz at 10 MHz. The bias alone starts from a supply ramp within
  20 ns at tt, ss, ff and tt at -40 C. ``loop_model`` then read 3.86, 4.03 and 3.53 ps of jitter, and the
  pushing from 1 to 20 MHz at vint 0.20 V reads 0.063, 0.109 and 0.050 per volt, under 0.13. The whole loop
  at tt settled at -3.00 ps with an 11.0 % model step error, and ``lock_corner`` at 1.56, 2.68 and 1.48 ps.
  The tail current at the lock point fell by 0.3 to 1.4 %, which moved the N = 16 band at ff from 13 to 14,
  and there a 20 ps up pulse at vint 0.20 V moves the ring 9 % less than before, so ``prop_linearity`` reads
  16.5 % at ff (7.3 and 5.2 % at tt and ss). Seen in hand ``.noise`` and ``op`` decks of the tail at the three
  corners, a start-up transient of the bias, and ``loop_model``, ``closed_loop`` and ``lock_corner``
  (``signoff sim``).

Bias start in the whole loop
  In a 40 ns power-up run of the whole top at tt the bias took about 15 ns to bring vtail down, since the
  amplifier slews its 1 pF, and vtail still crept by 0.6 mV from 20 to 39 ns. ``closed_loop`` now starts every
  node of the bias at its operating point at the preset vint, from an ``op`` of the bias alone, as it presets
  vint on Cint. Seen in a hand run of the release deck of ``closed_loop`` at tt.

Supply pushing read by a fitted model
  A first-order model fitted to each supply step, K(t) = k_dc + (k_fast - k_dc) exp(-t/tau), found no time
  constant at ff, where the frequency jumps by 0.6 per volt and falls through -0.2 before it settles, and a
  sum of two exponentials ran into its bounds with terms of opposite sign up to 6 per volt. The pushing now
  comes from the step response itself, K(jw) = k_dc + jw times the integral of (K(t) - k_dc) exp(-jwt), over
  the periods from the step on. It agrees with the two-tone supply sine within 4 % at 125 and 250 MHz at the
  three corners. Seen in ``loop_model`` at ff and in reads of its supply runs at the three corners.

CPU of the jitter and supply benches (open)
  The four benches behind the budget took 369 to 417 CPU-s a corner in the clean-clone CI run, against 300.
  Their slow start is not the bias: the starting operating point already holds the bias and its replica at
  their values. What settles for about 3 ns at ss are the band plates, the restorer inputs and the pump's
  dummy follower, with time constants near 0.6 ns. The ISF run and the N = 16 supply case now go on from one
  2.6 ns run at that lock point, and the ISF reads one cycle of window after each kick in place of 1.5. That
  took 8 to 13 % of the ngspice iterations off the four benches (ring_noise 20 to 34 %, supply_push 5 to 6 %),
  with the jitter and supply figures within 3 %. The ring's flicker rate moved by -33 to +22 %, as it does
  when only the kick phases move: at tt it read 2.1, 2.3 and 4.1e-12 with the kicks shifted by 0, 0.025 and
  0.5 cycles. What did not help:

  - The other four supply cases started from settle runs of their own. A gear run at 6 ps took 3,224
    iterations for 3 ns against about 4,450 in the case itself, and the case then needs 0.4 ns to take up the
    change of step, which leaves 6 % of a case.
  - Cases started from the N = 16 state with their own band or vint. The frequency was 0.9 % off at n13 and
    far more at vint 0.20 V, and settled no sooner than from full swing.
  - 67 steps a period in the slower cases (3.67 ps at n13). n13 stopped on a too small step at ff 0.8 ns in.
  - The reference windows 0.5 ns earlier. K moved by up to 0.012 per volt, 29 % of vint_high at ss.
  - Eight noise bias points in place of 16. The flicker rate moved by -25 to +50 %.

  The tap delay pushing is read from crossings between samples, and a restart on another grid of the same
  step moved it by 23 % at ss. The settle run therefore stops on the 3 ps grid. In the next clean-clone CI
  run, with the bias core changed as well, the four benches took 351 to 367 CPU-s a corner, still over 300,
  against 264 s at ss in a ``loop_model`` run on a machine otherwise idle before these cuts. The ISF run's stop
  fell between grid points at tt after the bias change and ended the run with "timestep too small" on its last
  step, so the stop is now rounded up onto the 1 ps grid. Seen in hand runs of ``loop_model``'s budget at the
  three corners, its ISF deck at tt with four sets of options and the rounded stop, and the clean-clone CI run.

  The noise decks now run only at ss, where the jitter rows are set, and tt and ff run the supply pushing with
  its settle run. Those decks took 210 and 234 CPU-s at tt and ff in the clean-clone CI run, so the budget is
  over 300 CPU-s only at ss (379 s there). Seen in ``signoff sim`` runs of ``loop_model`` at tt and ss, whose
  figures matched the CI run's, and in the deck logs of the CI run.

Proportional path
-----------------

Each of these was seen in development runs of ``phase_hit`` or of hand decks of the detector and pumps with
vring held by a source.

Coarser steps in the short benches
  A 3 ps step in ``phase_hit`` moved the hit at ff by 0.15 ps, where the ring runs at 7.5 GHz with under 50
  steps a cycle, and a 3 ps step in ``pfd_pump`` moved the spur by 0.5 dB and turned the static offset's sign
  at tt. Both keep 2 ps. Seen in hand copies of the two benches.

Phase hit at zero error
  One detector event at zero phase error moved the ring by -1.69 ps at tt, and 20 ps of skew moved it by
  -6.6 ps up and +2.95 ps down. The landed pump's dummy node lagged vring behind a 100 ns filter, so charge
  passed between them at every switching edge, and dn outlasted up by 12 ps. The pump was reworked. The sinks
  are now set by a replica of one up unit held at vring, so the halves match at the working vring with the
  headroom droop included. Each switch gate has its own two-stage driver, gated by ``en``, with the same
  number of stages from the detector output as the matching switch of ``pump_int``. The dummy follower is a
  two-stage amplifier with a 200 uA output behind a 0.2 ns mean filter. Seen in ``phase_hit`` at tt.

Crossings reversed by single-stage drivers
  With one inverting stage in front of each switch the n-pair crossed at 0.2 to 0.3 V and ``source_n`` dipped
  to 0.19 V, because the inversion reversed the detector's make-before-break skew. Two stages fixed it.
  Seen at tt.

Follower without headroom at ss
  At vring = 0.55 V and ss the dummy sat 20 mV low and each event moved 11.7 fC, because the follower's input
  pair had only 0.06 V across it. Wider low-threshold loads fixed it. Seen at ss.

Replica latched off at start
  With ``vcas`` starting high the replica and the sinks stayed off and the dummy stuck at 0.69 V. A 5 uA leg
  from nbias now keeps a current in the level diode. Seen in a supply-ramp run at tt.

Slow gate lines
  Gate lines that start at vdd took about 8 ns to settle behind one-fin switches and up to 1.6 pF. They now
  sit behind slvt switches of 2 to 48 fins with bypass capacitors of 100 fF and less, fed from a one-unit
  diode with a pull-down that drains ``pref`` when it starts high. ``en`` no longer collapses them, so they do
  not move when the pump is enabled. Seen in supply-ramp runs at tt.

ss hit from a lagging dummy
  At ss the event moved the ring by +1.1 ps because the dummy was still 28 mV below vring 2 ns after the
  start. A 0.2 ns mean filter and a first event at 3 ns in the bench fixed it. Seen in ``phase_hit`` at ss.

Reset width
  The reset chain's stacked devices are now single 2-fin devices. ``pfd_pump`` reads a reset width of 33, 44
  and 25 ps at tt, ss and ff (from 45 and 59.6 ps at tt and ss). ``phase_hit`` reads a mean up and dn pulse
  width of 38, 50.3 and 31 ps at zero error.
  Every switch still turns fully on. Seen in ``pfd_pump`` and ``phase_hit`` at the three corners.

Shared vint source stopped phase_hit
  At tt and ff the bench stopped with "timestep too small" at the branch of the source that sets vint for the
  bias of both slices, 3.2 ns after the first event. Each bias now reads that source through 1 kohm. Seen in
  ``phase_hit`` at tt and ff.

Spur window past the end of the run
  ``pfd_pump`` took 24 ring crossings after the event for the spur. At ss the ring runs at 3.09 GHz in band
  16, so the last crossings fell after the end of the transient and the measure failed. The count now follows
  the ring's frequency and spans one reference period. Seen in ``pfd_pump`` at ss.

Spur at both vint ends over the CPU budget
  The spur was read at vint = 0.325 V only. Reading it at 0.20 and 0.45 V takes a quiet run, a pulse run and a
  gain run at each end, which would have added about 90 CPU-s a corner to ``pfd_pump`` (107 s at tt in the last
  clean-clone CI run, 60 s allowed). The two static pumps of the match sweeps sat in every transient and took
  about 45 % of it: a 1.5 ns pulse run at tt took 17.8 CPU-s with them and 9.8 s without. The static pumps and
  their sweeps now form the DC bench ``pump_match``, which reads the proportional pump's idle current from an
  idle sweep in place of the transient, and ``pfd_pump`` runs both ends without them. Seen in hand runs of the
  pulse run at tt.

Half currents lost after reset
  The first run of the two-end deck read a settled current of zero for both halves of the integral pump, and
  every half-current measure failed. ``reset`` drops the save list, so the switch currents named before the
  first run were no longer saved. The deck now names them after the pulse run's ``reset``. Seen in
  ``pfd_pump`` at tt.

Ring gain read on the next cycle
  K_v at vint = 0.20 V read 1.49 GHz/V at tt, against about 7 GHz/V from the band table. The gain run's first
  rise came at 197.7 ps, just before its 0.2 ns window, so it read the next cycle, while the ring's period still
  grows by about 8 ps a cycle there (313.2 and then 320.9 ps at 0.20 V). The gain run now reads the cycle of the
  quiet run, at the same 2 ps step, and gives 7.36 GHz/V. Seen in ``pfd_pump`` at tt and in a hand run of the
  ring at 0.20 and 0.2125 V.

Reset width with the sense taps (open after the merge)
  The integral pump's halves overlap for 34.1, 46.5 and 25.6 ps at tt, ss and ff. With the detector's sense
  taps for the lock detector merged in, they overlapped for 50.96 ps at ss, against 50 ps. The taps' inverters
  load qn_ref and qn_fb, which also drive the reset request, and the reset delay grew from 28.6 to 30.4 ps at
  ss. A shorter overlap raises the gain of short proportional pulses and with it the spread that
  ``prop_linearity`` reads, which was 7.28 % at tt before the taps and 8.20 % with them. Two changes of the
  reset group were tried, neither is kept:

  - Attempt 1: the three asserting devices of the delay chain at 3 fins in place of 2. With the taps the
    overlap read 48.4 ps at ss and ``prop_linearity`` 9.93 % at tt.
  - Attempt 2: the same and the reset request's pmos stack at 3 fins. With the taps the overlap read 32.4,
    44.0 and 23.9 ps, and both halves still reached their settled 20 uA for about 20 ps at ff. Without the
    taps it read 29.6, 40.3 and 21.8 ps and ``prop_linearity`` 11.41 % at tt. The 20 ps pulse gain in
    ``phase_hit`` rose by 11 % at ss, and its hit moved from 0.13 to 0.21 ps (0.11 to 0.16 ps with the taps)
    against 0.5 ps.

  ``pump_match`` has no detector and does not move with either. Each change trades the locked linearity row at
  tt for the reset width, so the choice stays with the detector's owner. Seen in ``pfd_pump``, ``phase_hit``
  and ``loop_model`` at tt on this branch and on copies of it with the sense-tap change.

Proportional gain below the design (open)
  A one-sided pulse moves the ring by 0.15 to 0.21 of its width against a designed 0.25, and up and down
  differ by up to 34 % at ff. Most of the loss is the dummy dipping while the idle half keeps flowing into it,
  then sharing charge when that half joins vring. A 1.5 pF dummy and a stronger follower recovered part of it.
  Seen in ``phase_hit`` at tt, ss and ff.

Ring and bias
-------------

Temperature left at 25 C in the drift runs
  ``option temp`` set before ``reset`` ran the drift points at 25 C, because reset restores the deck's
  temperature. The option now follows the reset, and every drift run reads a thermometer resistor and stops
  with an error when it does not read the temperature asked for. Seen in hand copies of ``ring_bands`` at tt.

Restorer coupling corner too close to the ring frequency
  At ff in band 0 the taps read 71 and 18 % duty and p0 read 5.58 GHz instead of 2.87 GHz. The feedback
  resistor and coupling capacitor (40 kohm, 4 fF) put their corner near the ring frequency. They are now
  75 kohm and 8 fF. Seen in development runs of the ring and bias at ff.

Floating band plates
  Band 15 came out 2.5 % slower than band 14 at vint = 0.20 V (tt). Open plates sat at 0 V, swung below
  ground and turned their switches on. Resistors to vdd injected charge at each band change, so the plates
  now have resistors to vss and the switches are rvt. Seen in ``ring_bands`` at tt.

Time-step collapse at ff
  With a maximum step of 4 ps or more, runs at ff stopped with "timestep too small", and the operating point
  sometimes turned to NaN. Every ring bench now uses a 3 ps limit, initial conditions on all eight ring nodes
  and 10 Gohm shunts. The root cause was not found. Seen in ``ring_bands`` at ff.

Start-up device stuck on
  The reference ran at 34 uA because the rvt pull-up of the start-up circuit overpowered its sense device.
  The pull-up is now a stack of six rvt devices and the sense device is slvt with 8 fins. Seen in operating
  points of the bias.

Reference spread and supply sensitivity
  A strong-inversion core gave 9.7 to 16.2 uA over corners, and K_vdd/f at ss was 0.172 per volt. A
  weak-inversion core with 4x mirrors gives 10.1 to 10.7 uA. A wider tail, a 2 kohm lift of the replica
  drain and stacked core devices bring K_vdd/f to 0.033 per volt at ss. Seen in ``ring_bands`` at ss.

Replica amplifier headroom and peaking
  The replica node stuck at 0.05 V at vint = 0.20 V because the amplifier's diode load starved its input pair,
  so the amplifier now drives an NMOS into a PMOS diode that sets vtail. The loop then peaked by 6.4 dB at
  ff, and with the diode doubled and the vtail capacitor removed it peaks by 3 dB. Seen in AC runs of the bias.

Bench slips in the ngspice control language
  ``reset`` discards earlier ``alter`` commands, a ``let`` made before a new ``tran`` is lost with that plot,
  ``>`` inside ``let`` redirects to a file, and ``vector(n)`` counts from 0. Each gave wrong figures in
  ``ring_bands``, ``duty_path`` or ``lock_window`` at tt until the decks were changed to avoid it.

3.125 GHz out of reach at ff, 125 C and 0.735 V (fixed)
  ``ring_bands`` read the range with vint at 0.20 and 0.45 V, outside the vlow and vhigh thresholds that the
  logic keeps, and only at the three corners. At ff, 125 C and 0.735 V the vlow threshold sits at 0.2236 V, and
  band 0 ran at 3.19 GHz with vint there (3.06 GHz at 0.20 V), so N = 10 could not lock. The threshold rises with
  the supply, from 0.2103 V at 0.665 V, while the ring's frequency at a given vint barely moves. Hand runs of an
  ``op`` of the lock detector's reference network and of the bias, ring and idle proportional pump in band 0,
  schematic.

  ``ring_bands`` now sweeps at the thresholds that the lock detector's references give at the corner, and the
  row ``range_low_hot`` runs it at ff, 125 C and 0.735 V. On the earlier ring it read 3.204 GHz there. With the
  whole lock detector in the bench the transients found no operating point in its latches, and with its supply
  held at 0 V outside a sweep for the thresholds each transient still took three times its CPU (12.6 against 4.0
  s for one 2.8 ns run in a hand run at tt), which put the clean-clone CI run at 217.4 CPU-minutes. The
  reference network is now a subcircuit of its own, ``lock_reference``, which the lock detector instantiates and
  the bench uses alone, and ``lock_window`` seeds it on a random stream of its own. The band unit went from 3 to
  3.3 fF, with the switches from 9 to 10 fins a unit, which lowers the bottom of the range and leaves the top:
  band 0 then runs at 3.031 GHz there and band 31 at 7.01 GHz at ss. Hand runs at the 27 crossings of tt, ss and
  ff with 0.665, 0.70 and 0.735 V and -40, 25 and 125 C put band 0 at the vlow threshold at 3.037 GHz at most
  (ff, 125 C, 0.735 V) and band 31 at the vhigh threshold at 7.02 GHz at least (ss, 125 C, 0.665 V). The lock
  bands of N = 16 moved from 22, 27 and 14 to 23, 28 and 15 at tt, ss and ff, so ``make model-params`` and
  ``make pump-table`` were rerun, and ``loop_model``'s guess of the band periods was raised to match. ``signoff
  sim`` runs of ``ring_bands`` at each corner.

Output path
-----------

Duty trim range of only 1 %
  The series switch, not the bank, set the current, and the slow node carried about 0.5 fF. A loaded slow node,
  a larger switch and a weaker bank give 15 % either side at 5 GHz (tt). Seen in development runs of the dcc.

Path delay mismatch of 0.6 ps sigma
  Small restore and switch devices, unbalanced slow edges and a two-high buffer driver gave about 0.6 ps sigma
  over 40 seeds. A predriver, larger devices, a cross-coupled pair that averages the two paths and a four-high
  driver bring it to 0.17 to 0.26 ps. Seen in 40-seed runs at tt and ss.

Trim step spread over corners
  An ideal slow-node capacitor, scaled with cap_scale on top of the transistor corner, spread the trim step
  from 0.25 % (ff) to 0.8 % (ss) and cut the 3.125 GHz range at ff to 5.3 %. MOS capacitors and a
  half-strength bank fixed it. Seen in development runs at all three corners.

Lock detector
-------------

Simulation cost of a 64-cycle window
  One 64-cycle window took 10.5 minutes at a 2 ps step, and larger steps stopped with "timestep too small"
  because bare inverter outputs switched in under a picosecond. 1 fF on those outputs, abstol = 1e-9 and a
  4 ps step fixed the step collapse. The bench compresses each window to 8 cycles with eight times the
  pulse widths, which leaves the same charge on the capacitors. Seen in ``lock_window`` at tt.

Metastable latches at the operating point
  The operating point put the comparators' latches at their metastable point (q = qb = 0.34 V at tt), and the
  window comparators sat metastable during clear. The bench sets initial conditions on the latches, and the
  comparators' clock is gated by clear. Seen in ``lock_window`` at tt.

Hysteresis of the window
  inside stayed high at -4.5 ps because the set-reset latch loaded the comparator outputs unequally. Buffer
  inverters now sit before the latch. Seen in ``lock_window`` at tt.

Window lost to mismatch
  With seeded threshold mismatch on the sinks (20 mV per fin, scaled by fin count) one run at tt moved the
  window edges to -6.6 and -0.7 ps, so inside never rose. The sinks integrate the 40 ps common width, and
  nothing cancels their mismatch. The cell was redesigned, see the attempts below.

Detector view off the phase error
  In the review's hand run of the settled loop the detector read -10.2 ps at tt, -14.6 ps at ss and -7.6 ps
  at ff over a 64-cycle window, while the error at the pins was -1.4 ps, so inside never rose. It integrated
  the pfd's up and dn drivers, which are skewed on purpose for the pumps' switch pairs (32.8 and 43.0 ps wide
  at half supply at tt). The pfd now has balanced sense taps from its set stages, identical on both sides and
  ended by the same reset, and the lock detector takes those. With 2-fin taps ``pfd_pump`` at tt read a reset
  width of 36.8 ps against 33.6 ps before and a static offset of -0.47 ps against -0.27 ps, and
  ``phase_hit`` at tt read 0.047 ps against 0.010 ps (hand runs before and after the change). 4-fin taps
  raised the reset width to 40.8 ps at tt (``pfd_pump``, hand run), which at ss would come close to the
  planned 50 ps, so the taps stay at 2 fins.

The rows ``lock_window_high`` and ``lock_window_low`` (3 sigma over ten seeds within 5 ps) took the attempts
below. The runs of attempts 1 to 3 are hand runs of the walking ``bench/lock_window.py`` or of its deck with
one nominal copy, and those of attempt 4 are ``signoff sim`` runs of the compressed-window bench.

Attempt 1: chopped integrator, reference on each comparison's pair
  Each comparison had its own capacitor pair, two chopped units and a reference unit, as planned. The
  difference leaked 3.2 % a reference cycle at tt (0.9 % with no pulses), and the cell took 105 uW. Off lvt
  switches across the pair (a shorting switch, the resets to the common node and the off swap gates) and the
  units' tails, which meet one capacitor in phase 0 and the other in phase 1, act as a resistor between the
  two. The reference charge, added at the start of the window, would keep 13 % of its value by the decision
  at that leak, which ties the window to the ratio of parasitic to integrating capacitance. The shorting
  switch went (the common reset node already zeroes the pair), the switches on the pair became rvt, both
  comparisons now share one signal pair and one pair of units, and the reference sits on its own pair that
  nothing switches. Seen in one-copy runs at tt.

Attempt 2: reference pair on ground
  With four-input comparators (the signal pair against the reference pair) neither comparator changed state
  over a walk of the signal from 17 mV inside to 17 mV outside its edge. Source and sink mismatch had moved the
  signal pair's common mode 23 mV below the reference pair's, and the two input pairs then weigh their
  differences with different gm. A capacitive divider now senses the signal pair's common mode, and the
  reference capacitors hang on it. Seen in ``lock_window`` at tt with two seeds.

Attempt 3: reference pair on the sensed common mode (best, rows missed)
  The cell as it stands. Over ten seeds the upper and lower edges read at 3 sigma:

  ====== ============== ================ ============== ============= ======== ==========
  corner upper (ps)     lower (ps)       nominal (ps)   sigma (ps)    leak     gain
  ====== ============== ================ ============== ============= ======== ==========
  tt     8.90           -8.83            4.44, -4.15    1.82, 1.18    2.8 %    14.4 mV/ps
  ss     7.72           -8.36            4.59, -4.41    1.26, 1.12    2.0 %    9.4 mV/ps
  ff     13.02          -12.04           5.94, -5.99    2.68, 1.68    4.5 %    18.7 mV/ps
  ====== ============== ================ ============== ============= ======== ==========

  The leak of 2 to 4.5 % a cycle weights a 63-pulse window to about half and ties the window to the ratio of
  parasitic to integrating capacitance, so the nominal window moves from 4.4 to 6.0 ps over the corners. The
  comparators' decision levels spread by tens of mV between seeds, far more than the 48-fin input pairs'
  threshold mismatch, and fall into two groups (seeds 2, 5, 7 and 9 near zero, the others 15 to 95 mV inside)
  at every corner; the cause is not found. The offsets a pulse that no chop cancels (taps and multiplexer)
  reach 0.2 to 0.4 mV, about 0.5 ps. The bench extrapolates a leak that grows with the signal: at tt the same
  cell read a nominal window of 3.74 and -3.54 ps with shorter walks, so the computed edges carry about 0.9 ps
  of method error. A square wave of phase error with a 5 ps mean dropped inside at tt but kept it high at ss
  and ff. Seen in ``lock_window`` (hand runs; tt and ff with 25 ps tap edges, ss with 15 ps, where tt read
  8.84 and -8.42 ps).

Attempt 4: floating reference pairs and two-input comparators (best, rows missed)
  Each comparator now sees the signal pair through its own pair of floating capacitors (hi over sig_p and
  sig_n for the upper edge, lo for the lower one), charged for one clk period by a 1-fin reference unit, so
  both of its inputs sit at the signal pair's common mode and it is an ordinary two-input StrongARM. The
  cm_sense divider went. The first sizing (2-fin reference units, 72 fF) read a nominal window of 11.1 ps
  on the compressed window at tt, and 29.5 ps once the loss at each clock edge was weighted in, so the
  units went to 1 fin and the capacitors to 280 fF. A self-cascode (4-fin last device in every unit stack)
  was tried against the leak and doubled it, because the short top device lowers the units' output
  resistance, and it was taken out. The figures below are for the cell as it stands.

  .. list-table::
     :header-rows: 1

     * - corner
       - nominal
       - upper edge, 3 sigma and inner
       - lower edge, 3 sigma and inner
       - square
       - CPU
     * - tt
       - 3.69 / -3.69 ps
       - 8.19 / 0.32 ps
       - -7.38 / -0.76 ps
       - 0
       - 337 s
     * - ss
       - 3.35 / -3.35 ps
       - 7.03 / -0.60 ps
       - -7.33 / 0.95 ps
       - 0
       - 331 s
     * - ff
       - 7.54 / -7.54 ps
       - 15.30 / 1.14 ps
       - -13.44 / -2.67 ps
       - 0
       - 340 s

  The spread is still 1.0 to 1.4 ps sigma, with seed 4 worst on both edges at tt (its gain reads 12 % low).
  The signal pair loses 2.7 % (ss) to 4.1 % (tt) of its difference at every falling clock edge, where the
  comparators' 48-fin input pairs kick back through the floating capacitors into the pair (the common mode
  steps 19 mV at each evaluation at tt) and the chop swap moves the bus nodes across. Over 62 edges that
  weights a full window's signal to 0.38 (tt) and 0.50 (ss) of the compressed one, so every offset carried
  by the pulses grows by the same factor against the reference. The next step is a comparator that cannot
  kick back into the pair (a preamplifier, or evaluation only at the end of the window), and bus nodes that
  stay at one capacitor. At ff the pair loses 7.0 % at every edge, which weights a full window to 0.25, so the
  nominal window is twice as wide as at tt and the seeds spread by 2.4 and 1.8 ps sigma. The ff figures came
  only once the window decks ran there and the bench went past three stops at ff, described below. The rows
  come from the bench as committed (4 ps step, ramps of +-2.0 ps, because 1.2 ps missed the lower edge of
  seed 4 at ss). At a 5 ps step and +-1.2 ps, tt read 8.53 and -7.13 ps (nominal 4.02 ps) in 233 CPU-s. Seen in
  ``lock_window`` (``signoff sim``) at tt, ss and ff.

Bench too costly for CI
  The walking bench took 1637 CPU-s at tt. The bench now integrates compressed windows of four pulses (error
  and common width scaled by 63/4), runs each seed once with a first half and a second half of different
  error so that its own gain comes from its trajectory, takes the nominal lines from the square cases, and
  finds each comparator copy's level on a ramp along its input lines. It took 233 CPU-s at tt at a 5 ps step,
  and 320 CPU-s at tt and 308 CPU-s at ss at the 4 ps step that ss and ff need, so it is still above the
  240 CPU-s aimed at. Charge and loss that come with each pulse edge or each clock
  edge are counted four times instead of 63 in a compressed window, so the bench reads the loss at each falling
  edge from the nominal copies and weights the signal with it. It does not weight the pulse-edge offsets, nor
  the reference pair's own change at each edge (0.4 mV of 180 mV at one edge at tt, first sizing). Seen in
  ``lock_window`` at tt and ss.

Comparators at a faster clock
  The bench first walked the signal through the comparators' levels at a 400 ps clock to save time. There the
  comparators never changed state, and the integrator gave 0.22 mV/ps and 0.9 mV a pulse against 0.52 mV/ps
  and no offset at the reference period. The walks now run at the reference period. Seen in ``lock_window``
  at tt with two seeds.

Step collapse at ff on the first pulse
  At ff every deck stopped with "timestep too small" at 0.641 ns, where the first tap pulses end. The bench's
  tap drive now has 25 ps edges instead of 15 ps; a 2 ps step also passed but costs 1.6 times the CPU. Seen in
  ``lock_window`` at ff and in short one-copy runs.

Cost of the seeded bench
  Each corner takes 1350 to 1770 CPU-seconds (ten seeds and the nominal copy, 40 cycles each at a 4 ps step,
  about 12 minutes on three cores), against 240 CPU-seconds planned. The walks at the reference period set
  it. Seen in ``lock_window`` at the three corners.

Walks too short for the spread
  With walks over 5 ps of mean error, 4 of 10 seeds at tt never crossed one of their comparator levels, and
  the bench stopped. The walks now cover 8 ps in 16 cycles. Seen in ``lock_window`` at tt.

Window decks at ff
  Every window deck of ``lock_window`` stopped at ff on a too-small step where the first tap pulses ended,
  with trouble at the tap inverters' outputs. Those drove only the lock detector's pass gates, while in the pfd
  the same inverters also drive the first output stages. With a 4-fin inverter and 1 fF behind each tap
  inverter the decks run at ff, and tt reads the same edges as before (8.19 and -7.38 ps). inside then fell at
  ff for the zero-mean square wave of +6 and -6 ps, which the bench checked before anything else and took as a
  broken bench, so ff had no figures. The bench now prints that case as ``zero_mean_inside`` and goes on. Seen
  in ``lock_window`` at ff and tt (``signoff sim``).

vhigh beyond the bench's vint span at ff
  The bench then stopped at ff because the vhigh decisions did not bracket a level. vint stepped from 0.420 to
  0.436 V over the evaluations read, and vhigh never rose. ref_high sits at 0.439 V at ff against 0.431 V at
  tt and 0.421 V at ss (hand operating points of the reference alone). The span now runs to 0.45 V in 6 mV
  steps, and vhigh reads 0.441 V at ff, 0.429 V at tt and 0.423 V at ss. Seen in ``lock_window`` at ff
  (``signoff sim``).

Ramp deck at ff
  The comparator ramps then stopped at ff on a too-small step at 16.6 ps, at node an of the nominal upper
  comparator. A ramp's comparator evaluates from the start of the run, and the operating point left its
  cross-coupled pair balanced. Each pair now starts on the side of its output. The ramp deck then ran at ff
  in 79 s (hand run of the bench's deck), and tt reads the same seed edges as before to 1e-4 ps. Seen in
  ``lock_window`` at ff and tt (``signoff sim``).

Zero-mean window lost at ff (open)
  At ff inside falls for the compressed square wave of +6 then -6 ps, whose mean is zero
  (``zero_mean_inside`` 0, row ``lock_window_zero_mean``), while tt and ss keep it high. The upper comparator
  holds and the lower one decides outside, with the signal pair at -46.1 mV against -20.3 mV at tt. The pair's
  difference decays by 29.8 % a compressed cycle at ff against 17.9 % at tt (the leak fitted to the square
  cases), with 7.0 % against 4.1 % lost at each falling clock edge, so the later half weighs more. Weighted by
  that leak, the four pulses equal a constant -2.04 ps, beyond the compressed lower edge at -1.87 ps (tt -1.17
  against -1.40 ps). A full 64-cycle window was not run, so it is not known whether it loses inside too. No fix
  yet. Seen in ``lock_window`` at ff, tt and ss (``signoff sim``).

Behavioural loop
----------------

Tail error at a 2 ps step
  The behavioural detector's bridges see an edge only at the next time point, so at a 2 ps step the settled
  error read 1.0 to 1.4 ps above the linear model. A 0.5 ps step brings it within 0.4 ps. Seen in
  ``loop_behavioural`` runs by hand.

Divider and detector
--------------------

No operating point with the prescaler
  The TSPC prescaler's dynamic nodes float at DC, so node ``a`` settled at 0.42 V and the counter's
  flip-flops were clocked from mid-rail. The divider benches start from ``uic``. Seen in development runs at tt.

Time-step collapse in the divider
  Runs stopped with "timestep too small" at maximum steps of about 3.7 ps and above, at ff also at 2.9 ps, and
  once at exactly 2 ps on a source breakpoint. The ``divider`` bench caps the step at 1.9 ps and delays the
  first clock edge by half a period. Seen in ``divider`` at ss and ff.

Count slips at low frequency
  With the own TSPC counter the periods at a 2 GHz ring (1 GHz at ``in``, tt) came out 16, 10, 14 instead of
  16, 10, 11. A floating first-stage node was coupled up by a rising gate input and flipped the output
  mid-cycle. Every flip-flop now has a keeper on its second-stage node, and the code input sits next to the
  floating node in each stack. Seen in a count testbench at tt.

Release read from the start-up kick
  ``fb_release_cycles`` read 16.8 instead of 13.8 because the driver of rstb kicks it to about half supply at
  the ``uic`` start, and the lighter own counter took that as a release. Larger rstb pull-downs hold the kick
  to 0.31 V at tt. Seen in ``divider`` at tt.

Detector reset pulse
  With the own set stages the reset pulse came out at 18 ps (tt), since they reset much faster than the kit
  flip-flop. One-fin reset devices and stacked devices on the asserting edges of the chain give 45 ps at tt,
  but 59.6 ps at ss, above the planned 50 ps. This is open and listed. Seen in ``pfd_pump`` at the three
  corners.

Proportional gain a fifth of the expected
  20 ps of skew moved 4 fC into vring instead of 9.6 fC, because the pump's dummy node floated away from vring
  and charge passed between them at each edge. A follower amplifier on the dummy node, a 1 pF dummy capacitor
  and skewed detector drivers give 457 uA per ps at vring = 0.45 V (tt). Seen in development runs of the pumps.

Dummy follower offset of the integral pump
  A five-transistor amplifier held the dummy node 14 to 20 mV from vint, because of drain-induced barrier
  lowering on unequal drains. A symmetric amplifier with diode-loaded drains holds it within 3.5 mV. Seen in
  ``pfd_pump`` at tt.
