Aitset brown-out threshold, long range, 1 V/ms fall

* 100 us ramp from zero, held to tfall (at least 0.98 ms, where the clear has
* ended: near 0.35 ms at tt, 0.52 ms at slow), down to 0.5 V at 1 V/ms, so
* that the bottom falls at 1.8 ms at every corner. The run ends once TRIP has
* risen past 0.6 V, above half of any supply where it may trip. The
* threshold is the detector's decision, TRIP through half the
* supply; the dip benches hold RESET_N's response to it. The rising
* threshold comes from brownout_short: the detector takes nothing from RANGE,
* and the 90 mismatch runs of this bench cannot afford a second event.
.param tbottom=1.8m
.param tfall={tbottom - (vdd - 0.5)*1m}
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd} {tfall} {vdd} {tbottom} 0.5)
* forced points from 30u to 130u
RSUP vsrc vddm 1
* RANGE strapped to the supply through 1 kOhm
RRNG vsrc range 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por
.csparam tfall={tfall}

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
save vsrc vddm xdut.clr xdut.good xdut.xbod.trip xdut.xbod.vh
stop when time > $&tfall when v(xdut.xbod.trip) > 0.6
tran 10u 1.8m 0 10u
let trip = v(xdut.xbod.trip)
let vh = v(xdut.xbod.vh)
let clr = v(xdut.clr)
let good = v(xdut.good)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) trip vh clr good
wrdata switch.txt v(vddm) trip
.endc
.end
