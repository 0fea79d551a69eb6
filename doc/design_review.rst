Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic against the specification, and
nothing was simulated for it. Each fault below comes with the case that showed it. Cases 1 to 13 come from the
first review and cases 14 to 18 from a second reading of the plan. A status of *covered* means that the named
bench or test runs in CI and shows the fix. *Pending* means that the part is not built yet, and the case stands
in ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The loop was sized on the crossover, but the bandwidth limit is the closed-loop -3 dB point, about 1.45
       times higher. With the allowed gain spread and Cint and the replica gm both 20 % low, the bandwidth
       reached 30.3 MHz. The replica pole was left out.
     - serious
     - Crossover 12.5 MHz with a zero six times lower (18 MHz, 68 deg). K_P/N held to x0.8 to x1.25 and
       K_I/K_P to x0.64 to x1.56. Both poles and the sample delay are in the loop equation.
     - ``loop_model`` rows at every corner and N
     - pending
   * - 2
     - A lock window on the detector's pulse width cannot bound the phase error, because the pulses carry a
       reset width that spreads by more than 5 ps over corners. A per-cycle window also trips on ordinary jitter.
     - serious
     - ``lock_detect`` integrates the phase error over 64 cycles and compares it with a window. Lock needs two
       windows inside, loss of lock four windows outside or a count off by two.
     - ``lock_window`` rows ``lock_window_high`` and ``lock_window_low``, logic bench
     - partly (cell covered without mismatch, logic pending)
   * - 3
     - Counting fb for 32 cycles resolves 3.1 %, coarser than the 6 % top band step, so the search could pick a
       band 9 % away and hunt without end. An end band set cal_fail although 5.0 GHz was reachable.
     - serious
     - The trial compares the arrival of the 32nd fb and reference edges, so the sign is exact. The fine range
       is at least 9 % either side. ``vlow`` and ``vhigh`` move the band by one after the hand-over.
     - ``ring_bands`` (own row ``fine_range``), logic bench
     - partly (ring covered, logic pending)
   * - 4
     - With vint near a rail one half of ``pump_int`` has about 0.1 V across it, and a 10 to 20 % mismatch at
       40 ps of reset gives 4 to 8 ps of static phase error. The range was measured at those ends.
     - serious
     - The usable vint range is 0.20 to 0.45 V, where the halves match within 5 %. Range figures are taken at
       its ends.
     - ``pfd_pump`` (own row ``pump_match``), ``ring_bands``
     - covered
   * - 5
     - The ring nodes swing from 0 to vring but the next stages switch near VDD/2, which gives 5 to 11 % of
       duty error before mismatch and moves with vint.
     - serious
     - An AC-coupled self-biased inverter restores every ring node to full swing.
     - ``ring_bands`` (own row ``tap_duty``)
     - covered
   * - 6
     - The proportional path pushes the ring about 26 % above its lock frequency during a pulse, and no bench
       ran the divider there. A dropped edge makes the loop run away.
     - serious
     - The divider must count correctly to 7 GHz at every corner. The counter is released on a reference edge.
     - ``divider`` (own row ``divider_speed``)
     - covered at the three corners
   * - 7
     - Supply-induced jitter peaks near 0.4 of the crossover, not at the bandwidth, where the ring alone took
       14.3 of the 16 ps.
     - serious
     - K_vdd/f at most 0.13 per volt from 1 to 20 MHz. The supply sweep runs at ten or more points a decade.
     - ``loop_model`` row ``supply_jitter``
     - pending
   * - 8
     - The averaged XOR of I and Q reads the rising-edge spacing plus 180 deg times the duty difference of Q
       and I, which used most of the monitor's budget.
     - serious
     - Quadrature error is defined everywhere as the mean of the rising- and falling-edge spacings less 90 deg,
       which the XOR measures exactly.
     - ``quadrature`` and ``monitor`` benches
     - pending
   * - 9
     - Mean plus three standard deviations of the absolute error is only 2.61 sigma for a zero-mean error, and
       20 seeds can read sigma 1.28 times low.
     - serious
     - A 3 sigma figure is the magnitude of the mean plus three standard deviations of the signed error. We
       design to the limit divided by 1.28.
     - unit test of ``three_sigma`` in ``tests/test_measure.py``
     - covered
   * - 10
     - Two output paths at 0.5 ps sigma each used 3.82 of the 4 deg, leaving nothing for the ring or the load.
     - serious
     - 0.35 ps sigma to the ring taps, 0.3 ps to each dcc and buffer path, 0.15 ps to the load.
     - ``quadrature`` bench
     - pending
   * - 11
     - The duty averagers see 5 GHz rather than 10 GHz and ripple twice as much, so the duty reading had no
       margin.
     - moderate
     - Both readings budgeted to 6.3 mV with RC at least 22 ns.
     - ``monitor`` bench
     - pending
   * - 12
     - A full-loop monitor bench could not fit its CPU share, ``closed_loop`` repeated every block measurement,
       and the fault reruns were missing from the CI budget.
     - moderate
     - The monitor bench drives the monitor alone from programmed sources. ``closed_loop`` measures only the
       preset it needs and stops at 200 ns. Each bench's CPU time is recorded.
     - CPU times in the README, CI time
     - partly (``closed_loop`` is over its CPU share, see the failure notes)
   * - 13
     - Pump codes proportional to N spread the bandwidth by x1.6, because K_f rises with frequency and K_P/N
       hardly depends on N.
     - moderate
     - Pump codes come from a table indexed by N and band, built from the measured K_f and K_v.
     - ``loop_model`` rows at every N
     - pending
   * - 14
     - An XOR of up and dn averages the magnitude of the phase error, so a permitted 2 mV supply tone near
       5 MHz (about 6 ps of amplitude) plus the allowed static error reads outside the lock window in every
       window. The logic then declares loss of lock on a clock that meets its limits.
     - serious
     - ``lock_detect`` integrates up minus dn with its sign and compares it with a two-sided window. Cycle slips
       are left to the count check.
     - ``lock_window`` figure ``tone_inside``, and a model case with the worst supply tone
     - partly (cell covered, model case pending)
   * - 15
     - Duty read as the average of I against that of Ib cannot see a duty error that both share, so a part with
       I and Ib at 53 % reads 50 % and passes self-test.
     - serious
     - The monitor reads each clock against its own inversion, and each dcc output is corrected on its own.
     - ``monitor_conversion`` figure ``duty_read_error_ib_pct``, ``duty_path`` with I and Ib both at 53 %
     - covered
   * - 16
     - The fb count crosses to the reference domain in binary through a two-flop synchroniser while it
       changes, so a sample at 15 to 16 can read anything from 0 to 31 and signal a false loss of lock.
     - serious
     - The count is registered in Gray code in the fb domain before the synchroniser and decoded after it.
     - logic bench
     - pending
   * - 17
     - A band step of 6 % and a fine range of 9 % leave 3 % for temperature drift after lock, which was never
       measured. A band hop while locked moves the output phase by about 0.6 ns.
     - serious
     - Drift in a fixed band is measured from -40 to 125 C, the fine range must cover one band step plus that
       drift on each side, and hops are blocked while locked.
     - a drift run of ``ring_bands`` from -40 to 125 C, logic bench
     - pending
   * - 18
     - Self-test limits equal to the specification's 4 deg and 2 % pass a part at 4.8 deg whose monitor reads
       0.9 deg low.
     - serious
     - Self-test limits are 3 deg and 1.5 %, rounded inwards to a ladder code, with bench cases just outside
       4 deg and 2 % at both extremes of the monitor's error.
     - logic bench
     - pending
