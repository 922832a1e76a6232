Aitset drawn macro: leakage into TNODE in the long range, clear switch off

* Goes on from leakage_settle.sp at 6 ms, with the same sources. TNODE is
* then forced from its settled voltage up to VDD by 6.01 ms, and from 6.2 ms
* down to 0.3 VDD in 70 steps of 0.01 VDD, one every 20 us with 1 us edges,
* as in leakage.sp: a ramp plus a sawtooth. ngspice takes a pulse width of
* zero for the whole run, so the sawtooth's is 1 fs.
VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd})
* forced points from 30u to 130u
RSUP vsrc vddm 1
VRNG rng 0 PWL(0 0 5m 0 5.01m {vdd})
* forced points from 4.99m to 5.03m
RRNG rng range 1k

XDUT vddm 0 range reset_n tnode ich aitset_por
VCH drive ich 0
VNODE drive tnode 0

* TNODE's settled voltage, written by benches/leakage_extracted.py
.include settled.spice
VRAMP drive saw PWL(0 {tnode_settled} 6m {tnode_settled} 6.01m {vdd} 6.2m {vdd} 7.6m {0.3*vdd})
* forced points from 5.99m to 6.04m
VSAW saw 0 PULSE(0 {-0.0095*vdd} 6.2m 1u 19u 1f 20u)

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
save vsrc vddm range reset_n tnode vch#branch vnode#branch xdut.clr xdut.clrn xdut.good xdut.xbod.trip
save xdut.xschmitt.sout xdut.xschmitt.lq
* largest step 0.5 us: each 1 us edge gets at least two points
tran 0.1u 7.6m 0 0.5u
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
