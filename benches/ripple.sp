Aitset supply rejection from the released state, 1 ohm and 2 nH, ripple and 100 ns dips

* Released at the start: TNODE empty and the latch set by initial conditions,
* everything else from the operating point, which in DC is the settled state.
VSRC vsrc 0 {vdd}

* 120 mV pp at 100 MHz from 1 us to 21 us
VRIP vsrc rip SIN(0 60m 100meg 1u 0 0)

* dips to 0.7 V for 100 ns at the bottom, 10 ns edges, once a microsecond
VDIP rip dip PULSE(0 {vdd-0.7} 1u 10n 10n 100n 1u)

RSUP dip sup 1
LSUP sup vddm 2n
* RANGE strapped to ground through 1 kOhm
RRNG range 0 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por
.ic v(xdut.tnode)=0 v(xdut.xschmitt.lq)={vdd} v(xdut.xschmitt.lqn)=0

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
save vddm reset_n xdut.clr xdut.good xdut.xbod.trip xdut.xschmitt.sout xdut.xschmitt.lq
tran 1n 22u 0 1n
let fired = v(xdut.xschmitt.sout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vddm) v(reset_n)
wrdata switch.txt v(vddm) v(reset_n) v(xdut.clr) v(xdut.good) v(xdut.xbod.trip) fired v(xdut.xschmitt.lq)
.endc
.end
