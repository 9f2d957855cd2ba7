* Bench power stage

* Thick-oxide gates
.subckt stage_inv in out vp vn wp=2 wn=1 np=1 nn=1
xp out in vp vp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w={wp} nf={np}
+ ad={floor((np+1)/2)*wp/np*0.29} as={floor((np+2)/2)*wp/np*0.29}
+ pd={2*floor((np+1)/2)*(wp/np+0.29)} ps={2*floor((np+2)/2)*(wp/np+0.29)}
xn out in vn vn sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w={wn} nf={nn}
+ ad={floor((nn+1)/2)*wn/nn*0.29} as={floor((nn+2)/2)*wn/nn*0.29}
+ pd={2*floor((nn+1)/2)*(wn/nn+0.29)} ps={2*floor((nn+2)/2)*(wn/nn+0.29)}
.ends

.subckt stage_nand a b out vp vn
xpa out a vp vp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb out b vp vp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna out a mid vn sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb mid b vn vn sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Wiring of the stacked node, estimated
* Without it the node holds only two small junctions, and the model bench's
* transistor run at ff_cold stopped with a timestep error at the enable gate's mid.
cmid mid vn 5f
.ends

* Tapered driver, fanout of about 6 a stage
.subckt stage_driver in out vp vn
x1 in n1 vp vn stage_inv wp=4 wn=2
x2 n1 n2 vp vn stage_inv wp=24 wn=12
x3 n2 n3 vp vn stage_inv wp=150 wn=75 np=3 nn=2
x4 n3 out vp vn stage_inv wp=900 wn=450 np=18 nn=9
.ends

* Delay of the rising edge alone, for dead time
* An RC on an inverter output sets about 10 ns; the AND with the undelayed
* input keeps the falling edge fast.
.subckt stage_rise_delay in out vp vn
x1 in n1 vp vn stage_inv wp=1 wn=1
rd n1 n2 40k
cd n2 vn 250f
x2 n2 n3 vp vn stage_inv wp=2 wn=1
xand in n3 nout vp vn stage_nand
x4 nout out vp vn stage_inv wp=4 wn=2
.ends

* Level shift from the logic rail to VIN
.subckt stage_level in out vin vdd18 gnd
xi1 in inb vdd18 gnd stage_inv wp=4 wn=2
xn1 lb in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2 lt inb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1 lb lt vin vin sky130_fd_pr__pfet_g5v0d10v5 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 lt lb vin vin sky130_fd_pr__pfet_g5v0d10v5 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo lb out vin gnd stage_inv wp=4 wn=2
* Wiring of the cross-coupled nodes, estimated
* Without it the nodes hold only the small devices' junctions, and a loop run
* at tt stopped with a timestep error at lb.
clb lb gnd 10f
clt lt gnd 10f
.ends

* SW within about 0.3 V of VIN
* A replica PMOS sets the gate of the detector 0.3 V plus its own VSG below VIN,
* so the detector conducts only once SW passes VIN - 0.3 V.
.subckt stage_sw_high sw vin out gnd
rdrop vin vr 30k
xpr gb gb vr vin sky130_fd_pr__pfet_g5v0d10v5 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rbias gb gnd 300k
xpd det gb sw vin sky130_fd_pr__pfet_g5v0d10v5 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rdet det gnd 400k
x1 det n1 vin gnd stage_inv wp=1 wn=4
x2 n1 out vin gnd stage_inv wp=2 wn=1
.ends

* Switches, drivers and sense rows
* hs_on is a logic-rail input. en, at VIN level, holds the low side off while
* low, so that a bench can start from a preset SW in a dead time. VINP is the
* power input, SNSP its Kelvin tap at the switch source, and SNSN the sense node
* that the 1:1000 rows drive.
.subckt stage hs_on en vinp vin vdd18 gnd sw snsp snsn
xls hs_on cmd vin vdd18 gnd stage_level

* Break before make
xlgs lg lg_low vin gnd stage_inv wp=2 wn=1
xhgs hg hg_low vin gnd stage_inv wp=1 wn=2
xhgh hg_low hg_high vin gnd stage_inv wp=2 wn=1
xen_hs cmd lg_low hs_req_b vin gnd stage_nand
xen_hs2 hs_req_b hs_req vin gnd stage_inv
xcmdb cmd cmd_b vin gnd stage_inv
xen_ls cmd_b hg_high ls_req_b vin gnd stage_nand
xen_ls2 ls_req_b ls_req vin gnd stage_inv
xdh hs_req hs_go vin gnd stage_rise_delay
xdl ls_req ls_go vin gnd stage_rise_delay

* High side gate is low when on
xdrh hs_go hg_pre vin gnd stage_driver
xhfin hg_pre hg_drive vin gnd stage_inv wp=4000 wn=2000 np=80 nn=40
xlen ls_go en ls_run_b vin gnd stage_nand
xlen2 ls_run_b ls_run vin gnd stage_inv
xdrl ls_run lg_drive vin gnd stage_driver

* Gate resistance of the switch arrays
* SW couples into the gates through Cgd, and without it the coupled step
* forward-biases the driver's drain junctions. At 1 and 2 ohm the gate edges
* were fast enough to stop a loop run at tt with a timestep error at lg.
rhg hg_drive hg 2.5
rlg lg_drive lg 5

* Main switches, sized for 40 mV at 0.45 A and VIN = 3.0 V at ss_hot
xhs sw hg vinp vinp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=120000 nf=2000 ad=17400 as=17417 pd=120580 ps=120701
xlsw sw lg gnd gnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=40000 nf=800 ad=5800 as=5807 pd=80464 ps=80565
rkelvin vinp snsp 1

* Sense rows, 1:1000 slices of the high side
* Both wait until SW is within 0.3 V of VIN, because the body diode holds SW
* below ground during the dead time.
xswh sw vin sw_high gnd stage_sw_high
xsg hg_low sw_high sense_on_b vin gnd stage_nand
xsgi sense_on_b sense_on vin gnd stage_inv
xson sense_on_b sg_on vin gnd stage_inv wp=2 wn=2
xsof sense_on sg_off vin gnd stage_inv wp=2 wn=2
xrow_on snsn sg_on_b sw vinp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=120 nf=2 ad=17.4 as=34.8 pd=120.58 ps=241.16
xrow_off snsn sg_off_b vinp vinp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=120 nf=2 ad=17.4 as=34.8 pd=120.58 ps=241.16
xsgon sg_on sg_on_b vin gnd stage_inv wp=2 wn=2
xsgoff sg_off sg_off_b vin gnd stage_inv wp=2 wn=2
.ends

* Inductor, output capacitor, load and feedback divider
* 1.48 ohm gives a Q of 20 at 1 MHz.
.subckt stage_output sw out fb gnd il0=0 rl=6
lout sw lmid 4.7u ic={il0}
rlout lmid out 1.48
cout out cesr 2.2u
resr cesr gnd 10m
rload out gnd {rl}
rtop out fb 992k
rbot fb gnd 808k
cfb fb gnd 100f
.ends
