* aitset_n1: stage-1 NMOS mirror unit

* 10 nA typical
* Four short devices in series, because the kit's NMOS leaks most at long
* length (3.2 nA at 1 um against 0.2 nA at 0.13 um per 0.15 um width, ff 70 C).
* 2 um of width for about 10% mismatch.
.subckt aitset_n1 d g s b
XM1 d g a1 b sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 a1 g a2 b sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 a2 g a3 b sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 a3 g s b sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends aitset_n1
