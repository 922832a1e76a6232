* aitset_divider: three decade mirror stages from NB down to the timing sink
*
* Stage 1 (NMOS 1:10 off the bias diode) gives 10 nA, stage 2 (PMOS 10:1)
* gives 1 nA, stage 3 (NMOS 10:1) sinks 100 pA from TNODE.
*
* The range switch sits on the diode side of stage 3. In the long range all ten
* stage-3 diode units carry the 1 nA, so the single output unit copies 1/10 of
* it. In the short range nine diode units have their sources lifted to VDD
* through SR, the tenth carries the whole 1 nA and the output unit copies all
* of it: the chain is tapped one stage early. Only one unit ever faces TNODE,
* so the short-range switch adds no leakage to the timing node (a first cut
* with nine extra output units on TNODE leaked 9.9 pA there at fast and 70 C,
* see the design failures).
*
* PB biases the trigger. The trigger's and the detector's 100 pA sinks hang
* on NG3H, a stage-3 diode of their own that RANGE never switches.

.subckt aitset_divider VDD VSS NB RANGE ICH PB NG3H

* stage 1, 10 nA into the stage-2 diode (1 of 11 units sharing NB with the
* ten-unit bias diode)
XS1 PB NB VSS VSS aitset_n1

* stage 2 diode, ten units
XD21 PB PB VDD VDD aitset_p2
XD22 PB PB VDD VDD aitset_p2
XD23 PB PB VDD VDD aitset_p2
XD24 PB PB VDD VDD aitset_p2
XD25 PB PB VDD VDD aitset_p2
XD26 PB PB VDD VDD aitset_p2
XD27 PB PB VDD VDD aitset_p2
XD28 PB PB VDD VDD aitset_p2
XD29 PB PB VDD VDD aitset_p2
XD210 PB PB VDD VDD aitset_p2

* stage 2 output, 1 nA into the stage-3 diode
XS2 NG3 PB VDD VDD aitset_p2

* stage 3 diode: one unit always to VSS, nine units to SR, which is VSS in
* the long range and VDD in the short range
XD30 NG3 NG3 VSS VSS aitset_n3
XD31 NG3 NG3 SR VSS aitset_n3
XD32 NG3 NG3 SR VSS aitset_n3
XD33 NG3 NG3 SR VSS aitset_n3
XD34 NG3 NG3 SR VSS aitset_n3
XD35 NG3 NG3 SR VSS aitset_n3
XD36 NG3 NG3 SR VSS aitset_n3
XD37 NG3 NG3 SR VSS aitset_n3
XD38 NG3 NG3 SR VSS aitset_n3
XD39 NG3 NG3 SR VSS aitset_n3

* stage 3 output, 100 pA (long) or 1 nA (short) from the timing node
XS3 ICH NG3 VSS VSS aitset_n3

* 100 pA into the fixed stage-3 diode
* Ten p2 units in series are one p2 of ten times the length, so about 1/10 of
* a unit's current. The sinks on NG3H need no matching, so one diode unit.
XH1 NG3H PB h1 VDD aitset_p2
XH2 h1 PB h2 VDD aitset_p2
XH3 h2 PB h3 VDD aitset_p2
XH4 h3 PB h4 VDD aitset_p2
XH5 h4 PB h5 VDD aitset_p2
XH6 h5 PB h6 VDD aitset_p2
XH7 h6 PB h7 VDD aitset_p2
XH8 h7 PB h8 VDD aitset_p2
XH9 h8 PB h9 VDD aitset_p2
XH10 h9 PB VDD VDD aitset_p2
XDH NG3H NG3H VSS VSS aitset_n3

* SR = not RANGE. Minimum devices: RANGE is a static strap, and SR only
* carries the nine units' 0.9 nA in the long range, which a 0.3/0.13 NMOS
* with its gate at VDD passes with a drop far below the units' own.
XMB1 SR RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMB2 SR RANGE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire load estimates, remove once drawn
CW_PB PB VDD 5f
CW_NG3 NG3 VSS 5f
CW_NG3H NG3H VSS 3f
CW_SR SR VSS 3f

.ends aitset_divider
