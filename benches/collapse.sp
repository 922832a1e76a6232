Aitset supply collapse to 0.3 V for 20 us, short range

* A short-range power-up (100 us ramp, released near 2.5 ms at slow), then
* the supply drops to 0.3 V at 4 ms for 20 us, with 10 ns edges. Below about
* 0.5 V the detector cannot drive TRIP, so only a full restart of the clear
* after the recovery shows that the collapse was seen.
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd} 4m {vdd} {4m+10n} 0.3 {4m+20.01u} 0.3 {4m+20.02u} {vdd})
* forced points from 30u to 130u
* the power-up's events are found before the collapse and its redo
* settled by 3.9m
RSUP vsrc vddm 1
* RANGE strapped to ground through 1 kOhm
RRNG range 0 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

* the run ends once RESET_N is up again, or 2 ms after the longest allowed duration
.csparam released={0.9*vdd}

.control
save vsrc vddm reset_n xdut.tnode xdut.clr xdut.good xdut.xbod.trip xdut.xschmitt.sout xdut.xschmitt.lq
stop when time > 4.1m when v(reset_n) > $&released
tran 10u 10m 0 10u
let tnode = v(xdut.tnode)
let clr = v(xdut.clr)
let trip = v(xdut.xbod.trip)
let fired = v(xdut.xschmitt.sout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(reset_n) tnode clr trip
wrdata switch.txt v(vddm) v(reset_n) clr v(xdut.good) trip fired v(xdut.xschmitt.lq)
.endc
.end
