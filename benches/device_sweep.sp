sg13_lv off-current and on-current against length

* Off-current: gate at source, 0.6 V across. Run at fast (ff, 70 C) for leakage
* and at slow (ss, 0 C) for the on-current of the long PMOS switch.
VD dn 0 0.6
VDP dp 0 {vdd-0.6}
VSP sp 0 {vdd}
VGON gon 0 0

XN013 dn 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN030 dn 0 0 0 sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN100 dn 0 0 0 sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1000 dn 0 0 0 sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP013 dp sp sp sp sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP200 dp sp sp sp sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP1000 dp sp sp sp sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* stage-3 unit, gate at source
VD3 d3 0 0.6
XU3 d3 0 0 0 aitset_n3

* long PMOS fully on, 0.1 V across
VDON don 0 {vdd-0.1}
XPON don gon sp sp sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.control
op
let n013 = @n.xn013.nsg13_lv_nmos[ids] * 1e12
let n030 = @n.xn030.nsg13_lv_nmos[ids] * 1e12
let n100 = @n.xn100.nsg13_lv_nmos[ids] * 1e12
let n1000 = @n.xn1000.nsg13_lv_nmos[ids] * 1e12
let p013 = abs(@n.xp013.nsg13_lv_pmos[ids]) * 1e12
let p200 = abs(@n.xp200.nsg13_lv_pmos[ids]) * 1e12
let p1000 = abs(@n.xp1000.nsg13_lv_pmos[ids]) * 1e12
let unit3 = -i(vd3) * 1e12
let pon = abs(@n.xpon.nsg13_lv_pmos[ids]) * 1e9
echo "nmos_l0u13_off_pa = $&n013"
echo "nmos_l0u3_off_pa = $&n030"
echo "nmos_l1u_off_pa = $&n100"
echo "nmos_l10u_off_pa = $&n1000"
echo "pmos_l0u13_off_pa = $&p013"
echo "pmos_l2u_off_pa = $&p200"
echo "pmos_l10u_off_pa = $&p1000"
echo "n3_unit_off_pa = $&unit3"
echo "pmos_l10u_on_na = $&pon"
.endc
.end
