Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it at the worst corner. A second review of the plan added two more
cases (S1, S2). Each finding below has the run that covers it. "Schematic"
means the run exists on the transistor-level schematic. Nothing here is run
on an extracted layout yet, because there is no layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A long NMOS discharge switch leaks 11 to 65 pA at ff and 70 C if it is
       strong enough to empty the capacitor in time.
     - critical
     - The capacitor hangs from VDD and a stacked long-channel PMOS empties it,
       helped by the clear hold.
     - ``leakage`` at fast (schematic); ``dip_long`` and ``dip_short`` print
       ``clear_gap_mv``, TNODE's distance from VDD when CLR ends.
   * - R2
     - After a dip the detector recovers within a microsecond, before the weak
       switch has emptied the capacitor, so the duration after the dip is near
       zero.
     - critical
     - CLR is TRIP stretched by a clear hold. The switch and the latch follow
       CLR.
     - ``dip_long`` and ``dip_short`` at every corner (schematic).
   * - R3
     - Process and temperature push the falling threshold to 1.05 V at slow and
       cold (the rising one then meets the 1.08 V supply) and to 0.70 V at fast.
     - critical
     - Both threshold devices near their zero-temperature-coefficient density,
       centred at 0.88 V, process added linearly.
     - ``bod_block`` swept 0 to 70 C at ss, tt and ff; ``brownout`` with 30
       seeds at every corner; ``power_up_long`` at slow (schematic).
   * - R4
     - A one-way copy keeps charging the hold node, so the threshold creeps up
       by 130 mV in 2 ms.
     - critical
     - A defined sink of about 100 pA on the hold node.
     - ``brownout`` holds the released state for 50 ms before the fall and
       prints ``hold_droop_mv``. The 1 s hold at slow and fast belongs to
       ``make sweeps`` and has not been run.
   * - R5
     - A dip during the timing flips the Schmitt before the detector fires, so
       the reset ends 2.2 ms early.
     - major
     - A set-reset latch after the Schmitt, set only while GOOD reads the
       supply good.
     - ``dip_timing`` at every corner (schematic): dips of 0.4, 3 and 20 us at
       60% and 90% of the long timing.
   * - R6
     - The detector's sink follows the generator, which is starved in a dip, so
       the filter took 19 to 45 us at slow.
     - major
     - The filter is sized at the dip's supply: 8 us at most at slow and 0.6 V,
       0.5 us at least at fast and 0.7 V.
     - ``dip_long`` and ``dip_short`` print ``trip_us`` at slow; ``ripple`` at
       fast. The slow and cold crossing belongs to ``make sweeps``.
   * - R7
     - At slow the supply ends at exactly 1.08 V, so the macro pin never
       crosses 1.08 V and five durations cannot be measured.
     - major
     - Times start where the ideal source reaches 1.08 V, at slow the end of
       the ramp or of the dip's rising edge.
     - ``tests/test_measure.py``: ramps ending exactly at 1.08 V and at 1.32 V,
       a missing and a garbled waveform that must fail.
   * - R8
     - A minimum-size Schmitt conducts 0.3 to 3 uA for milliseconds while TNODE
       crosses its thresholds, about 1 uA on average.
     - major
     - The Schmitt's current is limited from the divider. ``iq`` averages over
       the 10 ms after a real power-up's release.
     - ``iq`` at tt and fast (schematic).
   * - R9
     - Nine NMOS units gated off at zero gate-source voltage on TNODE leak tens
       of pA at fast.
     - major
     - The plan held them off with a negative gate-source voltage. The
       schematic showed that this still leaks 9.9 pA through gate-drain overlap
       tunnelling, so the nine units moved into the stage-3 diode instead (see
       the design failures). TNODE now sees one output unit in both ranges.
     - ``leakage`` in the long range at fast (schematic).
   * - R10
     - The inverter pair after VS gives only 1 to 4 mV of hysteresis at VDD.
     - minor
     - TRIP switches in a second sink unit.
     - ``brownout`` prints ``rise_v`` and ``hysteresis_mv``.
   * - S1
     - In a dip shorter than the filter, TNODE follows VDD below V_SPL, SOUT
       becomes active while GOOD still reads good, and the latch sets in
       mid-reset. At fast a 0.4 us dip to 0.7 V could release after 3.8 ms.
     - major
     - GOOD is taken ahead of the filter, and SOUT sets the latch only after
       it has stayed active for longer than GOOD's slowest fall.
     - ``dip_timing`` (schematic), its 0.4 us dip to 0.7 V and its 3 us dips.
   * - S2
     - If the detector falsely reads good at low supply on a slow ramp, the
       slow-ramp row takes its window end from the same fault and passes.
     - major
     - The slow-ramp benches measure the rising threshold on a second macro
       from a settled state (lowered to 0.7 V, raised at 0.1 V/ms) and end the
       ``low_pct`` window there.
     - ``ramp_slow_long`` and ``ramp_slow_short`` at every corner
       (schematic), figure ``rise_v``.

Whether each run exists yet
---------------------------

From ``signoff run signoff/aitset.toml`` on 2026-12-25, schematic. "Stops"
means the bench exists and runs, but the whole-macro transient stops with
"timestep too small" before the figure (see the design failures); the row is
then in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Case
     - State of its run
   * - R1
     - ``leakage`` runs at fast: 2.29 pA into TNODE, limit 10 pA, met.
       ``clear_gap_mv`` in ``dip_long`` and ``dip_short``: stops before the dip.
   * - R2
     - ``dip_long`` and ``dip_short`` exist; they stop before the dip.
   * - R3
     - The 0 to 70 C sweep of ``bod_block`` is not written yet (pending).
       ``brownout`` stops at 0.40 ms (tt).
   * - R4
     - ``brownout`` with its 50 ms hold exists; it stops in the power-up.
   * - R5
     - ``dip_timing`` exists; its undisturbed base run stops.
   * - R6
     - ``trip_us`` in the dip benches and ``ripple``: both stop before their
       figures.
   * - R7
     - ``tests/test_measure.py`` runs in CI and passes.
   * - R8
     - ``iq`` exists; it stops at 15.0 ms (tt), before the release.
   * - R9
     - ``leakage`` at fast, as R1: met.
   * - R10
     - ``brownout`` prints ``rise_v`` and ``hysteresis_mv``; it stops first.
   * - S1
     - The fix is in the schematic (GOOD from VS ahead of the filter; SOUT
       qualified for about 30 us typical before it can set the latch).
       ``dip_timing`` with its 0.4, 3 and 20 us dips exists; its base run
       stops, so the case is still open.
   * - S2
     - The second macro in ``ramp_slow_long`` and ``ramp_slow_short`` measures
       the rising threshold from a settled state and ends the ``low_pct``
       window there; both benches stop in the power-up, so the case is still
       open.
