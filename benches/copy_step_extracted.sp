Aitset drawn macro: +20 mV and -20 mV steps of VR at the copy amplifier

* Goes on from copy_settle.sp at 6 ms, with the same sources. The
* reference's output VREF reaches the amplifier's VR input through a step
* source, up 50 us later and back at 450 us, as in copy_step.sp. The copy
* pulls VH down only through its 100 pA sink, so the falling step gets 700 us.
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd})
* forced points from 30u to 130u
RSUP vsrc vddm 1
VRNG rng 0 PWL(0 0 5m 0 5.01m {vdd})
* forced points from 4.99m to 5.03m
RRNG rng range 1k

XDUT vddm 0 range reset_n vh vh vref vr aitset_por
VSTEP vr vref PWL(0 0 6.05m 0 6.051m 0.02 6.45m 0.02 6.451m 0)

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
save vsrc vddm range reset_n vh vr xdut.clr xdut.good xdut.xbod.trip xdut.xschmitt.sout xdut.xschmitt.lq
tran 0.1u 7.15m 0 0.5u
let fired = v(xdut.xschmitt.sout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(range) v(reset_n) v(xdut.good) v(xdut.clr) v(xdut.xbod.trip) v(vh) v(vr)
wrdata switch.txt v(vddm) v(reset_n) fired v(xdut.xschmitt.lq)
.endc
.end
