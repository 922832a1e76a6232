Aitset quiescent current after the release, long range

* A short-range power-up (100 us ramp, released near 2.5 ms at slow), then
* RANGE goes high at 3.5 ms. The current is averaged over the last 2 ms of
* the run, 1 ms after RANGE has switched the divider to the long range.
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd})
* forced points from 30u to 130u
RSUP vsrc vddm 1
* RANGE from ground to the supply at 3.5 ms, through 1 kOhm
VRNG rng 0 PWL(0 0 3.5m 0 3.51m {vdd})
RRNG rng range 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
save vsrc vddm reset_n xdut.clr xdut.good xdut.xbod.trip xdut.xschmitt.sout xdut.xschmitt.lq
tran 10u 6.5m 0 10u
let isup = (v(vsrc) - v(vddm)) / 1
let fired = v(xdut.xschmitt.sout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(reset_n) isup
wrdata switch.txt v(vddm) v(reset_n) fired v(xdut.xschmitt.lq)
.endc
.end
