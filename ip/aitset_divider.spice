* aitset_divider: 10 nA, 1 nA and 100 pA mirror stages from NB to TNODE
* The range switch sits on the diode side of stage 3, so only one unit ever
* faces TNODE. The short range lifts nine diode units to VDD and taps 1 nA.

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

* stage 3 diode: one unit always to VSS, nine units' worth to SR, which is
* VSS in the long range and VDD in the short range
XD30 NG3 NG3 VSS VSS aitset_n3
XD31 NG3 NG3 SR VSS aitset_n3 wf=2.7e-6 fingers=9

* stage 3 output, 100 pA (long) or 1 nA (short) from the timing node
XS3 ICH NG3 VSS VSS aitset_n3

* 100 pA into the fixed stage-3 diode for the trigger's and detector's sinks
* Ten p2 units in series carry about a tenth of a unit's current. These
* sinks need no matching, so one diode unit.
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

* SR = not RANGE
* Minimum devices, as RANGE is a static strap and SR carries only 0.9 nA.
XMB1 SR RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMB2 SR RANGE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

.ends aitset_divider
