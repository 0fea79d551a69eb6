Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic against the specification, and
nothing was simulated for it. Each fault below comes with the case that showed it. Cases 1 to 13 come from the
first review and cases 14 to 18 from a second reading of the plan. Cases R1 to R9 come from a review of the first
transistor cut, in which the cells, benches and notes were read and ``bench/closed_loop.py`` was run at tt. Cases R10 to R15 come from a review of the landed tree, which read its clean-clone CI run and ran
``closed_loop`` at ss and ff. Cases R16 to R21 come from a review after lock at every corner, which reran the
settling deck of ``lock_corner`` with the lock detector in place and ran the clock path over mismatch seeds. Case R22 comes from
the integral pump's balance read at a converged step against a full window of the lock detector, and case R23 from
that balance read at every N. A status of *covered* means that the named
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
     - Crossover 12.5 MHz with a zero six times lower (18 MHz, 68 deg), later raised to 14 MHz to centre the
       corners between 12 and 30 MHz. K_P/N held to x0.8 to x1.25 and K_I/K_P to x0.64 to x1.56. Both poles and
       the sample delay are in the loop equation.
     - ``loop_model`` rows at every corner and N
     - covered at tt, ss and ff
   * - 2
     - A lock window on the detector's pulse width cannot bound the phase error, because the pulses carry a
       reset width that spreads by more than 5 ps over corners. A per-cycle window also trips on ordinary jitter.
     - serious
     - ``lock_detect`` integrates the phase error over 64 cycles and compares it with a window. Lock needs two
       windows inside, loss of lock four windows outside or a count off by two.
     - ``lock_window`` rows ``lock_window_high`` and ``lock_window_low``, ``logic_bench`` cases ``phase_hit_50ps``, ``supply_tone_*`` and ``reference_step_*``
     - partly (cell covered without mismatch; the 1 % step case is a listed miss, and ``reference_follow_1pct`` passes)
   * - 3
     - Counting fb for 32 cycles resolves 3.1 %, coarser than the 6 % top band step, so the search could pick a
       band 9 % away and hunt without end. An end band set cal_fail although 5.0 GHz was reachable.
     - serious
     - The trial compares the arrival of the 32nd fb and reference edges, so the sign is exact. The fine range
       is at least 9 % either side. ``vlow`` and ``vhigh`` move the band by one after the hand-over.
     - ``ring_bands`` (own row ``fine_range``), ``logic_bench`` cases ``cold_start_*``, ``band_edge_*`` and ``cal_unreachable``
     - covered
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
     - ``loop_model`` row ``supply_jitter``, with K_vdd from supply steps at N = 10, 13 and 16 and at both vint
       ends, checked by a two-tone supply sine, and the sweep at 20 points a decade from 1 to 200 MHz
     - covered. K_vdd from 1 to 20 MHz stays under 0.13 per volt at every corner, N and vint end (worst
       0.109 per volt at ss and vint 0.20 V, ``supply_jitter`` worst 4.77 ps at ss), once the bias core was
       changed so that its current no longer follows vdd (see the failure notes)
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
     - Pump codes come from a table indexed by N and band, built from the K_f and K_v measured at tt, ss
       and ff. Each entry takes the codes of the corners whose band reaches N there.
     - ``loop_model`` rows at every N, with the generated table in ``rtl/bocquad_pump_table.sv``
     - covered at tt, ss and ff
   * - 14
     - An XOR of up and dn averages the magnitude of the phase error, so a permitted 2 mV supply tone near
       5 MHz (about 6 ps of amplitude) plus the allowed static error reads outside the lock window in every
       window. The logic then declares loss of lock on a clock that meets its limits.
     - serious
     - ``lock_detect`` integrates up minus dn with its sign and compares it with a two-sided window. Cycle slips
       are left to the count check.
     - ``lock_window`` row ``lock_window_square``, ``logic_bench`` cases ``supply_tone_*``
     - covered (a square wave of error whose mean lies outside the window drops ``inside`` at tt and ss, and
       ff is pending with the window rows)
   * - 15
     - Duty read as the average of I against that of Ib cannot see a duty error that both share, so a part with
       I and Ib at 53 % reads 50 % and passes self-test.
     - serious
     - The monitor reads each clock against its own inversion, and each dcc output is corrected on its own.
     - ``monitor_conversion`` figure ``duty_read_error_ib_pct``, ``duty_path`` with I and Ib both at 53 %
     - pending (``monitor_conversion`` does not run in CI yet)
   * - 16
     - The fb count crosses to the reference domain in binary through a two-flop synchroniser while it
       changes, so a sample at 15 to 16 can read anything from 0 to 31 and signal a false loss of lock.
     - serious
     - The count is registered in Gray code in the fb domain before the synchroniser and decoded after it.
     - ``rtl/bocquad_fb_counter.sv``, ``logic_bench`` cold starts at every N
     - covered
   * - 17
     - A band step of 6 % and a fine range of 9 % leave 3 % for temperature drift after lock, which was never
       measured. A band hop while locked moves the output phase by about 0.6 ns.
     - serious
     - Drift in a fixed band is measured from -40 to 125 C, the fine range must cover one band step plus that
       drift on each side, and hops are blocked while locked.
     - a drift run of ``ring_bands`` from -40 to 125 C, ``logic_bench`` case ``write_while_locked`` and the lock rules
     - partly (hops blocked while locked, the drift is not measured)
   * - 18
     - Self-test limits equal to the specification's 4 deg and 2 % pass a part at 4.8 deg whose monitor reads
       0.9 deg low.
     - serious
     - Self-test limits are 3 deg and 1.5 %, rounded inwards to a ladder code, with bench cases just outside
       4 deg and 2 % at both extremes of the monitor's error.
     - ``logic_bench`` cases ``selftest_*``
     - covered
   * - R1
     - The closed-loop bench never reached the loop transient at tt. The early reference edge set up instead of
       clearing dn, the search measured the preset while the bias slewed, the whole top had no operating
       point, the phase step was placed by the ramp start, and the ``uic`` start left vdd out, so the
       proportional pump's up half stayed off and the loop ran away.
     - serious
     - The detector is held clear while the counter is held (``en`` from ``rstb``). Each search run solves its
       operating point at its own vint, with a range check. The whole top powers up from 0 V with the supplies
       ramped. Reference edges are placed by their crossing at ``ref_pin``.
     - ``closed_loop`` row ``lock_typical``
     - covered (the loop starts and settles at -3.16 ps at tt)
   * - R2
     - With the start mended the loop locked in frequency but not in phase. vring dipped at every detector
       event, the first event cost 34 to 42 ps, the pump's dummy node took 15 to 20 ns to reach vring's mean,
       and dn outlasted up by 12 ps. ``pfd_pump`` took the spur from net pump charge and could not see it.
     - serious
     - The sinks of the proportional pump are set by a replica of one up unit held at vring. Each switch has its
       own driver gated by ``en``, and ``en`` no longer collapses the bias lines. The dummy follower is a
       two-stage amplifier behind a 0.2 ns mean filter. The spur is taken from the ring's phase.
     - own row ``phase_hit`` at every corner, ``reference_spur``, ``lock_typical``
     - covered (the hit at every corner; the pulse gain is 0.19 to 0.26 against 0.25 and stays pending)
   * - R3
     - The lock detector's window is 12 mV at the comparator against 20 mV sigma for its input pair, and one
       seeded run moved the window to -6.6 and -0.7 ps. ``tone_inside`` cannot fail for a linear integrator.
     - serious
     - Chop the sinks and the comparator on alternate windows, or use a scheme whose offset is small against
       the window. Hold both edges within 5 ps at 3 sigma over 20 seeds, with a case that can drop ``inside``.
     - ``lock_window`` rows ``lock_window_high``, ``lock_window_low`` and ``lock_window_square`` over ten seeds
       a corner
     - partly (the lock detector now chops two matched units every reference cycle and its comparators see the
       signal pair's own common mode, and the square case drops ``inside`` at every corner, but after four
       attempts the 3-sigma edges read 8.2 and -7.4 ps at tt, 7.0 and -7.3 ps at ss and 15.3 and -13.4 ps at ff,
       and at ff the zero-mean case also drops ``inside``, so those rows stay pending)
   * - R4
     - At ss with vint at 0.45 V the tail and the proportional pump's up half have about 0.11 V and sit in
       triode, so pushing rests on the replica loop and would give about 35 ps pp for 2 mV.
     - serious
     - Print vring and the tail's headroom at both vint ends, a replica pole of at least 50 MHz, pushing
       measured with a sine at both vint ends, and the tail fixed where K_vdd misses 0.13 per volt.
     - ``loop_model``, its supply-pushing runs, ``supply_jitter``
     - covered, with the pushing read from supply steps at both vint ends and the two-tone sine check at the
       N = 16 lock point. The replica's drain sat above vring at vint 0.45 V and overcorrected a step by -1.5
       per volt at ss, so the replica loop was changed. The low end of vint then reached 0.166 per volt from 1
       to 20 MHz at ss, through the offset sink, so the bias core was changed (see the failure notes)
   * - R5
     - The proportional current is 0.47 to 0.85 of the tail current at ss, so a long pulse is large-signal.
     - moderate
     - Phase per pulse linear within 10 % from 20 to 200 ps, up and down, at both vint ends and every corner.
     - own row ``prop_linearity`` in ``loop_model``
     - covered (7.05, 7.19 and 6.46 % at tt, ss and ff since the N = 16 bands moved, and the ring alone read 21 % at ss in the earlier band with ideal current pulses in a hand run)
   * - R6
     - The counter's first fb edge comes P - 2 prescaler cycles after its release, so a band-search race started
       on a reference edge leads by about 2.2 ring cycles at N = 16.
     - moderate
     - The band search accounts for the release latency.
     - ``logic_bench`` cold starts at every N, threshold table in the README
     - covered
   * - R7
     - The 5 % pump-match row assumed a 50 ps reset, but the reset is 59.6 ps at ss, and the spur was computed
       at one vint only.
     - moderate
     - Rows for a static offset of at most 2.5 ps and a reset width of at most 50 ps, and the spur at both vint
       ends.
     - own rows ``reset_width`` (``pfd_pump``, read where both halves of the integral pump conduct) and
       ``static_offset`` (``lock_corner``, the settled loop at the pins), and the spur at vint 0.20 and 0.45 V
     - covered
   * - R8
     - ``pfd_pump`` takes K_v and K_f from single periods at different time steps, which can be 2 times off.
     - moderate
     - Gains from five or more settled periods at one time step.
     - ``loop_model`` measurements
     - covered (``loop_model`` takes every gain from settled periods at one step)
   * - R9
     - At ff, 125 C and 0.665 V the lowest frequency is 3.057 GHz with vint at 0.20 V, below the vlow threshold
       that the logic keeps, so it gives no margin. At ff, 125 C and 0.735 V band 0 runs at 3.19 GHz with vint
       at that threshold (0.224 V), above 3.125 GHz.
     - minor
     - ``ring_bands`` reads the range at the lock detector's thresholds, and a 3.3 fF band unit puts band 0 at
       3.03 GHz there.
     - own row ``range_low_hot`` of ``ring_bands``
     - covered
   * - R10
     - CI took 66 minutes on 8 cores and 252 CPU-minutes in all, about 126 minutes on a 2-core machine against
       CI's 120. ``loop_model`` took 33 CPU-minutes a corner (three 32-band transients 785 s, two pulse decks
       700 to 750 s), and the fault ``prop_unit_halved`` runs it again at every corner.
     - serious
     - ``loop_model`` measures five bands per vint and fits the rest with the period linear in the band code,
       measures K_f at three N, and shares a supply deck. The short benches run with fewer events and coarser
       steps where their figures hold. The fault ``prop_unit_halved`` is caught by the row ``prop_unit`` of
       ``pump_match``, a DC deck, so it no longer reruns ``loop_model``. Each bench runs its decks one at a time,
       because ``signoff`` already runs the benches side by side.
     - the ``times`` line of the clean-clone CI run, the README's CPU table
     - covered (158.7 CPU-minutes and 26 minutes on 8 cores in the last clean-clone CI run and 145.0 in the one before it with the same simulations, with the lock flag's windows and the seeded lock window, against 209.3 before they were shortened; ``loop_model`` 390 to 504 CPU-s a corner)
   * - R11
     - ``closed_loop`` at ss stopped at its own settling check, because the bias took about 9 ns to start and
       vtail still moved 2.3 mV before the release at 11.5 ns. At ff the first preset run had no initial
       operating point. Lock on transistors was shown at tt alone.
     - serious
     - The release waits for the bias at every corner, with the check kept. ``lock_corner`` settles a loop of
       transistor detector, pumps and bias around a fitted behavioural ring and divider at every corner, then
       runs ten cycles of the transistor loop started in lock.
     - ``lock_corner`` rows ``lock_every_corner``, ``lock_count`` and ``lock_correction``, ``make lock
       CORNER=ss`` and ``CORNER=ff``
     - covered (``lock_corner`` meets its three rows at tt, ss and ff, and the whole loop locks at ss, -3.93 ps, and at ff, -3.71 ps at a 1.9 ps step)
   * - R12
     - lock_typical was read on the integral tail. The error returned by about 0.05 ps a cycle, so the mean of
       the last ten of 24 cycles was not the final error, and nothing printed said so.
     - serious
     - ``closed_loop`` prints the drift over its last ten cycles and the model's final error from the same
       start. The settling run of ``lock_corner`` goes on until the error moves less than 0.02 ps a cycle.
     - ``closed_loop`` figures beside ``model_agreement``, ``lock_corner``
     - covered (drift +0.051 ps a cycle and the model's final -0.18 ps beside -3.55 ps at tt)
   * - R13
     - ``logic_bench`` and the pump table ran on the committed parameter files, and nothing compared them with
       what CI measured, so a changed cell left both stale with every row green.
     - moderate
     - ``loop_model`` prints the largest relative change of a measured key from the committed file, and the
       number of table entries that its parameters would change.
     - own rows ``params_fresh`` and ``pump_table_fresh``
     - covered (0.00 % and no changed entry at tt, ss and ff)
   * - R14
     - ``phase_hit`` parked its ring in band 16 while its codes were those of band 22 at N = 16.
     - minor
     - The ring runs in the band of N = 16 at tt, and the unit test checks the band and both codes against the
       table.
     - own row ``phase_hit``
     - covered (0.17, 0.23 and 0.05 ps at tt, ss and ff in band 23)
   * - R15
     - The case ``reference_step_1pct`` expected ``lost``, but the loop follows a 1 % step with at most one
       window outside and no slipped cycle, which is the wanted behaviour.
     - minor
     - The case stays as a listed miss, printed apart from ``failures``. The case ``reference_follow_1pct``
       asks that the step is followed without ``lost`` or a slipped cycle, with the lock flag held and
       ``inside`` back by the third window.
     - ``logic_bench``
     - covered (``failures`` 0 with one listed miss)
   * - R16
     - The lock flag could not rise on the transistor loop. The lock detector integrated the detector's up and
       dn drivers, which are skewed on purpose for the pumps' switch pairs, so in the settled loop it saw -10.2
       to -14.6 ps against its 3.5 ps window while the pins read about -1.5 ps.
     - serious
     - The lock detector reads the detector's first balanced inverters (``sense_up`` and ``sense_dn``), whose
       width difference is the phase error, and the detector's inputs are buffered so that it decides near the
       pins' half-supply crossings. Three inverters drive fb, so its edge is near the reference's.
       ``lock_corner`` runs a 64-cycle window on the settled loop with the transistor lock detector, and a
       window held 6 ps off zero.
     - own rows ``lock_flag_settled``, ``lock_flag_offset`` and ``detector_view`` of ``lock_corner``
     - covered
   * - R17
     - The loop settled 5 to 10 times further from zero than its blocks predicted, and the drift test read the
       settled error at the bottom of the undershoot.
     - serious
     - The integral pump's dummy follower sat 1.1 to 1.5 mV above vint near mid range, which put a fixed charge
       into vint at every event. It is trimmed to centre on vint 0.35 V. The settled error is the final value of
       an exponential fitted past the undershoot, with its time constant and residual printed.
     - own row ``static_offset``, ``lock_every_corner``, ``lock_typical``
     - partly (the rows are met, but after three attempts the model still settles 1.28 ps from the
       transistors at tt, with the lock detector in the loop, listed as ``model_static_offset``)
   * - R18
     - The time-step halving of the settled error was not repeated after the bias changed, and compared two
       readings on the undershoot.
     - moderate
     - The halving is repeated on the settling deck with the fitted reading.
     - ``lock_step_halving`` in ``signoff/pending``
     - open (repeated with the buffered inputs, the figure moves from -0.95 to -1.68 and -1.86 ps at tt and
       from -0.22 to -1.54 and -1.86 ps at ff at half and a quarter of the 3 ps step, and from -0.95 to
       -1.07 ps at ss at half, in hand runs of the CI run's settling decks)
   * - R19
     - The hand-run environment wrote the kit's path into its ngspice init file, so a hand run failed under
       another ``PDK_ROOT``.
     - minor
     - The init file takes the compact model from ``PDK_ROOT`` and stops plainly when it is unset or missing.
     - unit tests of ``spice_frame.spiceinit``
     - covered
   * - R20
     - ``bench/loop_model.py`` and the four budget benches imported each other in a circle.
     - moderate
     - The deck frame is ``bench/spice_frame.py`` and the parameter files are ``bench/model_params.py``, which
       import no bench. ``lock_corner`` and the lock flag's windows share ``bench/lock_decks.py``.
     - ``tests/test_bench_imports.py``, which fails on any import circle among the benches
     - covered
   * - R21
     - The ring's latched state was stable in one of 20 mismatch seeds at ff, and the untrimmed quadrature error
       read 3.89 deg at 3 sigma at ss against 4 deg.
     - serious
     - Make the latched state unstable or release the ring from a state that can only oscillate, and size the
       output path for 2.7 deg.
     - own row ``ring_start_failures`` of ``quadrature``, ``quadrature_error``
     - pending
   * - R22
     - At a converged step the integral pump balanced at -2.31 ps at tt, beyond the full window's -1.54 ps edge.
     - serious
     - The dummy follower sits 1 to 2 mV below vint, which moves the balance into the window.
     - own row ``lock_flag_balance`` of ``lock_balance``
     - covered
   * - R23
     - At ff with N = 10 the integral pump balanced at -1.75 ps, beyond the full window, because the dummy's offset
       moved with vint.
     - serious
     - Hold the cancellation over vint and code. Four-high follower mirrors halved that move but slowed the
       settled loop at ff.
     - own row ``lock_flag_balance`` of ``lock_balance``, read at every N
     - pending
