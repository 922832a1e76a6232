Detector copy loop: +20 mV and -20 mV steps of VR with 1 us edges

* VR is the detector's own reference with a step source in series. It steps
* up 50 us after the operating point and back at 450 us. The copy pulls VH
* down only through its 100 pA sink, so the falling step gets 700 us.
VDD vdd 0 {vdd}
VICH ich 0 {vdd/2}
XB vdd 0 nb aitset_bias
XD vdd 0 nb vdd ich pb ng3h aitset_divider
XR vdd 0 vr0 aitset_bodref
VSTEP vr vr0 pwl(0 0 50u 0 51u 0.02 450u 0.02 451u 0)
XH vdd 0 vr nb ng3h vh vh aitset_bodhold
.nodeset v(vh)=0.65

.control
save v(vh) v(vr)
tran 0.1u 1150u 0 0.5u
meas tran vh_start find v(vh) at=50u
meas tran vr_start find v(vr) at=50u

* rising step, final value at 449 us
meas tran vh_top max v(vh) from=50u to=450u
meas tran vh_up find v(vh) at=449u
let overshoot = (vh_top - vh_up)*1e3
echo "overshoot_mv = $&overshoot"

* falling step, final value at 1149 us
meas tran vh_low min v(vh) from=450u to=1150u
meas tran vh_down find v(vh) at=1149u
let undershoot = (vh_down - vh_low)*1e3
echo "undershoot_mv = $&undershoot"
let copy_error = (vh_down - vr_start)*1e3
echo "copy_error_mv = $&copy_error"
.endc
.end
