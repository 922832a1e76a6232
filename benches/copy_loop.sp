Detector copy loop: loop gain, broken at the amplifier's VH input

* The amplifier's sense pin VHS follows VH through 1 GH at DC and takes the
* test signal through 1 F, so the loop keeps its operating point with the
* sink active. VR comes from the detector's own reference.
VDD vdd 0 {vdd}
VICH ich 0 {vdd/2}
XB vdd 0 nb aitset_bias
XD vdd 0 nb vdd ich pb ng3h aitset_divider
XR vdd 0 vr aitset_bodref
XH vdd 0 vr nb ng3h vh vhs aitset_bodhold
* the hold node has no DC path but the loop, so the operating point is
* started with VH near VR
.nodeset v(vh)=0.65

* loop break
LBRK vh vhs 1G
CBRK vhs inj 1
VINJ inj 0 dc 0 ac 1

.control
op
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
