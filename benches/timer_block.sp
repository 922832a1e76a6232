timer block: switch off-current and recovery after a clear

* bias and timing-node sink
VSUP vdd 0 dc {vdd}
XB vdd 0 nb aitset_bias
XD vdd 0 nb range tnode pb ng3h aitset_divider
RRANGE vdd range 1k

* off-current, gate at VDD, TNODE swept
VCLRNOFF clrnoff 0 dc {vdd}
ROFF clrnoff gateoff 1k
VTEST tnodetest 0 dc {vdd}
XOFF vdd 0 tnodetest gateoff aitset_timer

* recovery, TNODE held at 0 V until CLRN falls with a 10 ns edge at 10 us
VCLRN clrnsrc 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 10.01u 0)
RCLRN clrnsrc clrn 1k
VHOLD hold 0 dc 1 pwl(0 1 10u 1 10.01u 0)
SHOLD tnode 0 hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=1k roff=1e18
XT vdd 0 tnode clrn aitset_timer

* next stage on TNODE, held in clear
VCLR clrsrc 0 dc {vdd}
RCLR clrsrc clr 1k
RGOOD good 0 1k
XS vdd 0 tnode good clr nb pb ng3h reset_n aitset_schmitt
CWIRE reset_n 0 200f

.control
save v(vdd) v(tnode) v(clrn) i(vtest)
op
let vnom = v(vdd)
set vnom = $&vnom

* off-current into TNODE, largest magnitude
dc vtest 0.4 $vnom 0.01
let ioff = abs(i(vtest))
let off_pa = vecmax(ioff)*1e12
echo "off_pa = $&off_pa"

* recovery to within 20 mV of VDD
tran 0.1u 300u 0 0.5u
let vnom = $vnom
let half = vnom/2
let target = vnom - 0.02
meas tran tgate when v(clrn)=$&half fall=1
meas tran tdone when v(tnode)=$&target rise=1
let recover_us = (tdone - tgate)*1e6
echo "recover_us = $&recover_us"
.endc
.end
