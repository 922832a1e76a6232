Aitset supply dip to 0.6 V for 20 us, short range

* supply and strap
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd} 5m {vdd} {5m+10n} 0.6 {5m+20.01u} 0.6 {5m+20.02u} {vdd})
RSUP vsrc vddm 1
* RANGE strapped to ground through 1 kOhm
RRNG range 0 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
save vsrc vddm reset_n xdut.tnode xdut.clr xdut.xbod.trip
tran 2u 10m 0 2u
let tnode = v(xdut.tnode)
let clr = v(xdut.clr)
let trip = v(xdut.xbod.trip)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(reset_n) tnode clr trip
.endc
.end
