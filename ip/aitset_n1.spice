* aitset_n1: stage-1 NMOS mirror unit

* 10 nA typical. The kit's NMOS threshold falls with length, so a 1 um device
* leaks 3.2 nA per 0.15 um of width at ff and 70 C against 0.2 nA at 0.13 um
* (device_sweep). Four short devices in series keep the unit's off-current well
* under its current and give it the output resistance of a long one. 2 um of
* width brings the unit's mismatch to about 10%.
.subckt aitset_n1 d g s b
XM1 d g a1 b sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 a1 g a2 b sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 a2 g a3 b sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 a3 g s b sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends aitset_n1
