Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it at the worst corner. A second review of the plan added two more
cases (S1, S2), and a review of the first assembled macro added N1 to N9. A
review of the corners and held states added C1 to C7, a review of the plan's
answer D1 to D3, a review of the rebuilt detector and its crossing runs
E1 to E3, a review of the drawn macro and its extraction L1 to L7, and a review of
the extracted benches and the reducer's resistor pieces L8 to L10.
Each finding below has the run that covers it. "Schematic" means the run
exists on the transistor-level schematic, "extracted" that it runs on the
drawn macro's extracted netlist. Since the macro was drawn, every macro bench
of the models configuration simulates the extracted netlist, and so do
``copy_loop`` and ``copy_step``, which break the copy loop inside it, and
``leakage``, which drives TNODE inside it. The other block benches
(``divider_block``, ``timer_block``) still simulate the leaf schematics.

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
     - ``leakage`` at fast (extracted); ``dip_long`` and ``dip_short`` print
       ``clear_gap_mv``, TNODE's distance from VDD when CLR ends.
   * - R2
     - After a dip the detector recovers within a microsecond, before the weak
       switch has emptied the capacitor, so the duration after the dip is near
       zero.
     - critical
     - CLR is TRIP stretched by a clear hold. The switch and the latch follow
       CLR.
     - ``dip_long`` and ``dip_short`` at every corner (extracted).
   * - R3
     - Process and temperature push the falling threshold to 1.05 V at slow and
       cold (the rising one then meets the 1.08 V supply) and to 0.70 V at fast.
     - critical
     - Both threshold devices near their zero-temperature-coefficient density,
       centred at 0.88 V, process added linearly.
     - ``brownout`` at every corner and with 30 seeds at each;
       ``power_up_long`` at slow (extracted); ``brownout_short`` at 0, 27 and
       70 C at each corner (own rows ``bod_threshold_temperature`` and
       ``bod_rising_temperature``).
   * - R4
     - A one-way copy keeps charging the hold node, so the threshold creeps up
       by 130 mV in 2 ms.
     - critical
     - A defined sink of about 100 pA on the hold node.
     - ``hold`` at every corner: the held gate's drift from 5 to 50 ms after
       the release (own row ``hold_drift``); ``brownout`` prints
       ``hold_droop_mv`` over the fall. ``make sweeps`` holds it for 1 s at
       slow and fast (0.13 and 0.55 uV of drift, see the crossings page).
   * - R5
     - A dip during the timing flips the Schmitt before the detector fires, so
       the reset ends 2.2 ms early.
     - major
     - A set-reset latch after the Schmitt, set only while GOOD reads the
       supply good.
     - ``dip_timing`` at every corner (extracted): dips of 0.4, 3 and 20 us at
       60% and 90% of the short timing, which stands for both ranges (the
       script says why).
   * - R6
     - The detector's sink follows the generator, which is starved in a dip, so
       the filter took 19 to 45 us at slow.
     - major
     - The filter is sized at the dip's supply: 8 us at most at slow and 0.6 V,
       0.5 us at least at fast and 0.7 V.
     - ``dip_long`` and ``dip_short`` print ``trip_us`` at slow; ``ripple`` at
       fast. ``make sweeps`` runs both dip benches at the crossings, the slow
       and cold one included (4.9 us at most, the crossings page).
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
     - ``iq`` at tt and fast (extracted).
   * - R9
     - Nine NMOS units gated off at zero gate-source voltage on TNODE leak tens
       of pA at fast.
     - major
     - The plan held them off with a negative gate-source voltage. The
       schematic showed that this still leaks 9.9 pA through gate-drain overlap
       tunnelling, so the nine units moved into the stage-3 diode instead (see
       the design failures). TNODE now sees one output unit in both ranges.
     - ``leakage`` in the long range at fast (extracted), which also fails
       before simulating when any device but the one output unit sits
       between the stage-3 gate and TNODE.
   * - R10
     - The inverter pair after VS gives only 1 to 4 mV of hysteresis at VDD.
     - minor
     - In the rebuilt detector TRIP switches a piece of the divider in,
       0.38 of a segment on the drawn macro (0.55 before, see E1).
     - ``brownout_short`` prints ``rise_v`` and ``hysteresis_mv`` (own rows
       ``bod_hysteresis`` and ``bod_rising_threshold``).
   * - S1
     - In a dip shorter than the filter, TNODE follows VDD below V_SPL, SOUT
       becomes active while GOOD still reads good, and the latch sets in
       mid-reset. At fast a 0.4 us dip to 0.7 V could release after 3.8 ms.
     - major
     - GOOD is taken ahead of the filter, and SOUT sets the latch only after
       it has stayed active for longer than GOOD's slowest fall.
     - ``dip_timing`` (extracted), its 0.4 us dip to 0.7 V and its 3 us dips.
   * - S2
     - If the detector falsely reads good at low supply on a slow ramp, the
       slow-ramp row takes its window end from the same fault and passes.
     - major
     - The slow-ramp benches measure the rising threshold on the same macro
       after its release and a fall (lowered to 0.5 V at 1 V/ms, raised at
       1 V/ms) and end the ``low_pct`` window there.
     - ``ramp_slow_long`` and ``ramp_slow_short`` at every corner
       (extracted), figure ``rise_v``.

   * - N1
     - Every whole-macro transient stopped with "timestep too small" at a
       regenerative event (the ramp, the end of the clear, the trigger), and
       which event stopped a run moved with the step.
     - critical
     - One regenerative stage for each decision with plain CMOS after it,
       and forced time points every 0.25 us in windows around every stop and
       every switching that a figure is read from, found pass by pass
       (``benches/windowed.py``; the benches page).
     - Every macro bench at tt, slow and fast and every mismatch seed;
       ``step_check`` compares the release at the largest step and at half
       of it (own row ``step_agreement``, at most 2%).
   * - N2
     - In one run the release latch flipped while its set input stayed
       inactive, so the release bypassed the qualification delay.
     - critical
     - A latch that changes state only through its set and clear inputs,
       with its loop well above what couples into it.
     - ``power_up_long`` and ``power_up_short`` print ``qual_us``, the time
       from the trigger's output to the release.
   * - N3
     - Nothing held the clear or RESET_N low at low supply; RESET_N rose to
       0.28 V at VDD = 0.29 V on the 100 us ramp.
     - critical
     - CLR is TRIP or the clear hold, from complementary gates.
     - ``power_up_long`` and ``power_up_short`` print ``low_pct`` (own rows
       ``power_up_low_long`` and ``power_up_low_short``), and the slow-ramp
       rows at every corner.
   * - N4
     - The weak CLRN pull-up's 19 fF gate coupled CLRP to the supply, and a
       supply edge in the ripple bench fired a clear.
     - critical
     - No large gate on a weakly held node.
     - ``ripple`` at every corner.
   * - N5
     - In 100 ns dips the hold charger and the filter conducted backwards
       into the supply, so the clear hold ran down and a clear fired after
       a few dips.
     - critical
     - As built, a PMOS whose gate and well sit on the hold node (XHB)
       blocks the charger from conducting backwards, so a dip cannot drain
       the hold; the hold's end is still read against VDD, which keeps the
       hold at about 0.5 ms at slow. The filter charges at once and TRIP
       reads it low only well below mid-supply.
     - ``ripple`` at every corner. The detector's block bench, which prints
       CLR's share of VDD under ripple, ran past 30 minutes and no row runs
       it (open items).
   * - N6
     - The detector's hold sink and the trigger's follower sink sat on NG3,
       which RANGE switches, so the hold drooped ten times faster in the
       short range.
     - major
     - A stage-3 diode of their own, NG3H, that RANGE never switches.
     - ``brownout`` in the long range for the locked rows and
       ``brownout_short`` for the own row ``bod_threshold_short``;
       ``divider_block`` prints the fixed sink's current.
   * - N7
     - The clear switch's charge kicks TNODE above the supply when the clear
       ends, which lengthens the duration.
     - minor
     - None needed for the rows; the kick is recorded.
     - ``dip_long`` and ``dip_short`` print ``clear_gap_mv``.
   * - N8
     - At the steps that ran through, the long benches would not fit CI.
     - major
     - Benches end after their last event, the released states come from
       a short-range power-up, and
       the 50 ms hold is a bench of its own at the three corners.
     - ``doc/benches.rst`` lists the CPU time of each bench; the whole of
       ``.ci/run`` took 16 minutes on commit d8336d2.
   * - N9
     - The clear hold lasted about 2 ms at slow against 150 to 500 us.
     - minor
     - The hold is sized for its budget at slow and fast.
     - ``dip_long`` and ``dip_short`` print ``clear_us`` at every corner.
   * - C1
     - A supply that sags at 0.05 V/ms to 0.70 V and stays there never trips
       the detector at fast, because its reference follows the supply down
       through NB.
     - critical
     - The detector compares a rhigh fraction of VDD with a held copy of a
       reference of its own, biased without a resistor (below, D1).
     - Own rows ``sag_threshold`` and ``sag_low`` at every corner
       (``sag``, extracted).
   * - C2
     - The threshold leaves its window at the resistor crossings: 1.036 V
       at ss with bcs resistors, 0.715 V at ff with wcs.
     - critical
     - As C1: rhigh cancels in the divider's ratio.
     - ``make sweeps`` runs the block benches and every macro bench but
       the step check at the crossings; the crossings page.
   * - C3
     - A 20 us collapse to 0.3 V at slow leaves RESET_N high again as soon
       as the supply is back, with no duration.
     - critical
     - A power-loss flag that a collapse empties, which then empties the
       clear hold and holds the comparator's output low.
     - Own row ``collapse_duration`` at every corner (``collapse``).
   * - C4
     - The threshold's mismatch, about 30 mV sigma, comes from the devices
       that set the reference current.
     - major
     - The reference, the divider and the comparator sized for a threshold
       sigma of at most 15 mV.
     - ``bod_threshold_mismatch``, 30 seeds at each corner.
   * - C5
     - The copy loop that drives the held gate has 5 to 20 degrees of
       phase margin.
     - major
     - The amplifier's output current flows into a diode at G with a
       standing current, and the hold copies it (see D3).
     - Own rows ``copy_loop_margin`` (``copy_loop``, an AC run of the loop
       gain) and ``copy_step_overshoot`` (``copy_step``) at every corner.
   * - C6
     - On a 100 ms ramp the long range released at 0.874 V at fast.
     - minor
     - C1; the datasheet will state the slowest ramp for which the release
       comes after 1.08 V.
     - ``make sweeps`` runs a 100 ms ramp at tt, slow and fast; the
       crossings page.
   * - C7
     - The spec check's CPU would not fit a 2-core machine in CI's 120
       minutes once the extracted runs come.
     - major
     - Devices and forced points that serve no figure are cut, and the
       CPU is held at 9,000 s. On the extracted netlist it is not met
       (11,815 s in the CI run that the README names, on the open list).
     - The CPU table on the benches page, from the CI run that it names,
       on the extracted netlist after ``scripts/reduce_extracted.py``.
   * - D1
     - With the detector's current made supply-independent alone, the
       threshold still moves about 90 mV over process and 2 mV/K.
     - critical
     - VR is a long PMOS diode near its zero-temperature-coefficient
       point, and the threshold is VR times the divider's ratio.
     - ``brownout`` at every corner and own rows
       ``bod_threshold_temperature`` and ``bod_rising_temperature``
       (``brownout_short`` at 0, 27 and 70 C at each corner).
   * - D2
     - A detector block bench cuts the CPU only until the macro is drawn as
       one cell.
     - major
     - The CPU is cut in the circuit and the benches themselves. The drawn
       macro's fingers are merged back into multi-finger devices before
       simulation (L1).
     - The CPU table on the benches page.
   * - D3
     - A copy loop at 45 degrees still overshoots, and the one-way copy
       keeps the overshoot.
     - moderate
     - At least 60 degrees, with G's pole far above the crossover, and a
       step row.
     - ``copy_loop_margin`` and ``copy_step_overshoot`` at every corner.
   * - E1
     - The rebuilt detector's hysteresis after a 1 V/ms fall read 35 to
       39 mV with 1.1 switched segments, and the rising threshold at slow
       plus three sigma came near 1.035 V.
     - minor
     - 0.55 segment switched (12.8 mV at rest at tt); the fall and rise add
       11 to 13 mV through the held gate's droop and the decision's lag. On
       the drawn macro the wiring on VS added more lag, and the segment is
       0.38 (the design failures).
     - Own rows ``bod_hysteresis`` and ``bod_rising_threshold`` at every
       corner (``brownout_short``).
   * - E2
     - With the copy's blocking device, VH at a supply held near 0.45 V at
       slow drooped 6 mV/ms below what the copy could hold, towards the
       divider's tap.
     - major
     - The blocking device is gone: the copy holds VH within about 50 mV
       of a low supply, and in a dip the hold may drain towards the dip's
       supply, which trips the detector anyway.
     - A one-off ``sag`` to 0.45 V held 20 ms at slow (schematic, recorded
       in the design failures); ``collapse``, ``dip_long``, ``dip_short``
       and ``ripple`` at every corner.
   * - E3
     - On a 100 ms ramp at slow the detector read the supply good from
       0.22 V, before its reference had started, and RESET_N rose at 0.37 V
       (``make sweeps`` on commit b2f64b2).
     - critical
     - The hold-valid clamp's pull-up is gated by TRIP inverted instead of
       the clear hold, which reads done at once at such a supply, so the
       clamp holds VS low until VH has come within about 0.15 V of the
       supply.
     - Own row ``ramp_100ms_low`` at every corner (``ramp_100ms``).
   * - L1
     - Magic's netlist of the drawn macro has 692 transistors against the
       schematic's 406; a pass of ``power_up_long`` took 16 s of CPU against
       6 s (one-off runs outside CI, the design failures), so the spec
       check would run to about 17,000 s.
     - critical
     - ``scripts/reduce_extracted.py`` merges parallel fingers of equal
       parameters into one multi-finger device and drops dummies.
     - ``tests/test_reduce_extracted.py``; ``drawn_long_duration`` runs on
       Magic's whole netlist at the three corners, beside the reduced one.
   * - L2
     - The reducer's first form rebuilt each device's parameters and left
       out the kit's post-layout flag, so every transistor ran in
       pre-layout mode with its estimated overlap and gate capacitance on
       top of Magic's.
     - critical
     - Fingers merge only when every parameter but the areas, perimeters
       and finger count is equal, and every parameter passes through.
     - ``tests/test_reduce_extracted.py`` (the flag is kept, unequal
       widths are not merged, a finger turned the other way adds its areas
       to the other side).
   * - L3
     - Joining rhigh segments in groups of ten moved the divider's taps.
     - major
     - Segments join only through junctions that nothing else touches,
       into pieces of at most 1,000 um, and a joined junction's
       capacitance goes to the ends of its piece by its place along it.
     - ``tests/test_reduce_extracted.py`` (taps kept, long chains cut,
       capacitance split, unequal widths apart).
   * - L4
     - ``scripts/layout_rules.py`` counted a tie's diffusion and contact
       without Metal1 over it as a substrate tie, so LU.b could pass a
       macro with unconnected ties.
     - major
     - A tie is P+ Activ outside NWell with a contact under Metal1.
     - ``tests/test_layout_rules.py``: a tie without metal and P+ in a well
       must fail.
   * - L5
     - No planted layout fault reached a row: both failed LVS only.
     - major
     - ``stage3_switch_unwired.patch`` takes stage 3's switched source to
       VSS in schematic and layout alike, which LVS and DRC pass, so only
       ``short_duration`` catches it.
     - The faults of the models configuration, in each signoff run.
   * - L6
     - ``copy_loop_margin``, ``copy_step_overshoot``,
       ``copy_step_undershoot`` and ``node_leakage`` run on leaf
       schematics with no wiring capacitance, where the extraction has
       8.4 fF on the held gate's driver G, 18.6 fF on X and 21.6 fF on VH.
     - moderate
     - The copy loop's benches run on the extracted macro, with the
       amplifier's two input devices moved onto ports of their own in a
       copy of its netlist (the benches page). ``leakage`` does the same
       with TNODE and the stage-3 output unit's drain.
     - The three copy rows at every corner and ``node_leakage`` at fast, on
       the extracted netlist.
   * - L7
     - The bodies of the 157 rhigh segments float in Magic's netlist and
       hold 1.35 pF of its capacitance.
     - minor
     - The kit's rhigh model carries the 0.68 pF to VSS itself; the
       0.67 pF between neighbouring segments is left out (the layout page).
     - Not simulated; an estimate on the layout page.
   * - L8
     - ``leakage`` steps TNODE down to 0.3 VDD, but at fast the trigger's
       low threshold lies below that, and the reading still rises at the
       last step (0.967 pA at 0.31 VDD, 0.988 pA at 0.30 VDD in the CI run
       of 6e4c3ab, extracted), so
       ``node_pa`` is a lower bound there.
     - minor
     - Not fixed: the steps are to go down to the trigger's threshold. The
       slope adds about 0.1 pA against the 10 pA of ``node_leakage``.
     - Open item ``leakage_range``.
   * - L9
     - The loop-gain benches read the phase margin as 180 degrees plus the
       loop's phase, so a copy loop with its inputs swapped in schematic
       and layout alike, which LVS passes, would read about 360 degrees.
     - minor
     - None in ``copy_loop``: such a loop fails the settled state's check
       that VH is within 5 mV of VR, and ``copy_step``'s check that VH
       follows each step.
     - ``copy_loop`` and ``copy_step`` at every corner.
   * - L10
     - The reducer cut a chain at the junctions nearest to equal shares, so
       21 segments of 95 um gave a 1,045 um piece against the stated
       1,000 um at most.
     - minor
     - More pieces until each is within the limit or is one segment; the
       drawn macro's netlist came out the same.
     - ``tests/test_reduce_extracted.py`` (21 segments, a long segment).

Runs
----

Every bench named above runs in the signoff run that the README's results
name, on the extracted netlist, at the corners of its rows: tt, slow and
fast, with 30 mismatch seeds for ``long_duration_mismatch`` (tt) and
``bod_threshold_mismatch`` (each corner), and ``brownout_short`` at 0, 27 and
70 C at each corner. The crossings, the 1 s hold at slow and fast (R4) and
the long-range mismatch at slow and fast belong to ``make sweeps``, recorded
on the crossings page: on the schematic, and for the detector's and the
power-up's benches again on the extracted netlist. The block benches that
no row uses (``divider_block``, ``timer_block`` and the leaf-schematic
decks of the copy loop and the leakage) are not run by CI, and the
detector's and trigger's old block benches, which ran past signoff's 30
minutes, stand in ``signoff/pending``. The one-off runs named in E2 and in the design failures
were made once, outside CI, on the commits that they name.
