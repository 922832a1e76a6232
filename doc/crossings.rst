Crossings
=========

The CI corners put the process, the supply, the temperature and the passives
together in the two combinations that bound the duration: slow (ss, 1.08 V,
0 C, rhigh and cmim at wcs) and fast (ff, 1.32 V, 70 C, bcs). The
specification's ranges allow other combinations, and some blocks are worst in
those. A slow transistor at 1.32 V and 70 C leaks like a typical one while its
thresholds stay high, a fast one at 1.08 V and 0 C has the least headroom for
its overdrive, the skewed processes move the NMOS and PMOS thresholds apart,
and the passives can sit at the opposite extreme from the transistors. Before
the corners count as closed, the block benches and every macro bench of CI
but the step check run once at each of these crossings, outside CI. A block
that stops working or misses a row there is listed on this page.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - rhigh, cmim
   * - ``ss_cold_bcs``
     - ss
     - 1.08
     - 0
     - bcs
   * - ``ff_hot_wcs``
     - ff
     - 1.32
     - 70
     - wcs
   * - ``ss_hot_high``
     - ss
     - 1.32
     - 70
     - typical
   * - ``ff_cold_low``
     - ff
     - 1.08
     - 0
     - typical
   * - ``sf_cold_low``, ``sf_hot_high``
     - sf
     - 1.08, 1.32
     - 0, 70
     - typical
   * - ``fs_cold_low``, ``fs_hot_high``
     - fs
     - 1.08, 1.32
     - 0, 70
     - typical

``make sweeps`` runs ``scripts/sweeps.sh``. It calls ``signoff sim`` on
``sweeps/crossings.toml``, which includes the CI configuration and adds the
crossings as eight more ``[[corner]]`` entries and two benches of its own
(``hold_1s`` and ``dip_edge``). Nothing of it is in ``signoff/``, so CI never
runs it. Each bench runs in its own folder under ``build/sweeps``, with
``SWEEP_JOBS`` simulations at a time (two unless set). The script takes part
names (``ramp``, ``hold``, ``blocks``, ``macro``, ``edge``, ``mismatch``,
``sweeps``) to run some of the runs again, and ``table`` to rewrite the
results alone. ``scripts/sweep_results.py`` then writes the page Sweep
results (``doc/sweep_results.rst``, generated, with the script): one table a
run with its command, commit, wall time and CPU, every figure at every
corner, each value that a row misses marked, and a failure wherever a run
printed no figures. This page says what the runs show.

Every figure here is from the schematic (there is no layout yet). A row that
names corners (``node_leakage`` at fast, ``iq`` at tt) is shown at the
crossings for comparison and is not judged there. The benches that only the
sweeps run hold their figures to rows of CI benches: the 1 s hold to
``hold_drift``, the 100 ms ramp's duration to ``ramp_release_long``, and
``dip_edge`` to ``dip_timing_early`` and ``sag_low``.

The final circuit
-----------------

The runs recorded here are of the circuit of commit fc2f043, unchanged
since (the README holds its CI corners from the CI run of d8336d2): the
commits that ran them (63b3426, fb492eb and 340edab) changed only comments
in ``ip/``, and benches, scripts and docs.
``make sweeps`` ran on 63b3426 with the parts ``sweeps``, ``blocks``,
``ramp``, ``hold`` and ``mismatch`` at three simulations at a time and
``macro`` at five, on 8 cores. ``hold``, ``dip_long``, ``dip_short``,
``iq`` and ``ripple`` of the ``macro`` part started after commit fb492eb,
which changed only the sweeps' own files. ``dip_timing`` at the crossings
and ``dip_edge`` were run again on 340edab, with the first form of the
runner's new latch check (see Dips, below); the other macro runs were made
without that check. The check's final form (commit 9f2b449) judges fewer
flips; spot reruns with it of ``dip_timing`` at ``fs_cold_low`` and
``dip_edge`` at ``sf_cold_low`` gave the same figures to within 1 us.

Block benches
~~~~~~~~~~~~~

- The divider's charge currents follow the bias: 74 pA (``sf_cold_low``) to
  143 pA (``fs_hot_high``) in the long range, against 101 pA at tt.
- The copy loop keeps 78.8 to 86.2 degrees of phase margin
  (``copy_loop_margin`` asks for 60), and the held gate overshoots a 20 mV
  step by at most 0.2 uV (``copy_step_overshoot`` allows 2 mV). The copy
  error stays within -0.77 to 0.96 mV.
- ``timer_block`` and ``leakage`` now step the swept node in a transient (see
  the design failures), and both ran at every crossing. The clear switch's
  off-current is 0.008 pA (``ss_cold_bcs``) to 0.82 pA (``ff_hot_wcs``), and
  it recharges TNODE within 20 mV of VDD 55 to 72 us after CLRN falls. The
  leakage into TNODE is at most 1.17 pA (``ff_hot_wcs``), against the 10 pA
  of ``node_leakage`` (stated at fast, where it reads 1.20 pA on the same
  bench in a ``signoff sim`` run of 63b3426).

Detector
~~~~~~~~

- The falling threshold on the 1 V/ms fall lies between 0.783 V
  (``ff_cold_low``) and 0.966 V (``ss_cold_bcs``), inside the 0.75 to
  1.02 V of ``bod_threshold``. ``brownout_short`` also runs the
  temperatures of ``bod_threshold_temperature`` and
  ``bod_rising_temperature`` (0, 27 and 70 C) at each crossing's process,
  supply and passives: its lowest threshold is 0.782 V, at ``ff_hot_wcs``
  run at 0 C, 32 mV above the floor, and its highest rising threshold
  0.991 V (``bod_rising_threshold`` allows 1.035 V). The hysteresis is 23.3
  to 27.0 mV (``bod_hysteresis``, 20 to 30 mV).
- On the 0.05 V/ms sag the detector trips at 0.791 to 0.972 V, 5.7 to
  8.2 mV above its threshold on the 1 V/ms fall, and RESET_N stays at ground at 0.70 V
  (``sag_threshold``, ``sag_low``).
- After a 20 us collapse to 0.3 V the short-range duration restarts from
  the supply's return: 1.21 to 2.34 ms against the 0.4 ms floor of
  ``collapse_duration``.
- The held gate drifts at most 1.5 uV from 5 to 50 ms after the release
  (``hold``), against the 5 mV of ``hold_drift``.

Power-up and slow ramps
~~~~~~~~~~~~~~~~~~~~~~~

- The long-range duration spans 9.52 ms (``ss_cold_bcs``) to 19.04 ms
  (``ff_hot_wcs``), inside the 9.48 to 19.36 ms of the CI corners: the
  passives set it more than the transistors do. The short range spans 1.26
  to 2.37 ms. Both sit well inside 4 to 40 ms and 0.4 to 4 ms.
- RESET_N stays at most 2.8% of VDD on the 100 us ramp, and the
  qualification takes 27.5 to 47.7 us (``qualification_long``, at least
  10 us). The generator and the detector's reference start on both ramps
  (start ratios 1.000 to 1.001).
- On the 10 ms ramp the long range releases 8.6 to 17.6 ms after the source
  passes 1.08 V, and RESET_N stays at most 6.9% of VDD (``sf_hot_high``)
  until the ramp ends, against the 10% of ``ramp_low_long``. That is the
  least margin of any crossing row; at the CI corners it is 2.8% at most.

Dips
~~~~

- ``dip_long`` and ``dip_short``: a dip asserts RESET_N within 2.1 to
  4.9 us (``dip_assert_long`` and ``dip_assert_short`` allow 20 us), and
  the whole duration follows.
- ``dip_timing`` at the crossings: no dip releases RESET_N earlier than the
  undisturbed run by more than 0.13 us (``ss_cold_bcs``, step noise against
  the 0.01 ms of ``dip_timing_early``), and every tripping dip is followed
  by at least 1.208 ms (``dip_timing_redo``, at least 0.4 ms).
- ``dip_edge`` puts dips of 0.5, 1 and 2 us to 0.6 V at 90% of the
  short-range timing, and one of 1 us at 60%, around the detector's response
  time, so that at each corner some of them end just before the detector
  trips. None releases RESET_N early, and RESET_N stays below 0.36% of VDD
  from each dip's start to 50 us after the supply is back. Some dips that
  do not restart the duration still delay the release, by up to 0.12 ms
  (the 0.5 us dip at fast and at ``fs_hot_high``), which is on the safe
  side; the cause was not looked into.
- The first runs of ``dip_timing`` and ``dip_edge`` at the crossings
  (commit fb492eb) released RESET_N 0.44 us after a 3 us dip at
  ``fs_cold_low`` and 0.13 ms early after a 2 us dip at ``sf_cold_low``. Both were the simulator: the release
  latch flipped in one step while its set input stayed at the supply. The
  design failures give the case; the runner now treats such a flip as a
  stop and refines the pass there, and the runs above are with that check.

Supply current and ripple
~~~~~~~~~~~~~~~~~~~~~~~~~

- ``supply_rejection`` holds at every crossing: RESET_N stays at least
  96.3% of VDD under the ripple (at least 90%).
- ``iq`` is stated at tt (500 nA) and, as a stretch, at fast (1,000 nA). At
  the crossings it reads 188 to 330 nA, except at ``ff_hot_wcs``:
  1,616 nA. There the clear hold ends about 0.38 V below VDD, and the hold
  detector's PMOS XDP, whose gate is the hold, stays on against its
  long pull-down: a zero-volt source in series with XDP read 1.09 uA in a
  one-off rerun of the last pass of that run (commit fb492eb). The same path
  likely carries much of the 994 nA at fast. No row is missed there, so it
  is not in ``signoff/pending``; the design failures hold it as a mend
  still to design.

Long runs at the CI corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Held gate over 1 s (``hold_1s``, ``hold`` with the release held for 1 s):
  the gate moves 0.13 uV at slow and 0.55 uV at fast between 5 ms and 1 s,
  and at the end GOOD and RESET_N sit at the supply and TRIP at ground.
- 100 ms ramp (``ramp_100ms``, long range, run until RESET_N is up): RESET_N
  stays at most 2.1%, 1.3% and 2.8% of VDD at tt, slow and fast until the
  source passes 0.75 V (the row ``ramp_100ms_low`` in CI). The release
  comes at 1.099 V at tt, at the ramp's end at slow, and at 0.972 V at fast,
  8.2 ms before the source reaches 1.08 V: a timed reset cannot know where
  a ramp ends, and the datasheet must state the slowest ramp that releases
  above 1.08 V.
- Long-range mismatch, 30 seeds at slow and at fast: 13.3 to 30.7 ms at
  slow and 7.29 to 12.74 ms at fast, inside the 4 to 40 ms of
  ``long_duration_mismatch``, with every seed's other figures inside their
  rows.

Misses and open cases
~~~~~~~~~~~~~~~~~~~~~

Every row is met at every crossing where it is judged. The only value that
the Sweep results page marks is the 100 ms ramp's release at fast, held to
``ramp_release_long`` for comparison; the datasheet, not built yet, must
state that limit (its item in ``signoff/pending``). Still to mend, with no
row missed: the hold detector's current at ``ff_hot_wcs`` (above). The
detector's and the trigger's old block benches (``bod_block``,
``schmitt_block``) are not part of ``make sweeps``.

Earlier circuits
----------------

``make sweeps`` ran first on commit b2f64b2 (block benches, ``brownout``,
``brownout_short``, ``sag`` and ``collapse`` at the crossings, with the 1 s
hold, the 100 ms ramp and the long-range mismatch at slow and fast), then
on 55d9727 after the detector's clamp and copy changed. Every row held at
every crossing where its bench ran. Three cases failed:

- On a 100 ms ramp at slow, b2f64b2's detector read the supply good from
  0.22 V, and RESET_N rose with the supply at 0.37 V for 14 ms. The
  hold-valid clamp was mended in three recorded attempts (see the design
  failures), and the case is now the CI row ``ramp_100ms_low``.
- ``timer_block`` and ``leakage`` gave no figures at five and six crossings:
  their DC sweeps converged only through ngspice's transient fallback, up to
  30 minutes a corner. Both benches are transients now.
- The power-up, slow-ramp and dip benches were not part of those sweeps.

The tables of those runs are in the history of this page.

CPU time
--------

The runs on this page took the CPU time that the page Sweep results gives
for each, summed there over all runs; each pass's own CPU is in the
corners' rows.
