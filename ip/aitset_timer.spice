* aitset_timer: timing capacitor and its clear switch

.subckt aitset_timer VDD VSS TNODE CLRN

* 1.70 pF at 1.5 fF/um^2 plus 40 aF/um of edge
XC VDD TNODE cap_cmim w=33.6u l=33.6u

* clear switch, on while CLRN is low
* W/L = 0.15u/90u in all. Nine 10 um devices in series keep the off-current
* near 1 pA at fast and 70 C and still recharge TNODE in under 80 us at slow.
XS1 s1 CLRN VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2 s2 CLRN s1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3 s3 CLRN s2 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS4 s4 CLRN s3 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS5 s5 CLRN s4 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS6 s6 CLRN s5 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS7 s7 CLRN s6 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS8 s8 CLRN s7 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS9 TNODE CLRN s8 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire load estimate, remove once drawn
CW_CLRN CLRN VSS 3f

.ends aitset_timer
