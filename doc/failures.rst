Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. The
figures come from the runs named in each entry, on the schematic. The full
runs that the detector's entries name are ``signoff run`` of the models
configuration made while designing, not by CI: the first on commit b2f64b2,
the next on the circuit of commit 2d7107c with 0.6 segment of hysteresis,
and the one after the clamp's change on commit 55d9727. The detector's
reference and copy loop were first designed in block benches outside the
project, whose decks are not kept; the project's ``copy_loop`` and
``copy_step`` came from them.

Stage-3 unit bulk tied to its source
------------------------------------

The first stage-3 units had their bulk on the source pin. The short-range units
then sat with their source, and so their bulk, at VDD in the long range, and
the forward-biased junctions of the inner stack nodes carried 0.45 uA at ff and
70 C (``divider_block`` at fast). Every mirror unit now has its own bulk pin,
tied to VSS for the NMOS units.

Short-range units on the timing node
------------------------------------

The plan added nine stage-3 output units on TNODE for the short range and held
them off in the long range with a negative gate-source voltage, their common
source at VDD. ``leakage`` at fast still read 9.9 pA with only these units on
TNODE. The cause is gate-drain overlap tunnelling in the 2.45 nm oxide, about
1 pA for each unit's top device with 1.2 V from drain to gate. It does not
depend on the channel being off. The nine units now sit in the stage-3 diode
with their source on SR, the inverted RANGE. In the short range they stop, the
diode shrinks from ten units to one and stage 3 becomes 1:1. TNODE sees the one
output unit in both ranges.

Mirror mismatch of the first units
----------------------------------

The first stage-1 unit (four 0.5/0.13 um devices) and stage-3 unit (sixteen
0.15/0.13 um devices) gave the long-range charge current a spread of 22%
(one sigma, ten seeds of ``divider_block`` at tt), so the 30-seed duration row
would have reached 40 ms. The kit's NMOS Avt is 3.9 mV um and the units run in
weak inversion. The stage-1 unit went to 2 um wide and the stage-3 unit to 24
devices of 0.3/0.13 um, which keeps its off-current at ff and 70 C near the old
figure. The spread fell to 13% (twenty seeds).

Stacked clear switch
--------------------

The first clear switch was nine 0.15/10 um PMOS in series. The whole-macro
power-up at tt stopped with "timestep too small" at about 400 us, where CLR
ends, and the run got past that point only with the switch as one 0.15/90 um
device, which has no inner nodes to charge and discharge, and with the CLRN
pull-up made a weak 0.15/10 um PMOS so that the switch turns off over about a
microsecond. Both are in the schematic now.

RESET_N pull-up leakage
-----------------------

A single 8 um PMOS pull-up on RESET_N leaked about 12 nA at fast while
RESET_N was held low. Fix: three 9 um PMOS in series, two of them gated by
DRIVEN, which still keep RESET_N within a few percent of VDD on 50 mV/ns
supply edges.

Detector read good at 0.55 V on the fast ramp
---------------------------------------------

In a whole-macro power-up at tt on the 100 us ramp, run at a 0.1 us largest
step to 60 us, VS rose from 53 us and TRIP fell at about 57 us, with VDD at
0.57 V, while the reference VR was still 17 mV. PB rides up with VDD on the
1.7 pF of gate load that the PMOS units put on it, so on a fast ramp the p2
pull-up of the hold-valid clamp is off and VHN stayed at 0.13 V, too low for
XQV to hold VS. A 20 fF capacitor from VDD onto VHN now carries VHN up with
the supply. In the detector's own power-up at tt (bias, divider and detector,
same ramp) VS then stays at 0 V up to 57 us with VDD at 0.57 V. Whether the
clamp holds until VH is valid at every corner has not been run.

Copy loop's fast node
---------------------

The detector's own power-up at tt stopped with "timestep too small" at 57 us,
where the copy amplifier swung G, which had only MC's gate and 1 fF on it.
With 20 fF from VDD on G the same run reached its 1 ms stop time. The
capacitor is a cap_cmim in the schematic, tied to VDD so that a supply step
leaves MC off.

Whole-macro transient stops
---------------------------

Every macro bench stopped with "timestep too small" before its figure, at one
of three events: the detector's sense node switching on the ramp (50 to 90 us
on the 100 us ramp), the end of CLR (about 400 us), or the trigger switching
at the end of the timing (about 15 ms at tt). Which event stopped a run moved
with the largest time step, the solver options and even the order of the
netlist, so a fix at one event showed the next.

Cause: the stop is a NaN. The kit's PSP103 has no Newton limiting, and after a
rejected step ngspice restarts the compiled models from the diverged iterate,
so a smaller step cannot rescue that time point. Solver options, capacitance
on the loop nodes and ideal passives (all tried on the 100 us long-range
power-up at tt; listed in the first assembled macro's notes) only moved the
stop.

Fix: ``benches/windowed.py`` gives each macro deck forced time points, a
corner of a dummy PWL source, in windows around its events, and finds the
windows pass by pass: a pass that stops, or in which a watched node switches
outside the windows, gets a window there and the deck runs again from the
start. Around a stop the window also gets a four times finer grid, and a stop
inside a window a grid four times finer again. Three attempts, all on
``power_up_long``:

1. Corners every 0.1 us, windows from 30 us before to 100 us after each
   switching: tt ran through in three passes (14.93 ms) and slow reached
   19.24 ms, but slow spent 391 s of CPU in its first four passes, 210 s in
   the fourth alone, and the mismatch rows would have needed hours.
2. Corners every 0.25 us, windows from 20 us before to 40 us after: slow ran
   through in five passes and 311 s of CPU, with the same duration to
   0.005%. On the short-range benches the release then moved 44 to 48 us
   later once the trigger had its window, outside the 40 us after it, which
   cost a pass each time.
3. As 2, with 80 us after each switching, 10 us before and 30 us after each
   stop (which marks its event exactly), the finer grid at once around a
   stop, and the supply ramp's window named in the deck. These are the
   settings of the runs named in the benches page.

A pass that happens to run through proves little: the final pass of
``brownout_short`` at tt, rerun with only its stop time changed (0.9 ms in
place of 2.4 ms), stopped at 22 us. The passes above are what make the runs
repeatable, and ``step_check`` compares the release at the benches' step with
that at half of it.

Operating point of the whole macro
----------------------------------

The benches that begin in the released state first set TNODE and the latch by
initial conditions and took the rest from the operating point. The operating
point of the macro does not converge: gmin stepping, source stepping and 200
steps of each fail, also for the bias, divider and detector alone and with
node sets on the detector's outputs, and ngspice's fallback (a transient
operating point) leaves the clear active, with CLR at 1.2 V and RESET_N low.
So ``brownout`` reported RESET_N at 0% of VDD before the fall. Fix: every
macro bench starts from a power-up. Benches in the released state power up
in the short range (released near 2.5 ms at slow), and the long-range ones
then take RANGE high, which changes nothing in the detector, the clear or the
trigger.

Ripple bench cost
-----------------

With the project's reltol of 1e-4, the 20 us of 100 MHz ripple took about 50
steps a period: 0.5 us of ripple in 30 s of CPU, some 20 minutes for the
bench at tt, past signoff's limit once a second pass was needed. RESET_N's
share of the supply needs far less accuracy than the 100 pA timing current,
so ``ripple`` sets reltol to 1e-3 and keeps abstol at 1e-15. Later it also
set trtol to 20 (the default is 7): in schematic ``signoff sim`` runs at tt
the ripple took 291 s of CPU in place of 395 s, and the figure read 97.45%
in place of 97.52%.

Rising threshold below the falling one after a fall
---------------------------------------------------

In ``brownout_short`` at tt (0.1 ms at 0.5 V between a 1 V/ms fall and a
1 V/ms rise) TRIP rose at 0.876 V on the fall and fell again at 0.797 V on the
rise: the hysteresis came out at -79 mV. The held gate VH drooped 20 mV during
the fall, through its 100 pA sink into 1.4 pF, and more while the supply sat
low, and a lower VH lowers both thresholds. With the 5 V/ms rise that the
bench now uses, the rising threshold lay 66 mV below the falling one at tt,
18 mV at slow and 105 mV at fast, where VH drooped 20 mV, 5 mV and 55 mV over
the fall (``brownout_short`` in the CI run named in the README). Not fixed yet: the planned 20 to 30 mV of hysteresis and
the hold's droop in a brown-out belong to the detector's work at every corner.

Brown-out bench's fast ramp
---------------------------

To save the 100 us ramp's forced points, ``brownout`` and ``brownout_short``
first brought the macro up in 10 us. In a CI run that was then stopped, the
settling just after that ramp stopped passes of several ``brownout`` seeds
near 23 us, and the stop needed grids down to 4 ns before a pass ran through:
seed 21 at tt spent 241 s of CPU in the pass that reached 0.36 ms, and 859 s
in all against 79 s for the run without mismatch.

The fast ramp also moved the threshold at slow. After the 10 us ramp
``brownout`` at slow read 0.9525 V; after the 100 us ramp it reads 0.9152 V,
and 0.9152 V again when the fall starts 3 ms later (a copy of the bench with
the bottom at 4.8 ms). At tt and fast the two ramps gave the same thresholds
to 0.1 mV. The held gate VH shows why: after the 10 us ramp it stood at
0.675 V at 0.2 ms and drained through its 100 pA sink at about 36 mV/ms, to
0.641 V when the fall began at 1.2 ms, while after the 100 us ramp it sat at
0.605 V from 0.5 ms on. The one-way copy cannot pull the held gate down, so
a gate that a fast ramp has lifted above the reference stays high until the
sink has drained it. Fix: both brown-out benches power up on the 100 us
ramp, as the power-up benches do. On the rebuilt detector (commit b2f64b2) a
one-off copy of ``brownout`` at slow with a 10 us ramp read 0.9647 V, as
``brownout`` reads after the 100 us ramp: the held gate rose to 0.7200 V
against its settled 0.7189 V, because the new copy loop does not overshoot.

CI time of the macro benches
----------------------------

The CI run of commit a1da57e took 107 minutes, 62,354 s of CPU in 156 macro
runs (the ``dip_timing`` share of that sum was too high: each pass counted
the ngspice runs that the other cases finished meanwhile, because it read the
CPU time of all of the script's children). Most of it was passes that ran
the power-up again from zero to reach an event further on: a pass costs 12
to 15 ms of CPU per time point, and a run of ``brownout`` or of the long
power-up needed two or three. Three attempts at starting a pass where the
earlier one left off, all on schematic runs that ``signoff sim`` made one
bench and one corner at a time:

1. ngspice's ``snsave`` every 100 us (20 us over the first millisecond) and
   ``snload`` of the last snapshot before the first new window. At tt it
   matched: ``brownout`` resumed from 1.0 ms gave the same 1,960 time points
   and a threshold 2 uV from the run that went on. At slow the long
   power-up then released after 18.60 ms instead of 19.24 ms, and at fast
   ``brownout`` read 0.846 V instead of 0.824 V: ``snload`` sets the devices
   up at the default 27 C before it puts the state back, and nothing
   repeats that set-up at the corner's temperature (at 70 C, NB jumped from
   0.241 V to 0.277 V on resumption).
2. ``wrnodev`` node voltages as ``.ic`` lines, with the deck moved earlier in
   time. The temperature was right, but ``wrnodev`` writes six significant
   digits, and the restarted runs stopped 20 to 120 us after each restart
   (the long power-up at slow needed eight passes to reach 0.75 ms) and the
   latch flipped at 0.53 and 0.63 ms, where nothing switches.
3. Every circuit node saved at every time point and written to a raw file;
   the restart's ``.ic`` lines come from that file at full precision. A
   restarted run from 80 us at slow went on to the end of the clear, where
   the run from zero stops too. At slow the long power-up gave 19.232 ms
   (19.240 ms in the CI run of a1da57e), ``brownout`` 0.9152 V at slow and
   0.8239 V at fast (0.915 V and 0.824 V there), in 113, 70 and 63 s of CPU
   against 346, 189 and 177 s there.

In the first CI run with restarts (commit 043e261) ``ripple`` at slow failed
to measure: its supply showed spikes to 1.21 V at the restarts near the end
of the clear, which the bench took for the ripple's start, before RESET_N was
released. Cause: the 2 nH inductor's current is a state that ``.ic`` cannot
give, and with both of its nodes held at their saved voltages the operating
point drove their difference through it. Fix: the restart leaves the
inductor's second node free, so the inductor starts with the held circuit's
current.

With restarts the forced points were also tried at 1 us instead of 0.25 us:
``dip_timing`` at tt then had one case release at the trigger, 35 us before
the undisturbed run (the latch flipped without its qualification delay), so
the grid stays at 0.25 us.

Other changes to the cost, measured on schematic ``signoff sim`` runs at tt:
a stop costs about 1,200 Newton iterations at its last time point (twelve
step cuts of 100 iterations each, as ngspice iterates at least 100 times whatever ``itl4``
below that; ``itl4=200`` doubled it), so the configuration sets
``itl4=100``. A stop outside the windows no longer gets the four times finer
grid at once, only when a pass stops inside a window. The benches with long
quiet stretches take 50 us as their largest step. The supply ramp's window
stays at 0.25 us from 20 us to 130 us: from 40 us, ``brownout`` at slow
showed TRIP switching at 40 and 45 us, at the window's edge, and with corners
every 0.5 us it stopped at 82 and 97 us, so that two more passes cost 43 s
against about 14 s for the finer grid.

With all of this, the CI run of commit 39598c5 took 39 minutes for the whole
of ``.ci/run`` (spec check 37.5 minutes, 15,676 s of CPU in 156 runs), and
that of commit 84bf46e 40 minutes (39 and 16,347 s), still over the
30-minute aim; see the benches page.

The stops themselves were costly. In a schematic run of ``brownout`` at tt
(seed 4) the pass from zero to the stop at the end of the clear took 35.5 s
of CPU, and 19.5 s when it ended 4 us before the stop: ngspice's default
solver here, Sparse 1.3, spent 12 s factoring the diverged matrices of the
step cuts. With KLU the
same kind of stop factored in under half a second. KLU cannot hold a node at
its ``.ic`` voltage when the node has no element of its own on the matrix
diagonal ("KLU mode cannot create a new element"), which is the case for the
nodes between the legs of the bias resistor and for the node between the
ripple bench's two sources, so a restart leaves such nodes free; they hold
no charge. KLU also stopped at the end of a 3 us dip in ``dip_timing`` at tt
at every grid down to 3.9 ns, where Sparse went through the same restart, so
a pass that refines a stop solves with Sparse.

The windows were made shorter where the run of 84bf46e showed no event. Of
the 133 passes there that refined a stop inside a window, none stopped again
between 0.1 and 16 us after it, and after a stop outside the windows the
next stop came within 11.3 us or after 40 us. A stop outside the windows now
gets a window from 5 us before to 25 us after it (10 and 30 before), a
refinement runs from 2 us before to 12 us after the stop (5 and 15), a
second one over a quarter of that, and a switching counts as covered 5 us
inside a window (10). The first pass saves every vector, which names the
nodes for the later passes, in place of a separate 2 ps run, and ``ripple``
runs at trtol 50. On schematic ``signoff sim`` runs of ``brownout`` at tt
(the corner and seeds 1 to 7) the CPU time went from 700 s in the run of
84bf46e to 517 s with the shorter windows and 441 s with KLU as well, with
the thresholds within 0.02 mV.

The CI run of fb31db8 with these changes took 29 minutes (spec check 28
minutes, 12,698 s of CPU), with ``dip_short`` at slow failing after twelve
passes, so a bench may now take sixteen. Two more cuts followed. The supply
ramp's window starts at 30 us in place of 20 us: in that run no switching
came before 38 us and no stop before 46 us. And the slow-ramp benches no
longer run ``brownout_short`` as a second deck for the rising threshold: the
same macro, held past the latest release that the duration's limit allows,
falls to 0.5 V and rises at 5 V/ms. The six runs then took 596 s of CPU
against 856 s for the two decks in the CI run of fb31db8 (schematic
``signoff sim`` runs, one bench and corner at a time), and the rising
thresholds in the long range came within 1 mV of that run's (0.809, 0.897
and 0.718 V at tt, slow and fast against 0.810, 0.898 and 0.719 V).

The CI run of 780c4c9 then took 28 minutes 51 seconds for the whole of
``.ci/run`` (spec check 27 minutes, 12,305 s of CPU in 156 runs), under the
30-minute aim by about a minute, and that of ce245ba 29 minutes 43 seconds;
see the benches page.

Detector threshold followed the supply and the resistor
-------------------------------------------------------

The first detector took the current of its reference stack and of its sense
sink from NB, whose current is (VDD - V_NB) / R. The corner review ran it on
cases that no bench tried (``sag`` and ``collapse`` on commit 4594f21, and
``brownout`` at the resistor crossings). At fast a supply that sagged at
0.05 V/ms to 0.70 V never tripped it, and RESET_N stayed released for the
20 ms at 0.70 V; at tt the same sag tripped at 0.771 V against 0.876 V on
the 1 V/ms fall. ``brownout`` read 1.036 V at ss with bcs resistors and
0.715 V at ff with wcs. The held gate only delayed a reference that followed
the supply down. Fix: the detector compares a rhigh fraction of VDD with a
held copy of its own reference VR, a long PMOS diode near its
zero-temperature-coefficient point biased by a resistorless reference, so
the resistor cancels in the ratio and a slow sag meets the same threshold as
a fast fall.

A 20 us collapse to 0.3 V at slow left RESET_N high again as soon as the
supply was back (``collapse`` read 0 ms on commit 4594f21): TRIP cannot rise
above a 0.3 V supply, so the clear hold still read done. Fix: a power-loss
flag PF that follows VDD through 40 um of PMOS channel. A collapse leaves it
near 0.45 V, and for the fraction of a microsecond that it takes to recover
it empties the clear hold and holds the comparator's output low.

Comparator output drained at fast
---------------------------------

In the rebuilt detector's first build (a ``signoff sim`` run before commit
b2f64b2), ``brownout_short`` at fast read
0.849 V falling, 44 mV above VH x 1.34. The hold-valid clamp that pulls the
comparator output VS low was a 4 um wide minimum-length NMOS, which leaks a
few nanoamperes at ff and 70 C, against the 5 to 10 nA that the comparator
can source into VS. Fix: two 0.3 um devices in series, for the clamp and
for the power-loss flag's pull-down. The same bench then read 0.813 V.

Rising threshold on a fast rise
-------------------------------

``brownout_short`` rose at 5 V/ms after its fall. With the rebuilt detector
at tt the rising threshold read 0.940 V there against 0.916 V with a 1 V/ms
rise, so the hysteresis read 64 mV instead of 39 mV. The decision lags the
supply by a few microseconds (the divider's time constant, the comparator's
mirrors and the filter), which a 5 V/ms rise turns into 25 mV. A tail of
40 nA in place of 20 nA changed the figure by 1.8 mV, and mirrors of a
quarter of the gate area by 0.8 mV, so the lag is not the comparator's
current alone. Fix: the bench rises at 1 V/ms, as it falls.

Hysteresis after a 1 V/ms fall
------------------------------

With 1.1 segments switched (25.7 mV at rest at tt), ``brownout_short``
read 38.8 mV of hysteresis at tt, 39.1 mV at slow and 34.9 mV at fast, over
the 20 to 30 mV that the detector aims at. About 13 mV comes on top of the
switched piece: the held gate droops about 4 mV (9 mV at fast) over the fall,
and the decision lags the supply by about 4 us each way. With 0.6 segment
(14 mV at rest) the full run of the rebuilt detector read 26.7, 28.7 and
23.7 mV. Halving the comparator's tail to 10 nA for the quiescent current at
fast (below) lengthened the lag, and the next full run read 29.8, 32.4 and
25.8 mV, and 0.45 segment (10.5 mV at rest at tt) 26.2, 28.3 and 22.6 mV.
With the comparator's tail back at 20 nA (see the release on a 100 ms ramp,
below) 0.45 segment read 23.0, 24.2 and 20.5 mV in ``brownout_short``, too
near the floor at fast. Fix: 0.55 segment, 12.8 mV at rest at tt.

Quiescent current at fast
-------------------------

The rebuilt detector's first full run read 1,015 nA at fast in ``iq``,
over the 1 uA stretch limit that the old detector met with 718 nA (243 nA
at tt). The divider takes about 100 nA there and the tails that come from
NB grow with the generator's current at fast. Fix: the comparator's tail
is one n1 unit (10 nA) and the copy's two (20 nA). The next full run read
979 nA at fast and 224 nA at tt. The comparator then lags the supply more,
so the dip's assertion at slow went from 6.7 to 9.6 us (limit 20 us). The
comparator's tail went back to 20 nA with the hold-valid clamp's change
(below), and ``iq`` at fast read 994 nA.

Detector reference
------------------

The reference for VR was designed in a block bench of its own (the
reference and its diode stack loaded by an NMOS gate of 1/4 um), in
this order:

- A beta multiplier whose resistor was a MOS sharing the pair's gate had
  only its zero-current state: in series with the pair the two act as one
  transistor. Fix: a self-cascode whose inversion level a separate
  weak-inversion pair sets.
- A PMOS core's current rose about 40% from 0 to 70 C, too steep for the
  diode to cancel. Fix: an NMOS core.
- With the pair's wide device draining straight onto the mirror, VR moved
  21 mV from 0.85 to 1.32 V. Fix: a cascode from G, 2 to 3 mV at ss and tt.
- Pair devices of 2 to 8 um length left the diode side in triode and VR
  drifted up to 65 mV over temperature. Fix: 16 um.
- The wide pair device drawn as eight 2 um units made VR rise 20 to 30 mV
  from 27 to 70 C. It is one wide finger, whose lower narrow-width
  threshold flattens the core current to 3% over temperature at tt. This
  rests on the kit's narrow-width model and must be drawn as modelled.
- A start-up leg that injected into the mirror lifted VR by 190 mV at ff and
  70 C and 1.32 V; one that leaked through an NMOS lifted it 53 mV; one that
  kicked G alone left the core half started for 300 us at ss. Fix: a weak
  pull-up on a node that pulls the mirror gate through a PMOS, released
  when both G and VR are up, with its leftover current sent to VSS.
- Not mended: VR moves about 10% from tt at ss and ff, because the core
  current hardly changes with the process corner while the diode's
  zero-temperature-coefficient current does; the divider ratio is centred
  between the two. After a supply step from 1.2 to 0.9 V, VR takes 27 to
  35 us to come back within 5 mV, longer than the 20 us aimed at, and the
  held gate covers that time.

Detector copy loop
------------------

The copy that holds VR on the 1.4 pF hold as VH was designed in block
benches of its own (loop gain, steps, ramp, dip and ripple):

- The old copy's output G sat on gigaohms, a pole near the crossover (5 to
  20 degrees). Fix: the amplifier's output current flows into a PMOS diode
  at G with a 200 pA standing sink, so G is a low-impedance node, and MC
  mirrors half of it into the hold; 80 to 84 degrees.
- An operating point with the hold node floating failed at slow, and
  ngspice went on from a transient start with VH 586 mV low. Fix: a node
  set on VH in the block benches.
- The copy error was 2.3 mV at tt and 2.2 mV at fast, from drain-voltage
  differences in the mirror and a G diode out of saturation at ff. Fix:
  the mirror and the G diode sized so that X and G sit at the same
  voltage, and 4 um lengths; 0.2 mV at tt, 1.0 mV at fast.
- MC conducts backwards as soon as VDD dips below VH, at slow about 46
  times its standing current. A blocking PMOS whose gate and well sat on VH
  stopped that, but see the next entry.
- In a 20 us dip to 0.6 V the gate charge of the amplifier's VH input pulls
  VH down 3 to 4 mV. The dip trips the detector anyway, and VH is back
  within 160 us, inside the clear hold, so this stays.

Held gate at a low supply
-------------------------

With the blocking device, the copy could hold VH no higher than about
VDD - 0.13 V at slow, so with the supply held low VH drooped through its
sink towards the divider's tap. A one-off copy of ``sag`` down to 0.45 V,
held 20 ms at slow (commit b2f64b2), showed VH falling about 6 mV/ms, to
0.448 V at the end against VDIV at 0.331 V. RESET_N stayed low over that
run, but a longer hold would have reached the tap. Fix: no blocking
device. The same run then held VH at 0.405 V, about 45 mV below the
supply, and RESET_N low. In a dip below VH the hold now drains towards
the dip's supply, which has tripped the detector by then, and the copy
restores it within tens of microseconds, well inside the clear hold.

Release at 0.37 V on a 100 ms ramp at slow
------------------------------------------

``make sweeps`` on commit b2f64b2 ran a 100 ms supply ramp, and at slow the
detector read the supply good from 0.22 V: the clear hold ran and ended,
the timing ran, and RESET_N rose at 0.37 V and followed the supply up to
0.52 V for 14 ms, until the detector tripped. A copy of the ramp's first
50 ms that saves the detector's nodes (schematic, slow) showed why. At ss
and 0 C the reference does not run below about 0.5 V, so VH was 0.13 V at a
supply of 0.35 V, under VDIV, and the comparator read good. The hold-valid
clamp that should hold VS low then took its pull-up from the clear hold,
and the clear hold reads done at once at such a supply, because its end is
read against VDD - 0.45 V. The 10 ms ramp passes the same voltages too
quickly to show it. Attempts:

1. The clamp's pull-up gated by TN, TRIP inverted, in place of the clear
   hold, so that it holds itself while TRIP is high, with the PMOS on VH
   kept in series and a 0.15 um pull-down: the clamp held to 0.41 V and
   let go at 0.43 V with VH at 0.22 V, because the series PMOS on VH put
   the inverter's switching point near half the supply.
2. The series PMOS removed, so the pull-up is one 0.15/4 um PMOS gated by
   TN against a 1 um pull-down on VH: the clamp now lets go only when VH
   has come within about 0.15 V of the supply, which at slow was 0.54 V,
   where the comparator reads the supply bad on its own. RESET_N stayed at
   0 V over the whole 50 ms, and ``brownout_short`` at tt and slow read the
   same thresholds to within 1 mV. The clamp's pull-down devices on VS
   were two 1 um devices in series.
3. The full run of that circuit then failed ``dip_timing_early`` at tt:
   the 3 us dip to 0.6 V at 90% of the timing no longer tripped the
   detector, because the wider clamp devices slowed VS, and RESET_N rose
   at the end of the dip, 0.18 ms before the undisturbed release. Back at
   0.3 um, the clamp lost VS to the comparator at 0.35 V on the slow ramp
   again. Adopted: 1 um clamp devices and the comparator's tail back at
   20 nA (two n1 units). ``dip_timing`` then released no case early at tt,
   slow and fast, the ramp's first 50 ms at slow kept RESET_N at 0 V, and
   ``iq`` at fast read 994 nA.

The 100 ms ramp at tt, slow and fast is now a bench that CI runs. That a
dip ending before the detector trips let RESET_N up at the supply's
recovery edge, when the latch had not been set, was not understood then.
The crossing runs later showed the same release without a set as a
numerical flip of the latch after a dip (see the release latch flipped by
the simulator, below); the run of that intermediate circuit was not kept,
so which it was cannot be told now. On the final circuit ``dip_edge``,
dips of 0.5 to 2 us around the detector's response time, released RESET_N
early at none of the CI corners and crossings (``make sweeps`` on commit
340edab).

DC sweeps of the timing node
----------------------------

``leakage`` swept TNODE from 0.3 to 1 times VDD with ``dc``, and
``timer_block`` swept the clear switch's drain from 0.4 V to VDD in a deck
that also holds the bias, the divider and the trigger. At most crossings,
and in ``signoff sim`` runs of commit b4c2294 at tt and slow too, no point
after the first converged by Newton from its neighbour: each needed gmin or
source stepping, ngspice fell back to a transient operating point, and at
some point that failed as well (``leakage`` at tt stopped at 0.34 times VDD
going up and at 0.65 going down, where the trigger on TNODE flips).
``timer_block`` at ``ss_cold_bcs`` ran past 16 minutes of CPU. A loop of
``op`` with ``alter`` went no further and ended in a crash of ngspice.

The figure was not sound either. Started from the operating point with the
supply already up, ``leakage`` at fast read 2.65 pA at TNODE = VDD, where
the clear switch has no voltage across it. In that state the release
latch's node LQ sat at 0.61 V, and a zero-volt source in series with the
trigger's TNODE pin showed (at ``fs_cold_low``, 2.16 pA) that the current
went into the trigger. From a power-up, with LQ at a rail, the same corners
read 9 fA and 4 fA at the top of the sweep. Why the trigger's input draws
picoamperes in that state was not followed further, because no operation of
the macro puts LQ midway.

Fix: both benches step the swept node in a transient: a piecewise-linear
ramp plus a repeating sawtooth make steps of 0.01 VDD (``leakage``) or
10 mV (``timer_block``) with 1 us edges, and each step is read 1 us before
the next edge. A B source with ``floor()`` made the same steps but crawled
at ``ss_cold_bcs`` (past 5 minutes of CPU for the first 330 us, against
107 s for the whole piecewise-linear run). ``leakage`` now starts from a
power-up in 10 us, because its operating point with the supply up did not
converge at ``ss_cold_bcs`` even through the fallback. Both benches ran at
tt, slow, fast and the eight crossings on commit 63b3426 with no fallback
and no stop; ``leakage`` reads at most 1.20 pA at fast, at the bottom of the
sweep, where the clear switch's off-current flows into TNODE.

Release latch flipped by the simulator
--------------------------------------

``make sweeps`` on commit fb492eb found two early releases at the crossings:
``dip_timing`` at ``fs_cold_low`` released 0.44 us after the end of its 3 us
dip at 60% of the timing, and a first ``dip_edge`` at ``sf_cold_low``
released 0.13 ms early after a 2 us dip. Neither was the circuit. In the
``dip_timing`` case (rerun from its saved state with every node kept) the
detector had not tripped in the dip; 0.4 us after the recovery, as TRIP
began to rise, the release latch's node LQ went from 0 to 0.51 V in one step
of 4.8 ns while SETN stayed at 1.08 V, QUAL at 0 V and CLEARN at 1.08 V.
With SETN at the supply the PMOS that sets the latch is off, and LQ, held by
2 x 2 um of MIM to ground, has no other path up: the run had gone on from a
diverged Newton iterate (see whole-macro transient stops, above),
inside a window of forced points, so the runner took the pass. The
``dip_edge`` case was the same flip, 2 us into a pass that restarted from
the state before a stop. The same check on an undisturbed power-up at fast
found the latch flipping 73 ns before the real set in the first two passes,
which moved no figure.

Fix: ``benches/windowed.py`` treats a flip of LQ while its set path is idle
(SETN within 0.1 V of the supply and QUAL within 0.1 V of ground, for a
rise) or its clear path is idle (CLEARN near the supply and CLR near ground,
for a fall) as a stop at that instant, so the pass is refined there like
any other stop. The check applies where the supply is at least 0.6 V.

Its first form judged SETN alone (a real set at fast flips the latch with
SETN at 0.56 V of 1.32 V). That form also caught flips just ahead of real
sets, such as the one 73 ns ahead at fast with QUAL already at 0.26 V, and
each cost a pass or two: in the CI run of commit 53619d7 the spec check
took 7,964 s of CPU against 6,805 s before, 1,525 s of it in the 243 passes
that ended in a flip, and ``collapse`` at tt ran out of the runner's 16
passes, so the row ``collapse_duration`` had no value at tt. A flip with
QUAL already rising moves the release by no more than the set that follows
it, so the check now lets it pass, and the runner may take 24 passes. ``dip_timing`` and ``dip_edge`` at the
crossings ran on commit 340edab with the first form: the 3 us dip at
``fs_cold_low`` now trips the detector and is followed by the whole
duration, the 2 us dip at ``sf_cold_low`` likewise, and no case releases
early (see the crossings page). With the final form, ``dip_timing`` at
``fs_cold_low``, ``dip_edge`` at ``sf_cold_low`` and ``collapse`` at tt
(``signoff sim`` runs of the working tree after commit 3170522) gave the
same figures to within 1 us, still with flips caught and refined, and
``collapse`` at tt ran through in 15 passes.

Hold detector's current at ff, 1.32 V, 70 C and wcs resistors
-------------------------------------------------------------

``iq`` at ``ff_hot_wcs`` (``make sweeps``, commit fb492eb) read 1,616 nA,
against 188 to 330 nA at the other crossings and 994 nA at fast. Cause: the
clear hold H charges through its diode XHB to about 0.38 V below VDD there
(0.33 V at fast), so the hold detector's PMOS XDP (0.3/0.13 um, gate H)
keeps conducting into its 0.15/8 um pull-down, and HD sits at 0.28 V. A
zero-volt source in series with XDP read 1.09 uA (a one-off rerun of that
run's last pass). No row holds ``iq`` at that crossing, and ``iq_fast``
(1,000 nA at fast) is met. Fix: not designed yet. A pull-up on H once the
hold is done would turn XDP off but, with its source at VDD, drain H into a
dip; a current-limited source for XDP, biased like the hold's charger,
would cap the current but slow HD's rise after a trip, which the dip and
collapse benches would have to show harmless.

Wide-line spaces that the kit's deck passed
-------------------------------------------

The first assembly of the drawn macro was clean in the kit's DRC, but
``scripts/layout_rules.py`` found three spaces under the specification's
wide-line rules. Two were in the detector's row of n1 units: contact pads of
0.31 um on 2 um diffusions, 0.2 um apart over 2 um of run, where a line wider
than 0.3 um needs 0.22 um. The third was 0.3 um between the Metal5 plates of
the clear hold's and CLRN's capacitors, each wider than 10 um over more than
10 um of run, where 0.6 um is needed. The drawing primitive now makes a
contact pad taller than 1 um 0.26 um wide, and the two capacitors moved
0.3 um apart. The trigger had the same pads on its output stage and narrows
them itself.

Wiring capacitance left in the schematics
-----------------------------------------

The blocks carried estimated wire loads as ideal capacitors (1 to 5 fF a
node), which LVS refuses, so they came out once the macro was drawn. The
extraction gives more on the bias lines than the estimates: 41 fF on PB
against 5 fF, 29 fF on the stage-3 gate and 25 fF on TNODE, 1.5% of the
timing capacitor. The long power-up at tt moved from 15.00 ms (schematic) to
15.29 ms on Magic's whole extraction.

CPU time of the whole extraction
--------------------------------

Magic's netlist of the drawn macro has 692 transistors against the
schematic's 406, and 157 rhigh segments against 13 resistors. Each finger of
a multi-finger device is a device of its own, the dummies are there, and the
serpentines have a node between each pair of segments. A pass of ``power_up_long`` at tt
took 16 s of CPU against 6 s on the schematic (one-off windowed runs outside
CI while the macro was drawn, before commit 3810cea, on Magic's whole
netlist and on the schematic), so the spec check would have run to about
17,000 s of CPU, far past the 9,000 s that a 2-core machine can
afford. ``scripts/reduce_extracted.py`` merges the fingers back into
multi-finger devices and drops the dummies (see the layout page).

Attempt 1 also joined the rhigh segments in groups of ten, which moved the
divider's taps, and it left out the post-layout flag (the next entries).

Attempt 2 passed every resistor and capacitor unchanged. The spec check on
commit 36148bf then summed to 18,267 s of CPU in its pass logs. That run
shared the machine with other simulations, which inflates the CPU time:
alone, ``power_up_long`` at tt took 69 s and one of its mismatch samples
80 s, against 222 s for the same sample in that run, and 48 s at tt on the
schematic.

Attempt 3, the fix: the reducer joins each series chain of rhigh segments
into pieces of at most 1,000 um, cut only at junctions that nothing else
touches, so every tap stays, and a joined junction's wiring capacitance
goes to its piece's ends. The 157 segments become 13 pieces.
``power_up_long`` at tt then took 50 s and the mismatch sample 51 s, and the
duration at tt moved from 15.289 to 15.255 ms (windowed runs of the bench
on the working tree after 36148bf, alone on the machine). Dropping the
floating nets that Magic gives the segments' bodies as well took the
netlist below half of Magic's wiring capacitance, which signoff does not
accept as an extraction of the cell, so they stay.

The CI run of 6e4c3ab with that reducer still took 11,815 s of CPU in the
spec check, 2,800 s over the budget, and 32 minutes of wall time.
``brownout``'s 90 mismatch runs took 4,624 s and ``power_up_long``'s 30
took 1,957 s, about twice what they took on the schematic.

Attempt 4 trimmed the netlist further, outside CI: leaving out the
floating body nets, or the coupling capacitors under 0.1 fF between
signal nets (or moving them to VSS). One mismatch run of ``brownout`` at
tt took 43 s as reduced, 32 s without the bodies and 30 s without the
small capacitors. With the small capacitors moved to VSS, the nominal runs
at tt took 50 s against 32 s as reduced for ``brownout``, 57 against 52 s
for ``power_up_long`` and 143 against 123 s for ``dip_long``, worse, because a different netlist moves
the runner's stops and with them the number of passes, which decides the
CPU time more than the netlist does. None of them was kept.

Not met: the CPU budget stays on the open list with the 11,815 s of that
CI run. The next step is in the benches rather than the netlist: each
mismatch run of ``brownout`` spends about two thirds of its CPU on the
power-up before the clear ends, which every run repeats.

Hysteresis above 30 mV on the drawn macro
-----------------------------------------

On the extracted macro ``bod_hysteresis`` read 30.5 mV at tt, 32.5 mV at
slow and 26.4 mV at fast (``signoff sim`` of ``brownout_short`` at the
three corners on commit b430400 with the segment at 0.55, a copy of the
tree made for the purpose), against 24.6 mV at tt on the schematic. The
falling threshold moved by less than 5 mV; the rising one came about 6 mV
higher. Part of it is a lower held gate and more droop of it over the fall,
the rest a slower decision: the comparator's output VS carries 8 fF of
wiring against the 2 fF estimated, and with 10 nA to slew it the trip comes
microseconds later on a 1 V/ms fall.

Attempt 1 took the hysteresis segment XTH from 0.55 to 0.3 of a segment
(105 um to 57 um of rhigh). On the extraction as the reducer then wrote it
(see below) this seemed to leave 4 mV of margin; on the corrected
extraction it gave 24.3, 25.4 and 20.9 mV (``signoff sim`` of commit
b430400), 0.9 mV above the floor at fast.

Attempt 2, the fix: XTH is 0.38 of a segment, 72 um, drawn as two 36 um
segments, which centres the three corners in the window. ``brownout_short``
read 26.2, 27.6 and 22.6 mV at tt, slow and fast, and 22.6 to 27.6 mV over
0, 27 and 70 C (``signoff sim`` of the working tree after b430400 with the
change).

The reducer dropped the post-layout flag
----------------------------------------

The first form of ``scripts/reduce_extracted.py`` wrote each merged device
with the parameters it knew (w, l, ng and the areas) and left out the rest,
the kit's ``pre_layout=0`` among them. Every transistor then ran in
pre-layout mode, with the kit's estimate of the overlap and gate
capacitance on top of what Magic had extracted, and the figures of the
first runs on the drawn macro were taken on that netlist. The review of
the drawn macro found it (L2 on the design review page). Fix: the reducer now passes every parameter
through and merges only fingers whose parameters, but for the areas,
perimeters and finger count, are equal, with tests that the flag is kept
and unequal widths are not merged. Its joining of rhigh segments in groups
of ten, which moved the divider's taps, went out with it (see CPU time of
the whole extraction for the form that replaced it).

Copy loop's operating point at slow
-----------------------------------

The first form of ``copy_settle.sp`` took RANGE high at 3.5 ms, as the other
benches in the released long range do, and ended at 4.5 ms. From its last
node voltages as node sets, the loop's operating point converged at once at
tt and fast, but at slow ngspice went through gmin and source stepping to a
transient operating point, which the bench refuses (``signoff sim`` of
``copy_loop`` at the three corners on the working tree before the fix). The
macro releases later at slow, near 2.8 ms, so at 4.5 ms TNODE still sat at
0.23 V and fell at 30 mV/ms on the long range's current, where its DC value
is within a millivolt of ground. A node set that far from the DC point sends
the first Newton step far off, and the kit's MOS model has no Newton
limiting. Leaving out the node sets of the nodes still moving converged too,
but leaving out a few more did not, so we did not rely on it.

Fix: RANGE goes high at 5 ms, once TNODE has run down on the short range's
current, and the run ends at 6 ms. TNODE is then within 0.2 mV of ground at
slow, and the operating point converges at once, with 83.66 degrees of
phase margin. The first form's state with TNODE's node set left out gave
the same margin after gmin stepping.

A planted fault that gave no figure
-----------------------------------

The layout fault ``stage3_switch_unwired`` takes stage 3's switched diode
units to VSS, so the short range runs as long as the long one, about
15 ms at tt. ``power_up_short`` ended its run at 6 ms, 2 ms past the
longest short duration allowed, so it printed no duration and signoff
counted the fault as an error, not a catch (the models configuration's run
on commit bb7bfc7). Fix: the bench runs until RESET_N is up or 25 ms, past
the long range's longest duration. A healthy run still stops at its
release, and the fault then reads 15.25 ms at tt and fails
``short_duration`` (the CI run of 6e4c3ab).

