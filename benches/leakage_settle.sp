Aitset drawn macro settled in the long range, TNODE and the charge current on ports

* The extracted macro with TNODE and the stage-3 output unit's drain on ports
* of their own (benches/leakage_extracted.py), joined here through two
* zero-volt sources: VCH carries the output unit's current and VNODE the
* rest of TNODE's. The power-up of copy_settle.sp: short range, RANGE high
* at 5 ms once TNODE has run down, then 1 ms more.
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd})
* forced points from 30u to 130u
RSUP vsrc vddm 1
VRNG rng 0 PWL(0 0 5m 0 5.01m {vdd})
* forced points from 4.99m to 5.03m
RRNG rng range 1k

XDUT vddm 0 range reset_n tnode ich aitset_por
VCH drive ich 0
VNODE drive tnode 0

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
save vsrc vddm range reset_n tnode vch#branch vnode#branch xdut.clr xdut.clrn xdut.good xdut.xbod.trip
save xdut.xschmitt.sout xdut.xschmitt.lq
tran 10u 6m 0 10u
let fired = v(xdut.xschmitt.sout)
let inode = i(vnode)
let icharge = i(vch)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(range) v(reset_n) v(xdut.good) v(xdut.clr) v(xdut.clrn) v(xdut.xbod.trip) v(tnode) inode icharge
wrdata switch.txt v(vddm) v(reset_n) fired v(xdut.xschmitt.lq)
.endc
.end
