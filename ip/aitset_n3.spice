* aitset_n3: stage-3 NMOS mirror unit, faces the timing node

* 100 pA typical
* 24 minimum-length devices in series sit 0.1 V above the off-current at ff and
* 70 C, and 0.94 um2 of gate matches the unit to about 10%. One instance of
* wf = n x 0.3 um in n fingers stands for n units in parallel, drawn as
* fingers of one stack: the same gate area and about the same matching.
.subckt aitset_n3 d g s b wf=0.3e-6 fingers=1
XM1 d g a1 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM2 a1 g a2 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM3 a2 g a3 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM4 a3 g a4 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM5 a4 g a5 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM6 a5 g a6 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM7 a6 g a7 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM8 a7 g a8 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM9 a8 g a9 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM10 a9 g a10 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM11 a10 g a11 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM12 a11 g a12 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM13 a12 g a13 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM14 a13 g a14 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM15 a14 g a15 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM16 a15 g a16 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM17 a16 g a17 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM18 a17 g a18 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM19 a18 g a19 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM20 a19 g a20 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM21 a20 g a21 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM22 a21 g a22 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM23 a22 g a23 b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
XM24 a23 g s b sg13_lv_nmos w={wf} l=0.13u ng={fingers} as={0.34*wf*1e-6} ad={0.34*wf*1e-6} ps={2*wf+0.68e-6} pd={2*wf+0.68e-6}
.ends aitset_n3
