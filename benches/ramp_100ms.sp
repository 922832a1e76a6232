Aitset 100 ms supply ramp, long range

* 0 V to the corner's supply in 100 ms, until RESET_N is up or 40 ms after
* the ramp's end
VSRC vsrc 0 PWL(0 0 10u 0 100.01m {vdd})
RSUP vsrc vddm 1
* RANGE strapped to the supply through 1 kOhm, so it ramps with VDD
RRNG vsrc range 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.csparam released={0.9*vdd}

.control
save vsrc vddm reset_n xdut.good xdut.xbod.trip xdut.xschmitt.sout xdut.xschmitt.lq
stop when v(reset_n) > $&released
tran 50u 142m 0 50u
let trip = v(xdut.xbod.trip)
let fired = v(xdut.xschmitt.sout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(reset_n) trip fired
wrdata switch.txt v(vddm) v(reset_n) fired v(xdut.xschmitt.lq)
.endc
.end
