brown-out detector block: power-up, thresholds, filter, clear hold, hold node, ripple

* The detector with its bias, divider and timer, supplied through 1 Ohm and
* 2 nH with 10 ns edges. Three runs, each from all nodes at 0 V:
*   1. 100 us ramp, held to 20 ms, 1 V/ms down to 0.7 V and back up,
*      20 us dips to 0.6 V at 23 ms and to 0.7 V at 25 ms
*   2. 10 ms ramp
*   3. 100 us ramp, then from 2 ms 20 us of 120 mV pp at 100 MHz with
*      100 ns dips to 0.7 V once per microsecond
* Only the first run writes switch.txt. The others stop the deck early if
* the simulator stops, so the window around the stop is added as well.

.param tfall='20m+(vdd-0.7)*1m' trise='20m+(vdd-0.7)*2m'
VSUP sup 0 pwl(0 0 10u 0 110u {vdd} 20m {vdd} {tfall} 0.7 {trise} {vdd}
+ 23m {vdd} 23.00001m 0.6 23.02m 0.6 23.02001m {vdd}
+ 25m {vdd} 25.00001m 0.7 25.02m 0.7 25.02001m {vdd} 25.1m {vdd})
VRIP sup rip sin(0 0 100meg 0)
RSUP rip src 1
LSUP src vdd 2n

* long range, strapped through 1 kOhm
RRNG vdd range 1k

* nominal supply, for the control block
VNOM nom 0 {vdd}
RNOM nom 0 1meg

XBIAS vdd 0 nb aitset_bias
XDIV vdd 0 nb range tnode pb ng3h aitset_divider
XTIMER vdd 0 tnode clrn aitset_timer
VIQ vdd vdut 0
XDUT vdut 0 nb ng3h good clr clrn aitset_bod
CGOOD good 0 5f
CCLR clr 0 20f

.control
save v(vdd) v(good) v(clr) v(clrn) v(xdut.trip) v(xdut.vh) i(viq) v(nom)
set wr_singlescale
set wr_vecnames
option numdgt=7

* run 1
tran 0.1u 25.1m 0 10u uic
let trip = v(xdut.trip)
wrdata switch.txt v(vdd) trip v(clr) v(good)
let reached = time[length(time)-1]
if reached lt 25.09m
  quit
end
let vnom = v(nom)[0]
set vnom = $&vnom
let dtrip = v(xdut.trip) - v(vdd)/2
let dclr = v(clr) - v(vdd)/2

* thresholds
meas tran t_fall when dtrip=0 rise=1 from=20m to=21.4m
meas tran fall_v find v(vdd) at=$&t_fall
meas tran t_rise when dtrip=0 fall=1 from=$&t_fall to=21.4m
meas tran rise_v find v(vdd) at=$&t_rise
let hysteresis = (rise_v - fall_v)*1e3
set rise_v = $&rise_v
echo "fall_threshold_v = $&fall_v"
echo "rise_threshold_v = $&rise_v"
echo "hysteresis_mv = $&hysteresis"

* power-up, from 0.3 V until VDD reaches the rising threshold
meas tran t_top when v(vdd)=$rise_v rise=1
let rail = v(vdd) + (v(vdd) lt 0.3)
let ramp = (v(vdd) ge 0.3)*(time le t_top)
let clr_share = ramp*v(clr)/rail + (1 - ramp)
let clrn_share = ramp*v(clrn)/rail
let good_share = ramp*v(good)/rail
let clr_ramp = vecmin(clr_share)*100
let clrn_ramp = vecmax(clrn_share)*100
let good_ramp = vecmax(good_share)*100
echo "clr_ramp_min_pct = $&clr_ramp"
echo "clrn_ramp_max_pct = $&clrn_ramp"
echo "good_ramp_max_pct = $&good_ramp"

* clear hold, from TRIP falling to CLR falling
meas tran t_up when dtrip=0 fall=1 from=10u to=20m
meas tran t_clr when dclr=0 fall=1 from=10u to=20m
meas tran t_clr_rise when dclr=0 fall=1 from=$&t_rise to=23m
let hold_up = (t_clr - t_up)*1e6
let hold_rise = (t_clr_rise - t_rise)*1e6
let up_v = 0
meas tran up_v find v(vdd) at=$&t_up
echo "powerup_trip_v = $&up_v"
echo "clear_hold_us = $&hold_up"
echo "clear_hold_rise_us = $&hold_rise"

* dip to 0.6 V
meas tran t_dip when dtrip=0 rise=1 from=23m to=23.02m
meas tran t_back when dtrip=0 fall=1 from=23.02m to=25m
meas tran t_clr_dip when dclr=0 fall=1 from=23.02m to=25m
let filter_06 = (t_dip - 23m)*1e6
let hold_dip = (t_clr_dip - t_back)*1e6
echo "filter_06_us = $&filter_06"
echo "clear_hold_dip_us = $&hold_dip"

* dip to 0.7 V
meas tran t_dip7 when dtrip=0 rise=1 from=25m to=25.02m
let filter_07 = (t_dip7 - 25m)*1e6
echo "filter_07_us = $&filter_07"

* hold node
meas tran vh_5 find v(xdut.vh) at=5m
meas tran vh_20 find v(xdut.vh) at=20m
meas tran vh_trip find v(xdut.vh) at=$&t_fall
meas tran vh_dip0 find v(xdut.vh) at=23m
meas tran vh_dip1 find v(xdut.vh) at=23.0201m
let drift = (vh_20 - vh_5)*1e3
let droop_fall = (vh_20 - vh_trip)*1e3
let droop_dip = (vh_dip0 - vh_dip1)*1e3
echo "vh_v = $&vh_20"
echo "vh_drift_mv = $&drift"
echo "vh_droop_fall_mv = $&droop_fall"
echo "vh_droop_dip_mv = $&droop_dip"

* block supply current while good
meas tran iq avg i(viq) from=15m to=20m
let iq_block = iq*1e9
echo "iq_na = $&iq_block"

* run 2, the 10 ms ramp
alter @vsup[pwl] = [ 0 0 10e-6 0 10.01e-3 $vnom 10.5e-3 $vnom ]
tran 0.1u 10.5m 0 10u uic
let reached = time[length(time)-1]
if reached lt 10.49m
  quit
end
let dtrip = v(xdut.trip) - v(vdd)/2
let dclr = v(clr) - v(vdd)/2
meas tran t_top when v(vdd)=$rise_v rise=1
let rail = v(vdd) + (v(vdd) lt 0.3)
let ramp = (v(vdd) ge 0.3)*(time le t_top)
let clr_share = ramp*v(clr)/rail + (1 - ramp)
let clrn_share = ramp*v(clrn)/rail
let good_share = ramp*v(good)/rail
let clr_ramp = vecmin(clr_share)*100
let clrn_ramp = vecmax(clrn_share)*100
let good_ramp = vecmax(good_share)*100
meas tran t_up when dtrip=0 fall=1 from=10u to=10.5m
meas tran t_clr when dclr=0 fall=1 from=10u to=10.5m
meas tran up_v find v(vdd) at=$&t_up
let hold_up = (t_clr - t_up)*1e6
echo "clr_slow_ramp_min_pct = $&clr_ramp"
echo "clrn_slow_ramp_max_pct = $&clrn_ramp"
echo "good_slow_ramp_max_pct = $&good_ramp"
echo "slow_ramp_trip_v = $&up_v"
echo "clear_hold_slow_ramp_us = $&hold_up"

* run 3, ripple with the clear finished
alter @vsup[pwl] = [ 0 0 10e-6 0 110e-6 $vnom 2000e-6 $vnom 0.0020003 $vnom 0.00200031 0.7 0.00200041 0.7 0.00200042 $vnom 0.0020013 $vnom 0.00200131 0.7 0.00200141 0.7 0.00200142 $vnom 0.0020023 $vnom 0.00200231 0.7 0.00200241 0.7 0.00200242 $vnom 0.0020033 $vnom 0.00200331 0.7 0.00200341 0.7 0.00200342 $vnom 0.0020043 $vnom 0.00200431 0.7 0.00200441 0.7 0.00200442 $vnom 0.0020053 $vnom 0.00200531 0.7 0.00200541 0.7 0.00200542 $vnom 0.0020063 $vnom 0.00200631 0.7 0.00200641 0.7 0.00200642 $vnom 0.0020073 $vnom 0.00200731 0.7 0.00200741 0.7 0.00200742 $vnom 0.0020083 $vnom 0.00200831 0.7 0.00200841 0.7 0.00200842 $vnom 0.0020093 $vnom 0.00200931 0.7 0.00200941 0.7 0.00200942 $vnom 0.0020103 $vnom 0.00201031 0.7 0.00201041 0.7 0.00201042 $vnom 0.0020113 $vnom 0.00201131 0.7 0.00201141 0.7 0.00201142 $vnom 0.0020123 $vnom 0.00201231 0.7 0.00201241 0.7 0.00201242 $vnom 0.0020133 $vnom 0.00201331 0.7 0.00201341 0.7 0.00201342 $vnom 0.0020143 $vnom 0.00201431 0.7 0.00201441 0.7 0.00201442 $vnom 0.0020153 $vnom 0.00201531 0.7 0.00201541 0.7 0.00201542 $vnom 0.0020163 $vnom 0.00201631 0.7 0.00201641 0.7 0.00201642 $vnom 0.0020173 $vnom 0.00201731 0.7 0.00201741 0.7 0.00201742 $vnom 0.0020183 $vnom 0.00201831 0.7 0.00201841 0.7 0.00201842 $vnom 0.0020193 $vnom 0.00201931 0.7 0.00201941 0.7 0.00201942 $vnom 2030e-6 $vnom ]
alter @vrip[sin] = [ 0 0.06 100e6 2e-3 ]
tran 0.1u 2.021m 0 10u uic
let reached = time[length(time)-1]
if reached lt 2.0205m
  quit
end
let window = (time ge 2m)*(time le 2.021m)
let clr_ripple = vecmax(window*v(clr)/v(vdd))*100
let trip_ripple = vecmax(window*v(xdut.trip)/v(vdd))*100
meas tran vh_rip0 find v(xdut.vh) at=2m
meas tran vh_rip1 find v(xdut.vh) at=2.021m
let ripple_rise = (vh_rip1 - vh_rip0)*1e3
echo "clr_ripple_max_pct = $&clr_ripple"
echo "trip_ripple_max_pct = $&trip_ripple"
echo "vh_ripple_rise_mv = $&ripple_rise"
.endc
.end
