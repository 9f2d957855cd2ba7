v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} 160 -200 0 0 {name=p2 lab=GND}
C {devices/ipin.sym} 320 -200 0 0 {name=p3 lab=VDD18}
C {devices/ipin.sym} 480 -200 0 0 {name=p4 lab=IB}
C {devices/ipin.sym} 640 -200 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} 800 -200 0 0 {name=p6 lab=INN}
C {devices/opin.sym} 960 -200 0 0 {name=p7 lab=OUT}
T {PWM comparator} 0 -400 0 0 0.4 0.4 {}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MB2 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l16 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 440 0 0 {name=l17 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 470 0 1 {name=l18 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 20 440 0 1 {name=l19 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 660 0 0 {name=MT L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l20 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -20 660 0 0 {name=l21 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 690 0 1 {name=l22 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 20 660 0 1 {name=l23 sig_type=std_logic lab=GND}
T {40 uA tail, low saturation voltage for INN near 0.3 V} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 880 0 0 {name=MI1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l24 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -20 880 0 0 {name=l25 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 910 0 1 {name=l26 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 20 880 0 1 {name=l27 sig_type=std_logic lab=GND}
T {native pair reaches 1.8 V at VIN = 3.0 V} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1100 0 0 {name=MI2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l28 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l29 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l30 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l31 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 0 0 0 {name=MD1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l32 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 300 0 0 0 {name=l33 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 340 30 0 1 {name=l34 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 340 0 0 1 {name=l35 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 220 0 0 {name=MD2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 1 {name=l36 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 300 220 0 0 {name=l37 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 340 250 0 1 {name=l38 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 340 220 0 1 {name=l39 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 440 0 0 {name=MM1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 1 {name=l40 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 300 440 0 0 {name=l41 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 340 470 0 1 {name=l42 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 340 440 0 1 {name=l43 sig_type=std_logic lab=VIN}
T {current gain 2} 360 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 660 0 0 {name=MM2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 1 {name=l44 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 300 660 0 0 {name=l45 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 340 690 0 1 {name=l46 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 340 660 0 1 {name=l47 sig_type=std_logic lab=VIN}
T {current gain 2} 360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 880 0 0 {name=MN1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 850 0 1 {name=l48 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 300 880 0 0 {name=l49 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 340 910 0 1 {name=l50 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 340 880 0 1 {name=l51 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1100 0 0 {name=MN2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l52 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l53 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l54 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l55 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 640 0 0 0 {name=MCL L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l56 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 620 0 0 0 {name=l57 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 660 30 0 1 {name=l58 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 660 0 0 1 {name=l59 sig_type=std_logic lab=GND}
T {limits O2 to the VDD18 range} 680 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 220 0 0 {name=MOP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 1 {name=l60 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 620 220 0 0 {name=l61 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 660 250 0 1 {name=l62 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 660 220 0 1 {name=l63 sig_type=std_logic lab=VDD18}
T {output inverter on VDD18} 680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 440 0 0 {name=MON L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 1 {name=l64 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 620 440 0 0 {name=l65 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 660 470 0 1 {name=l66 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 660 440 0 1 {name=l67 sig_type=std_logic lab=GND}
C {devices/capa.sym} 640 660 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 630 0 0 {name=l68 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 640 690 0 0 {name=l69 sig_type=std_logic lab=GND}
T {estimated wire load} 680 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 880 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 850 0 0 {name=l70 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 640 910 0 0 {name=l71 sig_type=std_logic lab=GND}
T {estimated wire load} 680 810 0 0 0.2 0.2 {}
