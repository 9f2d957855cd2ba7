* sense_amp DC transfer, drawn block alone

XSENSE vin 0 snsp snsn ib vsns vsnr sense_amp

* Bias from the bias block's own schematic, which this configuration does not list
.include ../build/xschem/bias.spice
XBIAS vin 0 ib vin vin vin vin vin vin bias

* Kelvin tap and the 1:1000 sense row, swept below VIN
VIN vin 0 {vdd}
RTAP vin snsp 10
VSENSE vin row 0
RROW row snsn 60

* Load: the summer's input devices on VSNS and VSNR
XLOADS 0 vsns 0 0 sky130_fd_pr__nfet_05v0_nvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XLOADR 0 vsnr 0 0 sky130_fd_pr__nfet_05v0_nvt L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
dc VSENSE 0 0.052 0.0005
let input = v(snsp) - v(snsn)
let output = v(vsns) - v(vsnr)
wrdata sense_sweep.txt input output
.endc
.end
