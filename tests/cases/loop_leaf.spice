* two-device leaf with a loop net
.subckt other A B
R1 A B 1k
.ends
.subckt leaf VIN GND A D2
XM3 R3T D2 A VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=24
+ nf=1 ad=1 as=1 pd=1 ps=1
XMN2 D2 NB GND GND sky130_fd_pr__nfet_g5v0d10v5 L=20 W=8 nf=1 ad=1 as=1 pd=1 ps=1
XCC D2 VIN sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
X7 out D2 GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 ad=1 as=1 pd=1 ps=1
.ends
