Aitset drawn macro settled in the long range, copy loop opened at its two inputs

* The extracted macro with the copy amplifier's inputs on ports of their own
* (benches/copy_extracted.py), closed here: VH to VHS and VR to its input.
* A short-range power-up (100 us ramp, released near 2.8 ms at slow), RANGE
* high at 5 ms, then 1 ms for the divider and the copy to settle. RANGE goes
* high later than in the other benches so that TNODE runs down to ground on
* the short range's current first. A node set on a TNODE still falling kept
* the loop's operating point from converging at slow.
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd})
* forced points from 30u to 130u
RSUP vsrc vddm 1
VRNG rng 0 PWL(0 0 5m 0 5.01m {vdd})
* forced points from 4.99m to 5.03m
RRNG rng range 1k

XDUT vddm 0 range reset_n vh vh vr vr aitset_por

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
save vsrc vddm range reset_n vh vr xdut.clr xdut.good xdut.xbod.trip xdut.xschmitt.sout xdut.xschmitt.lq
tran 10u 6m 0 10u
let fired = v(xdut.xschmitt.sout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(range) v(reset_n) v(xdut.good) v(xdut.clr) v(xdut.xbod.trip) v(vh) v(vr)
wrdata switch.txt v(vddm) v(reset_n) fired v(xdut.xschmitt.lq)
.endc
.end
