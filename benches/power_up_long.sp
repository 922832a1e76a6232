Aitset power-up, long range, 100 us ramp

* supply and strap
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd})
* forced points from 30u to 130u
RSUP vsrc vddm 1
* RANGE strapped to the supply through 1 kOhm, so it ramps with VDD
RRNG vsrc range 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

* the run ends once RESET_N is up, or 2 ms after the longest allowed duration
.csparam released={0.9*vdd}

.control
save vsrc vddm reset_n xdut.nb xdut.xbod.vr xdut.tnode xdut.clr xdut.good xdut.xbod.trip xdut.xschmitt.sout xdut.xschmitt.lq
stop when v(reset_n) > $&released
tran 50u 42m 0 50u
let nb = v(xdut.nb)
let vr = v(xdut.xbod.vr)
let tnode = v(xdut.tnode)
let fired = v(xdut.xschmitt.sout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(reset_n) nb vr tnode fired
wrdata switch.txt v(vddm) v(reset_n) fired v(xdut.xschmitt.lq)
.endc
.end
