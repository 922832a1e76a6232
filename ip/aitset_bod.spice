* aitset_bod: brown-out detector, held reference and sense PMOS

.subckt aitset_bod VDD VSS NB NG3H GOOD CLR CLRN

* local PMOS bias
* PB rides up with VDD on a fast ramp, so this block's currents from VDD come
* from its own small diode PL, which one n1 unit settles within microseconds.
XPLN PL NB VSS VSS aitset_n1
XPL PL PL VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference, 10 nA into a 0.15/640 um NMOS diode (32 devices of 0.15/20)
* Strong inversion, so at ff the larger current offsets the lower threshold
* (VR 0.62 V tt, 0.60 V ss, 0.68 V ff).
XRS VR PL VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR1 VR VR r1 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR2 r1 VR r2 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR3 r2 VR r3 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR4 r3 VR r4 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR5 r4 VR r5 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR6 r5 VR r6 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR7 r6 VR r7 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR8 r7 VR r8 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR9 r8 VR r9 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR10 r9 VR r10 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR11 r10 VR r11 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR12 r11 VR r12 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR13 r12 VR r13 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR14 r13 VR r14 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR15 r14 VR r15 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR16 r15 VR r16 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR17 r16 VR r17 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR18 r17 VR r18 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR19 r18 VR r19 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR20 r19 VR r20 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR21 r20 VR r21 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR22 r21 VR r22 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR23 r22 VR r23 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR24 r23 VR r24 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR25 r24 VR r25 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR26 r25 VR r26 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR27 r26 VR r27 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR28 r27 VR r28 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR29 r28 VR r29 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR30 r29 VR r30 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR31 r30 VR r31 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR32 r31 VR VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* one-way copy onto the hold node
XT tail NB VSS VSS aitset_n1
XM1 G VR tail VSS sg13_lv_nmos w=1u l=4u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XM2 X VH tail VSS sg13_lv_nmos w=1u l=4u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XM3 X X VDD VDD sg13_lv_pmos w=0.5u l=4u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XM4 G X VDD VDD sg13_lv_pmos w=0.5u l=4u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMC VH G VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 20 fF from VDD keeps MC's gate-source voltage through supply steps, so the
* copy neither charges VH after a dip nor follows ripple.
XCG VDD G cap_cmim w=3.6u l=3.6u

* hold, 1.4 pF, drooped 0.07 mV/us by the n3 sink
XCH VH VSS cap_cmim w=30.5u l=30.5u
XSH VH NG3H VSS VSS aitset_n3

* hold-valid clamp
* XQV holds VS low until VH passes about 0.35 V, because the sense PMOS would
* read good from 0.25 V. The pull-up conducts only while H is low.
XQP1 q1 H VDD VDD sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQP2 VHN VH q1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQN VHN VH VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XQV VS VHN VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 10 fF from VDD takes VHN up with the ramp, as the pull-up carries only
* picoamperes at 0.3 V and slow.
XQC VDD VHN cap_cmim w=2.6u l=2.6u

* sense
* Weak inversion against 5 nA, so doubling the sink gives 21 to 28 mV of
* hysteresis at every corner.
XS VS VH VDD VDD sg13_lv_pmos w=0.45u l=1.5u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XK1 VS NB k1 VSS aitset_n1
XK2 k1 NB VSS VSS aitset_n1

* hysteresis, a second sink while TRIP is high
XKS VS TRIP h0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XK3 h0 NB h1 VSS aitset_n1
XK4 h1 NB VSS VSS aitset_n1

* sense inverter, switching above mid-supply to shorten the filter at slow
XI1P VSN VS VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI1N VSN VS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* filter, 6 fF discharged by 20 nA, charged at once
XFP F VSN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFN F VSN fn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFS1 fn NB VSS VSS aitset_n1
XFS2 fn NB VSS VSS aitset_n1
XCF F VSS cap_cmim w=2u l=2u

* trip
* A weak pull-up puts the threshold well below mid-supply: a dip drags F
* down to the dip's supply, and F must read high when VDD comes back.
XTP TRIP F VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTN TRIP F VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clear hold, 0.4 pF charged by 1 nA until H passes about VDD - 0.45 V
* The end is read against VDD, so the weaker charger at slow meets a lower end
* (430 us slow, 290 us tt, 170 us fast). XHB keeps a dip from draining H.
* Two reset devices in series, as one leaks about the charger's current at
* fast and 70 C.
XHR1 H TRIP hr VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHR2 hr TRIP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC1 c1 PL VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC2 c2 PL c1 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC3 c3 PL c2 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC4 c4 PL c3 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC5 c5 PL c4 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC6 c6 PL c5 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC7 c7 PL c6 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC8 c8 PL c7 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC9 c9 PL c8 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC10 hc PL c9 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHB H H hc H sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCHD H VSS cap_cmim w=15.5u l=15.5u

* hold detector, high while the hold runs
XDP HD H VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN HD H VSS VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* hold done, and TRIP inverted
XE1P HE HD VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XE1N HE HD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XE2P TN TRIP VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XE2N TN TRIP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 10 fF to VSS on each, so both start low with the supply and CLR starts high
XCE HE VSS cap_cmim w=2.6u l=2.6u
XCT TN VSS cap_cmim w=2.6u l=2.6u

* CLR = not (TN and HE)
* Wide pull-ups: at 0.3 V and slow they must carry CLR up with a 100 us ramp.
XC1P CLR TN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC2P CLR HE VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1N CLR TN nd VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC2N nd HE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CLRN
* A 0.15/10 um pull-up turns the 100 fF clear switch off over microseconds.
* 0.4 pF to VSS holds CLRN down against a ramp at low supply.
XO1P o1 CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XO2P CLRN VSS o1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XO1N CLRN CLR VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCN CLRN VSS cap_cmim w=16u l=16u

* GOOD = not (VSN or CLR)
XG1P g1 VSN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG2P GOOD CLR g1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG1N GOOD VSN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG2N GOOD CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire load estimates, remove once drawn
CW_VS VS VSS 2f
CW_VSN VSN VSS 1f
CW_TRIP TRIP VSS 2f
CW_VH VH VSS 2f
CW_VR VR VSS 2f
CW_H H VSS 1f
CW_HD HD VSS 1f
CW_HE HE VSS 1f
CW_TN TN VSS 1f
CW_G G VSS 1f
CW_VHN VHN VSS 1f
CW_PL PL VDD 2f
CW_F F VSS 1f

.ends aitset_bod
