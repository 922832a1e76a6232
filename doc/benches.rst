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
the ideal source's waveform. Each macro bench has one largest step, the same
at every corner and seed, and ends shortly after its last event: the power-up
benches stop once RESET_N is up, the threshold benches once TRIP has fallen
again on the way up.

Released states come either from a real power-up or from initial conditions
on TNODE and the release latch, with every other node taken from the
operating point. In DC that operating point is the settled state, because the
one-way copy fills the hold node up to the reference and the clear hold
charges up.

Forced time points
------------------

The kit's MOS model has no Newton limiting, and ngspice starts a retried step
from the last Newton iterate, so a step that lands on a regenerative event can
diverge and end the run with "timestep too small" (see the design failures).
Small steps at the event prevent that. A corner of a dummy PWL source every
0.1 us forces them, but only in windows around the events, because a global
step that small would make the long benches far too slow.

The events move with corner and seed, so ``benches/windowed.py`` finds them.
Each deck writes ``switch.txt``: its supply, then the outputs of the
regenerative stages (RESET_N, CLR, GOOD, TRIP, the trigger output and the
latch). A pass that stops gets a window from 30 us before to 100 us after the
stop, and a pass that shows a switching outside the windows gets one around
the switching. A stop inside a window gets a four times finer grid over
15 us around it. The deck is then run again from the start. The result is
the first pass that reaches its end with every switching at least 10 us
inside a window, and a bench fails after ten passes. The macro benches and
the detector's and trigger's block benches run this way.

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
       (``rise_threshold``) the rising detector threshold from a settled
       state: up in 100 us, 2 ms settled, down to 0.7 V at 1 V/ms, up at
       0.1 V/ms until TRIP falls. The highest RESET_N is taken until the
       source passes that threshold.
   * - ``brownout``, ``brownout_short``
     - Released by initial conditions, 1 ms held, down to 0.5 V at 1 V/ms,
       up at 0.1 V/ms until TRIP falls. The threshold is the supply where
       RESET_N falls through half of it; the bench also prints both TRIP
       thresholds, the hysteresis and the hold node's droop over the fall.
   * - ``hold``
     - Short-range power-up, then 50 ms released; the drift of the held gate
       from 5 to 50 ms after the release.
   * - ``dip_long``, ``dip_short``
     - Released by initial conditions, a dip to 0.6 V for 20 us with 10 ns
       edges at 1 ms, until the release that follows. Time to RESET_N below
       10% of VDD, the detector's trip time, the clear's length after the
       supply recovers, TNODE's distance from VDD when the clear ends, and
       the duration from the recovery.
   * - ``iq``
     - Long-range power-up, the supply current averaged over the 10 ms after
       the release.
   * - ``ripple``
     - Released by initial conditions, 1 Ohm and 2 nH, 120 mV peak-to-peak at
       100 MHz and dips to 0.7 V for 100 ns once a microsecond for 20 us, at
       a largest step of 1 ns.
   * - ``leakage``
     - DC sweep of TNODE from 0.3 to 1 times VDD with the clear switch off, in
       the long range, fast corner only.
   * - ``dip_timing``
     - Undisturbed long-range power-up, then five runs with one dip each, at
       60% and 90% of the undisturbed duration.
   * - ``step_check``
     - ``power_up_long`` at tt at its largest step and at half of it.
