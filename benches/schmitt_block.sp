schmitt block: thresholds, qualification, latch, driver, power-up and supply ripple

* timeline after the qualification and latch checks
.param tslow=1.8m
.param tlow={tslow + vdd/60}
.param thigh={tlow + vdd/600}
.param tdrop={thigh + 0.1m}
.param tripple={tdrop + 0.1m}
.param tend={tripple + 1.2u}
.csparam tlow={tlow}
.csparam tripple={tripple}
.csparam tend={tend}

* supply, ramp from zero, then 100 ns dips to 0.7 V under 120 mV pp ripple at 100 MHz
VSUP vsup 0 dc {vdd} pwl(0 0 100u {vdd} {tripple+0.2u} {vdd} {tripple+0.21u} 0.7 {tripple+0.31u} 0.7
+ {tripple+0.32u} {vdd} {tripple+0.6u} {vdd} {tripple+0.61u} 0.7 {tripple+0.71u} 0.7 {tripple+0.72u} {vdd})
VRIPPLE vdd vsup dc 0 sin(0 0.06 100meg {tripple})
VMEAS vdd vdut dc 0

* bias
XB vdd 0 nb aitset_bias
XD vdd 0 nb range sink pb ng3 aitset_divider
RRANGE vdd range 1k
VSINK sink 0 dc {vdd/2}

* CLR follows the supply ramp, so it is tied high through 1 kOhm until 200 us
VCLR clrsrc 0 dc 0 pwl(0 0 100u {vdd} 200u {vdd} 200.01u 0 700u 0 700.01u {vdd} 750u {vdd} 750.01u 0
+ 1600u 0 1600.01u {vdd} 1650u {vdd} 1650.01u 0)
RCLR clrsrc clr 1k

* GOOD follows the supply except from 0 to 600 us and from 760 to 1210 us
VGOOD goodsrc vdd dc 0 pwl(0 0 100u {-vdd} 600u {-vdd} 600.01u 0 760u 0 760.01u {-vdd}
+ 1210u {-vdd} 1210.01u 0)
RGOOD goodsrc good 1k

* TNODE through 1 MOhm
* SHIFT falls only at the follower sink current, so SOUT rises 100 to 200 us
* after each TNODE step down. The 5 us pulse at 1200 us interrupts a fully
* qualified SOUT. The slow ramp runs at 60 mV/ms down and 600 mV/ms up.
VTNODE tnodesrc 0 dc {vdd} pwl(0 0 100u {vdd} 250u {vdd} 252u 0 700u 0 702u {vdd} 850u {vdd} 852u 0
+ 1200u 0 1202u {vdd} 1205u {vdd} 1207u 0 1600u 0 1602u {vdd} {tslow} {vdd} {tlow} 0 {thigh} {vdd}
+ {tdrop} {vdd} {tdrop+10u} 0)
RTNODE tnodesrc tnode 1meg

XDUT vdut 0 tnode good clr nb pb ng3 reset_n aitset_schmitt

* load, one sg13g2_buf_4 and the wire
XLOAD loadout reset_n vdd 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
save v(vdd) v(tnode) v(reset_n) i(vmeas) i(vtnode) v(xdut.sout) v(xdut.qual) v(xdut.lq)
op
let vnom = v(vdd)
set vnom = $&vnom

* gate leakage into TNODE
dc vtnode 0.4 $vnom 0.01
let leak = abs(i(vtnode))
let gate_leak_pa = vecmax(leak)*1e12
echo "gate_leak_pa = $&gate_leak_pa"

* A PSP evaluation now and then returns NaN at a fast edge and the run stops
* with a collapsing time step. The same stimulus is then rerun with another
* maximum step.
foreach step 5u 3u 2u 1.5u 1u 0.7u
  tran 0.1u $&tend 0 $step uic
  let reached = time[length(time)-1]
  if reached ge tend*0.9999
    break
  end
end
let vnom = $vnom
let half = vnom/2

* power-up with CLR high, from VDD = 0.1 V
let ramp = (time le 150e-6) * (v(vdd) ge 0.1)
let share = ramp * v(reset_n) / (v(vdd) + 1e-3)
let powerup_max_pct = vecmax(share)*100
echo "powerup_max_pct = $&powerup_max_pct"

* GOOD low blocks the set
meas tran blocked max v(reset_n) from=260u to=598u
meas tran tset when v(reset_n)=$&half rise=1 td=598u
let blocked_pct = blocked/vnom*100
let set_after_good_us = (tset - 600e-6)*1e6
echo "blocked_pct = $&blocked_pct"
echo "set_after_good_us = $&set_after_good_us"

* CLR clears and the latch stays clear
meas tran tclear when v(reset_n)=$&half fall=1 td=699u
meas tran cleared max v(reset_n) from=760u to=1590u
let clear_ns = (tclear - 700.005e-6)*1e9
let cleared_pct = cleared/vnom*100
echo "clear_ns = $&clear_ns"
echo "cleared_pct = $&cleared_pct"

* qualification, and its restart after the pulse at 1200 us
meas tran tsout1 when v(xdut.sout)=$&half rise=1 td=240u
meas tran tqual1 when v(xdut.qual)=$&half rise=1 td=240u
meas tran tdrop2 when v(xdut.qual)=$&half fall=1 td=1199u
meas tran tsout2 when v(xdut.sout)=$&half rise=1 td=1210u
meas tran tlatch2 when v(xdut.lq)=$&half rise=1 td=1199u
let qual_us = (tqual1 - tsout1)*1e6
let qual_drop_us = (tdrop2 - 1201e-6)*1e6
let qual_restart_us = (tlatch2 - tsout2)*1e6
echo "qual_us = $&qual_us"
echo "qual_drop_us = $&qual_drop_us"
echo "qual_restart_us = $&qual_restart_us"

* thresholds and supply current on the slow ramp
meas tran spl find v(tnode) when v(xdut.sout)=$&half rise=1 td=1.8m
meas tran sph find v(tnode) when v(xdut.sout)=$&half fall=1 td=$&tlow
meas tran tlatch3 when v(xdut.lq)=$&half rise=1 td=1.8m
let spl_pct = spl/vnom*100
let hysteresis_v = sph - spl
let window = tlatch3 - 10e-3
meas tran icross avg i(vmeas) from=$&window to=$&tlatch3
let icross_na = icross*1e9
echo "spl_v = $&spl"
echo "spl_pct = $&spl_pct"
echo "sph_v = $&sph"
echo "hysteresis_v = $&hysteresis_v"
echo "icross_na = $&icross_na"

* ripple and dips with the latch set
let inside = (time ge tripple) * (time le tend)
let level = inside * v(reset_n) / v(vdd) + (1 - inside)*10
let ripple_min_pct = vecmin(level)*100
echo "ripple_min_pct = $&ripple_min_pct"
.endc
.end
