brown-out detector block: thresholds, filter, clear hold, hold droop, current

* 10 ms ramp from zero, 6 ms held, 1 V/ms fall to 0.7 V, rise at 0.2 V/ms,
* then 20 us dips to 0.6 V and to 0.7 V with 10 ns edges
.param tfall='16m+(vdd-0.7)*1m' trise='16.8m+(vdd-0.7)*5m'
VSUP vsup 0 pwl(0 0 10m {vdd} 16m {vdd} {tfall} 0.7 16.8m 0.7 {trise} {vdd}
+ 20.9m {vdd} 20.90001m 0.6 20.92m 0.6 20.92001m {vdd}
+ 21.9m {vdd} 21.90001m 0.7 21.92m 0.7 21.92001m {vdd} 22.6m {vdd})

* The supply is ideal. Through 1 Ohm the run stops at the trip events with
* "timestep too small, trouble with node vdd", at any step size we tried.
VFEED vsup vdd 0

* bias and divider
VRNG rng 0 {vdd}
RRNG rng range 1k
ET t 0 vdd 0 0.6
XB vdd 0 nb aitset_bias
XD vdd 0 nb range t pb ng3 aitset_divider

* block, with its own supply ammeter
VIQ vdd vdut 0
XDUT vdut 0 nb pb ng3 good clr clrn aitset_bod
CGOOD good 0 5f
CCLR clr 0 5f
CCLRN clrn 0 5f

.control
save v(vdd) v(good) v(clr) v(xdut.trip) v(xdut.vh) i(viq)
tran 1u 22.6m uic
let half = v(vdd)/2

* power-up from zero
meas tran t_good when v(good)=half rise=1 to=16m
meas tran t_up when v(xdut.trip)=half fall=1 to=16m
meas tran up_good find v(vdd) at=t_good
meas tran up_trip find v(vdd) at=t_up

* held state and fall
meas tran iq avg i(viq) from=15m to=16m
meas tran vh_11 find v(xdut.vh) at=11m
meas tran vh_held find v(xdut.vh) at=16m
meas tran t_fall when v(xdut.trip)=half rise=1 from=16m to=16.8m
meas tran fall_v find v(vdd) at=t_fall
meas tran vh_trip find v(xdut.vh) at=t_fall

* slow rise and clear hold
meas tran t_rise when v(xdut.trip)=half fall=1 from=16.8m to=20.9m
meas tran rise_v find v(vdd) at=t_rise
meas tran t_clr when v(clr)=half fall=1 from=16.8m to=20.9m

* dip to 0.6 V
meas tran vh_dip0 find v(xdut.vh) at=20.9m
meas tran vh_dip1 find v(xdut.vh) at=20.922m
meas tran t_dip when v(xdut.trip)=half rise=1 from=20.9m to=20.92m
meas tran t_rec when v(xdut.trip)=half fall=1 from=20.92m to=21.9m
meas tran t_clr2 when v(clr)=half fall=1 from=20.92m to=21.9m

* dip to 0.7 V
meas tran t_dip7 when v(xdut.trip)=half rise=1 from=21.9m to=21.92m

let hysteresis = (rise_v - fall_v)*1e3
let filter_06 = (t_dip - 20.9m)*1e6
let filter_07 = (t_dip7 - 21.9m)*1e6
let hold_rise = (t_clr - t_rise)*1e6
let hold_dip = (t_clr2 - t_rec)*1e6
let droop_fall = (vh_held - vh_trip)*1e3
let droop_dip = (vh_dip0 - vh_dip1)*1e3
let drift = (vh_held - vh_11)*1e3
let iq_block = iq*1e9
let up_offset = (up_trip - rise_v)*1e3

echo "fall_threshold_v = $&fall_v"
echo "rise_threshold_v = $&rise_v"
echo "hysteresis_mv = $&hysteresis"
echo "powerup_good_v = $&up_good"
echo "powerup_trip_v = $&up_trip"
echo "powerup_offset_mv = $&up_offset"
echo "filter_06_us = $&filter_06"
echo "filter_07_us = $&filter_07"
echo "clear_hold_us = $&hold_rise"
echo "clear_hold_dip_us = $&hold_dip"
echo "vh_droop_fall_mv = $&droop_fall"
echo "vh_droop_dip_mv = $&droop_dip"
echo "vh_drift_5ms_mv = $&drift"
echo "iq_na = $&iq_block"
.endc
.end
