* aitset_schmitt: timing-node trigger, qualification, release latch and RESET_N driver

.subckt aitset_schmitt VDD VSS TNODE GOOD CLR NB PB NG3H RESET_N

* level shift
* The trigger works on SHIFT, one gate-source drop below TNODE, because a
* minimum gate at VDD leaks about 8 pA at fast and 70 C.
XF1 VDD TNODE follow VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF2 follow TNODE SHIFT VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XFS SHIFT NG3H VSS VSS aitset_n3
* SHIFT falls only at 5 mV/us, so a dip of a few microseconds cannot switch
* the trigger.
XFC SHIFT VSS cap_cmim w=3.6u l=3.6u

* trigger head
* Two p2 units' worth (2 nA) bound the crossing current while SHIFT passes the
* threshold over milliseconds.
XH head PB VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* six-transistor trigger
XP1 pstack SHIFT head VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2 SOUT SHIFT pstack VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP3 VSS SOUT pstack VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2 SOUT SHIFT nstack VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1 nstack SHIFT VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN3 feed SOUT nstack VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* hysteresis feed
* A 0.15/10 um PMOS limits XN3 to a few hundred nA while SOUT is high.
XK feed VSS VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* trigger clear
* CLR holds SOUT low against the 2 nA head. Two in series keep the
* off-current well under the head current at fast.
XR1 SOUT CLR reset VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR2 reset CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* trigger output inverse
XI1 SOUTN SOUT VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI2 SOUTN SOUT VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* qualification delay, 1 nA into 40 fF while SOUT is high (37 us at tt)
* Any low on SOUT empties DELAY at once.
XQ1 charge PB VDD VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQ2 DELAY SOUTN charge VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ3 DELAY SOUTN discharge VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ4 discharge SOUTN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQC DELAY VSS cap_cmim w=5.2u l=5.2u

* delay detector
* The 10 nA foot lets the minimum PMOS hold DELAYN high until DELAY is within
* about 0.3 V of VDD.
XD1 DELAYN DELAY VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD2 DELAYN DELAY foot VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD3 foot NB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD4 QUAL DELAYN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD5 QUAL DELAYN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* clear inverse, drives the set gate and the latch
XC1 CLEARN CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XC2 CLEARN CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* set gate, SETN = not (QUAL and GOOD and CLEARN)
XS1 SETN QUAL VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2 SETN GOOD VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3 SETN CLEARN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS4 SETN QUAL set1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XS5 set1 GOOD set2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XS6 set2 CLEARN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* latch, LQ = not (SETN and LQN), LQN = not (LQ and CLEARN)
* A low CLEARN cuts the pull-down of LQN, so a clear never fights the loop.
XL1 LQ SETN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XL2 LQ LQN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XL3 LQ SETN latch1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL4 latch1 LQN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL5 LQN LQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XL6 LQN CLEARN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XL7 LQN LQ latch2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL8 latch2 CLEARN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 6 fF from LQ to VSS and from LQN to VDD, so the latch comes up cleared
* while the supply rises below the level where CLR is defined.
XLC1 LQ VSS cap_cmim w=2u l=2u
XLC2 VDD LQN cap_cmim w=2u l=2u

* driver input, sized for the 18 um of output PMOS gate
XV1 DRIVEN LQ VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XV2 DRIVEN LQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RESET_N = not (CLR or DRIVEN)
* Three 9 um PMOS in series keep RESET_N within a few percent of VDD on 50 mV/ns
* supply edges into 210 fF. DRIVEN gates two of them to cut the leakage while
* RESET_N is held low.
XO1 pull CLR VDD VDD sg13_lv_pmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
XO2 drive DRIVEN pull VDD sg13_lv_pmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
XO5 RESET_N DRIVEN drive VDD sg13_lv_pmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
* CLR reaches the output pull-down directly, so RESET_N is held low wherever
* the supply lies below the threshold, whatever state the latch is in.
XO3 RESET_N CLR VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO4 RESET_N DRIVEN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends aitset_schmitt
