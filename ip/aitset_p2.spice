* aitset_p2: stage-2 PMOS mirror unit

* 1 nA typical. A 10 um channel leaks 3 pA at ff and 70 C.
.subckt aitset_p2 d g s b
XM1 d g s b sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends aitset_p2
