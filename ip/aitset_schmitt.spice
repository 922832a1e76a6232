* aitset_schmitt: timing-node trigger, qualification, release latch and RESET_N driver

.subckt aitset_schmitt VDD VSS TNODE GOOD CLR NB PB NG3 RESET_N

* level shift
* Only the follower gates sit on TNODE. A minimum NMOS with its gate at VDD
* leaks about 8 pA through the oxide at fast and 70 C, so the trigger works on
* SHIFT, one gate-source drop below TNODE, and the follower runs near its
* threshold where its own gate current stays under 1 pA.
XF1 VDD TNODE follow VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF2 follow TNODE SHIFT VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XFS SHIFT NG3 VSS VSS aitset_n3
* 20 fF holds SHIFT against the kick from the trigger output. Without it the
* 100 pA sink lets SHIFT jump by 0.15 V as SOUT switches.
XFC SHIFT VSS cap_cmim w=3.6u l=3.6u

* trigger head, 2 nA
XH1 head PB VDD VDD aitset_p2
XH2 head PB VDD VDD aitset_p2

* six-transistor trigger
* The head current alone can pull SOUT high, so the falling threshold is where
* the NMOS pair on SHIFT drops below 2 nA. It follows the NMOS threshold and
* the divider current together and moves down at fast.
XP1 pstack SHIFT head VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2 SOUT SHIFT pstack VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP3 VSS SOUT pstack VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2 SOUT SHIFT nstack VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1 nstack SHIFT VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN3 feed SOUT nstack VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* hysteresis feed, 8 nA into the NMOS pair while SOUT is high
* It draws nothing once TNODE is low, because the pair is then off.
XK1 feed PB VDD VDD aitset_p2
XK2 feed PB VDD VDD aitset_p2
XK3 feed PB VDD VDD aitset_p2
XK4 feed PB VDD VDD aitset_p2
XK5 feed PB VDD VDD aitset_p2
XK6 feed PB VDD VDD aitset_p2
XK7 feed PB VDD VDD aitset_p2
XK8 feed PB VDD VDD aitset_p2

* trigger reset during clear
* The clear forces SOUT low, so after a clear at low supply the trigger starts
* from the inactive state whatever SHIFT was during the ramp.
XR1 SOUT CLR reset VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR2 reset CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SOUT inverse, foot-limited to 10 nA
XI1 SOUTN SOUT VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI2 SOUTN SOUT foot1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI3 foot1 NB VSS VSS aitset_n1

* qualification delay
* 1 nA into 40 fF, detected by a foot-limited inverter near VDD - 0.3 V: about
* 30 us typical. Its trip tracks the PMOS threshold, so the spread over corners
* stays near 2:1 although the charge current spreads 3.5:1.
XQ1 charge PB VDD VDD aitset_p2
XQ2 DELAY SOUTN charge VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ3 DELAY SOUTN discharge VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ4 discharge SOUTN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQC DELAY VSS cap_cmim w=5.2u l=5.2u

* delay detector
XD1 DELAYN DELAY VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD2 DELAYN DELAY foot2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD3 foot2 NB VSS VSS aitset_n1
XD4 QUAL DELAYN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD5 QUAL DELAYN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* clear inverse
XC1 CLEARN CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XC2 CLEARN CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* set gate, SETN = not (QUAL and GOOD and CLEARN)
XS1 SETN QUAL VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2 SETN GOOD VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3 SETN CLEARN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS4 SETN QUAL set1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XS5 set1 GOOD set2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XS6 set2 CLEARN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* latch, cleared while CLEARN is low
XL1 LQ SETN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL2 LQ LQN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL3 LQ SETN latch1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XL4 latch1 LQN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XL5 LQN LQ VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL6 LQN CLEARN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL7 LQN LQ latch2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XL8 latch2 CLEARN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* driver input stage, sized for the 16 um of output PMOS gate
XV1 DRIVEN LQ VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XV2 DRIVEN LQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RESET_N = not (CLR or DRIVEN)
* CLR reaches the output pull-down directly. At 0.3 V supply both sides are in
* weak inversion, and the pull-down then has the full supply on its gate while
* the pull-up PMOS on CLR has none.
* Two 8 um PMOS in series give about 1 kOhm at 1.2 V, so RESET_N follows
* 50 mV/ns supply edges into 210 fF with a few tens of mV of lag.
XO1 pull CLR VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XO2 RESET_N DRIVEN pull VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XO3 RESET_N CLR VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XO4 RESET_N DRIVEN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load estimates, remove once drawn
* The feed node swings rail to rail on 8 nA. With no more than its junctions
* on it, the simulator stops on the ramp (see the design failures); 10 fF is
* about the wire that will join the eight feed units to XN3.
CW_FEED feed VSS 10f
* The nodes of the trigger and latch loops get the 1 to 2 fF that their wires
* will have. They were added while chasing the simulator's stops, and did not
* cure them (see the design failures).
CW_SOUT SOUT VSS 2f
CW_PSTACK pstack VSS 1f
CW_NSTACK nstack VSS 1f
CW_HEAD head VSS 1f
CW_SETN SETN VSS 1f
CW_LQ LQ VSS 1f
CW_LQN LQN VSS 1f
CW_DRIVEN DRIVEN VSS 2f
CW_PB PB VDD 3f
CW_CLR CLR VSS 3f
CW_GOOD GOOD VSS 2f

.ends aitset_schmitt
