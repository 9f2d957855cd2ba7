* soft_start: ramp, undervoltage thresholds, follower offset and VIN dip

* Reference and logic rail, shared
vreference ref_source 0 0.808
rreference ref_source ref 1k
vlogic vdd18_source 0 {vdd18}
rlogic vdd18_source vdd18 10

* Error amplifier's SS input: two PMOS gates of W 200 L 1 nf 2 beside the REF
* device, on a tail fed from the bias cell's IB_EA
.subckt ss_load vin ss ref ib
xdiode ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xtail tail ib vin vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xss1 0 ss tail tail sky130_fd_pr__pfet_g5v0d10v5 W=200 L=1 nf=2 ad=29 as=58 pd=200.58 ps=401.16 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0
xss2 0 ss tail tail sky130_fd_pr__pfet_g5v0d10v5 W=200 L=1 nf=2 ad=29 as=58 pd=200.58 ps=401.16 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0
xref 0 ref tail tail sky130_fd_pr__pfet_g5v0d10v5 W=200 L=1 nf=2 ad=29 as=58 pd=200.58 ps=401.16 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0
.ends

* Ramp: FB at 0 V, RUN rises at 20 us with 1 ns edges
vsupply_ramp vin_source_ramp 0 {vdd}
rsupply_ramp vin_source_ramp vin_ramp 1
vmeter_ramp vin_ramp vin_block_ramp 0
xbias_ramp vin_ramp 0 vin_ramp vin_ramp vin_ramp vin_ramp ea_ramp vin_ramp ib_ramp bias
xload_ramp vin_ramp ss_ramp ref ea_ramp ss_load
vfb_ramp fb_source_ramp 0 0
rfb_ramp fb_source_ramp fb_ramp 445k
vrun_ramp run_source_ramp 0 pulse(0 {vdd18} 20u 1n 1n 1 2)
rrun_ramp run_source_ramp run_ramp 1k
xramp vin_block_ramp 0 ib_ramp ref run_ramp fb_ramp ss_ramp soft_start

* Follower: RUN low, FB stepped to 0.05, 0.4 and 0.8 V with 1 us edges
vsupply_follow vin_source_follow 0 {vdd}
rsupply_follow vin_source_follow vin_follow 1
vmeter_follow vin_follow vin_block_follow 0
xbias_follow vin_follow 0 vin_follow vin_follow vin_follow vin_follow ea_follow vin_follow ib_follow bias
xload_follow vin_follow ss_follow ref ea_follow ss_load
vfb_follow fb_source_follow 0 pwl(0 0.05 100u 0.05 101u 0.4 200u 0.4 201u 0.8)
rfb_follow fb_source_follow fb_follow 445k
rrun_follow 0 run_follow 1k
xfollow vin_block_follow 0 ib_follow ref run_follow fb_follow ss_follow soft_start

* Thresholds: VIN from 2.0 to 3.2 V and back over 300 us each way, RUN high, FB at 0.5 V
vsupply_uv vin_source_uv 0 pwl(0 2.0 20u 2.0 320u 3.2 340u 3.2 640u 2.0)
rsupply_uv vin_source_uv vin_uv 1
xbias_uv vin_uv 0 vin_uv vin_uv vin_uv vin_uv ea_uv vin_uv ib_uv bias
xload_uv vin_uv ss_uv ref ea_uv ss_load
vfb_uv fb_source_uv 0 0.5
rfb_uv fb_source_uv fb_uv 445k
rrun_uv vdd18 run_uv 1k
xuv vin_uv 0 ib_uv ref run_uv fb_uv ss_uv soft_start

* Dip: SS at 1.5 V, RUN high, FB at 0.6 V, VIN falls to 2.0 V at 2 us in 1 us
vsupply_dip vin_source_dip 0 pwl(0 {vdd} 2u {vdd} 3u 2.0)
rsupply_dip vin_source_dip vin_dip 1
xbias_dip vin_dip 0 vin_dip vin_dip vin_dip vin_dip ea_dip vin_dip ib_dip bias
xload_dip vin_dip ss_dip ref ea_dip ss_load
vfb_dip fb_source_dip 0 0.6
rfb_dip fb_source_dip fb_dip 445k
rrun_dip vdd18 run_dip 1k
xdip vin_dip 0 ib_dip ref run_dip fb_dip ss_dip soft_start
.ic v(ss_dip)=1.5

.save v(ref) v(run_ramp) v(ss_ramp) i(vmeter_ramp) v(ss_follow) v(fb_follow) i(vmeter_follow) v(vin_uv) v(xuv.vgood) v(ss_uv) v(ss_dip) v(fb_dip)

.control
set num_threads=1
tran 0.1u 800u 0 0.5u
wrdata soft_start.dat v(ref) v(run_ramp) v(ss_ramp) i(vmeter_ramp) v(ss_follow) v(fb_follow) i(vmeter_follow) v(vin_uv) v(xuv.vgood) v(ss_uv) v(ss_dip) v(fb_dip)
.endc
.end
