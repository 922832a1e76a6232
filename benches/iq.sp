Aitset quiescent current over the 10 ms after a long-range release

* supply and strap
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd})
RSUP vsrc vddm 1
* RANGE strapped to the supply through 1 kOhm, so it ramps with VDD
RRNG vsrc range 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
save vsrc vddm reset_n xdut.clr xdut.good xdut.xbod.trip xdut.xschmitt.sout xdut.xschmitt.lq
tran 10u 40m 0 10u
let isup = (v(vsrc) - v(vddm)) / 1
let fired = v(xdut.xschmitt.sout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(reset_n) isup
wrdata switch.txt v(vddm) v(reset_n) v(xdut.clr) v(xdut.good) v(xdut.xbod.trip) fired v(xdut.xschmitt.lq)
.endc
.end
