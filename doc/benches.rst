Benches
=======

Every bench is a plain ngspice deck in ``benches/``. ``signoff`` runs each at
the corners of the specification, and ``benches/measure.py`` takes the figures
of the macro benches from the waveforms that each deck writes. It fails when
an event it needs is missing.

The macro benches simulate the drawn macro: ``aitset_por`` is taken from
the netlist that ``make extracted`` writes, Magic's extraction with its wiring
capacitance after ``scripts/reduce_extracted.py`` (see the layout page). A
deck still names ``ip/aitset_por.spice`` and inner nodes as in the schematic
(``v(xdut.xschmitt.lq)``), and ``benches/windowed.py`` drops the include and
writes the extracted netlist's flat names (``v(xdut.xschmitt_lq)``). The
block benches (``device_sweep``, ``divider_block`` and ``timer_block``)
simulate the leaf schematics, because they drive nodes inside the macro that
the drawn macro does not bring out. The copy loop's two benches and
``leakage`` reach inside the drawn macro instead, through an edited copy of
its extracted netlist (see below).

Common to the macro benches: the supply comes from an ideal source through
1 Ohm (the ripple bench adds 2 nH), RANGE is strapped through 1 kOhm (to the
source in the long range, to ground in the short range), and RESET_N drives
one sg13g2_buf_4 input and 200 fF. Times that start at 1.08 V are taken from
the ideal source's waveform. Each macro bench has one largest step, the same
at every corner and seed (50 us in the benches with long quiet stretches:
``power_up_long``, ``ramp_slow_long``, ``dip_long``, ``hold`` and ``sag``; 2 us in
``power_up_short``; 10 us in the others), and ends shortly after its last event: the
power-up benches and ``collapse`` stop once RESET_N is up, ``brownout`` once
TRIP has risen on the fall, and ``brownout_short`` and the slow-ramp benches
once TRIP has fallen again on the way up. ``sag`` runs to the end of its hold,
because its low figure is read there.

Every macro bench starts from a power-up, because the macro's operating point
does not converge (see the design failures). Benches that need the released
state power up in the short range, released near 2.5 ms at slow; the
long-range ones then take RANGE to the supply at 3.5 ms, which changes only
the divider's stage-3 diode. ``ripple`` relaxes reltol to 1e-3 and trtol to
50 for its 20 us of 100 MHz; every other bench runs at the configuration's
options. The macro benches solve with KLU, because at a stop Sparse 1.3 (ngspice's
default here) spent about 10 s of CPU factoring the diverged matrices. A pass
that refines a stop solves with Sparse, which passed supply edges where KLU
stopped at every grid (see the design failures).

Forced time points
------------------

The kit's MOS model has no Newton limiting, and ngspice starts a retried step
from the last Newton iterate, so a step that lands on a regenerative event can
diverge and end the run with "timestep too small" (see the design failures).
Small steps at the event prevent that. A corner of a dummy PWL source every
0.25 us forces them, but only in windows around the events, because a global
step that small would make the long benches far too slow. ngspice restarts
its step at each corner, so such a window costs about four time points per
corner.

The events move with corner and seed, so ``benches/windowed.py`` finds them.
Each deck writes ``switch.txt``: its supply, then the watched nodes, the
regenerative outputs that its figures are read from (RESET_N, the trigger's
output and the latch in the power-up benches; TRIP in the threshold benches;
TRIP, CLR and GOOD as well in the dip benches). A pass that shows a switching
of a watched node outside the windows gets a window from 20 us before to
80 us after it. A pass that stops outside the windows gets one from 5 us
before to 25 us after the stop, and a pass that stops inside a window gets a
grid four times finer from 2 us before to 12 us after the stop. A stop inside
that finer grid gets one four times finer again over a quarter of the
stretch, down to 1 ns. A deck names the windows that every pass needs, such as its 100 us
supply ramp (from 30 us to 130 us). ``ripple``, ``dip_long`` and
``dip_short`` also name a settling time before their costly stretch (the
ripple, the dip and the timing after it): their passes end there until one
has every switching inside a window, and only then does the run go on, so
that a release found late does not repeat the ripple or the dip.
The result is the first pass that reaches its end with every switching of a
watched node at least 5 us inside a window, and a bench fails after sixteen
passes or at the finest grid. Passes start from the earlier pass's state and
cost little, and the shorter windows around stops take more of them:
``dip_short`` at slow needed more than twelve in the CI run of fb31db8. A
regenerative event that no figure is read from, such as the end of the clear
in a power-up, gets forced points only where it stops a pass.

A pass does not start again from zero. The first pass saves every vector at
every time point, and the later ones every circuit node, to a raw file. The next pass
starts from the last time point before its first new window: the deck moved
that much earlier in time (its sources, the times in its stop conditions and
its end), with its operating point held at the saved voltages through ``.ic``
lines written at full precision, and its waveforms are joined to the earlier
pass's at that instant. Nothing before that instant changes; after it, the
restarted run starts its integration afresh, as ngspice does at a
breakpoint. Two kinds of node are left free: one node of each inductor,
because ``.ic`` cannot give the inductor's current, and the nodes that touch
only the kit's resistors, which hold no charge and which KLU cannot hold.
``dip_timing`` starts each of its five cases in the same way from the
undisturbed run's last time point at least 20 us before the case's dip, with
that run's windows and waveforms before it.

Two other ways were tried and dropped (see the design failures): ngspice's
``snsave`` and ``snload`` set the devices up at 27 C whatever the corner's
temperature, and ``wrnodev`` writes six digits, after which the restarted run
stopped or flipped the latch within 20 to 120 us.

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
       trigger's output to the release (``qual_us``), the generator's
       current 1 ms after the ramp, and the detector's reference VR 1 ms
       after the ramp against its settled value (``ref_start_ratio``).
   * - ``power_up_short``
     - The same in the short range, until the release (25 ms at most, past
       the long range's longest duration, so that a short range that runs
       as long as the long one still gives a figure).
   * - ``ramp_slow_long``, ``ramp_slow_short``
     - 10 ms ramp, held past the latest release that the duration's limit
       allows, then down to 0.5 V at 1 V/ms and up at 1 V/ms until TRIP
       falls, which gives the rising detector threshold after a fall. The
       highest RESET_N on the ramp is taken until the source passes that
       threshold. TRIP is watched from the fall on. The long range also
       prints the generator's current and the detector's VR 1 ms after the
       ramp, against their values before the fall.
   * - ``ramp_100ms``
     - 0 V to the corner's supply in 100 ms, long range, until the release.
       The highest RESET_N until the source passes 0.75 V, the lowest
       threshold that the limits allow (own row ``ramp_100ms_low``), the
       supply at the release and the release's time after 1.08 V.
   * - ``brownout``
     - Long range. 100 us ramp, held to at least 0.98 ms (the clear has ended
       by then), down to 0.5 V at 1 V/ms; the run ends once TRIP has risen
       past 0.6 V. The threshold is the detector's decision, TRIP through
       half the supply;
       the bench checks that GOOD is high and CLR low before the fall, and
       prints the hold node's droop over the fall. It has no rising edge,
       because its 93 runs (three corners and 30 seeds at each) must stay
       short.
   * - ``brownout_short``
     - The same in the short range, then 0.1 ms at the bottom and up at
       1 V/ms until TRIP falls, which gives the rising threshold and the
       hysteresis. The detector takes nothing from RANGE, so the rising
       threshold holds for both ranges. Two rows run it at 0, 27 and 70 C
       at each corner as well.
   * - ``hold``
     - Short-range power-up, then 50 ms released; the drift of the held gate
       from 5 to 50 ms after the release.
   * - ``dip_long``, ``dip_short``
     - Short-range power-up, RANGE high at 3.5 ms for the long range, a dip
       to 0.6 V for 20 us with 10 ns edges at 4 ms, until the release that
       follows. Time to RESET_N below 10% of VDD, the detector's trip time,
       the clear's length after the supply recovers, TNODE's distance from
       VDD when the clear ends, and the duration from the recovery.
   * - ``sag``
     - Short-range power-up, then from 4 ms down at 0.05 V/ms to 0.70 V,
       held there for 20 ms. The macro's supply where TRIP rises through half
       of it (0.70 V when it never does), and the highest RESET_N over the
       last 10 ms as a share of that supply.
   * - ``collapse``
     - Short-range power-up, then the supply at 0.3 V for 20 us from 4 ms,
       with 10 ns edges, until RESET_N is up again. During the collapse
       RESET_N can only follow the supply down, so the reset is judged after
       the source is back at 1.08 V. The figure is the duration from there,
       or 0 when RESET_N never falls below half of VDD again.
   * - ``iq``
     - Short-range power-up, RANGE high at 3.5 ms, the supply current
       averaged over the last 2 ms of the 6.5 ms run.
   * - ``ripple``
     - Short-range power-up, then from 3.5 ms, through 1 Ohm and 2 nH,
       120 mV peak-to-peak at 100 MHz and dips to 0.7 V for 100 ns once a
       microsecond for 20 us.
   * - ``leakage``
     - Released long-range state, then TNODE forced down from VDD to 0.3
       times VDD in 70 steps of 20 us, each read 1 us before the next step;
       the row is stated at fast. A transient, because a DC sweep through the
       trigger's fold did not converge (see Design failures). TNODE is
       brought out of the drawn macro as described below.
   * - ``dip_timing``
     - Undisturbed short-range power-up, then five runs with one dip each, at
       60% and 90% of the undisturbed duration. The script says why the
       short range stands for both.
   * - ``step_check``
     - ``power_up_long`` at tt at its largest step and at half of it.

The detector's and the trigger's older block benches (``bod_block.sp``,
``schmitt_block.sp``) each ran past signoff's 30 minutes at tt with their
25 ms and 45 ms timelines. No row uses them, so CI does not run them; they
stay in the open items until they are cut to short runs.

Copy loop on the drawn macro
----------------------------

Two benches hold the detector's copy loop at each corner, on the extracted
netlist of the whole macro. The drawn macro ties the copy amplifier's VHS
input to VH, so ``benches/copy_extracted.py`` first writes a copy of the
netlist in its run folder in which each input device of the amplifier has
its gate on a port of its own: VHS for the one on VH, and a second VR input
for the one on VR. It finds the two by model, size and nets, exactly one
sg13_lv_nmos of 2 um by 6 um with its gate on ``xbod_vh`` and one with its
gate on ``xbod_vr``, sharing a source or drain net (the tail). Any other
count, or a missing net, stops the bench before it simulates, with no
figure.

Both benches start from the same power-up, ``copy_settle.sp``, with the loop
closed in the deck: the short-range power-up of the other macro benches,
RANGE high at 5 ms, and 1 ms more, to 6 ms. RANGE goes high later than in
the other benches because TNODE must have run down to ground first (see the
design failures). The script checks the state at the end: RESET_N, GOOD
and RANGE above 90% of the supply, CLR and TRIP below 10%, and VH within
5 mV of VR.

``copy_loop`` then breaks the loop at VHS as the leaf-schematic deck did
(1 GH to VH, 1 F to the test source), so the loop keeps its operating point
with the hold's sink active, and prints the phase margin and crossover of
the loop gain (``copy_loop_extracted.sp``). The operating point starts from
the settled run's last node voltages as node sets. The bench fails when
ngspice needs gmin or source stepping or a transient operating point, when
the state checks above fail at the operating point, or when VH there is more
than 1 mV from its settled value. ``copy_step`` goes on from the settled
state (``copy_step_extracted.sp``, at a largest step of 0.5 us) with a
20 mV step with 1 us edges in series with VR at the amplifier, up at
6.05 ms and back down at 6.45 ms, to 7.15 ms. The copy pulls VH down only
through its 100 pA sink, so the falling step gets 700 us. The bench prints
the held gate's overshoot and undershoot, and fails when VH has not
followed either step to within 2 mV.

The leaf-schematic decks ``copy_loop.sp`` and ``copy_step.sp`` stay as the
benches ``copy_loop_block`` and ``copy_step_block``, fed by the detector's
own reference and the real bias and divider. No row uses them, so CI does
not run them. They take seconds, which suits work on the loop itself.

Leakage on the drawn macro
--------------------------

``leakage`` measures the current into TNODE other than the charge current,
on the extracted netlist of the whole macro. ``benches/leakage_extracted.py``
writes a copy of the netlist with TNODE on a port and the drain of the
stage-3 output unit's top device moved onto a port of its own, ICH, as VCH
parts that current off in the schematic deck. It finds the device by model,
size and nets: exactly one sg13_lv_nmos of 0.3 um by 0.13 um with its gate
on ``xdiv_ng3`` and its source or drain on ``tnode``. Any other count, any
other device between that gate and TNODE (such as a short-range unit, see
the design failures), or a missing net stops the bench before it
simulates, with no figure. The edit shares its code with the copy loop's,
in ``benches/extracted.py``.

The bench starts from ``leakage_settle.sp``, the copy loop's power-up with
TNODE left free. Two zero-volt sources join the ports there: VCH carries
the output unit's current and VNODE the rest of TNODE's. The script checks
the state at 6 ms as the circuit holds it after a release: RESET_N, GOOD,
CLRN and RANGE above 90% of the supply, CLR and TRIP below 10%.
``leakage_extracted.sp`` then goes on from there. A source on the joined
node takes TNODE from its settled voltage (within a millivolt of ground,
written in by the script) up to VDD by 6.01 ms, holds it to 6.2 ms and then
steps it down as the schematic deck does, at a largest step of 0.5 us, to
0.3 VDD at 7.6 ms. VNODE's current, 1 us before each edge, is the forcing current less
the output unit's. The script checks the state again at every reading, and
TNODE within 1 mV of its step. It prints the largest magnitude
(``node_pa``), TNODE there as a share of VDD (``node_share``) and the output
unit's current with TNODE at VDD (``charge_pa``).

Taking TNODE up resets the trigger, and the latch holds RESET_N high. On
the way down the trigger fires again only at slow, near 0.44 VDD; at tt and
fast its low threshold lies below 0.3 VDD. Its nodes crawl for a few steps
before it fires, and the readings there take in that motion: at slow the
largest reading, 0.26 pA at 0.43 VDD, comes from it (``signoff sim`` of
commit 20e1414, before the resistor pieces of the reducer), and the
leaf-schematic deck shows the same rise (0.19 pA at 0.47 VDD in a one-off
run of that deck at slow outside CI, on the same commit). At fast the
steps end above the trigger's low threshold, and the reading still rises
as TNODE falls (0.967 pA at 0.31 VDD, 0.988 pA at 0.30 VDD in the CI run of
6e4c3ab), so the figure is a lower bound for the timing range there (open
list).

The leaf-schematic deck ``leakage.sp`` stays as the bench ``leakage_block``,
with CLRN, CLR and GOOD strapped through 1 kOhm. No row uses it, so CI does
not run it. The other block benches and the old block benches of the
detector and the trigger also stay on the leaf schematics, and none of them
holds a row.

CPU time
--------

The CPU time of each macro bench at each corner in the CI run named in the
README (commit 6e4c3ab, on the drawn macro's extracted netlist), summed over
its passes and runs by ``scripts/cpu_table.py`` from the command logs that
``benches/windowed.py`` writes; the 30 mismatch samples of a corner make one
row. Each pass reports the CPU time of its own ngspice run, so the five
cases that ``dip_timing`` runs side by side are counted once each. The deck
benches that no row uses are not run. The fault run of ``power_up_short``
at the three corners comes on top.

In that run the spec check took 1,706 s of wall time, 28 minutes, on 8
cores, the planted fault 85 s more, and the whole of ``.ci/run`` 32
minutes. The 11,815 s of CPU are over the 9,000 s that lets a 2-core
machine finish inside CI's 120 minutes, and stay on the open list.
``brownout``'s 90 mismatch runs took 4,624 s and ``power_up_long``'s 30 took
1,957 s. Each of them repeats the power-up, and the first 0.44 ms of a
``brownout`` run, up to the end of the clear, take about two thirds of it.
The extracted netlist costs more per time point than the schematic did,
and the CPU time of a run grows with the number of simulations that share
the machine: a ``brownout`` mismatch run that took 61 s in CI took 43 s with
two other simulations beside it (the design failures have the attempts to
cut it). The CI run of the next commit, 9b1c1fa, with the same figures,
took 10,626 s.

On the schematic, the CI run of d8336d2 took 6,715 s, 2,297 s of it in
``brownout``'s mismatch runs, and the same CPU time moved from run to run:
the CI run of 9f2b449, with the same figures and exactly the same passes,
took 8,022 s, and that of 1d6c048 7,411 s, so a budget should keep room for
about a fifth more than one run shows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Passes
     - CPU (s)
   * - ``brownout``
     - fast
     - 1
     - 4
     - 39
   * - ``brownout``
     - fast, mismatch
     - 30
     - 101
     - 1297
   * - ``brownout``
     - slow
     - 1
     - 6
     - 53
   * - ``brownout``
     - slow, mismatch
     - 30
     - 168
     - 1660
   * - ``brownout``
     - tt
     - 1
     - 4
     - 37
   * - ``brownout``
     - tt, mismatch
     - 30
     - 162
     - 1667
   * - ``brownout_short``
     - fast
     - 1
     - 6
     - 76
   * - ``brownout_short``
     - fast_temp_0
     - 1
     - 10
     - 75
   * - ``brownout_short``
     - fast_temp_27
     - 1
     - 5
     - 46
   * - ``brownout_short``
     - fast_temp_70
     - 1
     - 6
     - 65
   * - ``brownout_short``
     - slow
     - 1
     - 5
     - 68
   * - ``brownout_short``
     - slow_temp_0
     - 1
     - 5
     - 64
   * - ``brownout_short``
     - slow_temp_27
     - 1
     - 6
     - 69
   * - ``brownout_short``
     - slow_temp_70
     - 1
     - 7
     - 72
   * - ``brownout_short``
     - tt
     - 1
     - 5
     - 65
   * - ``brownout_short``
     - tt_temp_0
     - 1
     - 6
     - 63
   * - ``brownout_short``
     - tt_temp_27
     - 1
     - 5
     - 56
   * - ``brownout_short``
     - tt_temp_70
     - 1
     - 4
     - 60
   * - ``collapse``
     - fast
     - 1
     - 7
     - 90
   * - ``collapse``
     - slow
     - 1
     - 11
     - 92
   * - ``collapse``
     - tt
     - 1
     - 7
     - 84
   * - ``copy_loop``
     - fast
     - 1
     - 4
     - 45
   * - ``copy_loop``
     - slow
     - 1
     - 7
     - 61
   * - ``copy_loop``
     - tt
     - 1
     - 4
     - 36
   * - ``copy_step``
     - fast
     - 1
     - 4
     - 62
   * - ``copy_step``
     - slow
     - 1
     - 7
     - 77
   * - ``copy_step``
     - tt
     - 1
     - 4
     - 54
   * - ``dip_long``
     - fast
     - 1
     - 8
     - 126
   * - ``dip_long``
     - slow
     - 1
     - 12
     - 117
   * - ``dip_long``
     - tt
     - 1
     - 15
     - 123
   * - ``dip_short``
     - fast
     - 1
     - 5
     - 107
   * - ``dip_short``
     - slow
     - 1
     - 13
     - 111
   * - ``dip_short``
     - tt
     - 1
     - 9
     - 94
   * - ``dip_timing``
     - fast
     - 1
     - 20
     - 239
   * - ``dip_timing``
     - slow
     - 1
     - 33
     - 294
   * - ``dip_timing``
     - tt
     - 1
     - 22
     - 203
   * - ``hold``
     - fast
     - 1
     - 2
     - 34
   * - ``hold``
     - slow
     - 1
     - 7
     - 76
   * - ``hold``
     - tt
     - 1
     - 5
     - 64
   * - ``iq``
     - fast
     - 1
     - 3
     - 43
   * - ``iq``
     - tt
     - 1
     - 4
     - 50
   * - ``leakage``
     - fast
     - 1
     - 5
     - 106
   * - ``power_up_long``
     - fast
     - 1
     - 3
     - 41
   * - ``power_up_long``
     - slow
     - 1
     - 8
     - 82
   * - ``power_up_long``
     - tt
     - 1
     - 7
     - 62
   * - ``power_up_long``
     - tt, mismatch
     - 30
     - 201
     - 1957
   * - ``power_up_short``
     - fast
     - 1
     - 2
     - 33
   * - ``power_up_short``
     - slow
     - 1
     - 7
     - 75
   * - ``power_up_short``
     - tt
     - 1
     - 7
     - 72
   * - ``ramp_100ms``
     - fast
     - 1
     - 6
     - 51
   * - ``ramp_100ms``
     - slow
     - 1
     - 5
     - 46
   * - ``ramp_100ms``
     - tt
     - 1
     - 4
     - 34
   * - ``ramp_slow_long``
     - fast
     - 1
     - 6
     - 65
   * - ``ramp_slow_long``
     - slow
     - 1
     - 10
     - 117
   * - ``ramp_slow_long``
     - tt
     - 1
     - 11
     - 133
   * - ``ramp_slow_short``
     - fast
     - 1
     - 5
     - 66
   * - ``ramp_slow_short``
     - slow
     - 1
     - 10
     - 118
   * - ``ramp_slow_short``
     - tt
     - 1
     - 9
     - 87
   * - ``ripple``
     - fast
     - 1
     - 3
     - 138
   * - ``ripple``
     - slow
     - 1
     - 5
     - 145
   * - ``ripple``
     - tt
     - 1
     - 7
     - 174
   * - ``sag``
     - fast
     - 1
     - 7
     - 85
   * - ``sag``
     - slow
     - 1
     - 11
     - 93
   * - ``sag``
     - tt
     - 1
     - 9
     - 85
   * - ``step_check``
     - tt
     - 1
     - 12
     - 136

In the CI run of commit a1da57e, before passes started from the earlier
pass's state, the spec check took 103 minutes and its logs summed to 62,354 s
(the ``dip_timing`` share of that sum was too high, see the design failures),
and in that of 84bf46e, with restarts but before the cheaper stops and
shorter windows, 39 minutes and 16,347 s. In the supply ramp's window of
``brownout`` at tt (a schematic run of seed 2's first pass to 140 us) a time
point of the 563-transistor macro cost about 8 ms of CPU, 2.4 Newton
iterations of 3.5 ms each.
