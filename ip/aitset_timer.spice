* aitset_timer: timing capacitor and its clear switch

.subckt aitset_timer VDD VSS TNODE CLRN

* 1.70 pF at 1.5 fF/um^2 plus 40 aF/um of edge
XC VDD TNODE cap_cmim w=33.6u l=33.6u

* clear switch, on while CLRN is low
* One 0.15/90 um PMOS leaks 0.82 pA at fast and 70 C and recharges TNODE in
* 76 us at slow, inside the 150 us shortest clear hold.
XS TNODE CLRN VDD VDD sg13_lv_pmos w=0.15u l=90u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends aitset_timer
