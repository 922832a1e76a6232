* aitset_bod: brown-out detector, threshold VH plus the sense PMOS source-gate voltage

.subckt aitset_bod VDD VSS NB PB NG3 GOOD CLR CLRN

* reference, 4 nA into a 0.15/320 NMOS diode (32 devices of 0.15/10)
* Long NMOS in moderate inversion keeps the diode at -0.3 mV/K, where a short
* stack would drift -1 mV/K.
XBR1 VR PB VDD VDD aitset_p2
XBR2 VR PB VDD VDD aitset_p2
XBR3 VR PB VDD VDD aitset_p2
XBR4 VR PB VDD VDD aitset_p2
XR1 VR VR r1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR2 r1 VR r2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR3 r2 VR r3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR4 r3 VR r4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR5 r4 VR r5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR6 r5 VR r6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR7 r6 VR r7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR8 r7 VR r8 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR9 r8 VR r9 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR10 r9 VR r10 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR11 r10 VR r11 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR12 r11 VR r12 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR13 r12 VR r13 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR14 r13 VR r14 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR15 r14 VR r15 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR16 r15 VR r16 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR17 r16 VR r17 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR18 r17 VR r18 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR19 r18 VR r19 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR20 r19 VR r20 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR21 r20 VR r21 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR22 r21 VR r22 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR23 r22 VR r23 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR24 r23 VR r24 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR25 r24 VR r25 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR26 r25 VR r26 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR27 r26 VR r27 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR28 r27 VR r28 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR29 r28 VR r29 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR30 r29 VR r30 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR31 r30 VR r31 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR32 r31 VR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* one-way copy onto the hold node
* The pair runs in weak inversion on 10 nA. MC only charges VH, the n3 unit
* below sinks 100 pA, so VH follows VR up at once and only the sink below takes it down.
XT TAIL NB VSS VSS aitset_n1
XM1 G VR TAIL VSS sg13_lv_nmos w=1u l=4u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XM2 X VH TAIL VSS sg13_lv_nmos w=1u l=4u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XM3 X X VDD VDD sg13_lv_pmos w=0.5u l=4u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XM4 G X VDD VDD sg13_lv_pmos w=0.5u l=4u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMC VH G VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 20 fF from VDD on G: the copy loop's fast node had only MC's gate on it and
* the amplifier swung it faster than the simulator could follow on the ramp
* (see the design failures). Tied to VDD so that a supply step leaves MC off.
XCG VDD G cap_cmim w=3.6u l=3.6u

* hold, 1.4 pF, so the n3 sink droops it 0.07 mV/us
XCH VH VSS cap_cmim w=30.5u l=30.5u
XSH VH NG3 VSS VSS aitset_n3

* hold-valid clamp
* At power-up VH starts at 0 V and the sense PMOS would read good from about
* 0.45 V. VHN stays high, and holds VS low, until VH passes about 0.25 V.
XQP VHN PB VDD VDD aitset_p2
* On a 100 us ramp PB rides up with VDD on its 1.7 pF of gate load, the p2
* pull-up above is off and the reference is not up yet. 20 fF from VDD then
* carries VHN up with the supply, and XQV holds VS low until VH is valid. A
* first cut without it read good at 0.57 V on the ramp (see the design failures).
XQCC VDD VHN cap_cmim w=3.6u l=3.6u
XQ1 VHN VH q1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XQ2 q1 VH VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XQV VS VHN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* sense, 0.15/60 against 10 nA, 0.15/50 while good
* TRIP low shorts MSB, which puts the falling threshold 14 mV (tt) to 27 mV (slow)
* below the rising one.
XMSA ms VH VDD VDD sg13_lv_pmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSB VS VH ms VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSW VS TRIP ms VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1 VS NB VSS VSS aitset_n1

* sense inverter
XI1P VSN VS VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1N VSN VS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* filter, 20 fF discharged by 10 nA, charged at once
XFP F VSN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFN F VSN fn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFS fn NB VSS VSS aitset_n1
XCF F VSS cap_cmim w=3.6u l=3.6u

* trip
XTP TRIP F VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTN TRIP F VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* good, straight from VS so that it falls within microseconds
XGP1 g1 VSN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP2 GOOD TRIP g1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN1 GOOD VSN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGN2 GOOD TRIP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* clear hold, 360 fF charged by 1 nA until H passes VDD - 0.35 V
* The PMOS detector trips lower at slow and cold, which offsets the weaker
* charge current there and keeps the hold within 150 to 500 us.
XHC H PB VDD VDD aitset_p2
XHR H TRIP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCHD H VSS cap_cmim w=15.5u l=15.5u
XMD CLRP H VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDS CLRP NB VSS VSS aitset_n1

* outputs
* The CLRN pull-up is a weak 0.15/10 um PMOS, so CLRN turns the clear switch
* off slowly. With a 0.3/0.13 um pull-up the macro's power-up stopped at the
* end of the clear (see the design failures).
XO1P CLRN CLRP VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XO1N CLRN CLRP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XO2P CLR CLRN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XO2N CLR CLRN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire load estimates, remove once drawn
CW_VS VS VSS 2f
CW_VSN VSN VSS 1f
CW_TRIP TRIP VSS 2f
CW_VH VH VSS 2f
CW_VR VR VSS 2f
CW_H H VSS 1f
CW_G G VSS 1f
CW_MS ms VSS 1f
CW_CLRP CLRP VSS 1f
CW_F F VSS 1f

.ends aitset_bod
