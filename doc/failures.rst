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
