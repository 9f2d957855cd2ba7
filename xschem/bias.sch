v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=GND}
C {devices/iopin.sym} -200 -320 0 0 {name=p3 lab=IB_SA}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=IB_OSC}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=IB_SUM}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=IB_CMP}
C {devices/iopin.sym} -200 -160 0 0 {name=p7 lab=IB_EA}
C {devices/iopin.sym} -200 -120 0 0 {name=p8 lab=IB_RR}
C {devices/iopin.sym} -200 -80 0 0 {name=p9 lab=IB_SS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 L=8 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {mirror top, long for output resistance} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=MP2 L=8 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VIN}
T {diode of the PMOS mirror} 300 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MN1 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 540 30 0 1 {name=l10 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=GND}
T {unit device, 5 uA} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MN2 L=8 W=16 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=GND}
T {four units, sets the constant-gm ratio} 820 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 0 0 0 {name=RS L=42 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l17 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l18 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=GND}
T {sets 5 uA at tt, 27 C} 1060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MS1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l20 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=SU1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l23 sig_type=std_logic lab=VIN}
T {weak pull-up, three in series} 1340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 0 0 0 {name=MS4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l24 sig_type=std_logic lab=SU1}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l25 sig_type=std_logic lab=SU2}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l27 sig_type=std_logic lab=VIN}
T {L is at the model limit} 1600 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 0 0 0 {name=MS5 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l28 sig_type=std_logic lab=SU2}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l29 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l31 sig_type=std_logic lab=VIN}
T {pull-up, third} 1860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MS2 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l32 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 200 0 1 {name=l35 sig_type=std_logic lab=GND}
T {holds SX low once bias flows} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 200 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 1 {name=l36 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 280 230 0 1 {name=l37 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 240 200 0 0 {name=l38 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} 280 200 0 1 {name=l39 sig_type=std_logic lab=GND}
T {pulls PB down while SX is high} 300 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 200 0 0 {name=MO1 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 1 {name=l40 sig_type=std_logic lab=IB_SA}
C {devices/lab_pin.sym} 540 230 0 1 {name=l41 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 200 0 0 {name=l42 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 540 200 0 1 {name=l43 sig_type=std_logic lab=GND}
T {5 uA sink, matches MN1} 560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 200 0 0 {name=MO2 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l44 sig_type=std_logic lab=IB_OSC}
C {devices/lab_pin.sym} 800 230 0 1 {name=l45 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 760 200 0 0 {name=l46 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 800 200 0 1 {name=l47 sig_type=std_logic lab=GND}
T {5 uA sink, matches MN1} 820 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 200 0 0 {name=MO3 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l48 sig_type=std_logic lab=IB_SUM}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l49 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l50 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l51 sig_type=std_logic lab=GND}
T {5 uA sink, matches MN1} 1080 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 200 0 0 {name=MO4 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l52 sig_type=std_logic lab=IB_CMP}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l53 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l54 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l55 sig_type=std_logic lab=GND}
T {5 uA sink, matches MN1} 1340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 200 0 0 {name=MO5 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l56 sig_type=std_logic lab=IB_EA}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l57 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l58 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l59 sig_type=std_logic lab=GND}
T {5 uA sink, matches MN1} 1600 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 200 0 0 {name=MO6 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 170 0 1 {name=l60 sig_type=std_logic lab=IB_RR}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l61 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l62 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1840 200 0 1 {name=l63 sig_type=std_logic lab=GND}
T {5 uA sink, matches MN1} 1860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 200 0 0 {name=MO7 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l64 sig_type=std_logic lab=IB_SS}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l65 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l66 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2100 200 0 1 {name=l67 sig_type=std_logic lab=GND}
T {5 uA sink, matches MN1} 2120 130 0 0 0.2 0.2 {}
