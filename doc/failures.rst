Design failures
===============

Each entry gives the symptom, its cause, the fix and the run that showed it. Runs are named by bench and
corner. Attempts at a row that is still missed are numbered, so that three recorded attempts can be shown.

Closed loop
-----------

The row ``lock_typical`` is not met yet. These are its recorded attempts, all at tt with
``bench/closed_loop.py`` run by hand.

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
  10 to 16 minutes a corner to about 4, and the counter's operating point with rstb low now converges. The
  whole loop has not been run with them yet.

Ring and bias
-------------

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
  4 ps step fixed the step collapse. The bench compresses each window to 16 cycles with four times the
  pulse widths, which leaves the same charge on the capacitors. Seen in ``lock_window`` at tt.

Metastable latches at the operating point
  The operating point put the comparators' latches at their metastable point (q = qb = 0.34 V at tt), and the
  window comparators sat metastable during clear. The bench sets initial conditions on the latches, and the
  comparators' clock is gated by clear. Seen in ``lock_window`` at tt.

Hysteresis of the window
  inside stayed high at -4.5 ps because the set-reset latch loaded the comparator outputs unequally. Buffer
  inverters now sit before the latch. Seen in ``lock_window`` at tt.

Window lost to mismatch (open)
  With seeded threshold mismatch on the sinks (20 mV per fin, scaled by fin count) one run at tt moved the
  window edges to -6.6 and -0.7 ps, so inside never rose. The sinks integrate the 40 ps common width, and
  nothing cancels their mismatch. This is open, and it stands in the open items.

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
