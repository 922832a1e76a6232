Aitset leakage into the timing node, long range, switch off

VSUP vdd 0 {vdd}
* RANGE strapped to the supply through 1 kOhm: the long range
RRNG vdd range 1k

* clear released, supply good
VCLRN clrnsrc 0 {vdd}
RCLRN clrnsrc clrn 1k
VCLR clrsrc 0 0
RCLR clrsrc clr 1k
VGOOD goodsrc 0 {vdd}
RGOOD goodsrc good 1k

* The stage-3 output unit is the charge current itself, so it hangs on its own
* zero-volt source and is taken out of the figure.
VSHARE share 0 1
ET tnode 0 share 0 {vdd}
VCH tnode ich 0

XBIAS vdd 0 nb aitset_bias
XDIV vdd 0 nb range ich pb ng3h aitset_divider
XTIMER vdd 0 tnode clrn aitset_timer
XSCHMITT vdd 0 tnode good clr nb pb ng3h reset_n aitset_schmitt
XLOAD load_out reset_n vdd 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
dc VSHARE 0.3 1 0.01
let ileak = -(i(et) + i(vch))
let tnode = v(tnode)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sweep.txt tnode ileak
.endc
.end
