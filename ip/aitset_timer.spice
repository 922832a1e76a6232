* aitset_timer: timing capacitor and its clear switch

.subckt aitset_timer VDD VSS TNODE CLRN

* 1.70 pF at 1.5 fF/um^2 plus 40 aF/um of edge
XC VDD TNODE cap_cmim w=33.6u l=33.6u

* clear switch, on while CLRN is low
* One 0.15/90 um PMOS: the long channel keeps its off-current at 0.82 pA at
* fast and 70 C, and it recharges TNODE from 0 V to within 20 mV of VDD in
* 76 us at slow, well inside the 150 us shortest clear hold (timer_block,
* signoff sim at fast and slow, schematic). A first cut as nine 10 um devices in
* series stopped the transient at the end of the clear (see the design
* failures); the single device has no internal nodes to inject charge.
XS TNODE CLRN VDD VDD sg13_lv_pmos w=0.15u l=90u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire load estimate, remove once drawn
CW_CLRN CLRN VSS 3f

.ends aitset_timer
