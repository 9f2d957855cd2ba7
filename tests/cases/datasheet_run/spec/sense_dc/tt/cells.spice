* sense_amp, extracted
.subckt sense_amp VIN GND SNSP SNSN IB VSNS VSNR
.ends
