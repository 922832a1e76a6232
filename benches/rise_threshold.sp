Aitset rising detector threshold from a settled state

* Up in 100 us and settled for 2 ms, down to 0.7 V at 1 V/ms, then up again
* at 0.1 V/ms. The rising threshold is where TRIP falls on the way up.
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd} 2m {vdd} {2m+(vdd-0.7)*1m} 0.7 {2.2m+(vdd-0.7)*1m} 0.7
+ {2.2m+(vdd-0.7)*11m} {vdd})
RSUP vsrc vddm 1
RRNG vsrc range 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

* the run ends once TRIP has fallen on the way up
.csparam good={0.1*vdd}
.csparam bottom={2.2m+(vdd-0.7)*1m}

.control
save vsrc vddm reset_n xdut.clr xdut.good xdut.xbod.trip xdut.xschmitt.sout xdut.xschmitt.lq
stop when time > $&bottom when v(xdut.xbod.trip) < $&good
tran 10u 10m 0 10u
let trip = v(xdut.xbod.trip)
let fired = v(xdut.xschmitt.sout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) trip
wrdata switch.txt v(vddm) v(reset_n) v(xdut.clr) v(xdut.good) trip fired v(xdut.xschmitt.lq)
.endc
.end
