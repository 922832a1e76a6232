Aitset supply rejection, released, 1 ohm and 2 nH, ripple and 100 ns dips

* Short-range power-up to the released state at a coarse step. The 20 us of
* ripple and dips start at 5 ms, after the latest allowed short release (4 ms).
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd})

* 120 mV pp at 100 MHz, sixteen straight pieces a period so every piece is
* a breakpoint and the step stays at 0.625 ns inside the window only
VRIP vsrc rip PWL(0n 0 0.625n 22.96m 1.25n 42.43m 1.875n 55.43m 2.5n 60m 3.125n 55.43m
+ 3.75n 42.43m 4.375n 22.96m 5n 0 5.625n -22.96m 6.25n -42.43m 6.875n -55.43m 7.5n -60m
+ 8.125n -55.43m 8.75n -42.43m 9.375n -22.96m 10n 0 r=0 td=5m)

* dips to 0.7 V for 100 ns at the bottom, 10 ns edges, once a microsecond
VDIP rip dip PULSE(0 {vdd-0.7} 5m 10n 10n 100n 1u)

RSUP dip sup 1
LSUP sup vddm 2n
* RANGE strapped to ground through 1 kOhm
RRNG range 0 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
save vddm reset_n
tran 1n 5.02m 4.999m 20u
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vddm) v(reset_n)
.endc
.end
