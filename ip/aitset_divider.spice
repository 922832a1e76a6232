* aitset_divider: three decade mirror stages from NB down to the timing sink




.subckt aitset_divider VDD VSS NB RANGE ICH ICH9 PB NG3

* stage 1, 10 nA into the stage-2 diode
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

* stage 3 diode, ten units
XD31 NG3 NG3 VSS VSS aitset_n3
XD32 NG3 NG3 VSS VSS aitset_n3
XD33 NG3 NG3 VSS VSS aitset_n3
XD34 NG3 NG3 VSS VSS aitset_n3
XD35 NG3 NG3 VSS VSS aitset_n3
XD36 NG3 NG3 VSS VSS aitset_n3
XD37 NG3 NG3 VSS VSS aitset_n3
XD38 NG3 NG3 VSS VSS aitset_n3
XD39 NG3 NG3 VSS VSS aitset_n3
XD310 NG3 NG3 VSS VSS aitset_n3

* stage 3 output, 100 pA from the timing node
XS3 ICH NG3 VSS VSS aitset_n3

* Short-range units. Their common source SR is a buffered copy of RANGE, so in
* the long range it sits at VDD and the units see the timing node as their
* source with the gate 0.3 V or more below it. That holds them off far harder
* than a gate switch at zero gate-source voltage would.
XR1 ICH9 NG3 SR VSS aitset_n3
XR2 ICH9 NG3 SR VSS aitset_n3
XR3 ICH9 NG3 SR VSS aitset_n3
XR4 ICH9 NG3 SR VSS aitset_n3
XR5 ICH9 NG3 SR VSS aitset_n3
XR6 ICH9 NG3 SR VSS aitset_n3
XR7 ICH9 NG3 SR VSS aitset_n3
XR8 ICH9 NG3 SR VSS aitset_n3
XR9 ICH9 NG3 SR VSS aitset_n3

* RANGE buffer, static strap so no crossing current
XMB1 RANGEN RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMB2 RANGEN RANGE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMB3 SR RANGEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMB4 SR RANGEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire load estimates, remove once drawn
CW_PB PB VDD 5f
CW_NG3 NG3 VSS 5f
CW_SR SR VSS 3f

.ends aitset_divider
