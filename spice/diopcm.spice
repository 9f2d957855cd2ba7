* diopcm controller core

* PWM logic in Icarus
* The bridges stand at the logic rail's threshold with 0.2 ns edges, set here
* because XSPICE defaults to 1 ns. A resistor in series with each output stands
* for the driving cell.
.model diopcm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pwm_logic.vvp"]
.model diopcm_to_logic adc_bridge(in_low={vdd18/2} in_high={vdd18/2} rise_delay=50p fall_delay=50p)
.model diopcm_from_logic dac_bridge(out_low=0 out_high={vdd18} out_undef={vdd18/2} input_load=2f t_rise=200p t_fall=200p)

.subckt diopcm VIN GND VDD18 SNSP SNSN REF FB TRIM0 TRIM1 TRIM2 TRIM3 CLK RST_N HS_ON COMP SS

* Analog blocks
xbias VIN GND ib_sa ib_osc ib_sum ib_cmp ib_ea ib_rr ib_ss bias
xsense VIN GND SNSP SNSN ib_sa vsns vsnr sense_amp
xosc VIN GND VDD18 ib_osc REF TRIM0 TRIM1 TRIM2 TRIM3 vramp osc_on osc_max osc
xsum VIN GND ib_sum vsns vsnr vramp vsum slope_sum
xcmp VIN GND VDD18 ib_cmp vsum COMP cmp_trip pwm_comp
xrr VIN GND ib_rr TRIM0 TRIM1 TRIM2 TRIM3 itail ilim ron_ref
xea VIN GND ib_ea itail FB REF SS COMP err_amp
xss VIN GND ib_ss REF run FB SS soft_start

* ILIM has no comparator yet, so a diode of the kind that will take it loads it
xilim_load ilim ilim VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0

* Logic inputs, loaded as standard-cell pins
cin_on osc_on GND 5f
cin_max osc_max GND 5f
cin_trip cmp_trip GND 5f
abridge [CLK RST_N osc_on osc_max cmp_trip] [d_clk d_rst_n d_on d_max d_trip] diopcm_to_logic
alogic [d_clk d_rst_n d_on d_max d_trip] [d_hs_on d_run] diopcm_logic
aout [d_hs_on d_run] [hs_cell run_cell] diopcm_from_logic
rcell hs_cell HS_ON 1k
rrun run_cell run 1k
.ends diopcm
