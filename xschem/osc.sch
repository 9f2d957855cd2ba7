v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=GND}
C {devices/iopin.sym} -200 -320 0 0 {name=p3 lab=VDD18}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=IB}
C {devices/ipin.sym} -200 -240 0 0 {name=p5 lab=REF}
C {devices/ipin.sym} -200 -200 0 0 {name=p6 lab=TRIM0}
C {devices/ipin.sym} -200 -160 0 0 {name=p7 lab=TRIM1}
C {devices/ipin.sym} -200 -120 0 0 {name=p8 lab=TRIM2}
C {devices/ipin.sym} -200 -80 0 0 {name=p9 lab=TRIM3}
C {devices/opin.sym} -200 -40 0 0 {name=p10 lab=VRAMP}
C {devices/opin.sym} -200 0 0 0 {name=p11 lab=ON}
C {devices/opin.sym} -200 40 0 0 {name=p12 lab=MAX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MIB L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {takes 5 uA from the bias cell} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=MTO L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 sig_type=std_logic lab=TO}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VIN}
T {5 uA tail} 300 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MOA L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=TO}
C {devices/lab_pin.sym} 540 30 0 1 {name=l10 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VIN}
T {PMOS pair, REF at 0.8 V} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=MOB L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=TO}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=GVI}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=FBG}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VIN}
T {pair in moderate inversion} 820 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=MLA L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l18 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=GND}
T {long, low offset} 1080 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=MLB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=GVI}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l22 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=GND}
T {mirror load} 1340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 0 0 0 {name=MVI L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l26 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l27 sig_type=std_logic lab=GVI}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=GND}
T {wide, so the gate stays below the pair's drain} 1600 -70 0 0 0.2 0.2 {}
C {devices/vsource.sym} 1820 0 0 0 {name=VPROBE value="dc 0 ac 0"}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l29 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l30 sig_type=std_logic lab=FBG}
T {loop-gain probe, 0 V and 0 A in operation} 1840 -70 0 0 0.2 0.2 {}
C {devices/isource.sym} 0 200 0 0 {name=IPROBE value="dc 0 ac 0"}
C {devices/lab_pin.sym} 0 170 0 1 {name=l31 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 0 230 0 1 {name=l32 sig_type=std_logic lab=FB}
T {current half of the probe} 20 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 260 200 0 0 {name=RREF L=162 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 170 0 1 {name=l33 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 260 230 0 1 {name=l34 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 240 200 0 0 {name=l35 sig_type=std_logic lab=GND}
T {IREF = REF / RREF, 10 uA} 280 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 200 0 0 {name=MPR L=8 W=2 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 1 {name=l36 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 540 230 0 1 {name=l37 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 500 200 0 0 {name=l38 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 540 200 0 1 {name=l39 sig_type=std_logic lab=VIN}
T {IREF diode, 24 units} 560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 200 0 0 {name=CC model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 170 0 1 {name=l40 sig_type=std_logic lab=GVI}
C {devices/lab_pin.sym} 780 230 0 1 {name=l41 sig_type=std_logic lab=GND}
T {sets the reference loop's dominant pole} 800 130 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 200 0 0 {name=CWG m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l42 sig_type=std_logic lab=GVI}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l43 sig_type=std_logic lab=GND}
T {estimated wire load} 1060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 200 0 0 {name=MPS L=8 W=2 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l44 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l45 sig_type=std_logic lab=UH}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l47 sig_type=std_logic lab=VIN}
T {untrimmed copy of IREF} 1340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 200 0 0 {name=RSH L=178 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 170 0 1 {name=l48 sig_type=std_logic lab=UH}
C {devices/lab_pin.sym} 1560 230 0 1 {name=l49 sig_type=std_logic lab=UL}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l50 sig_type=std_logic lab=GND}
T {matched to RREF} 1580 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1820 200 0 0 {name=RSL L=15.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l51 sig_type=std_logic lab=UL}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l52 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l53 sig_type=std_logic lab=GND}
T {UL = 0.085 UH} 1840 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MCB L=8 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l54 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 430 0 1 {name=l55 sig_type=std_logic lab=VRAMP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l56 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 20 400 0 1 {name=l57 sig_type=std_logic lab=VIN}
T {base leg, 16 units} 40 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 400 0 0 {name=MC0 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 1 {name=l58 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 280 430 0 1 {name=l59 sig_type=std_logic lab=LEG0}
C {devices/lab_pin.sym} 240 400 0 0 {name=l60 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 280 400 0 1 {name=l61 sig_type=std_logic lab=VIN}
T {trim leg, 1 units} 300 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 400 0 0 {name=MW0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 1 {name=l62 sig_type=std_logic lab=LEG0}
C {devices/lab_pin.sym} 540 430 0 1 {name=l63 sig_type=std_logic lab=VRAMP}
C {devices/lab_pin.sym} 500 400 0 0 {name=l64 sig_type=std_logic lab=TB0}
C {devices/lab_pin.sym} 540 400 0 1 {name=l65 sig_type=std_logic lab=VIN}
T {leg switch} 560 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 400 0 0 {name=MLS0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l66 sig_type=std_logic lab=TB0}
C {devices/lab_pin.sym} 800 430 0 1 {name=l67 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 760 400 0 0 {name=l68 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 800 400 0 1 {name=l69 sig_type=std_logic lab=GND}
T {on at 1.6 V logic} 820 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 400 0 0 {name=MLP0 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l70 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l71 sig_type=std_logic lab=TB0}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l72 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l73 sig_type=std_logic lab=VIN}
T {weak pull-up, level shift} 1080 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 400 0 0 {name=MC1 L=8 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l74 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l75 sig_type=std_logic lab=LEG1}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l76 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l77 sig_type=std_logic lab=VIN}
T {trim leg, 2 units} 1340 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 400 0 0 {name=MW1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l78 sig_type=std_logic lab=LEG1}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l79 sig_type=std_logic lab=VRAMP}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l80 sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l81 sig_type=std_logic lab=VIN}
T {leg switch} 1600 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 400 0 0 {name=MLS1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 370 0 1 {name=l82 sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} 1840 430 0 1 {name=l83 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l84 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1840 400 0 1 {name=l85 sig_type=std_logic lab=GND}
T {on at 1.6 V logic} 1860 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MLP1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l86 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l87 sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l88 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 20 600 0 1 {name=l89 sig_type=std_logic lab=VIN}
T {weak pull-up, level shift} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 600 0 0 {name=MC2 L=8 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 1 {name=l90 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 280 630 0 1 {name=l91 sig_type=std_logic lab=LEG2}
C {devices/lab_pin.sym} 240 600 0 0 {name=l92 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 280 600 0 1 {name=l93 sig_type=std_logic lab=VIN}
T {trim leg, 4 units} 300 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 600 0 0 {name=MW2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 1 {name=l94 sig_type=std_logic lab=LEG2}
C {devices/lab_pin.sym} 540 630 0 1 {name=l95 sig_type=std_logic lab=VRAMP}
C {devices/lab_pin.sym} 500 600 0 0 {name=l96 sig_type=std_logic lab=TB2}
C {devices/lab_pin.sym} 540 600 0 1 {name=l97 sig_type=std_logic lab=VIN}
T {leg switch} 560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 600 0 0 {name=MLS2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l98 sig_type=std_logic lab=TB2}
C {devices/lab_pin.sym} 800 630 0 1 {name=l99 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 760 600 0 0 {name=l100 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 800 600 0 1 {name=l101 sig_type=std_logic lab=GND}
T {on at 1.6 V logic} 820 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 600 0 0 {name=MLP2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l102 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l103 sig_type=std_logic lab=TB2}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l104 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l105 sig_type=std_logic lab=VIN}
T {weak pull-up, level shift} 1080 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 600 0 0 {name=MC3 L=8 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l106 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l107 sig_type=std_logic lab=LEG3}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l108 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l109 sig_type=std_logic lab=VIN}
T {trim leg, 8 units} 1340 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 600 0 0 {name=MW3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l110 sig_type=std_logic lab=LEG3}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l111 sig_type=std_logic lab=VRAMP}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l112 sig_type=std_logic lab=TB3}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l113 sig_type=std_logic lab=VIN}
T {leg switch} 1600 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 600 0 0 {name=MLS3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 570 0 1 {name=l114 sig_type=std_logic lab=TB3}
C {devices/lab_pin.sym} 1840 630 0 1 {name=l115 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l116 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1840 600 0 1 {name=l117 sig_type=std_logic lab=GND}
T {on at 1.6 V logic} 1860 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MLP3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l118 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l119 sig_type=std_logic lab=TB3}
C {devices/lab_pin.sym} -20 800 0 0 {name=l120 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 20 800 0 1 {name=l121 sig_type=std_logic lab=VIN}
T {weak pull-up, level shift} 40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 800 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 260 770 0 1 {name=l122 sig_type=std_logic lab=VRAMP}
C {devices/lab_pin.sym} 260 830 0 1 {name=l123 sig_type=std_logic lab=GND}
T {ramp capacitor} 280 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 800 0 0 {name=MDIS L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 1 {name=l124 sig_type=std_logic lab=VRAMP}
C {devices/lab_pin.sym} 540 830 0 1 {name=l125 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 800 0 0 {name=l126 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 540 800 0 1 {name=l127 sig_type=std_logic lab=GND}
T {discharges C1 in a few ns} 560 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 800 0 0 {name=MTH L=8 W=4 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l128 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 800 830 0 1 {name=l129 sig_type=std_logic lab=TSH}
C {devices/lab_pin.sym} 760 800 0 0 {name=l130 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 800 800 0 1 {name=l131 sig_type=std_logic lab=VIN}
T {tail, 20 uA} 820 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 800 0 0 {name=MAH L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l132 sig_type=std_logic lab=TSH}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l133 sig_type=std_logic lab=AH}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l134 sig_type=std_logic lab=VRAMP}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l135 sig_type=std_logic lab=VIN}
T {ramp input} 1080 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 800 0 0 {name=MBH L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l136 sig_type=std_logic lab=TSH}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l137 sig_type=std_logic lab=O1H}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l138 sig_type=std_logic lab=UH}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l139 sig_type=std_logic lab=VIN}
T {short, for speed} 1340 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 800 0 0 {name=MNAH L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l140 sig_type=std_logic lab=AH}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l141 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l142 sig_type=std_logic lab=AH}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l143 sig_type=std_logic lab=GND}
T {small, for speed} 1600 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 800 0 0 {name=MNBH L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 770 0 1 {name=l144 sig_type=std_logic lab=O1H}
C {devices/lab_pin.sym} 1840 830 0 1 {name=l145 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l146 sig_type=std_logic lab=AH}
C {devices/lab_pin.sym} 1840 800 0 1 {name=l147 sig_type=std_logic lab=GND}
T {mirror load} 1860 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MSH L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l148 sig_type=std_logic lab=O2H}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l149 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l150 sig_type=std_logic lab=O1H}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l151 sig_type=std_logic lab=GND}
T {second stage} 40 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1000 0 0 {name=MPS2H L=8 W=2 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 970 0 1 {name=l152 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l153 sig_type=std_logic lab=O2H}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l154 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 280 1000 0 1 {name=l155 sig_type=std_logic lab=VIN}
T {10 uA load} 300 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1000 0 0 {name=MIPH L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 970 0 1 {name=l156 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l157 sig_type=std_logic lab=CMPH}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l158 sig_type=std_logic lab=O2H}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l159 sig_type=std_logic lab=VIN}
T {squares the output} 560 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1000 0 0 {name=MINH L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 1 {name=l160 sig_type=std_logic lab=CMPH}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l161 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l162 sig_type=std_logic lab=O2H}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l163 sig_type=std_logic lab=GND}
T {minimum} 820 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1000 0 0 {name=CW1H m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 970 0 1 {name=l164 sig_type=std_logic lab=O1H}
C {devices/lab_pin.sym} 1040 1030 0 1 {name=l165 sig_type=std_logic lab=GND}
T {estimated wire load} 1060 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1000 0 0 {name=CW2H m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l166 sig_type=std_logic lab=O2H}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l167 sig_type=std_logic lab=GND}
T {estimated wire load} 1320 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 1000 0 0 {name=MTL L=8 W=4 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 970 0 1 {name=l168 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l169 sig_type=std_logic lab=TSL}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l170 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l171 sig_type=std_logic lab=VIN}
T {tail, 20 uA} 1600 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 1000 0 0 {name=MAL L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 970 0 1 {name=l172 sig_type=std_logic lab=TSL}
C {devices/lab_pin.sym} 1840 1030 0 1 {name=l173 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l174 sig_type=std_logic lab=VRAMP}
C {devices/lab_pin.sym} 1840 1000 0 1 {name=l175 sig_type=std_logic lab=VIN}
T {ramp input} 1860 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MBL L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l176 sig_type=std_logic lab=TSL}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l177 sig_type=std_logic lab=O1L}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l178 sig_type=std_logic lab=UL}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l179 sig_type=std_logic lab=VIN}
T {short, for speed} 40 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1200 0 0 {name=MNAL L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l180 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l181 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l182 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l183 sig_type=std_logic lab=GND}
T {small, for speed} 300 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1200 0 0 {name=MNBL L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l184 sig_type=std_logic lab=O1L}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l185 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l186 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l187 sig_type=std_logic lab=GND}
T {mirror load} 560 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1200 0 0 {name=MSL L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l188 sig_type=std_logic lab=O2L}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l189 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l190 sig_type=std_logic lab=O1L}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l191 sig_type=std_logic lab=GND}
T {second stage} 820 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1200 0 0 {name=MPS2L L=8 W=2 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l192 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l193 sig_type=std_logic lab=O2L}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l194 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l195 sig_type=std_logic lab=VIN}
T {10 uA load} 1080 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1200 0 0 {name=MIPL L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l196 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l197 sig_type=std_logic lab=CMPL}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l198 sig_type=std_logic lab=O2L}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l199 sig_type=std_logic lab=VIN}
T {squares the output} 1340 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1200 0 0 {name=MINL L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l200 sig_type=std_logic lab=CMPL}
C {devices/lab_pin.sym} 1580 1230 0 1 {name=l201 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l202 sig_type=std_logic lab=O2L}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l203 sig_type=std_logic lab=GND}
T {minimum} 1600 1130 0 0 0.2 0.2 {}
C {devices/capa.sym} 1820 1200 0 0 {name=CW1L m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l204 sig_type=std_logic lab=O1L}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l205 sig_type=std_logic lab=GND}
T {estimated wire load} 1840 1130 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1400 0 0 {name=CW2L m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l206 sig_type=std_logic lab=O2L}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l207 sig_type=std_logic lab=GND}
T {estimated wire load} 20 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1400 0 0 {name=CUH model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1370 0 1 {name=l208 sig_type=std_logic lab=UH}
C {devices/lab_pin.sym} 260 1430 0 1 {name=l209 sig_type=std_logic lab=GND}
T {holds UH against kickback} 280 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1400 0 0 {name=CUL model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1370 0 1 {name=l210 sig_type=std_logic lab=UL}
C {devices/lab_pin.sym} 520 1430 0 1 {name=l211 sig_type=std_logic lab=GND}
T {holds UL against kickback} 540 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1400 0 0 {name=MYN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l212 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l213 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l214 sig_type=std_logic lab=CMPH}
C {devices/lab_pin.sym} 800 1400 0 1 {name=l215 sig_type=std_logic lab=GND}
T {starts the discharge} 820 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1400 0 0 {name=MYP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l216 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1060 1430 0 1 {name=l217 sig_type=std_logic lab=YS}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l218 sig_type=std_logic lab=CMPH}
C {devices/lab_pin.sym} 1060 1400 0 1 {name=l219 sig_type=std_logic lab=VIN}
T {no release while above UH} 1080 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1400 0 0 {name=MYP3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l220 sig_type=std_logic lab=YS}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=l221 sig_type=std_logic lab=YT}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l222 sig_type=std_logic lab=CMPL}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l223 sig_type=std_logic lab=VIN}
T {no release before UL falls} 1340 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 1400 0 0 {name=MYP2 L=8 W=2 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1370 0 1 {name=l224 sig_type=std_logic lab=YT}
C {devices/lab_pin.sym} 1580 1430 0 1 {name=l225 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1540 1400 0 0 {name=l226 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1580 1400 0 1 {name=l227 sig_type=std_logic lab=VIN}
T {sets the stretch time} 1600 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 1400 0 0 {name=MYK L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1370 0 1 {name=l228 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1840 1430 0 1 {name=l229 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1800 1400 0 0 {name=l230 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1840 1400 0 1 {name=l231 sig_type=std_logic lab=VIN}
T {keeper} 1860 1330 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1600 0 0 {name=CWY m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l232 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l233 sig_type=std_logic lab=GND}
T {estimated wire load} 20 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1600 0 0 {name=MI1P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l234 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 280 1630 0 1 {name=l235 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l236 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 280 1600 0 1 {name=l237 sig_type=std_logic lab=VIN}
T {minimum, light load on Y} 300 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1600 0 0 {name=MI1N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l238 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l239 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l240 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l241 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1600 0 0 {name=MI2P L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l242 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l243 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 760 1600 0 0 {name=l244 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 800 1600 0 1 {name=l245 sig_type=std_logic lab=VIN}
T {drives NAND and MAX} 820 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1600 0 0 {name=MI2N L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l246 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l247 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l248 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l249 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1600 0 0 {name=MI3P L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l250 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l251 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l252 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l253 sig_type=std_logic lab=VIN}
T {drives the discharge gate} 1340 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1600 0 0 {name=MI3N L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1570 0 1 {name=l254 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1580 1630 0 1 {name=l255 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1540 1600 0 0 {name=l256 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1580 1600 0 1 {name=l257 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 1600 0 0 {name=MNDPA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1570 0 1 {name=l258 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1840 1630 0 1 {name=l259 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1800 1600 0 0 {name=l260 sig_type=std_logic lab=CMPL}
C {devices/lab_pin.sym} 1840 1600 0 1 {name=l261 sig_type=std_logic lab=VIN}
T {ON = CMPL and not discharging} 1860 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=MNDPB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l262 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l263 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l264 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l265 sig_type=std_logic lab=VIN}
T {NAND} 40 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1800 0 0 {name=MNDNA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 1770 0 1 {name=l266 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 280 1830 0 1 {name=l267 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l268 sig_type=std_logic lab=CMPL}
C {devices/lab_pin.sym} 280 1800 0 1 {name=l269 sig_type=std_logic lab=GND}
T {NAND} 300 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1800 0 0 {name=MNDNB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l270 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l271 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l272 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l273 sig_type=std_logic lab=GND}
T {NAND} 560 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1800 0 0 {name=MOUTP1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l274 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l275 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 760 1800 0 0 {name=l276 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 800 1800 0 1 {name=l277 sig_type=std_logic lab=VDD18}
T {drives the logic at 1.6 V} 820 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1800 0 0 {name=MOUTN1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1770 0 1 {name=l278 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1060 1830 0 1 {name=l279 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l280 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1060 1800 0 1 {name=l281 sig_type=std_logic lab=GND}
T {output pull-down} 1080 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1800 0 0 {name=MOUTP2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1770 0 1 {name=l282 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 1320 1830 0 1 {name=l283 sig_type=std_logic lab=MAX}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l284 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1320 1800 0 1 {name=l285 sig_type=std_logic lab=VDD18}
T {drives the logic at 1.6 V} 1340 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1800 0 0 {name=MOUTN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1770 0 1 {name=l286 sig_type=std_logic lab=MAX}
C {devices/lab_pin.sym} 1580 1830 0 1 {name=l287 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1540 1800 0 0 {name=l288 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1580 1800 0 1 {name=l289 sig_type=std_logic lab=GND}
T {output pull-down} 1600 1730 0 0 0.2 0.2 {}
