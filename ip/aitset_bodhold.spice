* aitset_bodhold: held gate VH, a one-way copy of the reference VR
* VHS is the amplifier's VH input, tied to VH in the detector, so that the
* copy_loop bench can break the loop there.

.subckt aitset_bodhold VDD VSS VR NB NG3H VH VHS

* amplifier, 20 nA tail
* The tail sets how fast VH follows VR on a power-up ramp: half of it reaches
* VH through the copy.
XT1 tail NB VSS VSS aitset_n1
XT2 tail NB VSS VSS aitset_n1
* 12 um2 per input and 48 um2 per mirror device keep the copy's sigma near 2 mV.
* X and G must sit close, because even at L = 6 um the input pair moves 7% in
* current for 0.1 V of drain voltage (2 mV of offset).
XM1 G VR tail VSS sg13_lv_nmos w=2u l=6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 X VHS tail VSS sg13_lv_nmos w=2u l=6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 X X VDD VDD sg13_lv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XM4 G X VDD VDD sg13_lv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u

* G diode, 200 pA standing
* The amplifier's output current flows into this diode, so G is a low
* impedance node whose pole lies far above the loop's crossover. L = 4 um
* keeps G 0.13 V or more below VDD at fast, where XM4 would leave saturation.
XDG1 G G VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDG2 G G VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSG G NG3H VSS VSS aitset_n3 wf=0.6e-6 fingers=2

* copy, half of the diode
* No blocking device, so the copy holds VH within about 50 mV of a supply
* held low. In a dip below VH, MC conducts back into the supply and VH sinks
* towards the dip's level, which trips the detector anyway.
XMC VH G VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* hold, 1.4 pF against 100 pA, the copy's standing current
XCH VH VSS cap_cmim w=30.5u l=30.5u
XSH VH NG3H VSS VSS aitset_n3

.ends aitset_bodhold
