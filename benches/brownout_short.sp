Aitset brown-out threshold, short range, 1 V/ms fall

* 100 us ramp from zero, held to tfall (at least 0.98 ms, where the clear has
* ended: near 0.35 ms at tt, 0.52 ms at slow), down to 0.5 V at 1 V/ms so
* that the bottom falls at 1.8 ms at every corner, 0.1 ms at the bottom, then
* up at 1 V/ms through the forced points of 2.2 to 2.5 ms (0.8 to 1.1 V). The
* rise is as slow as the fall, because the comparator takes a few
* microseconds to turn, which at 5 V/ms lifted the rising threshold 25 mV.
* The thresholds are the detector's decisions, TRIP through half the
* supply; the dip benches hold RESET_N's response to them.
.param tbottom=1.8m
.param tfall={tbottom - (vdd - 0.5)*1m}
.param ttop={tbottom + 0.1m + (vdd - 0.5)*1m}
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd} {tfall} {vdd} {tbottom} 0.5 {tbottom + 0.1m} 0.5 {ttop} {vdd})
* forced points from 30u to 130u
* forced points from 2.2m to 2.5m
RSUP vsrc vddm 1
* RANGE strapped to ground through 1 kOhm
RRNG range 0 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

* the run ends once TRIP has fallen on the way up
.csparam low={0.1*vdd}
.csparam bottom={tbottom}
.csparam top={ttop + 0.5m}

.control
save vsrc vddm reset_n xdut.clr xdut.good xdut.xbod.trip xdut.xbod.vh xdut.xschmitt.sout xdut.xschmitt.lq
stop when time > $&bottom when v(xdut.xbod.trip) < $&low
tran 10u $&top 0 10u
let trip = v(xdut.xbod.trip)
let vh = v(xdut.xbod.vh)
let clr = v(xdut.clr)
let good = v(xdut.good)
let fired = v(xdut.xschmitt.sout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) trip vh clr good
wrdata switch.txt v(vddm) trip
.endc
.end
