* aitset_por: power-on and brown-out reset, top level

.subckt aitset_por VDD VSS RANGE RESET_N
XBIAS VDD VSS NB aitset_bias
XDIV VDD VSS NB RANGE TNODE PB NG3H aitset_divider
XTIMER VDD VSS TNODE CLRN aitset_timer
XBOD VDD VSS NB NG3H GOOD CLR CLRN aitset_bod
XSCHMITT VDD VSS TNODE GOOD CLR NB PB NG3H RESET_N aitset_schmitt
.ends aitset_por
