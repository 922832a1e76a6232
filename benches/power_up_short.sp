Aitset power-up, short range, 100 us ramp

* supply and strap
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd})
* forced points from 30u to 130u
RSUP vsrc vddm 1
* RANGE strapped to ground through 1 kOhm
RRNG range 0 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

* the run ends once RESET_N is up, or at 25 ms, past the long range's longest
* duration, so that a short range that runs as long as the long one still
* gives a figure
.csparam released={0.9*vdd}

.control
save vsrc vddm reset_n xdut.nb xdut.tnode xdut.clr xdut.good xdut.xbod.trip xdut.xschmitt.sout xdut.xschmitt.lq
stop when v(reset_n) > $&released
tran 2u 25m 0 2u
let nb = v(xdut.nb)
let tnode = v(xdut.tnode)
let fired = v(xdut.xschmitt.sout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(reset_n) nb tnode fired
wrdata switch.txt v(vddm) v(reset_n) fired v(xdut.xschmitt.lq)
.endc
.end
