v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} 160 -200 0 0 {name=p2 lab=GND}
C {devices/ipin.sym} 320 -200 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} 480 -200 0 0 {name=p4 lab=FB}
C {devices/ipin.sym} 640 -200 0 0 {name=p5 lab=REF}
C {devices/opin.sym} 800 -200 0 0 {name=p6 lab=COMP}
T {Error amplifier} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MB0 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=VIN}
T {bias input, 5 uA} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=MB1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l11 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 220 0 0 {name=l12 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 250 0 1 {name=l13 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 220 0 1 {name=l14 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MB2 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l15 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 440 0 0 {name=l16 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 470 0 1 {name=l17 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 20 440 0 1 {name=l18 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 660 0 0 {name=MB3 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l19 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 660 0 0 {name=l20 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 690 0 1 {name=l21 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 20 660 0 1 {name=l22 sig_type=std_logic lab=VIN}
T {2.5 uA} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 880 0 0 {name=MB4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l23 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} -20 880 0 0 {name=l24 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 20 910 0 1 {name=l25 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 20 880 0 1 {name=l26 sig_type=std_logic lab=GND}
T {NMOS cascode gate} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1100 0 0 {name=MB5 L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l27 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l28 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l29 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l30 sig_type=std_logic lab=GND}
T {2.5 uA} 40 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 0 0 0 {name=MB6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l31 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 300 0 0 0 {name=l32 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 340 30 0 1 {name=l33 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 340 0 0 1 {name=l34 sig_type=std_logic lab=VIN}
T {PMOS cascode gate} 360 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 220 0 0 {name=MT1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 1 {name=l35 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 300 220 0 0 {name=l36 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 340 250 0 1 {name=l37 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 340 220 0 1 {name=l38 sig_type=std_logic lab=VIN}
T {4 uA per side} 360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 440 0 0 {name=MT2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 1 {name=l39 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 300 440 0 0 {name=l40 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 340 470 0 1 {name=l41 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 340 440 0 1 {name=l42 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 660 0 0 {name=RD1 L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 630 0 0 {name=l43 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 320 690 0 0 {name=l44 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 300 660 0 0 {name=l45 sig_type=std_logic lab=GND}
T {degeneration sets gm near 10 uS} 360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 880 0 0 {name=MI1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 850 0 1 {name=l46 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 300 880 0 0 {name=l47 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 340 910 0 1 {name=l48 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 340 880 0 1 {name=l49 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 1100 0 0 {name=MI2 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l50 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l51 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l52 sig_type=std_logic lab=FB2}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l53 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 0 0 0 {name=MF1 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l54 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 620 0 0 0 {name=l55 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 660 30 0 1 {name=l56 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 660 0 0 1 {name=l57 sig_type=std_logic lab=GND}
T {6 uA fold sink} 680 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 220 0 0 {name=MF2 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 1 {name=l58 sig_type=std_logic lab=FB2}
C {devices/lab_pin.sym} 620 220 0 0 {name=l59 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 660 250 0 1 {name=l60 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 660 220 0 1 {name=l61 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 440 0 0 {name=MC1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 1 {name=l62 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 620 440 0 0 {name=l63 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 660 470 0 1 {name=l64 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 660 440 0 1 {name=l65 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 660 0 0 {name=MC2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 630 0 1 {name=l66 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 620 660 0 0 {name=l67 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 660 690 0 1 {name=l68 sig_type=std_logic lab=FB2}
C {devices/lab_pin.sym} 660 660 0 1 {name=l69 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 880 0 0 {name=MP1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 850 0 1 {name=l70 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 880 0 0 {name=l71 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 660 910 0 1 {name=l72 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 660 880 0 1 {name=l73 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1100 0 0 {name=MP2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l74 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l75 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 660 1130 0 1 {name=l76 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 660 1100 0 1 {name=l77 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=MP3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l78 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 940 0 0 0 {name=l79 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 980 30 0 1 {name=l80 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 980 0 0 1 {name=l81 sig_type=std_logic lab=PA}
T {own n-well, because drain leakage into a VIN well loaded COMP at ss_cold} 1000 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 220 0 0 {name=MP4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 1 {name=l82 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 940 220 0 0 {name=l83 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 980 250 0 1 {name=l84 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 980 220 0 1 {name=l85 sig_type=std_logic lab=PB}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 440 0 0 {name=RZ1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 410 0 0 {name=l86 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 960 470 0 0 {name=l87 sig_type=std_logic lab=RZ}
C {devices/lab_pin.sym} 940 440 0 0 {name=l88 sig_type=std_logic lab=GND}
T {Rz is two units, 200 kohm, and Cz four 5 pF units, a zero at 40 kHz above the lowest crossover, so the loop settles in a few us} 1000 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 660 0 0 {name=RZ2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 630 0 0 {name=l89 sig_type=std_logic lab=RZ}
C {devices/lab_pin.sym} 960 690 0 0 {name=l90 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 940 660 0 0 {name=l91 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 880 0 0 {name=CZ1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 850 0 0 {name=l92 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 960 910 0 0 {name=l93 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1100 0 0 {name=CZ2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l94 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 960 1130 0 0 {name=l95 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=CZ3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l96 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l97 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 220 0 0 {name=CZ4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l98 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l99 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 440 0 0 {name=CP1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 410 0 0 {name=l112 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l113 sig_type=std_logic lab=GND}
T {Cp, 1.5 pF} 1640 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 660 0 0 {name=MQ1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l114 sig_type=std_logic lab=TQ}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l115 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l116 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1620 660 0 1 {name=l117 sig_type=std_logic lab=GND}
T {1 uA} 1640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1600 880 0 0 {name=MQ2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l118 sig_type=std_logic lab=DQ}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l119 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l120 sig_type=std_logic lab=TQ}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l121 sig_type=std_logic lab=GND}
T {clamp level driver} 1640 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1600 1100 0 0 {name=MQ3 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l122 sig_type=std_logic lab=GQ}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l123 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l124 sig_type=std_logic lab=TQ}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l125 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 0 0 0 {name=MQ4 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l126 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l127 sig_type=std_logic lab=DQ}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l128 sig_type=std_logic lab=DQ}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l129 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 220 0 0 {name=MQ5 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1940 190 0 1 {name=l130 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l131 sig_type=std_logic lab=DQ}
C {devices/lab_pin.sym} 1940 250 0 1 {name=l132 sig_type=std_logic lab=GQ}
C {devices/lab_pin.sym} 1940 220 0 1 {name=l133 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 440 0 0 {name=CQ1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 410 0 0 {name=l134 sig_type=std_logic lab=GQ}
C {devices/lab_pin.sym} 1920 470 0 0 {name=l135 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1920 660 0 0 {name=MQ6 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l136 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l137 sig_type=std_logic lab=GQ}
C {devices/lab_pin.sym} 1940 690 0 1 {name=l138 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1940 660 0 1 {name=l139 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 880 0 0 {name=RL1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 850 0 0 {name=l140 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1920 910 0 0 {name=l141 sig_type=std_logic lab=RL1}
C {devices/lab_pin.sym} 1900 880 0 0 {name=l142 sig_type=std_logic lab=GND}
T {30 units of 20 kohm, H = 30/14 REF} 1960 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 1100 0 0 {name=RL2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 1070 0 0 {name=l143 sig_type=std_logic lab=RL1}
C {devices/lab_pin.sym} 1920 1130 0 0 {name=l144 sig_type=std_logic lab=RL2}
C {devices/lab_pin.sym} 1900 1100 0 0 {name=l145 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 0 0 0 {name=RL3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l146 sig_type=std_logic lab=RL2}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l147 sig_type=std_logic lab=RL3}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l148 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 220 0 0 {name=RL4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 190 0 0 {name=l149 sig_type=std_logic lab=RL3}
C {devices/lab_pin.sym} 2240 250 0 0 {name=l150 sig_type=std_logic lab=RL4}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l151 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 440 0 0 {name=RL5 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 410 0 0 {name=l152 sig_type=std_logic lab=RL4}
C {devices/lab_pin.sym} 2240 470 0 0 {name=l153 sig_type=std_logic lab=RL5}
C {devices/lab_pin.sym} 2220 440 0 0 {name=l154 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 660 0 0 {name=RL6 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 630 0 0 {name=l155 sig_type=std_logic lab=RL5}
C {devices/lab_pin.sym} 2240 690 0 0 {name=l156 sig_type=std_logic lab=RL6}
C {devices/lab_pin.sym} 2220 660 0 0 {name=l157 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 880 0 0 {name=RL7 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 850 0 0 {name=l158 sig_type=std_logic lab=RL6}
C {devices/lab_pin.sym} 2240 910 0 0 {name=l159 sig_type=std_logic lab=RL7}
C {devices/lab_pin.sym} 2220 880 0 0 {name=l160 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 1100 0 0 {name=RL8 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 1070 0 0 {name=l161 sig_type=std_logic lab=RL7}
C {devices/lab_pin.sym} 2240 1130 0 0 {name=l162 sig_type=std_logic lab=RL8}
C {devices/lab_pin.sym} 2220 1100 0 0 {name=l163 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2560 0 0 0 {name=RL9 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 -30 0 0 {name=l164 sig_type=std_logic lab=RL8}
C {devices/lab_pin.sym} 2560 30 0 0 {name=l165 sig_type=std_logic lab=RL9}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l166 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2560 220 0 0 {name=RL10 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 190 0 0 {name=l167 sig_type=std_logic lab=RL9}
C {devices/lab_pin.sym} 2560 250 0 0 {name=l168 sig_type=std_logic lab=RL10}
C {devices/lab_pin.sym} 2540 220 0 0 {name=l169 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2560 440 0 0 {name=RL11 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 410 0 0 {name=l170 sig_type=std_logic lab=RL10}
C {devices/lab_pin.sym} 2560 470 0 0 {name=l171 sig_type=std_logic lab=RL11}
C {devices/lab_pin.sym} 2540 440 0 0 {name=l172 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2560 660 0 0 {name=RL12 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 630 0 0 {name=l173 sig_type=std_logic lab=RL11}
C {devices/lab_pin.sym} 2560 690 0 0 {name=l174 sig_type=std_logic lab=RL12}
C {devices/lab_pin.sym} 2540 660 0 0 {name=l175 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2560 880 0 0 {name=RL13 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 850 0 0 {name=l176 sig_type=std_logic lab=RL12}
C {devices/lab_pin.sym} 2560 910 0 0 {name=l177 sig_type=std_logic lab=RL13}
C {devices/lab_pin.sym} 2540 880 0 0 {name=l178 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2560 1100 0 0 {name=RL14 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 1070 0 0 {name=l179 sig_type=std_logic lab=RL13}
C {devices/lab_pin.sym} 2560 1130 0 0 {name=l180 sig_type=std_logic lab=RL14}
C {devices/lab_pin.sym} 2540 1100 0 0 {name=l181 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 0 0 0 {name=RL15 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 -30 0 0 {name=l182 sig_type=std_logic lab=RL14}
C {devices/lab_pin.sym} 2880 30 0 0 {name=l183 sig_type=std_logic lab=RL15}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l184 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 220 0 0 {name=RL16 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 190 0 0 {name=l185 sig_type=std_logic lab=RL15}
C {devices/lab_pin.sym} 2880 250 0 0 {name=l186 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 2860 220 0 0 {name=l187 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 440 0 0 {name=RL17 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 410 0 0 {name=l188 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 2880 470 0 0 {name=l189 sig_type=std_logic lab=RL17}
C {devices/lab_pin.sym} 2860 440 0 0 {name=l190 sig_type=std_logic lab=GND}
T {T1 = REF} 2920 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 660 0 0 {name=RL18 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 630 0 0 {name=l191 sig_type=std_logic lab=RL17}
C {devices/lab_pin.sym} 2880 690 0 0 {name=l192 sig_type=std_logic lab=RL18}
C {devices/lab_pin.sym} 2860 660 0 0 {name=l193 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 880 0 0 {name=RL19 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 850 0 0 {name=l194 sig_type=std_logic lab=RL18}
C {devices/lab_pin.sym} 2880 910 0 0 {name=l195 sig_type=std_logic lab=RL19}
C {devices/lab_pin.sym} 2860 880 0 0 {name=l196 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 1100 0 0 {name=RL20 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 1070 0 0 {name=l197 sig_type=std_logic lab=RL19}
C {devices/lab_pin.sym} 2880 1130 0 0 {name=l198 sig_type=std_logic lab=RL20}
C {devices/lab_pin.sym} 2860 1100 0 0 {name=l199 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 0 0 0 {name=RL21 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l200 sig_type=std_logic lab=RL20}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l201 sig_type=std_logic lab=RL21}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l202 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 220 0 0 {name=RL22 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 190 0 0 {name=l203 sig_type=std_logic lab=RL21}
C {devices/lab_pin.sym} 3200 250 0 0 {name=l204 sig_type=std_logic lab=RL22}
C {devices/lab_pin.sym} 3180 220 0 0 {name=l205 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 440 0 0 {name=RL23 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 410 0 0 {name=l206 sig_type=std_logic lab=RL22}
C {devices/lab_pin.sym} 3200 470 0 0 {name=l207 sig_type=std_logic lab=RL23}
C {devices/lab_pin.sym} 3180 440 0 0 {name=l208 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 660 0 0 {name=RL24 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 630 0 0 {name=l209 sig_type=std_logic lab=RL23}
C {devices/lab_pin.sym} 3200 690 0 0 {name=l210 sig_type=std_logic lab=RL24}
C {devices/lab_pin.sym} 3180 660 0 0 {name=l211 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 880 0 0 {name=RL25 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 850 0 0 {name=l212 sig_type=std_logic lab=RL24}
C {devices/lab_pin.sym} 3200 910 0 0 {name=l213 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 3180 880 0 0 {name=l214 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 1100 0 0 {name=RL26 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 1070 0 0 {name=l215 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 3200 1130 0 0 {name=l216 sig_type=std_logic lab=RL26}
C {devices/lab_pin.sym} 3180 1100 0 0 {name=l217 sig_type=std_logic lab=GND}
T {T2 = 5/14 REF} 3240 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3520 0 0 0 {name=RL27 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l218 sig_type=std_logic lab=RL26}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l219 sig_type=std_logic lab=RL27}
C {devices/lab_pin.sym} 3500 0 0 0 {name=l220 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3520 220 0 0 {name=RL28 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3520 190 0 0 {name=l221 sig_type=std_logic lab=RL27}
C {devices/lab_pin.sym} 3520 250 0 0 {name=l222 sig_type=std_logic lab=RL28}
C {devices/lab_pin.sym} 3500 220 0 0 {name=l223 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3520 440 0 0 {name=RL29 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3520 410 0 0 {name=l224 sig_type=std_logic lab=RL28}
C {devices/lab_pin.sym} 3520 470 0 0 {name=l225 sig_type=std_logic lab=RL29}
C {devices/lab_pin.sym} 3500 440 0 0 {name=l226 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3520 660 0 0 {name=RL30 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3520 630 0 0 {name=l227 sig_type=std_logic lab=RL29}
C {devices/lab_pin.sym} 3520 690 0 0 {name=l228 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 3500 660 0 0 {name=l229 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3520 880 0 0 {name=MH1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3540 850 0 1 {name=l230 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 3500 880 0 0 {name=l231 sig_type=std_logic lab=VGH}
C {devices/lab_pin.sym} 3540 910 0 1 {name=l232 sig_type=std_logic lab=VGH}
C {devices/lab_pin.sym} 3540 880 0 1 {name=l233 sig_type=std_logic lab=H}
T {upper clamp replica} 3560 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3520 1100 0 0 {name=MH2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3540 1070 0 1 {name=l234 sig_type=std_logic lab=VGH}
C {devices/lab_pin.sym} 3500 1100 0 0 {name=l235 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3540 1130 0 1 {name=l236 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 3540 1100 0 1 {name=l237 sig_type=std_logic lab=GND}
T {1 uA} 3560 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3840 0 0 0 {name=MH3 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3860 -30 0 1 {name=l238 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l239 sig_type=std_logic lab=VGH}
C {devices/lab_pin.sym} 3860 30 0 1 {name=l240 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 3860 0 0 1 {name=l241 sig_type=std_logic lab=COMP}
T {upper clamp, 4 uA at COMP = H} 3880 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3840 220 0 0 {name=ML1 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3860 190 0 1 {name=l242 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3820 220 0 0 {name=l243 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 3860 250 0 1 {name=l244 sig_type=std_logic lab=VGL}
C {devices/lab_pin.sym} 3860 220 0 1 {name=l245 sig_type=std_logic lab=VIN}
T {1 uA} 3880 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3840 440 0 0 {name=ML2 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3860 410 0 1 {name=l246 sig_type=std_logic lab=VGL}
C {devices/lab_pin.sym} 3820 440 0 0 {name=l247 sig_type=std_logic lab=VGL}
C {devices/lab_pin.sym} 3860 470 0 1 {name=l248 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 3860 440 0 1 {name=l249 sig_type=std_logic lab=GND}
T {lower clamp replica} 3880 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3840 660 0 0 {name=ML3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3860 630 0 1 {name=l250 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 3820 660 0 0 {name=l251 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3860 690 0 1 {name=l252 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 3860 660 0 1 {name=l253 sig_type=std_logic lab=GND}
T {takes the replica current back out of the string} 3880 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3840 880 0 0 {name=ML4 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3860 850 0 1 {name=l254 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3820 880 0 0 {name=l255 sig_type=std_logic lab=VGL}
C {devices/lab_pin.sym} 3860 910 0 1 {name=l256 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 3860 880 0 1 {name=l257 sig_type=std_logic lab=GND}
T {lower clamp, 4 uA at COMP = T2} 3880 810 0 0 0.2 0.2 {}
C {devices/capa.sym} 3840 1100 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3840 1070 0 0 {name=l258 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 3840 1130 0 0 {name=l259 sig_type=std_logic lab=GND}
T {estimated wire load} 3880 1030 0 0 0.2 0.2 {}
C {devices/capa.sym} 4160 0 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4160 -30 0 0 {name=l260 sig_type=std_logic lab=GQ}
C {devices/lab_pin.sym} 4160 30 0 0 {name=l261 sig_type=std_logic lab=GND}
T {estimated wire load} 4200 -70 0 0 0.2 0.2 {}
