v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} 160 -200 0 0 {name=p2 lab=GND}
C {devices/ipin.sym} 320 -200 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} 480 -200 0 0 {name=p4 lab=VSNS}
C {devices/ipin.sym} 640 -200 0 0 {name=p5 lab=VSNR}
C {devices/ipin.sym} 800 -200 0 0 {name=p6 lab=VRAMP}
C {devices/opin.sym} 960 -200 0 0 {name=p7 lab=VSUM}
T {Slope compensation summer} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MB0 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=VIN}
T {bias input, 5 uA} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=MB1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 220 0 0 {name=l13 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 250 0 1 {name=l14 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 220 0 1 {name=l15 sig_type=std_logic lab=VIN}
T {NMOS bias, 5 uA} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MB2 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l16 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 440 0 0 {name=l17 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 470 0 1 {name=l18 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 20 440 0 1 {name=l19 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 660 0 0 {name=MB3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l20 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 660 0 0 {name=l21 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 20 690 0 1 {name=l22 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 20 660 0 1 {name=l23 sig_type=std_logic lab=VIN}
T {cascode gate, VIN - 1.5 V} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 880 0 0 {name=MB4 L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l24 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} -20 880 0 0 {name=l25 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 910 0 1 {name=l26 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 20 880 0 1 {name=l27 sig_type=std_logic lab=GND}
T {2.5 uA} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=CB1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l28 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l29 sig_type=std_logic lab=VPC}
T {holds the cascode gate against VSUM steps} 40 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=MTA L=8 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l30 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 300 0 0 0 {name=l31 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 340 30 0 1 {name=l32 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 340 0 0 1 {name=l33 sig_type=std_logic lab=GND}
T {8 uA tail} 360 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 320 220 0 0 {name=MA1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 1 {name=l34 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 300 220 0 0 {name=l35 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 340 250 0 1 {name=l36 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 340 220 0 1 {name=l37 sig_type=std_logic lab=GND}
T {native pair, common mode at VSNS} 360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 320 440 0 0 {name=MA2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 1 {name=l38 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 300 440 0 0 {name=l39 sig_type=std_logic lab=VSNS}
C {devices/lab_pin.sym} 340 470 0 1 {name=l40 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 340 440 0 1 {name=l41 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 660 0 0 {name=MF1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 1 {name=l42 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 300 660 0 0 {name=l43 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 340 690 0 1 {name=l44 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 340 660 0 1 {name=l45 sig_type=std_logic lab=VIN}
T {10 uA fold source} 360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 880 0 0 {name=MF2 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 850 0 1 {name=l46 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 300 880 0 0 {name=l47 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 340 910 0 1 {name=l48 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 340 880 0 1 {name=l49 sig_type=std_logic lab=VIN}
T {10 uA fold source} 360 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 1100 0 0 {name=MC1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l50 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l51 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l52 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l53 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 0 0 0 {name=MC2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l54 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l55 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 660 30 0 1 {name=l56 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 660 0 0 1 {name=l57 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 220 0 0 {name=MN1 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 1 {name=l58 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 620 220 0 0 {name=l59 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 660 250 0 1 {name=l60 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 660 220 0 1 {name=l61 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 440 0 0 {name=MN2 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 1 {name=l62 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 620 440 0 0 {name=l63 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 660 470 0 1 {name=l64 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 660 440 0 1 {name=l65 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 660 0 0 {name=MO1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 630 0 1 {name=l66 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 620 660 0 0 {name=l67 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 660 690 0 1 {name=l68 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 660 660 0 1 {name=l69 sig_type=std_logic lab=GND}
T {sinks the ramp current near 0 V} 680 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 880 0 0 {name=MO2 L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 850 0 1 {name=l70 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 880 0 0 {name=l71 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 660 910 0 1 {name=l72 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 660 880 0 1 {name=l73 sig_type=std_logic lab=VIN}
T {12 uA} 680 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1100 0 0 {name=CC1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l74 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 640 1130 0 0 {name=l75 sig_type=std_logic lab=CZ}
T {Miller compensation} 680 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 0 0 0 {name=RC1 L=31 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l76 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 960 30 0 0 {name=l77 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 940 0 0 0 {name=l78 sig_type=std_logic lab=GND}
T {moves the zero into the left half plane} 1000 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 220 0 0 {name=MS1 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 1 {name=l79 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 940 220 0 0 {name=l80 sig_type=std_logic lab=VGI}
C {devices/lab_pin.sym} 980 250 0 1 {name=l81 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 980 220 0 1 {name=l82 sig_type=std_logic lab=VIN}
T {follower current, set by the servo} 1000 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 440 0 0 {name=MS2 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 1 {name=l83 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 940 440 0 0 {name=l84 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 980 470 0 1 {name=l85 sig_type=std_logic lab=KS}
C {devices/lab_pin.sym} 980 440 0 1 {name=l86 sig_type=std_logic lab=S}
T {follower, own n-well} 1000 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 660 0 0 {name=MS5 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 1 {name=l87 sig_type=std_logic lab=KS}
C {devices/lab_pin.sym} 940 660 0 0 {name=l88 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 980 690 0 1 {name=l89 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 980 660 0 1 {name=l90 sig_type=std_logic lab=KS}
T {holds the follower's drain a fixed step below S} 1000 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 880 0 0 {name=MS3 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 850 0 1 {name=l91 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 940 880 0 0 {name=l92 sig_type=std_logic lab=VGI}
C {devices/lab_pin.sym} 980 910 0 1 {name=l93 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 980 880 0 1 {name=l94 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 1100 0 0 {name=MS4 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l95 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l96 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l97 sig_type=std_logic lab=KR}
C {devices/lab_pin.sym} 980 1100 0 1 {name=l98 sig_type=std_logic lab=SR}
T {replica follower, own n-well} 1000 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 0 0 0 {name=MS6 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l99 sig_type=std_logic lab=KR}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l100 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l101 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l102 sig_type=std_logic lab=KR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 220 0 0 {name=MV1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l103 sig_type=std_logic lab=TV}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l104 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l105 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l106 sig_type=std_logic lab=GND}
T {2 uA servo tail} 1320 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1280 440 0 0 {name=MV2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l107 sig_type=std_logic lab=DV}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l108 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l109 sig_type=std_logic lab=TV}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l110 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1280 660 0 0 {name=MV3 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l111 sig_type=std_logic lab=VGI}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l112 sig_type=std_logic lab=VSNR}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l113 sig_type=std_logic lab=TV}
C {devices/lab_pin.sym} 1300 660 0 1 {name=l114 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 880 0 0 {name=MV4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 850 0 1 {name=l115 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l116 sig_type=std_logic lab=DV}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l117 sig_type=std_logic lab=DV}
C {devices/lab_pin.sym} 1300 880 0 1 {name=l118 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 1100 0 0 {name=MV5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l119 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l120 sig_type=std_logic lab=DV}
C {devices/lab_pin.sym} 1300 1130 0 1 {name=l121 sig_type=std_logic lab=VGI}
C {devices/lab_pin.sym} 1300 1100 0 1 {name=l122 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CV1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l123 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l124 sig_type=std_logic lab=VGI}
T {servo is slow, VSNR is static} 1640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 220 0 0 {name=RS1 L=31 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 190 0 0 {name=l125 sig_type=std_logic lab=VSUM}
C {devices/lab_pin.sym} 1600 250 0 0 {name=l126 sig_type=std_logic lab=RS1}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l127 sig_type=std_logic lab=GND}
T {Rs is 3 units, R2 is 4, so a = 0.75} 1640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 440 0 0 {name=RS2 L=31 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 410 0 0 {name=l128 sig_type=std_logic lab=RS1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l129 sig_type=std_logic lab=RS2}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l130 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 660 0 0 {name=RS3 L=31 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l131 sig_type=std_logic lab=RS2}
C {devices/lab_pin.sym} 1600 690 0 0 {name=l132 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l133 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 880 0 0 {name=MR1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l134 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l135 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l136 sig_type=std_logic lab=TC}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l137 sig_type=std_logic lab=VIN}
T {4 uA tail} 1640 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1100 0 0 {name=MR2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l138 sig_type=std_logic lab=TC}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l139 sig_type=std_logic lab=VRAMP}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l140 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l141 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 0 0 0 {name=MR3 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l142 sig_type=std_logic lab=TC}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l143 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l144 sig_type=std_logic lab=OC}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l145 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 220 0 0 {name=MR4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1940 190 0 1 {name=l146 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l147 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1940 250 0 1 {name=l148 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1940 220 0 1 {name=l149 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 440 0 0 {name=MR5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1940 410 0 1 {name=l150 sig_type=std_logic lab=OC}
C {devices/lab_pin.sym} 1900 440 0 0 {name=l151 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1940 470 0 1 {name=l152 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1940 440 0 1 {name=l153 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 660 0 0 {name=CR1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l154 sig_type=std_logic lab=OC}
C {devices/lab_pin.sym} 1920 690 0 0 {name=l155 sig_type=std_logic lab=GND}
T {ramp loop compensation} 1960 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1920 880 0 0 {name=MR6 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 850 0 1 {name=l156 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1900 880 0 0 {name=l157 sig_type=std_logic lab=OC}
C {devices/lab_pin.sym} 1940 910 0 1 {name=l158 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1940 880 0 1 {name=l159 sig_type=std_logic lab=GND}
T {native follower} 1960 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 1100 0 0 {name=MR7 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1070 0 1 {name=l160 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1900 1100 0 0 {name=l161 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1940 1130 0 1 {name=l162 sig_type=std_logic lab=KR1}
C {devices/lab_pin.sym} 1940 1100 0 1 {name=l163 sig_type=std_logic lab=VIN}
T {ramp current mirror, cascoded} 1960 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 0 0 0 {name=MR9 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l164 sig_type=std_logic lab=KR1}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l165 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l166 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l167 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 220 0 0 {name=MR8 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2260 190 0 1 {name=l168 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l169 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 2260 250 0 1 {name=l170 sig_type=std_logic lab=KR2}
C {devices/lab_pin.sym} 2260 220 0 1 {name=l171 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 440 0 0 {name=MR10 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2260 410 0 1 {name=l172 sig_type=std_logic lab=KR2}
C {devices/lab_pin.sym} 2220 440 0 0 {name=l173 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 2260 470 0 1 {name=l174 sig_type=std_logic lab=VSUM}
C {devices/lab_pin.sym} 2260 440 0 1 {name=l175 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/res_high_po_0p69.sym} 2240 660 0 0 {name=RR1 L=31 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 630 0 0 {name=l176 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 2240 690 0 0 {name=l177 sig_type=std_logic lab=RR1}
C {devices/lab_pin.sym} 2220 660 0 0 {name=l178 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p69.sym} 2240 880 0 0 {name=RR2 L=31 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 850 0 0 {name=l179 sig_type=std_logic lab=RR1}
C {devices/lab_pin.sym} 2240 910 0 0 {name=l180 sig_type=std_logic lab=RR2}
C {devices/lab_pin.sym} 2220 880 0 0 {name=l181 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p69.sym} 2240 1100 0 0 {name=RR3 L=31 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 1070 0 0 {name=l182 sig_type=std_logic lab=RR2}
C {devices/lab_pin.sym} 2240 1130 0 0 {name=l183 sig_type=std_logic lab=RR3}
C {devices/lab_pin.sym} 2220 1100 0 0 {name=l184 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p69.sym} 2560 0 0 0 {name=RR4 L=31 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 -30 0 0 {name=l185 sig_type=std_logic lab=RR3}
C {devices/lab_pin.sym} 2560 30 0 0 {name=l186 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l187 sig_type=std_logic lab=GND}
C {devices/capa.sym} 2560 220 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2560 190 0 0 {name=l188 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 2560 250 0 0 {name=l189 sig_type=std_logic lab=GND}
T {estimated wire load} 2600 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 2560 440 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2560 410 0 0 {name=l190 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 2560 470 0 0 {name=l191 sig_type=std_logic lab=GND}
T {estimated wire load} 2600 370 0 0 0.2 0.2 {}
C {devices/capa.sym} 2560 660 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2560 630 0 0 {name=l192 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2560 690 0 0 {name=l193 sig_type=std_logic lab=GND}
T {estimated wire load} 2600 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 2560 880 0 0 {name=CW4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2560 850 0 0 {name=l194 sig_type=std_logic lab=OC}
C {devices/lab_pin.sym} 2560 910 0 0 {name=l195 sig_type=std_logic lab=GND}
T {estimated wire load} 2600 810 0 0 0.2 0.2 {}
C {devices/capa.sym} 2560 1100 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2560 1070 0 0 {name=l196 sig_type=std_logic lab=VSUM}
C {devices/lab_pin.sym} 2560 1130 0 0 {name=l197 sig_type=std_logic lab=GND}
T {estimated wire load} 2600 1030 0 0 0.2 0.2 {}
