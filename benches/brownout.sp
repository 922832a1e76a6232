Aitset brown-out threshold, 1 V/ms fall after 50 ms released

* supply and strap
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd} 55m {vdd} {55m+(vdd-0.5)*1m} 0.5 {55.5m+(vdd-0.5)*1m} 0.5 {55.5m+(vdd-0.5)*11m} {vdd})
RSUP vsrc vddm 1
* RANGE strapped to ground through 1 kOhm
RRNG range 0 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
save vsrc vddm reset_n xdut.xbod.trip xdut.xbod.vh
tran 10u 64m 0 10u
let trip = v(xdut.xbod.trip)
let vh = v(xdut.xbod.vh)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(reset_n) trip vh
.endc
.end
