* aitset_bias: rhigh into one NMOS diode of ten stage-1 units

.subckt aitset_bias VDD VSS NB

* 6400 squares of rhigh, about 8.7 Mohm, so 100 nA at 1.2 V with NB near 0.35 V.
* Drawn later as a serpentine, split here into ten equal legs.
XR1 VDD r1 VSS rhigh w=0.5u l=320u
XR2 r1 r2 VSS rhigh w=0.5u l=320u
XR3 r2 r3 VSS rhigh w=0.5u l=320u
XR4 r3 r4 VSS rhigh w=0.5u l=320u
XR5 r4 r5 VSS rhigh w=0.5u l=320u
XR6 r5 r6 VSS rhigh w=0.5u l=320u
XR7 r6 r7 VSS rhigh w=0.5u l=320u
XR8 r7 r8 VSS rhigh w=0.5u l=320u
XR9 r8 r9 VSS rhigh w=0.5u l=320u
XR10 r9 NB VSS rhigh w=0.5u l=320u

* diode, ten units in the common-centroid group with the stage-1 output unit
XD1 NB NB VSS VSS aitset_n1
XD2 NB NB VSS VSS aitset_n1
XD3 NB NB VSS VSS aitset_n1
XD4 NB NB VSS VSS aitset_n1
XD5 NB NB VSS VSS aitset_n1
XD6 NB NB VSS VSS aitset_n1
XD7 NB NB VSS VSS aitset_n1
XD8 NB NB VSS VSS aitset_n1
XD9 NB NB VSS VSS aitset_n1
XD10 NB NB VSS VSS aitset_n1

.ends aitset_bias
