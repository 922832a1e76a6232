Benches
=======

Every bench is a plain ngspice deck in ``benches/``. ``signoff`` runs each at
the corners of the specification, and ``benches/measure.py`` takes the figures
of the macro benches from the waveforms that each deck writes. It fails when
an event it needs is missing.

Common to the macro benches: the supply comes from an ideal source through
1 Ohm (the ripple bench adds 2 nH), RANGE is strapped through 1 kOhm (to the
source in the long range, to ground in the short range), and RESET_N drives
one sg13g2_buf_4 input and 200 fF. Times that start at 1.08 V are taken from
the ideal source's waveform. Each macro bench has one largest step (10 us),
the same at every corner and seed, and ends shortly after its last event: the
power-up benches stop once RESET_N is up, the threshold benches once TRIP has
fallen again on the way up.

Every macro bench starts from a power-up, because the macro's operating point
does not converge (see the design failures). Benches that need the released
state power up in the short range, released near 2.5 ms at slow; the
long-range ones then take RANGE to the supply at 3.5 ms, which changes only
the divider's stage-3 diode. ``ripple`` relaxes reltol to 1e-3 for its 20 us
of 100 MHz; every other bench runs at the configuration's options.

Forced time points
------------------

The kit's MOS model has no Newton limiting, and ngspice starts a retried step
from the last Newton iterate, so a step that lands on a regenerative event can
diverge and end the run with "timestep too small" (see the design failures).
Small steps at the event prevent that. A corner of a dummy PWL source every
0.25 us forces them, but only in windows around the events, because a global
step that small would make the long benches far too slow.

The events move with corner and seed, so ``benches/windowed.py`` finds them.
Each deck writes ``switch.txt``: its supply, then the watched nodes, the
regenerative outputs that its figures are read from (RESET_N, the trigger's
output and the latch in the power-up benches; TRIP in the threshold benches;
TRIP, CLR and GOOD as well in the dip benches). A pass that shows a switching
of a watched node outside the windows gets a window from 20 us before to
80 us after it. A pass that stops, wherever it stops, gets one from 10 us
before to 30 us after the stop, with a grid four times finer over 5 us before
to 15 us after it, and a stop inside such a grid gets one four times finer
again (1 ns at the finest). A deck may name a window that every pass needs,
such as its supply ramp. The deck is run again from the start after each
pass. The result is the first pass that reaches its end with every switching
of a watched node at least 10 us inside a window, and a bench fails after ten
passes or at the finest grid. A regenerative event that no figure is read
from, such as the end of the clear in a power-up, gets forced points only
where it stops a pass.

``step_check`` repeats the long-range power-up at tt with the largest step
and the grid halved. Its own row holds the two durations within 2% of each
other.

Macro benches
-------------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - What it runs
   * - ``power_up_long``
     - 100 us ramp, long range, until the release (42 ms at most). Duration,
       the highest RESET_N over the ramp (``low_pct``), the time from the
       trigger's output to the release (``qual_us``) and the generator's
       current 1 ms after the ramp.
   * - ``power_up_short``
     - The same in the short range (6 ms at most).
   * - ``ramp_slow_long``, ``ramp_slow_short``
     - 10 ms ramp until the release, and in a second deck
       (``brownout_short``) the rising detector threshold after a fall. The
       highest RESET_N is taken until the source passes that threshold.
   * - ``brownout``
     - Long range. 100 us ramp, held to at least 0.98 ms (the clear has ended
       by then), down to 0.5 V at 1 V/ms; the run ends at the bottom. The
       threshold is the detector's decision, TRIP through half the supply;
       the bench checks that GOOD is high and CLR low before the fall, and
       prints the hold node's droop over the fall. It has no rising edge,
       because its 93 runs (three corners and 30 seeds at each) must stay
       short.
   * - ``brownout_short``
     - The same in the short range, then 0.1 ms at the bottom and up at
       5 V/ms until TRIP falls, which gives the rising threshold and the
       hysteresis. The detector takes nothing from RANGE, so the rising
       threshold holds for both ranges.
   * - ``hold``
     - Short-range power-up, then 50 ms released; the drift of the held gate
       from 5 to 50 ms after the release.
   * - ``dip_long``, ``dip_short``
     - Short-range power-up, RANGE high at 3.5 ms for the long range, a dip
       to 0.6 V for 20 us with 10 ns edges at 4 ms, until the release that
       follows. Time to RESET_N below 10% of VDD, the detector's trip time,
       the clear's length after the supply recovers, TNODE's distance from
       VDD when the clear ends, and the duration from the recovery.
   * - ``iq``
     - Short-range power-up, RANGE high at 3.5 ms, the supply current
       averaged over the last 2 ms of the 6.5 ms run.
   * - ``ripple``
     - Short-range power-up, then from 3.5 ms, through 1 Ohm and 2 nH,
       120 mV peak-to-peak at 100 MHz and dips to 0.7 V for 100 ns once a
       microsecond for 20 us.
   * - ``leakage``
     - DC sweep of TNODE from 0.3 to 1 times VDD with the clear switch off, in
       the long range, fast corner only.
   * - ``dip_timing``
     - Undisturbed short-range power-up, then five runs with one dip each, at
       60% and 90% of the undisturbed duration. The script says why the
       short range stands for both.
   * - ``step_check``
     - ``power_up_long`` at tt at its largest step and at half of it.

The detector's and the trigger's block benches (``bod_block.sp``,
``schmitt_block.sp``) each ran past signoff's 30 minutes at tt with their
25 ms and 45 ms timelines, so the configuration does not run them; they stay
in the open items until they are cut to short runs.
