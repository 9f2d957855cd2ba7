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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {bias input, 5 uA} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=MB1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 220 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 250 0 1 {name=l7 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 220 0 1 {name=l8 sig_type=std_logic lab=VIN}
T {5 uA} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MB2 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l9 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 440 0 0 {name=l10 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 470 0 1 {name=l11 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 20 440 0 1 {name=l12 sig_type=std_logic lab=GND}
T {NMOS bias for the clamp} 40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 660 0 0 {name=MB3 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l13 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 660 0 0 {name=l14 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 690 0 1 {name=l15 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 20 660 0 1 {name=l16 sig_type=std_logic lab=VIN}
T {2.5 uA} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 880 0 0 {name=MB4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l17 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} -20 880 0 0 {name=l18 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 20 910 0 1 {name=l19 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 20 880 0 1 {name=l20 sig_type=std_logic lab=GND}
T {weak diode puts the mirror drains near 0.5 V} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1100 0 0 {name=MB5 L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l21 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l22 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l23 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l24 sig_type=std_logic lab=GND}
T {2.5 uA} 40 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 0 0 0 {name=MB6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l25 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 340 0 0 0 {name=l26 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 380 30 0 1 {name=l27 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 380 0 0 1 {name=l28 sig_type=std_logic lab=VIN}
T {weak diode for the PMOS cascodes} 400 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 220 0 0 {name=MT1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 190 0 1 {name=l29 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 340 220 0 0 {name=l30 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 380 250 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 380 220 0 1 {name=l32 sig_type=std_logic lab=VIN}
T {tail, two 5 uA units} 400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 440 0 0 {name=MT2 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 410 0 1 {name=l33 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 340 440 0 0 {name=l34 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 380 470 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 380 440 0 1 {name=l36 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 660 0 0 {name=MI1 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 630 0 1 {name=l37 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 340 660 0 0 {name=l38 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 380 690 0 1 {name=l39 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 380 660 0 1 {name=l40 sig_type=std_logic lab=TAIL}
T {input pair in its own n-well, 400 um2 for about 1.2 mV of offset sigma, gm/I near 3.4} 400 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 880 0 0 {name=MI2 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 850 0 1 {name=l41 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 340 880 0 0 {name=l42 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 380 910 0 1 {name=l43 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 380 880 0 1 {name=l44 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1100 0 0 {name=MNC1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l45 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l46 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 380 1130 0 1 {name=l47 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 380 1100 0 1 {name=l48 sig_type=std_logic lab=GND}
T {cascodes hold every mirror drain at the same voltage} 400 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 0 0 0 {name=MNR1 L=20 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l49 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 700 0 0 0 {name=l50 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 740 30 0 1 {name=l51 sig_type=std_logic lab=AR}
C {devices/lab_pin.sym} 740 0 0 1 {name=l52 sig_type=std_logic lab=GND}
T {REF-side diode, two stacked units (L = 40 each) in parallel} 760 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 220 0 0 {name=MNR2 L=20 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 190 0 1 {name=l53 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 700 220 0 0 {name=l54 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 740 250 0 1 {name=l55 sig_type=std_logic lab=AR}
C {devices/lab_pin.sym} 740 220 0 1 {name=l56 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 440 0 0 {name=MNR3 L=20 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 410 0 1 {name=l57 sig_type=std_logic lab=AR}
C {devices/lab_pin.sym} 700 440 0 0 {name=l58 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 740 470 0 1 {name=l59 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 740 440 0 1 {name=l60 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 660 0 0 {name=MNR4 L=20 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 1 {name=l61 sig_type=std_logic lab=AR}
C {devices/lab_pin.sym} 700 660 0 0 {name=l62 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 740 690 0 1 {name=l63 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 740 660 0 1 {name=l64 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 880 0 0 {name=MNO1 L=20 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 850 0 1 {name=l65 sig_type=std_logic lab=XO}
C {devices/lab_pin.sym} 700 880 0 0 {name=l66 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 740 910 0 1 {name=l67 sig_type=std_logic lab=AO}
C {devices/lab_pin.sym} 740 880 0 1 {name=l68 sig_type=std_logic lab=GND}
T {2:1 copy sinks from COMP, scaling Gm after the pair} 760 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1100 0 0 {name=MNO2 L=20 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l69 sig_type=std_logic lab=AO}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l70 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 740 1130 0 1 {name=l71 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l72 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 0 0 0 {name=MNC2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l73 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l74 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l75 sig_type=std_logic lab=XO}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l76 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 220 0 0 {name=MNC3 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l77 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l78 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l79 sig_type=std_logic lab=XF}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l80 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 440 0 0 {name=MNF1 L=20 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 410 0 1 {name=l81 sig_type=std_logic lab=XF}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l82 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l83 sig_type=std_logic lab=AF}
C {devices/lab_pin.sym} 1100 440 0 1 {name=l84 sig_type=std_logic lab=GND}
T {FB-side diode} 1120 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 660 0 0 {name=MNF2 L=20 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l85 sig_type=std_logic lab=XF}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l86 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 1100 690 0 1 {name=l87 sig_type=std_logic lab=AF}
C {devices/lab_pin.sym} 1100 660 0 1 {name=l88 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 880 0 0 {name=MNF3 L=20 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 850 0 1 {name=l89 sig_type=std_logic lab=AF}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l90 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 1100 910 0 1 {name=l91 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1100 880 0 1 {name=l92 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1100 0 0 {name=MNF4 L=20 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1070 0 1 {name=l93 sig_type=std_logic lab=AF}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l94 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 1100 1130 0 1 {name=l95 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1100 1100 0 1 {name=l96 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 0 0 0 {name=MNG1 L=20 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l97 sig_type=std_logic lab=XG}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l98 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l99 sig_type=std_logic lab=AG}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l100 sig_type=std_logic lab=GND}
T {2:1 copy into the PMOS mirror} 1480 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 220 0 0 {name=MNG2 L=20 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 190 0 1 {name=l101 sig_type=std_logic lab=AG}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l102 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 1460 250 0 1 {name=l103 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1460 220 0 1 {name=l104 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 440 0 0 {name=MNC4 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 410 0 1 {name=l105 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l106 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l107 sig_type=std_logic lab=XG}
C {devices/lab_pin.sym} 1460 440 0 1 {name=l108 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 660 0 0 {name=MPD1 L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l109 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l110 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1460 690 0 1 {name=l111 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 1460 660 0 1 {name=l112 sig_type=std_logic lab=VIN}
T {PMOS mirror, stacked pair (L = 40), 1:1} 1480 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 880 0 0 {name=MPD2 L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 850 0 1 {name=l113 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l114 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1460 910 0 1 {name=l115 sig_type=std_logic lab=YD}
C {devices/lab_pin.sym} 1460 880 0 1 {name=l116 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 1100 0 0 {name=MPC1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=l117 sig_type=std_logic lab=YD}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l118 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1460 1130 0 1 {name=l119 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1460 1100 0 1 {name=l120 sig_type=std_logic lab=YD}
T {cascodes in own n-wells, so drain leakage stays inside the branch} 1480 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MPO1 L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l121 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l122 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l123 sig_type=std_logic lab=QO}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l124 sig_type=std_logic lab=VIN}
T {sources into COMP} 1840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 220 0 0 {name=MPO2 L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l125 sig_type=std_logic lab=QO}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l126 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l127 sig_type=std_logic lab=YO}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l128 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 440 0 0 {name=MPC2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 410 0 1 {name=l129 sig_type=std_logic lab=YO}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l130 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l131 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 1820 440 0 1 {name=l132 sig_type=std_logic lab=YO}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 660 0 0 {name=RZ1 L=64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l133 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 1800 690 0 0 {name=l134 sig_type=std_logic lab=RZ1}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l135 sig_type=std_logic lab=GND}
T {Rz, four units of about 65 kohm, Gm Rz near 2.3 keeps the crossover below 90 kHz at ff_cold} 1840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 880 0 0 {name=RZ2 L=64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 850 0 0 {name=l136 sig_type=std_logic lab=RZ1}
C {devices/lab_pin.sym} 1800 910 0 0 {name=l137 sig_type=std_logic lab=RZ2}
C {devices/lab_pin.sym} 1780 880 0 0 {name=l138 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1100 0 0 {name=RZ3 L=64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l139 sig_type=std_logic lab=RZ2}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l140 sig_type=std_logic lab=RZ3}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l141 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 0 0 0 {name=RZ4 L=64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l142 sig_type=std_logic lab=RZ3}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l143 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l144 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 220 0 0 {name=CZ1 model=cap_mim_m3_1 W=82 L=82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 190 0 0 {name=l145 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 2160 250 0 0 {name=l146 sig_type=std_logic lab=GND}
T {Cz, two 13.5 pF units, zero near 23 kHz at tt and 30 kHz at ff_cold} 2200 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 440 0 0 {name=CZ2 model=cap_mim_m3_1 W=82 L=82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 410 0 0 {name=l147 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 2160 470 0 0 {name=l148 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 660 0 0 {name=CP1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 630 0 0 {name=l149 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 2160 690 0 0 {name=l150 sig_type=std_logic lab=GND}
T {Cp, 0.2 pF, with the clamp and cascode drains it filters the ripple} 2200 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 880 0 0 {name=MQ1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2180 850 0 1 {name=l151 sig_type=std_logic lab=TQ}
C {devices/lab_pin.sym} 2140 880 0 0 {name=l152 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2180 910 0 1 {name=l153 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2180 880 0 1 {name=l154 sig_type=std_logic lab=GND}
T {1 uA} 2200 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2160 1100 0 0 {name=MQ2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 1070 0 1 {name=l155 sig_type=std_logic lab=DQ}
C {devices/lab_pin.sym} 2140 1100 0 0 {name=l156 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 2180 1130 0 1 {name=l157 sig_type=std_logic lab=TQ}
C {devices/lab_pin.sym} 2180 1100 0 1 {name=l158 sig_type=std_logic lab=GND}
T {clamp level driver} 2200 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2520 0 0 0 {name=MQ3 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l159 sig_type=std_logic lab=GQ}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l160 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l161 sig_type=std_logic lab=TQ}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l162 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 220 0 0 {name=MQ4 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2540 190 0 1 {name=l163 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2500 220 0 0 {name=l164 sig_type=std_logic lab=DQ}
C {devices/lab_pin.sym} 2540 250 0 1 {name=l165 sig_type=std_logic lab=DQ}
C {devices/lab_pin.sym} 2540 220 0 1 {name=l166 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 440 0 0 {name=MQ5 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2540 410 0 1 {name=l167 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2500 440 0 0 {name=l168 sig_type=std_logic lab=DQ}
C {devices/lab_pin.sym} 2540 470 0 1 {name=l169 sig_type=std_logic lab=GQ}
C {devices/lab_pin.sym} 2540 440 0 1 {name=l170 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 660 0 0 {name=CQ1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l171 sig_type=std_logic lab=GQ}
C {devices/lab_pin.sym} 2520 690 0 0 {name=l172 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2520 880 0 0 {name=MQ6 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 850 0 1 {name=l173 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2500 880 0 0 {name=l174 sig_type=std_logic lab=GQ}
C {devices/lab_pin.sym} 2540 910 0 1 {name=l175 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 2540 880 0 1 {name=l176 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 1100 0 0 {name=RL1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 1070 0 0 {name=l177 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 2520 1130 0 0 {name=l178 sig_type=std_logic lab=RL1}
C {devices/lab_pin.sym} 2500 1100 0 0 {name=l179 sig_type=std_logic lab=GND}
T {30 units of 20 kohm, H = 30/14 REF} 2560 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 0 0 0 {name=RL2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 -30 0 0 {name=l180 sig_type=std_logic lab=RL1}
C {devices/lab_pin.sym} 2880 30 0 0 {name=l181 sig_type=std_logic lab=RL2}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l182 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 220 0 0 {name=RL3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 190 0 0 {name=l183 sig_type=std_logic lab=RL2}
C {devices/lab_pin.sym} 2880 250 0 0 {name=l184 sig_type=std_logic lab=RL3}
C {devices/lab_pin.sym} 2860 220 0 0 {name=l185 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 440 0 0 {name=RL4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 410 0 0 {name=l186 sig_type=std_logic lab=RL3}
C {devices/lab_pin.sym} 2880 470 0 0 {name=l187 sig_type=std_logic lab=RL4}
C {devices/lab_pin.sym} 2860 440 0 0 {name=l188 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 660 0 0 {name=RL5 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 630 0 0 {name=l189 sig_type=std_logic lab=RL4}
C {devices/lab_pin.sym} 2880 690 0 0 {name=l190 sig_type=std_logic lab=RL5}
C {devices/lab_pin.sym} 2860 660 0 0 {name=l191 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 880 0 0 {name=RL6 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 850 0 0 {name=l192 sig_type=std_logic lab=RL5}
C {devices/lab_pin.sym} 2880 910 0 0 {name=l193 sig_type=std_logic lab=RL6}
C {devices/lab_pin.sym} 2860 880 0 0 {name=l194 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 1100 0 0 {name=RL7 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 1070 0 0 {name=l195 sig_type=std_logic lab=RL6}
C {devices/lab_pin.sym} 2880 1130 0 0 {name=l196 sig_type=std_logic lab=RL7}
C {devices/lab_pin.sym} 2860 1100 0 0 {name=l197 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3240 0 0 0 {name=RL8 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 -30 0 0 {name=l198 sig_type=std_logic lab=RL7}
C {devices/lab_pin.sym} 3240 30 0 0 {name=l199 sig_type=std_logic lab=RL8}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l200 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3240 220 0 0 {name=RL9 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 190 0 0 {name=l201 sig_type=std_logic lab=RL8}
C {devices/lab_pin.sym} 3240 250 0 0 {name=l202 sig_type=std_logic lab=RL9}
C {devices/lab_pin.sym} 3220 220 0 0 {name=l203 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3240 440 0 0 {name=RL10 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 410 0 0 {name=l204 sig_type=std_logic lab=RL9}
C {devices/lab_pin.sym} 3240 470 0 0 {name=l205 sig_type=std_logic lab=RL10}
C {devices/lab_pin.sym} 3220 440 0 0 {name=l206 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3240 660 0 0 {name=RL11 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 630 0 0 {name=l207 sig_type=std_logic lab=RL10}
C {devices/lab_pin.sym} 3240 690 0 0 {name=l208 sig_type=std_logic lab=RL11}
C {devices/lab_pin.sym} 3220 660 0 0 {name=l209 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3240 880 0 0 {name=RL12 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 850 0 0 {name=l210 sig_type=std_logic lab=RL11}
C {devices/lab_pin.sym} 3240 910 0 0 {name=l211 sig_type=std_logic lab=RL12}
C {devices/lab_pin.sym} 3220 880 0 0 {name=l212 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3240 1100 0 0 {name=RL13 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 1070 0 0 {name=l213 sig_type=std_logic lab=RL12}
C {devices/lab_pin.sym} 3240 1130 0 0 {name=l214 sig_type=std_logic lab=RL13}
C {devices/lab_pin.sym} 3220 1100 0 0 {name=l215 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 0 0 0 {name=RL14 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l216 sig_type=std_logic lab=RL13}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l217 sig_type=std_logic lab=RL14}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l218 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 220 0 0 {name=RL15 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 190 0 0 {name=l219 sig_type=std_logic lab=RL14}
C {devices/lab_pin.sym} 3600 250 0 0 {name=l220 sig_type=std_logic lab=RL15}
C {devices/lab_pin.sym} 3580 220 0 0 {name=l221 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 440 0 0 {name=RL16 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 410 0 0 {name=l222 sig_type=std_logic lab=RL15}
C {devices/lab_pin.sym} 3600 470 0 0 {name=l223 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 3580 440 0 0 {name=l224 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 660 0 0 {name=RL17 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 630 0 0 {name=l225 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 3600 690 0 0 {name=l226 sig_type=std_logic lab=RL17}
C {devices/lab_pin.sym} 3580 660 0 0 {name=l227 sig_type=std_logic lab=GND}
T {T1 = REF} 3640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 880 0 0 {name=RL18 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 850 0 0 {name=l228 sig_type=std_logic lab=RL17}
C {devices/lab_pin.sym} 3600 910 0 0 {name=l229 sig_type=std_logic lab=RL18}
C {devices/lab_pin.sym} 3580 880 0 0 {name=l230 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 1100 0 0 {name=RL19 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 1070 0 0 {name=l231 sig_type=std_logic lab=RL18}
C {devices/lab_pin.sym} 3600 1130 0 0 {name=l232 sig_type=std_logic lab=RL19}
C {devices/lab_pin.sym} 3580 1100 0 0 {name=l233 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3960 0 0 0 {name=RL20 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 -30 0 0 {name=l234 sig_type=std_logic lab=RL19}
C {devices/lab_pin.sym} 3960 30 0 0 {name=l235 sig_type=std_logic lab=RL20}
C {devices/lab_pin.sym} 3940 0 0 0 {name=l236 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3960 220 0 0 {name=RL21 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 190 0 0 {name=l237 sig_type=std_logic lab=RL20}
C {devices/lab_pin.sym} 3960 250 0 0 {name=l238 sig_type=std_logic lab=RL21}
C {devices/lab_pin.sym} 3940 220 0 0 {name=l239 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3960 440 0 0 {name=RL22 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 410 0 0 {name=l240 sig_type=std_logic lab=RL21}
C {devices/lab_pin.sym} 3960 470 0 0 {name=l241 sig_type=std_logic lab=RL22}
C {devices/lab_pin.sym} 3940 440 0 0 {name=l242 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3960 660 0 0 {name=RL23 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 630 0 0 {name=l243 sig_type=std_logic lab=RL22}
C {devices/lab_pin.sym} 3960 690 0 0 {name=l244 sig_type=std_logic lab=RL23}
C {devices/lab_pin.sym} 3940 660 0 0 {name=l245 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3960 880 0 0 {name=RL24 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 850 0 0 {name=l246 sig_type=std_logic lab=RL23}
C {devices/lab_pin.sym} 3960 910 0 0 {name=l247 sig_type=std_logic lab=RL24}
C {devices/lab_pin.sym} 3940 880 0 0 {name=l248 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 3960 1100 0 0 {name=RL25 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 1070 0 0 {name=l249 sig_type=std_logic lab=RL24}
C {devices/lab_pin.sym} 3960 1130 0 0 {name=l250 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 3940 1100 0 0 {name=l251 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 0 0 0 {name=RL26 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 -30 0 0 {name=l252 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 4320 30 0 0 {name=l253 sig_type=std_logic lab=RL26}
C {devices/lab_pin.sym} 4300 0 0 0 {name=l254 sig_type=std_logic lab=GND}
T {T2 = 5/14 REF} 4360 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 220 0 0 {name=RL27 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 190 0 0 {name=l255 sig_type=std_logic lab=RL26}
C {devices/lab_pin.sym} 4320 250 0 0 {name=l256 sig_type=std_logic lab=RL27}
C {devices/lab_pin.sym} 4300 220 0 0 {name=l257 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 440 0 0 {name=RL28 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 410 0 0 {name=l258 sig_type=std_logic lab=RL27}
C {devices/lab_pin.sym} 4320 470 0 0 {name=l259 sig_type=std_logic lab=RL28}
C {devices/lab_pin.sym} 4300 440 0 0 {name=l260 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 660 0 0 {name=RL29 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 630 0 0 {name=l261 sig_type=std_logic lab=RL28}
C {devices/lab_pin.sym} 4320 690 0 0 {name=l262 sig_type=std_logic lab=RL29}
C {devices/lab_pin.sym} 4300 660 0 0 {name=l263 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 880 0 0 {name=RL30 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 850 0 0 {name=l264 sig_type=std_logic lab=RL29}
C {devices/lab_pin.sym} 4320 910 0 0 {name=l265 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 4300 880 0 0 {name=l266 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4320 1100 0 0 {name=MH1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4340 1070 0 1 {name=l267 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 4300 1100 0 0 {name=l268 sig_type=std_logic lab=VGH}
C {devices/lab_pin.sym} 4340 1130 0 1 {name=l269 sig_type=std_logic lab=VGH}
C {devices/lab_pin.sym} 4340 1100 0 1 {name=l270 sig_type=std_logic lab=H}
T {upper clamp replica} 4360 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4680 0 0 0 {name=MH2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4700 -30 0 1 {name=l271 sig_type=std_logic lab=VGH}
C {devices/lab_pin.sym} 4660 0 0 0 {name=l272 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 4700 30 0 1 {name=l273 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 4700 0 0 1 {name=l274 sig_type=std_logic lab=GND}
T {1 uA} 4720 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4680 220 0 0 {name=MH3 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4700 190 0 1 {name=l275 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 4660 220 0 0 {name=l276 sig_type=std_logic lab=VGH}
C {devices/lab_pin.sym} 4700 250 0 1 {name=l277 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 4700 220 0 1 {name=l278 sig_type=std_logic lab=COMP}
T {upper clamp} 4720 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4680 440 0 0 {name=ML1 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4700 410 0 1 {name=l279 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 4660 440 0 0 {name=l280 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 4700 470 0 1 {name=l281 sig_type=std_logic lab=VGL}
C {devices/lab_pin.sym} 4700 440 0 1 {name=l282 sig_type=std_logic lab=VIN}
T {1 uA} 4720 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4680 660 0 0 {name=ML2 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4700 630 0 1 {name=l283 sig_type=std_logic lab=VGL}
C {devices/lab_pin.sym} 4660 660 0 0 {name=l284 sig_type=std_logic lab=VGL}
C {devices/lab_pin.sym} 4700 690 0 1 {name=l285 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 4700 660 0 1 {name=l286 sig_type=std_logic lab=GND}
T {lower clamp replica} 4720 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4680 880 0 0 {name=ML3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4700 850 0 1 {name=l287 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 4660 880 0 0 {name=l288 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 4700 910 0 1 {name=l289 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 4700 880 0 1 {name=l290 sig_type=std_logic lab=GND}
T {takes the replica current back out of the string} 4720 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4680 1100 0 0 {name=ML4 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4700 1070 0 1 {name=l291 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 4660 1100 0 0 {name=l292 sig_type=std_logic lab=VGL}
C {devices/lab_pin.sym} 4700 1130 0 1 {name=l293 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 4700 1100 0 1 {name=l294 sig_type=std_logic lab=GND}
T {lower clamp} 4720 1030 0 0 0.2 0.2 {}
C {devices/capa.sym} 5040 0 0 0 {name=CW_DR m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 5040 -30 0 0 {name=l295 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 5040 30 0 0 {name=l296 sig_type=std_logic lab=GND}
T {estimated wire load} 5080 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 5040 220 0 0 {name=CW_DF m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 5040 190 0 0 {name=l297 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 5040 250 0 0 {name=l298 sig_type=std_logic lab=GND}
T {estimated wire load} 5080 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 5040 440 0 0 {name=CW_PD m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 5040 410 0 0 {name=l299 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 5040 470 0 0 {name=l300 sig_type=std_logic lab=GND}
T {estimated wire load} 5080 370 0 0 0.2 0.2 {}
C {devices/capa.sym} 5040 660 0 0 {name=CW_GQ m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 5040 630 0 0 {name=l301 sig_type=std_logic lab=GQ}
C {devices/lab_pin.sym} 5040 690 0 0 {name=l302 sig_type=std_logic lab=GND}
T {estimated wire load} 5080 590 0 0 0.2 0.2 {}
