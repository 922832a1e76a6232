Aitset slow supply sag to 0.70 V, short range

* A short-range power-up (100 us ramp, released near 2.5 ms at slow), then
* from 4 ms the supply falls at 0.05 V/ms to 0.70 V and holds there for
* 20 ms. The detector must trip on the way down and keep RESET_N low to the
* end, however slowly the supply goes.
.param tfall=4m
.param tbottom={tfall + (vdd - 0.7)*20m}
.param tend={tbottom + 20m}
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd} {tfall} {vdd} {tbottom} 0.7 {tend} 0.7)
* forced points from 30u to 130u
* the power-up's events are found before the long sag
* settled by 3.9m
RSUP vsrc vddm 1
* RANGE strapped to ground through 1 kOhm
RRNG range 0 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.csparam tend={tend}

.control
save vsrc vddm reset_n xdut.clr xdut.good xdut.xbod.trip xdut.xschmitt.sout xdut.xschmitt.lq
tran 50u $&tend 0 50u
let trip = v(xdut.xbod.trip)
let clr = v(xdut.clr)
let fired = v(xdut.xschmitt.sout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(reset_n) trip
wrdata switch.txt v(vddm) v(reset_n) clr v(xdut.good) trip fired v(xdut.xschmitt.lq)
.endc
.end
