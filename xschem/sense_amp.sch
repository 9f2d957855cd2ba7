v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=GND}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=SNSP}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=SNSN}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=IB}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=VSNS}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=VSNR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 0 {name=MP0 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l8 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l9 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l11 sig_type=std_logic lab=VIN}
T {diode for the 5 uA from the bias block} 40 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -600 0 0 {name=MP1 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -630 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 280 -570 0 1 {name=l13 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 240 -600 0 0 {name=l14 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 280 -600 0 1 {name=l15 sig_type=std_logic lab=VIN}
T {feeds the NMOS diode} 300 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -600 0 0 {name=MP2 L=4 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 -630 0 1 {name=l16 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 540 -570 0 1 {name=l17 sig_type=std_logic lab=VSNS}
C {devices/lab_pin.sym} 500 -600 0 0 {name=l18 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 540 -600 0 1 {name=l19 sig_type=std_logic lab=VIN}
T {10 uA for the output follower} 560 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -600 0 0 {name=MP3 L=4 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l20 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l21 sig_type=std_logic lab=VSNR}
C {devices/lab_pin.sym} 760 -600 0 0 {name=l22 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 800 -600 0 1 {name=l23 sig_type=std_logic lab=VIN}
T {10 uA for the replica follower} 820 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=MN0 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l24 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l25 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l26 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l27 sig_type=std_logic lab=GND}
T {NMOS diode, long for matching} 40 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 -300 0 0 {name=MN1 L=20 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l28 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 280 -270 0 1 {name=l29 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l30 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l31 sig_type=std_logic lab=GND}
T {20 uA into the R4-side diode, which sets the second pole at VG} 300 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -300 0 0 {name=MN2 L=20 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l32 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l33 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l34 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l35 sig_type=std_logic lab=GND}
T {20 uA into the common-gate drain, equal to the diode} 560 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -300 0 0 {name=MN3 L=20 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l36 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l37 sig_type=std_logic lab=R3R}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l38 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l39 sig_type=std_logic lab=GND}
T {standing current, set through the replica R3} 820 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=R4A L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l40 sig_type=std_logic lab=SNSP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l41 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l42 sig_type=std_logic lab=GND}
T {R4, one unit} 20 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 260 0 0 0 {name=R4B L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l43 sig_type=std_logic lab=SNSN}
C {devices/lab_pin.sym} 260 30 0 1 {name=l44 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 240 0 0 0 {name=l45 sig_type=std_logic lab=GND}
T {matched to R4, carries the pair bias and the standing current} 280 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=M1 L=5 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l46 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 540 30 0 1 {name=l47 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 500 0 0 0 {name=l48 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 540 0 0 1 {name=l49 sig_type=std_logic lab=VIN}
T {R4-side diode, W L 300 um2 for offset} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=M2 L=5 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l50 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 800 30 0 1 {name=l51 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 760 0 0 0 {name=l52 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 800 0 0 1 {name=l53 sig_type=std_logic lab=VIN}
T {common gate, matched to M1} 820 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=M3 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l54 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l55 sig_type=std_logic lab=R3T}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l56 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l57 sig_type=std_logic lab=VIN}
T {sink into R3, VSG near M1 so that M2 sees M1's VSD} 1080 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CC model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l61 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l62 sig_type=std_logic lab=VIN}
T {dominant pole, 0.65 pF plus about 80 fF of wiring on D2, against the gates at VG} 1580 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MF1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l63 sig_type=std_logic lab=VSNS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l64 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} -20 300 0 0 {name=l65 sig_type=std_logic lab=R3T}
C {devices/lab_pin.sym} 20 300 0 1 {name=l66 sig_type=std_logic lab=VSNS}
T {output follower, own n-well} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 300 0 0 {name=MF2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 1 {name=l67 sig_type=std_logic lab=VSNR}
C {devices/lab_pin.sym} 280 330 0 1 {name=l68 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 240 300 0 0 {name=l69 sig_type=std_logic lab=R3R}
C {devices/lab_pin.sym} 280 300 0 1 {name=l70 sig_type=std_logic lab=VSNR}
T {replica follower} 300 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 600 0 0 {name=R3_1 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l71 sig_type=std_logic lab=R3T}
C {devices/lab_pin.sym} 0 630 0 1 {name=l72 sig_type=std_logic lab=R3_1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l73 sig_type=std_logic lab=GND}
T {R3, 25 units of R4} 20 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 800 0 0 {name=RR_1 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l74 sig_type=std_logic lab=R3R}
C {devices/lab_pin.sym} 0 830 0 1 {name=l75 sig_type=std_logic lab=RR_1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l76 sig_type=std_logic lab=GND}
T {replica R3, carries the standing current} 20 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 120 600 0 0 {name=R3_2 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 570 0 1 {name=l77 sig_type=std_logic lab=R3_1}
C {devices/lab_pin.sym} 120 630 0 1 {name=l78 sig_type=std_logic lab=R3_2}
C {devices/lab_pin.sym} 100 600 0 0 {name=l79 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 120 800 0 0 {name=RR_2 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 770 0 1 {name=l80 sig_type=std_logic lab=RR_1}
C {devices/lab_pin.sym} 120 830 0 1 {name=l81 sig_type=std_logic lab=RR_2}
C {devices/lab_pin.sym} 100 800 0 0 {name=l82 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 600 0 0 {name=R3_3 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 570 0 1 {name=l83 sig_type=std_logic lab=R3_2}
C {devices/lab_pin.sym} 240 630 0 1 {name=l84 sig_type=std_logic lab=R3_3}
C {devices/lab_pin.sym} 220 600 0 0 {name=l85 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 800 0 0 {name=RR_3 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 770 0 1 {name=l86 sig_type=std_logic lab=RR_2}
C {devices/lab_pin.sym} 240 830 0 1 {name=l87 sig_type=std_logic lab=RR_3}
C {devices/lab_pin.sym} 220 800 0 0 {name=l88 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 600 0 0 {name=R3_4 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 570 0 1 {name=l89 sig_type=std_logic lab=R3_3}
C {devices/lab_pin.sym} 360 630 0 1 {name=l90 sig_type=std_logic lab=R3_4}
C {devices/lab_pin.sym} 340 600 0 0 {name=l91 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 800 0 0 {name=RR_4 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 770 0 1 {name=l92 sig_type=std_logic lab=RR_3}
C {devices/lab_pin.sym} 360 830 0 1 {name=l93 sig_type=std_logic lab=RR_4}
C {devices/lab_pin.sym} 340 800 0 0 {name=l94 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 600 0 0 {name=R3_5 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 570 0 1 {name=l95 sig_type=std_logic lab=R3_4}
C {devices/lab_pin.sym} 480 630 0 1 {name=l96 sig_type=std_logic lab=R3_5}
C {devices/lab_pin.sym} 460 600 0 0 {name=l97 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 800 0 0 {name=RR_5 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 770 0 1 {name=l98 sig_type=std_logic lab=RR_4}
C {devices/lab_pin.sym} 480 830 0 1 {name=l99 sig_type=std_logic lab=RR_5}
C {devices/lab_pin.sym} 460 800 0 0 {name=l100 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 600 0 0 {name=R3_6 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 1 {name=l101 sig_type=std_logic lab=R3_5}
C {devices/lab_pin.sym} 600 630 0 1 {name=l102 sig_type=std_logic lab=R3_6}
C {devices/lab_pin.sym} 580 600 0 0 {name=l103 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 800 0 0 {name=RR_6 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 770 0 1 {name=l104 sig_type=std_logic lab=RR_5}
C {devices/lab_pin.sym} 600 830 0 1 {name=l105 sig_type=std_logic lab=RR_6}
C {devices/lab_pin.sym} 580 800 0 0 {name=l106 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 600 0 0 {name=R3_7 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 570 0 1 {name=l107 sig_type=std_logic lab=R3_6}
C {devices/lab_pin.sym} 720 630 0 1 {name=l108 sig_type=std_logic lab=R3_7}
C {devices/lab_pin.sym} 700 600 0 0 {name=l109 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 800 0 0 {name=RR_7 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 770 0 1 {name=l110 sig_type=std_logic lab=RR_6}
C {devices/lab_pin.sym} 720 830 0 1 {name=l111 sig_type=std_logic lab=RR_7}
C {devices/lab_pin.sym} 700 800 0 0 {name=l112 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 600 0 0 {name=R3_8 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 570 0 1 {name=l113 sig_type=std_logic lab=R3_7}
C {devices/lab_pin.sym} 840 630 0 1 {name=l114 sig_type=std_logic lab=R3_8}
C {devices/lab_pin.sym} 820 600 0 0 {name=l115 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 800 0 0 {name=RR_8 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 770 0 1 {name=l116 sig_type=std_logic lab=RR_7}
C {devices/lab_pin.sym} 840 830 0 1 {name=l117 sig_type=std_logic lab=RR_8}
C {devices/lab_pin.sym} 820 800 0 0 {name=l118 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 600 0 0 {name=R3_9 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 570 0 1 {name=l119 sig_type=std_logic lab=R3_8}
C {devices/lab_pin.sym} 960 630 0 1 {name=l120 sig_type=std_logic lab=R3_9}
C {devices/lab_pin.sym} 940 600 0 0 {name=l121 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 800 0 0 {name=RR_9 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 770 0 1 {name=l122 sig_type=std_logic lab=RR_8}
C {devices/lab_pin.sym} 960 830 0 1 {name=l123 sig_type=std_logic lab=RR_9}
C {devices/lab_pin.sym} 940 800 0 0 {name=l124 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 600 0 0 {name=R3_10 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 570 0 1 {name=l125 sig_type=std_logic lab=R3_9}
C {devices/lab_pin.sym} 1080 630 0 1 {name=l126 sig_type=std_logic lab=R3_10}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l127 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 800 0 0 {name=RR_10 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 770 0 1 {name=l128 sig_type=std_logic lab=RR_9}
C {devices/lab_pin.sym} 1080 830 0 1 {name=l129 sig_type=std_logic lab=RR_10}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l130 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 600 0 0 {name=R3_11 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l131 sig_type=std_logic lab=R3_10}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l132 sig_type=std_logic lab=R3_11}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l133 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 800 0 0 {name=RR_11 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l134 sig_type=std_logic lab=RR_10}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l135 sig_type=std_logic lab=RR_11}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l136 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 1320 600 0 0 {name=R3_12 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l137 sig_type=std_logic lab=R3_11}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l138 sig_type=std_logic lab=R3_12}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l139 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 1320 800 0 0 {name=RR_12 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l140 sig_type=std_logic lab=RR_11}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l141 sig_type=std_logic lab=RR_12}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l142 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 1440 600 0 0 {name=R3_13 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 570 0 1 {name=l143 sig_type=std_logic lab=R3_12}
C {devices/lab_pin.sym} 1440 630 0 1 {name=l144 sig_type=std_logic lab=R3_13}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l145 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 1440 800 0 0 {name=RR_13 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 770 0 1 {name=l146 sig_type=std_logic lab=RR_12}
C {devices/lab_pin.sym} 1440 830 0 1 {name=l147 sig_type=std_logic lab=RR_13}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l148 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 600 0 0 {name=R3_14 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 570 0 1 {name=l149 sig_type=std_logic lab=R3_13}
C {devices/lab_pin.sym} 1560 630 0 1 {name=l150 sig_type=std_logic lab=R3_14}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l151 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 800 0 0 {name=RR_14 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 770 0 1 {name=l152 sig_type=std_logic lab=RR_13}
C {devices/lab_pin.sym} 1560 830 0 1 {name=l153 sig_type=std_logic lab=RR_14}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l154 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 1680 600 0 0 {name=R3_15 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 570 0 1 {name=l155 sig_type=std_logic lab=R3_14}
C {devices/lab_pin.sym} 1680 630 0 1 {name=l156 sig_type=std_logic lab=R3_15}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l157 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 1680 800 0 0 {name=RR_15 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 770 0 1 {name=l158 sig_type=std_logic lab=RR_14}
C {devices/lab_pin.sym} 1680 830 0 1 {name=l159 sig_type=std_logic lab=RR_15}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l160 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 600 0 0 {name=R3_16 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l161 sig_type=std_logic lab=R3_15}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l162 sig_type=std_logic lab=R3_16}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l163 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 800 0 0 {name=RR_16 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 770 0 1 {name=l164 sig_type=std_logic lab=RR_15}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l165 sig_type=std_logic lab=RR_16}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l166 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 1920 600 0 0 {name=R3_17 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l167 sig_type=std_logic lab=R3_16}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l168 sig_type=std_logic lab=R3_17}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l169 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 1920 800 0 0 {name=RR_17 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l170 sig_type=std_logic lab=RR_16}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l171 sig_type=std_logic lab=RR_17}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l172 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 2040 600 0 0 {name=R3_18 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2040 570 0 1 {name=l173 sig_type=std_logic lab=R3_17}
C {devices/lab_pin.sym} 2040 630 0 1 {name=l174 sig_type=std_logic lab=R3_18}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l175 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 2040 800 0 0 {name=RR_18 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2040 770 0 1 {name=l176 sig_type=std_logic lab=RR_17}
C {devices/lab_pin.sym} 2040 830 0 1 {name=l177 sig_type=std_logic lab=RR_18}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l178 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 600 0 0 {name=R3_19 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 570 0 1 {name=l179 sig_type=std_logic lab=R3_18}
C {devices/lab_pin.sym} 2160 630 0 1 {name=l180 sig_type=std_logic lab=R3_19}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l181 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 800 0 0 {name=RR_19 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 770 0 1 {name=l182 sig_type=std_logic lab=RR_18}
C {devices/lab_pin.sym} 2160 830 0 1 {name=l183 sig_type=std_logic lab=RR_19}
C {devices/lab_pin.sym} 2140 800 0 0 {name=l184 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 2280 600 0 0 {name=R3_20 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 570 0 1 {name=l185 sig_type=std_logic lab=R3_19}
C {devices/lab_pin.sym} 2280 630 0 1 {name=l186 sig_type=std_logic lab=R3_20}
C {devices/lab_pin.sym} 2260 600 0 0 {name=l187 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 2280 800 0 0 {name=RR_20 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 770 0 1 {name=l188 sig_type=std_logic lab=RR_19}
C {devices/lab_pin.sym} 2280 830 0 1 {name=l189 sig_type=std_logic lab=RR_20}
C {devices/lab_pin.sym} 2260 800 0 0 {name=l190 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 2400 600 0 0 {name=R3_21 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l191 sig_type=std_logic lab=R3_20}
C {devices/lab_pin.sym} 2400 630 0 1 {name=l192 sig_type=std_logic lab=R3_21}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l193 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 2400 800 0 0 {name=RR_21 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 770 0 1 {name=l194 sig_type=std_logic lab=RR_20}
C {devices/lab_pin.sym} 2400 830 0 1 {name=l195 sig_type=std_logic lab=RR_21}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l196 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 2520 600 0 0 {name=R3_22 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l197 sig_type=std_logic lab=R3_21}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l198 sig_type=std_logic lab=R3_22}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l199 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 2520 800 0 0 {name=RR_22 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l200 sig_type=std_logic lab=RR_21}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l201 sig_type=std_logic lab=RR_22}
C {devices/lab_pin.sym} 2500 800 0 0 {name=l202 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 2640 600 0 0 {name=R3_23 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 570 0 1 {name=l203 sig_type=std_logic lab=R3_22}
C {devices/lab_pin.sym} 2640 630 0 1 {name=l204 sig_type=std_logic lab=R3_23}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l205 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 2640 800 0 0 {name=RR_23 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 770 0 1 {name=l206 sig_type=std_logic lab=RR_22}
C {devices/lab_pin.sym} 2640 830 0 1 {name=l207 sig_type=std_logic lab=RR_23}
C {devices/lab_pin.sym} 2620 800 0 0 {name=l208 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 2760 600 0 0 {name=R3_24 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 570 0 1 {name=l209 sig_type=std_logic lab=R3_23}
C {devices/lab_pin.sym} 2760 630 0 1 {name=l210 sig_type=std_logic lab=R3_24}
C {devices/lab_pin.sym} 2740 600 0 0 {name=l211 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 2760 800 0 0 {name=RR_24 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 770 0 1 {name=l212 sig_type=std_logic lab=RR_23}
C {devices/lab_pin.sym} 2760 830 0 1 {name=l213 sig_type=std_logic lab=RR_24}
C {devices/lab_pin.sym} 2740 800 0 0 {name=l214 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 2880 600 0 0 {name=R3_25 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 570 0 1 {name=l215 sig_type=std_logic lab=R3_24}
C {devices/lab_pin.sym} 2880 630 0 1 {name=l216 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2860 600 0 0 {name=l217 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_2p85.sym} 2880 800 0 0 {name=RR_25 L=16.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 770 0 1 {name=l218 sig_type=std_logic lab=RR_24}
C {devices/lab_pin.sym} 2880 830 0 1 {name=l219 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2860 800 0 0 {name=l220 sig_type=std_logic lab=GND}
