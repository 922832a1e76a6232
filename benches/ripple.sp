Aitset supply rejection, short range: 100 MHz ripple and 100 ns dips through 1 ohm and 2 nH

* A short-range power-up (100 us ramp, released near 2.5 ms at slow), then
* from 3.5 ms for 20 us: 120 mV pp at 100 MHz, and a dip to 0.7 V for 100 ns
* at the bottom of every microsecond, with 10 ns edges.
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd})
* forced points from 30u to 130u
* the power-up's events are found before the ripple, which is costly to repeat
* settled by 3.45m
VRIP vsrc rip SIN(0 60m 100meg 3.5m 0 0)
VDIP rip dip PULSE(0 {vdd-0.7} 3.5m 10n 10n 100n 1u)
RSUP dip sup 1
LSUP sup vddm 2n
* RANGE strapped to ground through 1 kOhm
RRNG range 0 1k

* The 20 us of 100 MHz take about 50 steps a period at the project's reltol of
* 1e-4. RESET_N's share of the supply needs far less, so this bench relaxes
* reltol and the truncation error. In schematic runs at tt, restarted for the
* first 2 us of ripple, trtol 50 takes 787 time points where trtol 20 takes
* 1,462, and RESET_N's lowest share is 97.47% against 97.45%. Over the whole
* 20 us (signoff sim at tt, solved with KLU) it read 97.33% against 97.45% at
* trtol 20 with Sparse in the CI run of 84bf46e.
* abstol stays at 1e-15, as the 100 pA timing current needs.
.option reltol=1e-3 trtol=50

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
save vsrc vddm reset_n xdut.clr xdut.good xdut.xbod.trip xdut.xschmitt.sout xdut.xschmitt.lq
tran 10u 3.521m 0 10u
let fired = v(xdut.xschmitt.sout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(reset_n)
wrdata switch.txt v(vddm) v(reset_n) fired v(xdut.xschmitt.lq)
.endc
.end
