Aitset held gate over 1 s after a short-range release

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

* The release comes by 2.5 ms at slow, so 1.01 s covers 1 s after it.
.control
save vsrc vddm reset_n xdut.clr xdut.good xdut.xbod.trip xdut.xbod.vh xdut.xschmitt.sout xdut.xschmitt.lq
tran 50u 1.01 0 50u
let vh = v(xdut.xbod.vh)
let good = v(xdut.good)
let clr = v(xdut.clr)
let trip = v(xdut.xbod.trip)
let fired = v(xdut.xschmitt.sout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(reset_n) vh good clr trip
wrdata switch.txt v(vddm) v(reset_n) fired v(xdut.xschmitt.lq)
.endc
.end
