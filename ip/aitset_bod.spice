* aitset_bod: brown-out detector, a fraction of VDD against a held reference

.subckt aitset_bod VDD VSS NB NG3H GOOD CLR CLRN

* local PMOS bias
* PB rides up with VDD on a fast ramp, so this block's currents from VDD come
* from its own small diode PL, which one n1 unit settles within microseconds.
XPLN PL NB VSS VSS aitset_n1
XPL PL PL VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference VR, and VH, its copy held on 1.4 pF
XREF VDD VSS VR aitset_bodref
XHOLD VDD VSS VR NB NG3H VH VH aitset_bodhold

* hold-valid clamp
* XQV holds VS low until VH has come within about 0.15 V of a low supply,
* because the comparator reads good against a VH that has not come up yet.
* The pull-up conducts only while TRIP is high, so the clamp holds itself from
* the first millivolts of a ramp however slow it is; the clear hold cannot
* gate it, as the hold reads done at once below about 0.5 V.
XQP1 VHN TN VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQN VHN VH VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
* Two 1 um devices in series: a single one leaks nanoamperes out of VS at
* fast and 70 C, and narrower ones lose VS to the comparator below 0.5 V.
XQV1 VS VHN qv VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQV2 qv VHN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 10 fF from VDD takes VHN up with the ramp, as the pull-up carries only
* picoamperes at 0.3 V and slow.
XQC VDD VHN cap_cmim w=2.6u l=2.6u

* divider, 37.9 segments of 0.5/190 um rhigh (about 20 Mohm), drawn as 95 um segments
* The threshold is VH x 37.5/28 while good and VH x 37.88/28 while tripped,
* whatever rhigh's corner and temperature. Falling at 1 V/ms over 0 to 70 C
* (brownout_short, schematic): ss 0.956 to 0.964 V, tt 0.877 to 0.880 V, ff
* 0.785 to 0.812 V, so process moves it -90 to +85 mV and temperature 28 mV
* at most.
XT1 VDD t1 VSS rhigh w=0.5u l=1805u
XTH t1 VDIV VSS rhigh w=0.5u l=72u
XB VDIV VSS VSS rhigh w=0.5u l=5320u

* hysteresis, 0.38 segment (72 um) shorted while TRIP is low
* 9 mV at rest; VH's droop and VS's wiring add 12 to 19 mV at 1 V/ms
XHY t1 TRIP VDIV VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* comparator, mirrored to a full-swing output VS, high while VDIV > VH
* 20 nA tail, so that a 3 us dip to 0.6 V trips the detector
XCT1 ct NB VSS VSS aitset_n1
XCT2 ct NB VSS VSS aitset_n1
XC1 p1 VDIV ct VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC2 p2 VH ct VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC3 p1 p1 VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4 p2 p2 VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5 VS p1 VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6 n1 p2 VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7 n1 n1 VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC8 VS n1 VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-loss flag
* PF follows VDD through 40 um of PMOS channel, about 1.5 us. A collapse
* leaves it near 0.45 V, and after the recovery PFN empties H and holds VS
* low until PF is back above mid-supply. The ripple row's 100 ns dips to
* 0.7 V do not fire it.
XPF1 VDD VSS pf1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPF2 pf1 VSS pf2 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPF3 pf2 VSS pf3 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPF4 pf3 VSS PF VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCPF PF VSS cap_cmim w=12u l=12u
XPI1 PFN PF VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI2 PFN PF VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPV1 VS PFN pv VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPV2 pv PFN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPH H PFN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sense inverter, switching above mid-supply to shorten the filter at slow
XI1P VSN VS VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI1N VSN VS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* filter, 6 fF discharged by 20 nA, charged at once
XFP F VSN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFN F VSN fn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFS1 fn NB VSS VSS aitset_n1
XFS2 fn NB VSS VSS aitset_n1
XCF F VSS cap_cmim w=2u l=2u

* trip
* A weak pull-up puts the threshold well below mid-supply: a dip drags F
* down to the dip's supply, and F must read high when VDD comes back.
XTP TRIP F VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTN TRIP F VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clear hold, 0.4 pF charged by 1 nA until H passes about VDD - 0.45 V
* The end is read against VDD, so the weaker charger at slow meets a lower end
* (430 us slow, 290 us tt, 170 us fast). XHB keeps a dip from draining H.
* Two reset devices in series, as one leaks about the charger's current at
* fast and 70 C.
XHR1 H TRIP hr VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHR2 hr TRIP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC1 c1 PL VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC2 c2 PL c1 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC3 c3 PL c2 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC4 c4 PL c3 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC5 c5 PL c4 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC6 c6 PL c5 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC7 c7 PL c6 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC8 c8 PL c7 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC9 c9 PL c8 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHC10 hc PL c9 VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHB H H hc H sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCHD H VSS cap_cmim w=15.5u l=15.5u

* hold detector, high while the hold runs
XDP HD H VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDN HD H VSS VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* hold done, and TRIP inverted
XE1P HE HD VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XE1N HE HD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XE2P TN TRIP VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XE2N TN TRIP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 10 fF to VSS on each, so both start low with the supply and CLR starts high
XCE HE VSS cap_cmim w=2.6u l=2.6u
XCT TN VSS cap_cmim w=2.6u l=2.6u

* CLR = not (TN and HE)
* Wide pull-ups: at 0.3 V and slow they must carry CLR up with a 100 us ramp.
XC1P CLR TN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC2P CLR HE VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1N CLR TN nd VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC2N nd HE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CLRN
* A 0.15/10 um pull-up turns the 100 fF clear switch off over microseconds.
* 0.4 pF to VSS holds CLRN down against a ramp at low supply.
XO1P o1 CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XO2P CLRN VSS o1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XO1N CLRN CLR VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCN CLRN VSS cap_cmim w=16u l=16u

* GOOD = not (VSN or CLR)
XG1P g1 VSN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG2P GOOD CLR g1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG1N GOOD VSN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG2N GOOD CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends aitset_bod
