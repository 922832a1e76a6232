Aitset 10 ms supply ramp, long range

* supply and strap
VSRC vsrc 0 PWL(0 0 10u 0 10.01m {vdd})
RSUP vsrc vddm 1
* RANGE strapped to the supply through 1 kOhm, so it ramps with VDD
RRNG vsrc range 1k

.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

* Second macro, fed apart, for the rising detector threshold of this corner:
* settled, lowered to 0.7 V, then raised at 0.1 V/ms until TRIP falls.
VTHR vthrsrc 0 PWL(0 0 100u {vdd} 2m {vdd} {2m+(vdd-0.7)*1m} 0.7 {2.2m+(vdd-0.7)*1m} 0.7 {2.2m+(vdd-0.7)*11m} {vdd})
RTHR vthrsrc vddt 1
RRNGT vthrsrc ranget 1k
XTHR vddt 0 ranget reset_t aitset_por
CTHR reset_t 0 200f

.control
save vsrc vddm reset_n xdut.nb vddt xthr.xbod.trip
tran 10u 60m 0 10u
let nb = v(xdut.nb)
let tript = v(xthr.xbod.trip)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(reset_n) nb v(vddt) tript
.endc
.end
