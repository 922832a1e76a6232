Aitset 10 ms supply ramp, long range

* 10 ms ramp, held past the latest release that the duration's limit allows
* (50 ms), down to 0.5 V at 1 V/ms so that the bottom falls at 52.8 ms, 0.1 ms
* there, then up at 1 V/ms, as brownout_short rises, through the forced
* points of 53.2 to 53.5 ms (0.8 to 1.1 V). The rising threshold after the fall
* ends the window in which RESET_N must stay low on the ramp.
.param tbottom=52.8m
.param tfall={tbottom - (vdd - 0.5)*1m}
.param ttop={tbottom + 0.1m + (vdd - 0.5)*1m}
VSRC vsrc 0 PWL(0 0 10u 0 10.01m {vdd} {tfall} {vdd} {tbottom} 0.5 {tbottom + 0.1m} 0.5 {ttop} {vdd})
* forced points from 53.2m to 53.5m
RSUP vsrc vddm 1
* RANGE strapped to the supply through 1 kOhm, so it ramps with VDD
RRNG vsrc range 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

* the run ends once TRIP has fallen on the way up
.csparam low={0.1*vdd}
.csparam fall={tfall}
.csparam bottom={tbottom}
.csparam top={ttop + 0.5m}

.control
save vsrc vddm reset_n xdut.nb xdut.xbod.vr xdut.clr xdut.good xdut.xbod.trip xdut.xschmitt.sout xdut.xschmitt.lq
stop when time > $&bottom when v(xdut.xbod.trip) < $&low
tran 50u $&top 0 50u
let nb = v(xdut.nb)
let vr = v(xdut.xbod.vr)
let trip = v(xdut.xbod.trip)
let fired = v(xdut.xschmitt.sout)
* TRIP is watched from the fall on
let trip_late = trip * (time gt $&fall)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(reset_n) nb vr trip
wrdata switch.txt v(vddm) v(reset_n) fired v(xdut.xschmitt.lq) trip_late
.endc
.end
