Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. The
figures come from the runs named in each entry, on the schematic.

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

Whole-macro transient stops (open)
----------------------------------

Every macro bench stops with "timestep too small" before its figure, at one
of three events: the detector's sense node switching on the ramp (50 to 90 us
on the 100 us ramp), the end of CLR (about 400 us), or the trigger switching
at the end of the timing (about 15 ms at tt). Which event stops a run moves
with the largest time step, the solver options and even the order of the
netlist, so a fix at one event has shown the next. The Schmitt's block bench
stops the same way (at 407 us at tt); the detector's power-up on its own
(bias, divider and detector) reached 1 ms at tt after the copy-loop fix.

What was tried, each on the 100 us long-range power-up at tt:

- solver options: abstol from 1e-12 to 1e-15, reltol 1e-3 and 1e-4, vntol,
  chgtol, trtol, gmin from 1e-15 to 1e-9, rshunt from 1e12 to 1e15, pivtol,
  pivrel, KLU, trap against gear, maxord 2, itl4 up to 1000, and largest
  steps from 10 us down to 0.1 us. itl4 of 200 and more, with the items
  below, let one run at a 10 us step reach 45 ms; none of the options works
  on every bench.
- 10 fF on the Schmitt's feed node, which swings rail to rail on 8 nA with
  only junctions on it. Without it every run stopped on the ramp.
- 1 to 2 fF on each node of the trigger, latch and detector feedback loops.
- the two detector fixes above.
- in place of the kit's rhigh, ideal resistors of the same value (only to
  find the cause): a DC sweep of the detector with the kit's rhigh reported a
  singular matrix at the resistor's inner nodes near 0.73 V, and with ideal
  resistors a run got past the ramp and stopped at the end of CLR instead.

The one run that reached its stop time (tt, before the two detector fixes)
is not taken as a result: it released 6.2 ms after VDD passed 1.08 V, but
TNODE fell at 120 mV/ms, where 100 pA into 1.7 pF gives 59 mV/ms, and it
jumped 90 mV at 0.4 ms with nothing else moving. The same macro started from
an operating point, with TNODE set to 1.0 V and VDD steady, falls at 60 mV/ms.
In that run CLR also ended at about 70 us, far sooner than the 150 to 500 us
clear hold, because H reached 0.66 V on the ramp. Neither cause is known yet.

The trigger's switching was then run on its own at tt (bias, divider, timer
and Schmitt from an operating point with TNODE set to 0.42 V, VDD steady):
after 0.47 ms the run took steps of about a nanosecond and had reached only
0.52 ms after 15 minutes of CPU, when it was stopped. So the trigger alone,
with its 2 nA head and 8 nA feed, already troubles the simulator at its
switching; why has not been found yet.

Until the macro's transient runs through, every macro row stands in the open
items with this reason.
