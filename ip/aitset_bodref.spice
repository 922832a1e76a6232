* aitset_bodref: detector reference VR, a PMOS diode stack near its ZTC point

.subckt aitset_bodref VDD VSS VR

* PMOS mirror, 5 nA a unit
XP0 p p VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP1 g p VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2 h p VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* weak-inversion pair, 2/16 against 16/16, sets X about 95 mV above VSS
* MC is one wide finger on purpose. Its threshold sits below MD's by the
* narrow-width effect, which adds about 40 mV to UT ln 8 and holds the core
* current within 3% from 0 to 70 C at tt. Drawn as eight 2 um units, X falls
* to 60 mV and VR rises 20 to 30 mV from 27 to 70 C. KC keeps MC's drain off
* the supply.
XMD h h VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKC p g k VSS sg13_lv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMC k h x VSS sg13_lv_nmos w=16u l=16u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* self-cascode, 0.15/90 over 0.15/90
* X fixes the inversion level of the pair MA over MB, so the current follows
* the specific current of the NMOS and no resistor is needed.
XMA1 g g a1 VSS sg13_lv_nmos w=0.15u l=30u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA2 a1 g a2 VSS sg13_lv_nmos w=0.15u l=30u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA3 a2 g x VSS sg13_lv_nmos w=0.15u l=30u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB1 x g b1 VSS sg13_lv_nmos w=0.15u l=30u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB2 b1 g b2 VSS sg13_lv_nmos w=0.15u l=30u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB3 b2 g VSS VSS sg13_lv_nmos w=0.15u l=30u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output, three mirror units into the diode
XO1 VR p VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XO2 VR p VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XO3 VR p VDD VDD sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* diode stack, 0.5/170 in one well at VR
* About 15 nA, or 5 uA per square. The length was swept for the flattest VR
* over 0 to 70 C at ss, tt and ff together.
XD1 VR VSS d1 VR sg13_lv_pmos w=0.5u l=34u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD2 d1 VSS d2 VR sg13_lv_pmos w=0.5u l=34u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD3 d2 VSS d3 VR sg13_lv_pmos w=0.5u l=34u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD4 d3 VSS d4 VR sg13_lv_pmos w=0.5u l=34u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD5 d4 VSS VSS VR sg13_lv_pmos w=0.5u l=34u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up
* While VR is low, the 0.15/200 pull-up lifts ST and MS pulls P down, so every
* mirror branch and the diode get current at once. ST is released only when G
* and VR are both up: a kick into G alone left the core in a slow half-started
* state at ss. The pull-up's leftover (2 nA tt, 8 nA ff at 1.32 V and 70 C)
* goes to VSS, not into the core. MS is a PMOS whose gate sits at VDD once
* running, about 0.3 V above its source, because an NMOS there leaked nA into
* P at ff and 70 C.
XSA1 st VR s1 VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSA2 s1 VR s2 VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSA3 s2 VR s3 VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSA4 s3 VR s4 VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSA5 s4 VR VDD VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSD st g sv VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSV sv VR VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP stn st VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN stn st VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS VSS stn p VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends aitset_bodref
