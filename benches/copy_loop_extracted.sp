Aitset drawn macro: copy loop gain, broken at the amplifier's VH input

* The macro as settled by copy_settle.sp, whose last node voltages are the
* node sets in state.spice: the operating point of the whole macro does not
* converge from scratch. VHS follows VH through 1 GH at DC and takes the test
* signal through 1 F, as in copy_loop.sp.
VSRC vsrc 0 {vdd}
RSUP vsrc vddm 1
VRNG rng 0 {vdd}
RRNG rng range 1k

XDUT vddm 0 range reset_n vh vhs vr vr aitset_por

* RESET_N load: one buffer input and the wire to it
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.include state.spice

* loop break
LBRK vh vhs 1G
CBRK vhs inj 1
VINJ inj 0 dc 0 ac 1

.control
op
let state_vddm = v(vddm)
let state_range = v(range)
let state_reset_n = v(reset_n)
let state_good = v(xdut.good)
let state_clr = v(xdut.clr)
let state_trip = v(xdut.xbod.trip)
let state_vh = v(vh)
let state_vr = v(vr)
echo "state_vddm = $&state_vddm"
echo "state_range = $&state_range"
echo "state_reset_n = $&state_reset_n"
echo "state_good = $&state_good"
echo "state_clr = $&state_clr"
echo "state_trip = $&state_trip"
echo "state_vh = $&state_vh"
echo "state_vr = $&state_vr"
let copy_error = (v(vh) - v(vr))*1e3
echo "copy_error_mv = $&copy_error"
ac dec 20 1 100meg
let loop = -v(vh)/v(vhs)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac crossover_hz when mag=0 fall=1
meas ac phase_c find phase at=$&crossover_hz
let pm = 180 + phase_c
echo "pm_deg = $&pm"
.endc
.end
