# Real-number model against the transistors

set root [pwd]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts trim.tcl]
source [file join $root scripts loopdeck.tcl]
source [file join $root scripts blockfit.tcl]
source [file join $root scripts loopfit.tcl]
source [file join $root scripts loadstep.tcl]
source [file join $root scripts cycles.tcl]
lassign [spicerun::inputs] header netlist folder
fconfigure stdout -buffering line

set mode [lindex $argv 0]
if {$mode ni {compare loop predict}} {
    error "model: give compare (block runs, model and transistor run), loop (block runs and model) or predict\
           ?shift_v? ?load_ohm? (block runs and the model's settled state, for a closed-loop bench)"
}

# Shift the sense offset in predict mode, by what a bench inserts at SNSP
# A source that raises SNSP by shift_v adds shift_v to the model's sense offset.
set shift_v [expr {$mode eq "predict" && $argc > 1 ? [lindex $argv 1] : 0.0}]
if {![string is double -strict $shift_v]} {
    error "model: the sense offset shift is no number: $shift_v"
}
foreach name {SIGNOFF_VDD SIGNOFF_VDD18 SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        error "model: $name is not set; run this bench through signoff"
    }
}
set vdd $env(SIGNOFF_VDD)
set vdd18 $env(SIGNOFF_VDD18)

# Judge the last 10 cycles, with the loop bench's drift rates as gates
# The loop bench allows 5 mV of VOUT and 20 mV of COMP between the halves of
# 20 cycles; over half the cycles that is 2.5 mV and 10 mV.
set cycles_kept 10
set vout_gate 0.0025
set comp_gate 0.01

# Bench stage and output filter, as benches/stage.spice holds them
set stage_params {
    inductor_h 4.7e-6 inductor_ohm 1.48 output_cap_f 2.2e-6 output_esr_ohm 0.01
    divider_top_ohm 992e3 divider_bottom_ohm 808e3 fb_cap_f 100e-15 ref_v 0.808
}
set load_ohm 6.0

# Settle at another load in predict mode, when the bench asks for one
if {$mode eq "predict" && $argc > 2} {
    set load_ohm [lindex $argv 2]
    if {![string is double -strict $load_ohm] || $load_ohm <= 0} {
        error "model: the load is no resistance: $load_ohm"
    }
}

# Bias with the unused outputs as diode loads, shared by the block decks
set bias_fixture {
.subckt model_bias_input vin ib
xdiode ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
.ends
xbias vin 0 ib_sa ib_osc ib_sum ib_cmp ib_ea ib_rr vin bias
}

# Sense path from the stage's rows to VSUM, ramp held near UL and VSUM loaded by the comparator
set sense_fixture {
xsense vin 0 snsp snsn ib_sa vsns vsnr sense_amp
xsum vin 0 ib_sum vsns vsnr vramp vsum slope_sum
vramp_hold ramp_source 0 0.1
rramp_hold ramp_source vramp 1k
vcomp_hold comp_source 0 0.9
rcomp_hold comp_source comp_hold 10k
xcmp vin 0 vdd18 ib_cmp vsum comp_hold trip pwm_comp
ctrip trip 0 5f
xload_osc vin ib_osc model_bias_input
xload_ea vin ib_ea model_bias_input
}

# Supplies as the loop bench has them
set supplies [loopdeck::supplies]

# Start the stage's DC runs: high side, low side and both off, 0.05 to 0.5 A
# Steps of 50 mA: every figure taken from them is a straight-line fit, and each
# point of the stage with its bias and sense rows took about 0.4 s of CPU.
proc stage_dc_deck {} {
    global root supplies bias_fixture sense_fixture
    return [join [list ".include \"[file join $root benches stage.spice]\"" $supplies $bias_fixture $sense_fixture {
* High side on, its rows feeding the sense amplifier
vhs_high hs_high_source 0 {vdd18}
rhs_high hs_high_source hs_high 1k
xhigh hs_high vdrv vinp vdrv vdd18 0 sw snsp snsn stage
iload_high sw 0 0.3

* Low side on
vhs_low hs_low_source 0 0
rhs_low hs_low_source hs_low 1k
xlow hs_low vdrv vinp vdrv vdd18 0 sw_low snsp_low snsn_low stage
iload_low sw_low 0 0.3

* Both off, low side held by en
ven_off en_off_source 0 0
ren_off en_off_source en_off 1k
xoff hs_low en_off vinp vdrv vdd18 0 sw_off snsp_off snsn_off stage
iload_off sw_off 0 0.3

.control
dc iload_high 0.05 0.5 0.05
let drop = v(vinp) - v(sw)
wrdata model_stage_high.txt drop v(vsum)
dc iload_low 0.05 0.5 0.05
wrdata model_stage_low.txt v(sw_low)
dc iload_off 0.05 0.5 0.05
wrdata model_stage_off.txt v(sw_off)
alter vhs_high dc = 0
op
let vsum_idle = v(vsum)
echo "vsum_idle = $&vsum_idle"
.endc
}] \n]
}

# Start the stage's pulse run: 600 ns of hs_on at 0.3 A, with the sense path attached
proc stage_pulse_deck {} {
    global root supplies bias_fixture sense_fixture
    return [join [list ".include \"[file join $root benches stage.spice]\"" $supplies $bias_fixture $sense_fixture {
vhs hs_source 0 pwl(0 0 1u 0 1.0002u {vdd18} 1.6u {vdd18} 1.6002u 0)
rhs hs_source hs_on 1k
xstage hs_on vdrv vinp vdrv vdd18 0 sw snsp snsn stage
iload sw 0 0.3
.save v(hs_on) v(sw) v(vsum)
.control
tran 0.2n 2.2u
wrdata model_stage_pulse.txt v(hs_on) v(sw) v(vsum)
.endc
}] \n]
}

# Start the error amplifier's runs with COMP loaded by the comparator
# Gm at 1 kHz and the FB input capacitance at 100 kHz with COMP held, the
# output admittance at three frequencies, the static current with FB at REF
# over COMP, and the current with COMP held over FB, 0.5 V each side of REF.
proc err_amp_deck {code} {
    global bias_fixture
    return [join [list $bias_fixture [trim::ties $code] {
vsup vin 0 {vdd}
vlog vdd18 0 {vdd18}
xload_sa vin ib_sa model_bias_input
xload_osc vin ib_osc model_bias_input
xload_sum vin ib_sum model_bias_input
vref ref_source 0 0.808
rref ref_source ref 1k
vfb fb_source 0 dc 0.808 ac 0
rfb fb_source fb 1k
vcomp comp 0 dc 1.0 ac 0
xrr vin 0 ib_rr trim0 trim1 trim2 trim3 itail ilim ron_ref
xload_ilim vin ilim model_bias_input
xea vin 0 ib_ea itail fb ref vin comp err_amp
vsum_hold sum_source 0 0.5
rsum_hold sum_source vsum 1k
xcmp vin 0 vdd18 ib_cmp vsum comp trip pwm_comp
ctrip trip 0 5f
.control
alter vfb ac = 1
ac lin 1 1e3 1e3
let gm_real = -real(i(vcomp))
let gm_imaginary = -imag(i(vcomp))
echo "gm_real = $&gm_real"
echo "gm_imaginary = $&gm_imaginary"
ac lin 1 1e5 1e5
let cin = -imag(i(vfb)) / (2 * pi * 1e5)
echo "cin = $&cin"
alter vfb ac = 0
alter vcomp ac = 1
ac lin 1 1e-3 1e-3
let y_low_real = -real(i(vcomp))
let y_low_imaginary = -imag(i(vcomp))
echo "y_low_real = $&y_low_real"
echo "y_low_imaginary = $&y_low_imaginary"
ac lin 1 1e3 1e3
let y_middle_real = -real(i(vcomp))
let y_middle_imaginary = -imag(i(vcomp))
echo "y_middle_real = $&y_middle_real"
echo "y_middle_imaginary = $&y_middle_imaginary"
ac lin 1 1e6 1e6
let y_high_real = -real(i(vcomp))
let y_high_imaginary = -imag(i(vcomp))
echo "y_high_real = $&y_high_real"
echo "y_high_imaginary = $&y_high_imaginary"
dc vcomp 0.1 1.9 0.02
let static = i(vcomp)
wrdata model_ea_static.txt static
dc vfb 0.308 1.308 0.01
let drive = i(vcomp)
wrdata model_ea_drive.txt drive
.endc
}] \n]
}

# Start the oscillator, summer and comparator at the corner, trimmed, with the sense amplifier idle
# The idle inputs take the Kelvin tap's 1 ohm and the off row's resistance, a
# thousand times the switch's, as in the loop while the switch is off.
proc osc_deck {code data row} {
    global bias_fixture
    return [string map [list @SUPPLIES@ [trim::supplies] @TIES@ [trim::ties $code] @DATA@ $data \
                            @BIAS@ $bias_fixture @ROW@ [format %.4g $row]] {
@SUPPLIES@
@BIAS@
xload_ea vin ib_ea model_bias_input
@TIES@
xosc vin 0 vdd18 ib_osc ref trim0 trim1 trim2 trim3 vramp on max osc
con on 0 5f
cmax max 0 5f
rtap vin snsp 1
rrow vin snsn @ROW@
xsense vin 0 snsp snsn ib_sa vsns vsnr sense_amp
xsum vin 0 ib_sum vsns vsnr vramp vsum slope_sum
vthreshold threshold_source 0 pwl(0 0 1u 0.5)
rthreshold threshold_source threshold 10k
xcmp vin 0 vdd18 ib_cmp vsum threshold trip pwm_comp
ctrip trip 0 5f
.save v(on) v(max) v(vsum) v(threshold) v(trip)
.control
tran 2n 12u
wrdata @DATA@ v(on) v(max) v(vsum) v(threshold) v(trip)
.endc
}]
}

# Run the model in Icarus; returns the record's path
# Start a model run in the background; returns a handle for model_finish
proc model_start {name controls} {
    global folder image params_path
    set record [file join $folder $name.txt]
    set arguments [list +params=$params_path +out=$record]
    dict for {key value} $controls {
        lappend arguments +$key=$value
    }
    if {[catch {open [list | vvp -n $image {*}$arguments 2>@1] r} channel]} {
        error "model: the model run $name did not start: $channel"
    }
    return [list $name $record $channel]
}

# Wait for a model run that model_start began; returns its record
proc model_finish {run} {
    lassign $run name record channel
    set output [read $channel]
    if {[catch {close $channel} message]} {
        error "model: the model run $name failed: $output$message"
    }
    if {[regexp -nocase {fatal|error} $output]} {
        error "model: the model run $name reported: $output"
    }
    return $record
}

proc model_run {name controls} {
    return [model_finish [model_start $name $controls]]
}

# Model runs side by side at most, for the injections and the load step
set model_jobs 4

# Return the model's controls for a plain run at load_ohm
proc model_controls {stop_us il vout comp cz args} {
    global load_ohm
    return [dict merge [dict create stop_us $stop_us sample_ns 10 load_ohm $load_ohm step_us 0 \
                            step_load_ohm $load_ohm step_edge_ns 100 inject_hz 0 inject_v 0 inject_us 0 \
                            il0 $il vout0 $vout comp0 $comp cz0 $cz] $args]
}

set model_columns {on sw il vout comp top cz gate}

# Return the settled figures of a record over its last cycles, or fail if it still drifts
proc settled {path columns clock_level gate_level sw_level what} {
    global cycles_kept vout_gate comp_gate
    set record [wave::read $path $columns]
    set xs [dict get $record x]
    set clock [dict get $record on]
    set result [cycles::analyse $xs $clock [dict get $record gate] [dict get $record il] \
                    [dict get $record vout] [dict get $record comp] $clock_level $cycles_kept]
    set vout_drift [dict get $result vout_drift]
    set comp_drift [dict get $result comp_drift]
    puts [format "model: %s, VOUT %.4f V, COMP %.4f V, drift %.2f mV and %.2f mV over the last %d cycles" \
              $what [dict get $result vout] [dict get $result comp] [expr {$vout_drift * 1e3}] \
              [expr {$comp_drift * 1e3}] $cycles_kept]
    if {abs($vout_drift) > $vout_gate || abs($comp_drift) > $comp_gate} {
        error "model: $what has not settled"
    }
    lassign [loopfit::duty $xs $clock [dict get $record sw] $clock_level $sw_level $cycles_kept] duty period
    dict set result duty $duty
    dict set result period $period
    dict set result il [wave::mean $xs [dict get $record il] [expr {[lindex $xs end] - $cycles_kept * $period}] [lindex $xs end]]
    return $result
}

# Trim beside the stage runs, then the error amplifier at the trimmed code
# ron_ref scales ITAIL with the oscillator's code, so the amplifier waits for the search.
set stage_dc [spicerun::start $folder model_stage_dc [stage_dc_deck]]
set pulse [spicerun::start $folder model_stage_pulse [stage_pulse_deck]]
set code [trim::for_corner $folder model]
set err_amp [spicerun::start $folder model_err_amp [err_amp_deck $code]]
set stage_log [spicerun::finish $stage_dc]
set pulse_log [spicerun::finish $pulse]
set err_amp_log [spicerun::finish $err_amp]

# Read the switches, the diode and the sense transfer
set high [wave::read [file join $folder model_stage_high.txt] {drop vsum}]
set currents [dict get $high x]
lassign [blockfit::window_fit $currents [dict get $high drop] 0.05 0.5] hs_ron
lassign [blockfit::window_fit [dict get $high drop] [dict get $high vsum] -1 1] sense_gain sense_intercept
set vsum_idle [spicerun::value $stage_log vsum_idle]
set sense_offset [expr {($sense_intercept - $vsum_idle) / $sense_gain}]
set low [wave::read [file join $folder model_stage_low.txt] {sw}]
lassign [blockfit::window_fit [dict get $low x] [dict get $low sw] 0.05 0.5] slope
set ls_ron [expr {-$slope}]
set off [wave::read [file join $folder model_stage_off.txt] {sw}]
lassign [blockfit::window_fit [dict get $off x] [dict get $off sw] 0.05 0.5] slope intercept
set diode_v [expr {-$intercept}]
set diode_ohm [expr {-$slope}]
puts [format "model: high side %.2f mohm, low side %.2f mohm, diode %.3f V + %.3f ohm" \
          [expr {$hs_ron * 1e3}] [expr {$ls_ron * 1e3}] $diode_v $diode_ohm]
puts [format "model: sense %.3f V/V from the switch drop, offset %+.3f mV" $sense_gain [expr {$sense_offset * 1e3}]]

# Read the error amplifier
set gm [spicerun::value $err_amp_log gm_real]
if {$gm <= 0} {
    error "model: the error amplifier's Gm has the wrong sign ($gm S)"
}
set cin [spicerun::value $err_amp_log cin]
foreach band {low middle high} frequency {1e-3 1e3 1e6} {
    set y_$band [list $frequency [list [spicerun::value $err_amp_log y_${band}_real] \
                                       [spicerun::value $err_amp_log y_${band}_imaginary]]]
}
lassign [blockfit::network $y_low $y_middle $y_high] ro rz cz cp
set static [wave::read [file join $folder model_ea_static.txt] {current}]
set drive [blockfit::drive_table [wave::read [file join $folder model_ea_drive.txt] {current}] 0.808]
puts [format "model: Gm %.3f uS, Ro %.1f Mohm, Rz %.1f kohm, Cz %.2f pF, Cp %.3f pF, FB %.3f pF" \
          [expr {$gm * 1e6}] [expr {$ro * 1e-6}] [expr {$rz * 1e-3}] [expr {$cz * 1e12}] [expr {$cp * 1e12}] \
          [expr {$cin * 1e12}]]
puts [format "model: COMP sources %.3f uA and sinks %.3f uA with FB 0.5 V off REF" \
          [expr {[lindex $drive end 1] * 1e6}] [expr {-[lindex $drive 0 1] * 1e6}]]

# Oscillator, ramp and comparator at the corner
set osc_data [file join $folder model_osc.txt]
set osc [spicerun::start $folder model_osc [osc_deck $code $osc_data [expr {1000 * $hs_ron}]]]
if {$mode eq "compare"} {
    set core [loopdeck::core $root $folder]
}
spicerun::finish $osc

# Read the stage's delays and the sense step
set record [wave::read [file join $folder model_stage_pulse.txt] {hs sw vsum}]
set xs [dict get $record x]
set diode_level [expr {-0.5 * ($diode_v + 0.3 * $diode_ohm)}]
set timing [blockfit::stage_timing $xs [dict get $record hs] [dict get $record sw] [expr {$vdd18 / 2.0}] \
                [expr {$vdd / 2.0}] $diode_level]
set sw_rise [expr {1e-6 + [dict get $timing hs_on]}]
set baseline [wave::mean $xs [dict get $record vsum] 0.8e-6 1.0e-6]
set final [wave::mean $xs [dict get $record vsum] [expr {$sw_rise + 450e-9}] [expr {$sw_rise + 550e-9}]]
lassign [blockfit::first_order $xs [dict get $record vsum] $sw_rise $baseline $final] sense_delay sense_tau
puts [format "model: stage delays %s ns" [join [lmap {key value} $timing {format "%s %.1f" $key [expr {$value * 1e9}]}] ", "]]
puts [format "model: sense delay %.1f ns and time constant %.1f ns after SW rises" \
          [expr {$sense_delay * 1e9}] [expr {$sense_tau * 1e9}]]

# Read the oscillator, ramp and comparator
set record [wave::read $osc_data {on max vsum threshold trip}]
set xs [dict get $record x]
set level [expr {$vdd18 / 2.0}]
lassign [trim::cycle_figures $xs [dict get $record on] $level 4e-6 5] period duty
lassign [blockfit::max_timing $xs [dict get $record on] [dict get $record max] $level 4e-6] max_lead max_width
lassign [blockfit::ramp_line $xs [dict get $record on] [dict get $record vsum] $level 4e-6] ramp_rate ramp_start
set delay_rise [blockfit::crossing_delay $xs [dict get $record vsum] [dict get $record threshold] \
                    [dict get $record trip] $level rise 4e-6]
set delay_fall [blockfit::crossing_delay $xs [dict get $record vsum] [dict get $record threshold] \
                    [dict get $record trip] $level fall 4e-6]
puts [format "model: period %.2f ns, maximum duty %.3f%%, MAX %.1f ns before ON falls and %.1f ns long" \
          [expr {$period * 1e9}] [expr {$duty * 100}] [expr {$max_lead * 1e9}] [expr {$max_width * 1e9}]]
puts [format "model: ramp %.4f V/us from %.4f V, comparator %.1f ns rising and %.1f ns falling" \
          [expr {$ramp_rate * 1e-6}] $ramp_start [expr {$delay_rise * 1e9}] [expr {$delay_fall * 1e9}]]

# Write the parameter file
set params [dict create vin_v $vdd {*}$stage_params \
    sense_gain $sense_gain sense_offset_v [expr {$sense_offset + $shift_v}] sense_tau_s $sense_tau sense_delay_s $sense_delay \
    osc_period_s $period osc_max_duty $duty osc_max_lead_s $max_lead osc_max_width_s $max_width \
    ramp_rate_v_s $ramp_rate ramp_start_v $ramp_start cmp_delay_rise_s $delay_rise cmp_delay_fall_s $delay_fall \
    ea_gm_s $gm ea_rz_ohm $rz ea_cz_f $cz ea_cp_f $cp \
    ea_cin_f $cin ea_ro_ohm $ro hs_ron_ohm $hs_ron ls_ron_ohm $ls_ron diode_v $diode_v diode_ohm $diode_ohm \
    stage_ls_off_s [dict get $timing ls_off] stage_hs_on_s [dict get $timing hs_on] \
    stage_hs_off_s [dict get $timing hs_off] stage_ls_on_s [dict get $timing ls_on] \
    ea_static_count [llength [dict get $static x]] ea_drive_count [llength $drive]]
set index 0
foreach voltage [dict get $static x] current [dict get $static current] {
    dict set params ea_static_v_$index $voltage
    dict set params ea_static_a_$index $current
    incr index
}
set index 0
foreach point $drive {
    dict set params ea_drive_v_$index [lindex $point 0]
    dict set params ea_drive_a_$index [lindex $point 1]
    incr index
}
set params_path [file join $folder model_params.txt]
blockfit::write_params $params_path $params

# Build the model with the logic inside
set image [file join $folder diopcm_model.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root model diopcm_model.sv] \
                [file join $root rtl pwm_logic.sv] 2>@1} message]} {
    error "model: the model did not build: $message"
}

# Settle the model from COMP at mid-range and VOUT 3% low
set start_vout [expr {1.8 * 0.97}]
set record [model_run model_settle [model_controls 100 0.3 $start_vout 0.9 0.9]]
set model [settled $record $model_columns 0.5 0.5 [expr {$vdd / 2.0}] "model from COMP 0.9 V"]
set model_comp [dict get $model comp]
set model_vout [dict get $model vout]
set model_il [dict get $model il]
set data [wave::read $record $model_columns]
set model_cz [lindex [dict get $data cz] end]

# Hand the settled state and the trim code to the bench that asked for them
# A run that starts as ON falls waits the off-time for the next ON, and the logic
# holds that first edge after reset, so the switch first turns on a whole period
# later. The inductor starts at the load current plus three quarters of its fall
# over that gap. Half would keep VOUT through the gap but leave the first pulse so
# low that at VIN = 3.0 V the maximum duty needs cycles to restore it, and VOUT sagged
# 80 mV at ss_cold; all of it would lift VOUT by about 90 mV before the loop acts.
set gap [expr {(2.0 - $duty) * $period}]
set load_current [expr {$model_vout / $load_ohm}]
set fall [expr {($model_vout + $load_current * [dict get $stage_params inductor_ohm]) / [dict get $stage_params inductor_h]}]
set model_il_start [expr {$load_current + 0.75 * $fall * $gap}]

# A run whose VOUT is held through that gap instead starts the inductor where
# the gap's fall ends at the settled cycle's turn-on current, il_on, with
# L dIL/dt = -(VOUT_on + IL (R_L + R_ls)) taken at the gap's mean current:
#   IL_hold - il_on = gap (VOUT_on + (R_L + R_ls) (IL_hold + il_on) / 2) / L
set model_vout_on [cycles::at_edges [dict get $data x] [dict get $data gate] [dict get $data vout] 0.5 $cycles_kept]
set model_il_on [cycles::at_edges [dict get $data x] [dict get $data gate] [dict get $data il] 0.5 $cycles_kept]
set loop_ohm [expr {[dict get $stage_params inductor_ohm] + $ls_ron}]
set inductor_h [dict get $stage_params inductor_h]
set model_il_hold [expr {($model_il_on + $gap * ($model_vout_on + 0.5 * $loop_ohm * $model_il_on) / $inductor_h)
                         / (1.0 - 0.5 * $gap * $loop_ohm / $inductor_h)}]
if {$mode eq "predict"} {
    set handle [open [file join $folder model_prediction.txt] w]
    puts $handle [format "code %d\ncomp %.6f\ncz %.6f\nvout %.6f\nil %.6f\nil_start %.6f\nduty %.6f" $code $model_comp \
                      $model_cz $model_vout $model_il $model_il_start [dict get $model duty]]
    puts $handle [format "vout_on %.6f\nil_on %.6f\nil_hold %.6f\ngap_us %.6f\nperiod_us %.6f" $model_vout_on \
                      $model_il_on $model_il_hold [expr {$gap * 1e6}] [expr {$period * 1e6}]]
    close $handle
    puts [format "model: predicted COMP %.4f V, Cz %.4f V, VOUT %.4f V, IL %.4f A (%.4f A as ON falls) with %+.1f mV at SNSP" \
              $model_comp $model_cz $model_vout $model_il $model_il_start [expr {$shift_v * 1e3}]]
    puts [format "model: at turn-on VOUT %.4f V and IL %.4f A, so %.4f A for a start held over the %.3f us gap" \
              $model_vout_on $model_il_on $model_il_hold [expr {$gap * 1e6}]]
    exit 0
}

# Start the transistor run from the model's settled state, held as the loop bench holds it
# FB starts on the divider's share of VOUT. From the idle state's FB the
# amplifier drove COMP into its clamp first, and VOUT overshot to 2.0 V at tt.
if {$mode eq "compare"} {
    set idle [loopdeck::idle $root $core $code $folder model_loop_idle il0=0.3 [list comp_hold $model_comp]]
    puts [format "model: transistor run from COMP %.4f V, Cz %.4f V, VOUT %.4f V and IL %.4f A, held over %d turn-ons" \
              $model_comp $model_cz $model_vout_on $model_il_hold $loopdeck::held_turn_ons]
    set loop [loopdeck::start $root $core $code $idle $folder model_loop $model_vout_on $model_comp \
                  [loopdeck::held_length [expr {$gap * 1e6}] [expr {$period * 1e6}] $cycles_kept] \
                  {v(xdut.osc_on) v(sw) v(hs_on) l.xout.lout#branch v(out) v(comp)} \
                  {v(xdut.osc_on) v(sw) l.xout.lout#branch v(out) v(comp) v(hs_on)} \
                  [format "v(fb)=%.5f" [expr {$model_vout_on * 808.0 / 1800.0}]] \
                  [dict merge [dict create cz $model_cz output [format "il0=%.5f" $model_il_hold]] \
                       [loopdeck::hold_options [expr {$gap * 1e6}] [expr {$period * 1e6}]]]]
}

# Start the load step from 150 to 300 mA, which runs beside the injections
set load_step [model_start model_load_step [model_controls 140 0.15 $model_vout $model_comp $model_cz \
                   load_ohm 12.0 step_us 80 step_load_ohm 6.0]]

# Inject at the divider's top at whole fractions of the switching frequency
# Every harmonic of the switching ripple then falls on a whole number of
# periods of the record and drops out of the tone. model_jobs runs go side by side.
set from 35e-6
set injections {}
foreach divisor {100 80 64 50 40 32 25 20 16 12 10 8 6 5 4} {
    set frequency [expr {1.0 / ($period * $divisor)}]
    lappend injections $divisor $frequency [expr {max(4, int(ceil(20e-6 * $frequency)))}]
}
set running {}
foreach {divisor frequency periods} $injections {
    set stop_us [expr {($from + $periods / $frequency) * 1e6 + 0.5}]
    if {[llength $running] >= $model_jobs} {
        model_finish [lindex $running 0]
        set running [lrange $running 1 end]
    }
    lappend running [model_start model_inject_$divisor [model_controls $stop_us $model_il $model_vout $model_comp \
                         $model_cz inject_hz $frequency inject_v 0.01 inject_us 5]]
}
foreach run $running {
    model_finish $run
}
set frequencies {}
set magnitudes {}
set phases {}
foreach {divisor frequency periods} $injections {
    set data [wave::read [file join $folder model_inject_$divisor.txt] $model_columns]
    lassign [loopfit::gain [dict get $data x] [dict get $data top] [dict get $data vout] $frequency $from $periods] \
        magnitude phase
    puts [format "model: loop gain %.3f at %.2f kHz, phase %.1f degrees" $magnitude [expr {$frequency * 1e-3}] $phase]
    lappend frequencies $frequency
    lappend magnitudes $magnitude
    lappend phases $phase
}
# Fail the loop mode's shape check on a loop with no crossover, and every other mode with the reason
if {[catch {loopfit::crossover $frequencies $magnitudes $phases} found]} {
    if {$mode eq "loop"} {
        puts stderr "model: $found, so the crossover and the zero break the loop's shape"
        exit 1
    }
    error $found
}
lassign $found crossover margin
set zero [expr {1.0 / (2 * acos(-1) * $rz * $cz)}]

# Step the load from 150 to 300 mA, in the run started beside the injections
set record [model_finish $load_step]
set data [wave::read $record $model_columns]
set step [loadstep::measure [dict get $data x] [dict get $data vout] 80e-6 10e-6 10e-6 0.02]
set recovery [dict get $step recovery]

puts [format "crossover_khz = %.2f" [expr {$crossover * 1e-3}]]
puts [format "zero_khz = %.2f" [expr {$zero * 1e-3}]]
puts [format "phase_margin_deg = %.2f" $margin]
puts [format "recovery_us = %.3f" [expr {$recovery * 1e6}]]
puts [format "undershoot_mv = %.2f" [expr {[dict get $step undershoot] * 1e3}]]
puts [format "model_duty_pct = %.3f" [expr {[dict get $model duty] * 100}]]

# Compare duty at SW over the settled cycles of the transistor run
if {$mode eq "compare"} {
    spicerun::finish $loop
    set transistors [settled [file join $folder model_loop.txt] {on sw il vout comp gate} \
                         [expr {$vdd18 / 2.0}] [expr {$vdd18 / 2.0}] [expr {$vdd / 2.0}] "transistor run"]

    # Judge only cycles after the holds were let go
    set record [wave::read [file join $folder model_loop.txt] {on sw il vout comp gate}]
    lassign [loopdeck::released [dict get $record x] [dict get $record gate] [dict get $record on] \
                 [expr {$vdd18 / 2.0}] $cycles_kept] opened first
    puts [format "model: the transistor run let go of VOUT and COMP at %.2f us, and is judged from %.2f us" \
              [expr {$opened * 1e6}] [expr {$first * 1e6}]]
    if {$opened > $first} {
        error "model: the transistor run was still held inside the cycles that it is judged on"
    }
    puts [format "transistor_duty_pct = %.3f" [expr {[dict get $transistors duty] * 100}]]
    puts [format "duty_error_pct = %.3f" [expr {100 * ([dict get $model duty] - [dict get $transistors duty])}]]
}

# Hold the loop to its shape at the corner in the loop mode
# The crossover must lie between 50 and 150 kHz with the zero below it.
if {$mode eq "loop"} {
    if {$crossover < 50e3 || $crossover > 150e3 || $zero >= $crossover} {
        puts stderr [format "model: the crossover at %.1f kHz and the zero at %.1f kHz break the loop's shape" \
                         [expr {$crossover * 1e-3}] [expr {$zero * 1e-3}]]
        exit 1
    }
    puts "model: loop shape kept"
}
