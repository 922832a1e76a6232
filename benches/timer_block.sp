timer block: switch off-current and recovery after a clear

* bias and timing-node sink
VSUP vdd 0 dc {vdd}
XB vdd 0 nb aitset_bias
XD vdd 0 nb range tnode pb ng3h aitset_divider
RRANGE vdd range 1k

* off-current, gate at VDD. After the recovery, from 320 us, TNODE steps down
* from VDD to 0.4 V in steps of 10 mV, one every 10 us, each with a 1 us
* edge, and each step is read 1 us before the next edge. A transient, not a
* DC sweep: the sweep re-solved the whole deck at every point and, through
* the trigger and the bias loop, converged only through ngspice's fallbacks
* or not at all. The steps are a ramp of 10 mV per 10 us plus a sawtooth
* that repeats every 10 us, both piecewise linear so that the simulator
* knows every corner; a smooth formula in a B source with floor() crawled
* at ss, 0 C and 1.08 V.
VCLRNOFF clrnoff 0 dc {vdd}
ROFF clrnoff gateoff 1k
VRAMP tstep mid pwl(0 {vdd} 320u {vdd} {320u + (vdd - 0.4)*1m} 0.4)
VSAW mid 0 pwl(0 0 1u -9m 10u 0) r=0 td=320u
VTEST tstep tnodetest 0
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
save v(vdd) v(tnode) v(clrn) v(tnodetest) i(vtest)
* 92 steps reach 0.4 V from the highest supply of the specification, 1.32 V
* largest step 0.5 us: each 1 us edge gets at least two points
tran 0.1u 1241u 0 0.5u
let vnom = v(vdd)[0]
let steps = floor((vnom - 0.4)/0.01 + 0.5)

* recovery to within 20 mV of VDD
let half = vnom/2
let target = vnom - 0.02
meas tran tgate when v(clrn)=$&half fall=1
meas tran tdone when v(tnode)=$&target rise=1
let recover_us = (tdone - tgate)*1e6
echo "recover_us = $&recover_us"

* off-current into TNODE over the steps, largest magnitude
let off = 0
let k = 0
while k <= steps
  let ts = 320u + k*10u - 1u
  meas tran ik find i(vtest) at=$&ts
  if abs(ik) > off
    let off = abs(ik)
  end
  let k = k + 1
end
let off_pa = off*1e12
echo "off_pa = $&off_pa"
* the first and the last step read, to show the sweep's span
let tfirst = 319u
let tlast = 320u + steps*10u - 1u
meas tran from_v find v(tnodetest) at=$&tfirst
meas tran to_v find v(tnodetest) at=$&tlast
.endc
.end
