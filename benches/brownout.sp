Aitset brown-out threshold, long range, 1 V/ms fall from the released state

* Released at the start: TNODE empty and the latch set by initial conditions,
* everything else from the operating point, which in DC is the settled state.
* Held 1 ms, down to 0.5 V at 1 V/ms, held 0.2 ms, up again at 0.1 V/ms.
VSRC vsrc 0 PWL(0 {vdd} 1m {vdd} {1m+(vdd-0.5)*1m} 0.5 {1.2m+(vdd-0.5)*1m} 0.5 {1.2m+(vdd-0.5)*11m} {vdd})
RSUP vsrc vddm 1
* RANGE strapped to the supply through 1 kOhm
RRNG vsrc range 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por
.ic v(xdut.tnode)=0 v(xdut.xschmitt.lq)={vdd} v(xdut.xschmitt.lqn)=0

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

* the run ends once TRIP has fallen on the way up
.csparam good={0.1*vdd}
.csparam bottom={1.2m+(vdd-0.5)*1m}

.control
save vsrc vddm reset_n xdut.clr xdut.good xdut.xbod.trip xdut.xbod.vh xdut.xschmitt.sout xdut.xschmitt.lq
stop when time > $&bottom when v(xdut.xbod.trip) < $&good
tran 10u 10m 0 10u
let trip = v(xdut.xbod.trip)
let vh = v(xdut.xbod.vh)
let fired = v(xdut.xschmitt.sout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(reset_n) trip vh
wrdata switch.txt v(vddm) v(reset_n) v(xdut.clr) v(xdut.good) trip fired v(xdut.xschmitt.lq)
.endc
.end
