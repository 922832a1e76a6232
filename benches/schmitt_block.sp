schmitt block: thresholds, qualification, latch, driver, power-up, dips and supply ripple

* corner table
* The long-range slope is the charge current over the capacitance at each
* corner (101 pA into 1.7 pF, 56 pA into 1.87 pF, 198 pA into 1.53 pF), and
* splx is the falling threshold seen in the trigger's DC sweep. The dips are
* placed at 60% and 90% of the swing from VDD down to splx, and the deck prints
* the shares reached.
.param vnom={vdd}
.param rate={vdd < 1.1 ? 30 : (vdd > 1.3 ? 129 : 59)}
.param splx={vdd < 1.1 ? 0.54 : (vdd > 1.3 ? 0.17 : 0.36)}
.param edge=10n

* timeline
.param tready=10.4m
.param tqual={tready + 600u}
.param tclear={tqual + 200u}
.param trestart={tclear + 100u}
.param tblock={trestart + 200u}
.param tdips={tblock + 400u}
.param tdip60={tdips + 600u}
.param tdip90={tdip60 + 700u}
.param tslope={tdip90 + 300u}
.param tfall={(vnom - splx)/rate + 12m}
.param tdown={min(tfall - 1u, vnom/rate)}
.param ofall={-rate*tdown}
.param trise={tslope + tfall}
.param tshort={trise - ofall/(10*rate) + 0.2m}
.param tbrown={tshort + vnom/(10*rate) + 0.2m}
.param tramp={tbrown + 300u}
.param tripple={tramp + 800u}
.param tend={tripple + 2u}
.csparam vnom={vnom}
.csparam tready={tready}
.csparam tqual={tqual}
.csparam tclear={tclear}
.csparam trestart={trestart}
.csparam tblock={tblock}
.csparam tdip60={tdip60}
.csparam tdip90={tdip90}
.csparam tslope={tslope}
.csparam trise={trise}
.csparam tshort={tshort}
.csparam tbrown={tbrown}
.csparam tramp={tramp}
.csparam tripple={tripple}
.csparam tend={tend}

* supply: 10 ms ramp from zero, two 20 us dips to 0.6 V, a brown-out to zero,
* the 100 us ramp, then 100 ns dips to 0.7 V under 120 mV pp at 100 MHz
VSUP vsup 0 dc {vnom} pwl(0 0 10m {vnom}
+ {tdip60} {vnom} {tdip60+edge} 0.6 {tdip60+20u+edge} 0.6 {tdip60+20u+2*edge} {vnom}
+ {tdip90} {vnom} {tdip90+edge} 0.6 {tdip90+20u+edge} 0.6 {tdip90+20u+2*edge} {vnom}
+ {tbrown} {vnom} {tbrown+100u} 0 {tramp} 0 {tramp+100u} {vnom}
+ {tripple+0.2u} {vnom} {tripple+0.2u+edge} 0.7 {tripple+0.3u+edge} 0.7 {tripple+0.3u+2*edge} {vnom}
+ {tripple+1.2u} {vnom} {tripple+1.2u+edge} 0.7 {tripple+1.3u+edge} 0.7 {tripple+1.3u+2*edge} {vnom})
VRIPPLE vripple vsup dc 0 sin(0 0.06 100meg {tripple})
RSUP vripple vlead 1
LSUP vlead vdd 2n
VMEAS vdd vdut dc 0

* time points every 0.5 ns through the ripple
VDENSE dense 0 pwl(0 0 0.5n 1m 1n 0 r=0 td={tripple})
RDENSE dense 0 1meg

* bias and divider
XB vdd 0 nb aitset_bias
XD vdd 0 nb range sink pb ng3h aitset_divider
RRANGE vdd range 1k
VSINK sink 0 dc {vdd/2}

* CLR, held at 90% of the supply on the ramps as the detector holds it
VCLRCTL clrctl 0 dc 1 pwl(0 0.9 10.3m 0.9 {10.3m+edge} 0
+ {tready} 0 {tready+edge} 1 {tqual} 1 {tqual+edge} 0
+ {tclear} 0 {tclear+edge} 1 {trestart} 1 {trestart+edge} 0
+ {trestart+8u} 0 {trestart+8u+edge} 1 {trestart+9u} 1 {trestart+9u+edge} 0
+ {tblock} 0 {tblock+edge} 1 {tblock+100u} 1 {tblock+100u+edge} 0
+ {tdips} 0 {tdips+edge} 1 {tdips+100u} 1 {tdips+100u+edge} 0
+ {tdip60+8u} 0 {tdip60+8u+edge} 1 {tdip60+170u} 1 {tdip60+170u+edge} 0
+ {tdip90+8u} 0 {tdip90+8u+edge} 1 {tdip90+170u} 1 {tdip90+170u+edge} 0
+ {tbrown+20u} 0 {tbrown+20u+edge} 0.9 {tramp+600u} 0.9 {tramp+600u+edge} 0)
BCLR clrsrc 0 v=v(vdd)*v(clrctl)
RCLR clrsrc clr 10k

* GOOD: up at 90% of the ramp, blocked for the set test, falling over 2 us
* after each 20 us dip starts, and low through each 100 ns dip
VGOODCTL goodctl 0 dc 1 pwl(0 0 9m 0 {9m+edge} 1
+ {tblock+50u} 1 {tblock+50u+edge} 0 {tblock+300u} 0 {tblock+300u+edge} 1
+ {tdip60+1u} 1 {tdip60+3u} 0 {tdip60+22u} 0 {tdip60+23u} 1
+ {tdip90+1u} 1 {tdip90+3u} 0 {tdip90+22u} 0 {tdip90+23u} 1
+ {tbrown+15u} 1 {tbrown+15u+edge} 0 {tramp+90u} 0 {tramp+90u+edge} 1
+ {tripple+0.25u} 1 {tripple+0.25u+edge} 0 {tripple+0.35u} 0 {tripple+0.35u+edge} 1
+ {tripple+1.25u} 1 {tripple+1.25u+edge} 0 {tripple+1.35u} 0 {tripple+1.35u+edge} 1)
BGOOD goodsrc 0 v=v(vdd)*v(goodctl)
RGOOD goodsrc good 10k

* TNODE hangs from VDD on the timing capacitor and is moved by a source
* that is referred to VDD, so supply dips carry it down as they carry the
* real node. The recharge after each dip's clear stands in for the switch.
VTNODE tsrc vdd pwl(0 0 {tready} 0 {tready+1u} {-vnom}
+ {tdips} {-vnom} {tdips+50u} 0 {tdips+150u} 0 {tdips+160u} {-0.6*(vnom-splx)}
+ {tdip60+20u} {-0.6*(vnom-splx)} {tdip60+100u} 0 {tdip60+250u} 0 {tdip60+260u} {-0.9*(vnom-splx)}
+ {tdip90+20u} {-0.9*(vnom-splx)} {tdip90+100u} 0
+ {tslope} 0 {tslope+tdown} {ofall} {trise} {ofall} {tshort-0.2m} 0 {tshort} 0 {tbrown-0.2m} {-vnom}
+ {tbrown} {-vnom} {tbrown+10u} 0 {tramp+150u} 0 {tramp+151u} {-vnom})
RTNODE tsrc tnode 1meg
XCT vdd tnode cap_cmim w=33.6u l=33.6u
VGATE tnode tdut dc 0

XDUT vdut 0 tdut good clr nb pb ng3h reset_n aitset_schmitt

* load, one sg13g2_buf_4 and the wire
XLOAD loadout reset_n vdd 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
save v(vdd) v(vdut) v(tnode) v(reset_n) v(good) v(clr) i(vmeas) i(vgate) v(xdut.sout) v(xdut.qual) v(xdut.lq)

* gate leakage into TNODE, 0.3 V to VDD
* CLR is high in this sweep (the DC value of clrctl), so the latch has a
* defined state. With CLR low the sweep put the latch at its metastable point
* once SOUT fell, and the figure read 4 pA at fast.
let lowest = 0.3 - vnom
dc vtnode $&lowest 0 0.01
let gate_leak = abs(i(vgate))
let gate_leak_pa = vecmax(gate_leak)*1e12
echo "gate_leak_pa = $&gate_leak_pa"

tran 0.1u $&tend 0 10u uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata switch.txt v(vdut) v(xdut.sout) v(xdut.qual) v(xdut.lq) v(reset_n)
let half = vnom/2

* power-up on the 10 ms ramp and on the 100 us ramp after a brown-out
let early = time le 10.3e-3
let slow_share = early*v(reset_n)/vnom
let powerup_10ms_max_pct = vecmax(slow_share)*100
let brown = (time ge tbrown + 21e-6) * (time le tramp + 600e-6)
let fast_share = brown*v(reset_n)/vnom
let powerup_100us_max_pct = vecmax(fast_share)*100
echo "powerup_10ms_max_pct = $&powerup_10ms_max_pct"
echo "powerup_100us_max_pct = $&powerup_100us_max_pct"

* qualification from the trigger's switching to the set
meas tran q_sout when v(xdut.sout)=$&half rise=1 td=$&tqual
meas tran q_qual when v(xdut.qual)=$&half rise=1 td=$&tqual
meas tran q_set when v(reset_n)=$&half rise=1 td=$&tqual
let qual_us = (q_qual - q_sout)*1e6
let release_us = (q_set - q_sout)*1e6
echo "qual_us = $&qual_us"
echo "release_us = $&release_us"

* clear
meas tran c_fall when v(reset_n)=$&half fall=1 td=$&tclear
let clear_ns = (c_fall - tclear - 5e-9)*1e9
echo "clear_ns = $&clear_ns"

* a 1 us clear 8 us into the qualification restarts it
meas tran r_first when v(xdut.sout)=$&half rise=1 td=$&trestart
let back = trestart + 9e-6
meas tran r_back when v(xdut.sout)=$&half rise=1 td=$&back
meas tran r_set when v(xdut.lq)=$&half rise=1 td=$&trestart
let restart_us = (r_set - r_back)*1e6
let restart_total_us = (r_set - r_first)*1e6
echo "restart_us = $&restart_us"
echo "restart_total_us = $&restart_total_us"

* cleared while CLR is high, then blocked while GOOD is low
let cleared_from = tblock + 1e-6
let cleared_to = tblock + 100e-6
meas tran cleared max v(reset_n) from=$&cleared_from to=$&cleared_to
let blocked_to = tblock + 299e-6
meas tran blocked max v(reset_n) from=$&cleared_to to=$&blocked_to
meas tran b_qual when v(xdut.qual)=$&half rise=1 td=$&cleared_to
meas tran b_set when v(reset_n)=$&half rise=1 td=$&cleared_to
let cleared_pct = cleared/vnom*100
let blocked_pct = blocked/vnom*100
let blocked_qual_us = (blocked_to - b_qual)*1e6
let set_after_good_us = (b_set - tblock - 300e-6)*1e6
echo "cleared_pct = $&cleared_pct"
echo "blocked_pct = $&blocked_pct"
echo "blocked_qual_us = $&blocked_qual_us"
echo "set_after_good_us = $&set_after_good_us"

* thresholds on the long-range slope, the rise at ten times the slope and
* the short-range fall; supply current before and after the release
meas tran s_low find v(tnode) when v(xdut.sout)=$&half rise=1 td=$&tslope
meas tran s_high find v(tnode) when v(xdut.sout)=$&half fall=1 td=$&trise
meas tran s_short find v(tnode) when v(xdut.sout)=$&half rise=1 td=$&tshort
meas tran s_set when v(xdut.lq)=$&half rise=1 td=$&tslope
let spl_v = s_low
let sph_v = s_high
let hysteresis_v = s_high - s_low
let spl_short_v = s_short
echo "spl_v = $&spl_v"
echo "sph_v = $&sph_v"
echo "hysteresis_v = $&hysteresis_v"
echo "spl_short_v = $&spl_short_v"
let before = s_set - 10e-3
let after = s_set + 10e-3
meas tran i_cross avg i(vmeas) from=$&before to=$&s_set
meas tran i_after avg i(vmeas) from=$&s_set to=$&after
let icross_na = i_cross*1e9
let iq_after_na = i_after*1e9
echo "icross_na = $&icross_na"
echo "iq_after_na = $&iq_after_na"

* dips during the timing: the latch stays clear through each clear hold
meas tran d60_tnode find v(tnode) at=$&tdip60
meas tran d90_tnode find v(tnode) at=$&tdip90
let dip60_share_pct = (vnom - d60_tnode)/(vnom - s_low)*100
let dip90_share_pct = (vnom - d90_tnode)/(vnom - s_low)*100
let d60_to = tdip60 + 500e-6
let d90_to = tdip90 + 290e-6
meas tran d60_max max v(xdut.lq) from=$&tdip60 to=$&d60_to
meas tran d90_max max v(xdut.lq) from=$&tdip90 to=$&d90_to
let dip_latch_max_pct = (d60_max + d90_max + abs(d60_max - d90_max))/2/vnom*100
echo "dip60_share_pct = $&dip60_share_pct"
echo "dip90_share_pct = $&dip90_share_pct"
echo "dip_latch_max_pct = $&dip_latch_max_pct"

* released under ripple and 100 ns dips
let inside = (time ge tripple) * (time le tend)
let level = inside*v(reset_n)/v(vdut) + (1 - inside)*10
let ripple_min_pct = vecmin(level)*100
let hold = inside*v(xdut.lq)/v(vdut) + (1 - inside)*10
let ripple_latch_min_pct = vecmin(hold)*100
echo "ripple_min_pct = $&ripple_min_pct"
echo "ripple_latch_min_pct = $&ripple_latch_min_pct"
.endc
.end
