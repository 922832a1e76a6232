Layout
======

The macro is drawn by one KLayout script, ``layout/aitset_por.py``, which
``make layout`` runs. It writes ``build/layout/aitset_por.gds`` with one top
cell, ``aitset_por``, and three block cells under it: the mirror core
(``aitset_core``: bias, divider and timer), the brown-out detector
(``aitset_bod``) and the trigger (``aitset_schmitt``). The script draws the
kit's PCells where one serves (rhigh segments and cmim) and its own shapes for
the transistors, because LVS does not merge series MOS and every mirror unit
is a stack of gates on one diffusion. ``make extracted`` then extracts the
cell with ``signoff extract`` and writes the smaller netlist that the macro
benches simulate (see below).

.. image:: aitset_por_layout.png

Floorplan
---------

The macro is 250 um by 100 um; signoff reports 25,185 um2 of cell area. The
core sits at the lower left, the trigger to its right with TNODE going
straight across on 4.8 um of Metal4, and the detector on the right. A channel
between the trigger and the detector carries the bias lines (NB, PB, NG3H)
and the detector's outputs (CLR, GOOD, CLRN) on Metal3 tracks, with Metal4
stubs to the blocks' pads. Each block has a 1 um VSS rail along its bottom
edge and a VDD rail along its top edge on Metal3.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - VDD
     - Metal3
     - top edge, the detector's rail (x 138 to 250 um)
   * - VSS
     - Metal3
     - bottom edge, the core's and the detector's rails
   * - RANGE
     - Metal3
     - bottom edge at x = 96.5 um
   * - RESET_N
     - Metal3
     - bottom edge at x = 132.3 um

The area goal of 100 um by 100 um is missed by a factor of 2.5. The
detector alone is 112 um by 100 um, half of it the divider's 7,197 um of rhigh
at a 0.7 um pitch, and the core's bias resistor takes 56 um by 41 um. The
space above the core (about 95 um by 50 um) is empty, because the core's
ports face right and the detector's face left.

Matched groups
--------------

- Stage 1: the ten bias diode units and the stage-1 output unit in one row,
  dummy, five diodes, output, five diodes, dummy. Each unit is four 2/0.13 um
  gates on its own diffusion. The dummies have every terminal on VSS.
- Stage 2: the ten PMOS diode units and the output in one row in the same
  order, with dummies on VDD, in one NWell. The ten series units that feed
  NG3H sit in a second row below, in the same well.
- Stage 3: a column of thirteen 24-gate rows of 0.3 um: dummy, four fingers of
  the switched diode, the fixed diode unit, the output, five fingers, dummy.
  Every gate position is one poly stripe across all rows. The 23 inner nodes
  of the nine fingers are strapped across them with contacts and Metal1, so
  that each position is nine 0.3 um devices in parallel, the schematic's
  nine-finger device (a single 2.7 um diffusion would not have the narrow
  fingers' threshold). In the long range the ten diode units centre on the
  output; in the short range the fixed unit is the output's neighbour.
- The detector's input pair shares one diffusion (p1, tail, p2) next to the
  held capacitor's VH pad and the divider taps. The held copy's PMOS mirror is
  eight 6/2 um fingers in the order A B B A A B B A. The reference's PMOS
  mirror is three rows of two 4/8 um gates on a shared source.
- The detector's diode stack sits in its own NWell at VR, and the clear hold's
  blocking PMOS in its own NWell at H, each at least 1.8 um from the other
  wells.

The timing capacitor (33.6 um square) lies over the core's stage-2 and
stage-3 rows, turned so that its TNODE plate comes down next to the clear
switch and the stage-3 output. The held capacitor lies over the detector's
logic, and the clear hold's, CLRN's and the power-loss flag's capacitors over
the divider.

Checks
------

``signoff/aitset_por.toml`` judges the drawn macro: the kit's DRC deck, LVS
by Magic and netgen against ``ip/aitset_por.spice``, and the long power-up on
Magic's whole extraction at the three corners (``drawn_long_duration``).
Two of the kit's rules are measured again by ``scripts/layout_rules.py``, as
the specification states them: every part of N+ Activ outside an NWell lies
within 20 um of a contacted substrate tie (LU.b), and the space beside a wide
line on Metal1 to Metal5 and TopMetal2. The script found three places in the
first assembly that the kit's deck passed (see the design failures).

The kit's antenna and density rules are not run (signoff runs density only
on cells marked as finished tiles, and antennas not at all).

The macro benches of ``signoff/aitset.toml`` simulate the extraction after
``scripts/reduce_extracted.py``. It merges the parallel fingers of one width
and length into one multi-finger device, as the schematic has them, and
drops the dummies, whose terminals all sit on one net. It joins each series
chain of rhigh segments into pieces of at most 1,000 um (or one segment,
where a segment is longer), cut only at junctions that nothing else touches, so every tap stays where it is drawn.
The wiring capacitance of a joined junction is split between the two ends
of its piece in proportion to its place along it, and the kit's rhigh model
puts each piece's own area capacitance at its ends. The kit's rhigh
mismatch scales with area, so a piece draws the spread of its segments
together: in ``tests/test_reduce_extracted.py``, 200 draws of a 950 um piece
and of ten 95 um segments in series must give the same sigma (0.25% for
both, and 0.79% for a single 95 um segment, in a one-off run of such a deck
with seed 7 outside CI). Every other device,
capacitor and parameter passes unchanged. Magic's netlist has 692
transistors and 157 rhigh segments, the smaller one 394 transistors and 13
rhigh pieces: the divider's XB as six, XT1 as two and XTH as one, and the
bias resistor as four.

Magic's netlist leaves the body of each of the 157 rhigh segments as a net
of its own, tied to ground through 1e15 ohm. These nets carry 1.35 pF of
Magic's wiring capacitance: 0.68 pF to VSS, which the kit's rhigh model
already carries as its own area and edge capacitance to its body terminal
(the extraction does not set its post-layout flag), and about 0.67 pF
between the bodies of neighbouring segments, which no simulation here
carries. Neighbouring segments of the divider are consecutive in the
chain, about one fortieth of VDD apart, so a supply edge changes the voltage
across that coupling by a fortieth of the edge, and it carries little
current (an estimate, not simulated).
