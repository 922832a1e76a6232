Aitset supply dip to 0.6 V for 20 us, long range

* A short-range power-up (100 us ramp, released near 2.5 ms at slow), then
* RANGE goes high at 3.5 ms and the dip starts at 4 ms, with 10 ns edges.
* The detector, the filter, the clear and the trigger take nothing from RANGE,
* so this is the long range's released state without 15 to 20 ms of timing.
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd} 4m {vdd} {4m+10n} 0.6 {4m+20.01u} 0.6 {4m+20.02u} {vdd})
* forced points from 30u to 130u
* the power-up's and RANGE's events are found before the dip and its redo
* settled by 3.9m
RSUP vsrc vddm 1
* RANGE from ground to the supply at 3.5 ms, through 1 kOhm
VRNG rng 0 PWL(0 0 3.5m 0 3.51m {vdd})
RRNG rng range 1k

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
tran 50u 46m 0 50u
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
