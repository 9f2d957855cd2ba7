# Model bench measurements and the model itself

source [file join $root scripts blockfit.tcl]
source [file join $root scripts loopfit.tcl]

# Sample a function of time on a grid of step from 0 to stop
proc sampled {stop step body} {
    set xs {}
    set ys {}
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        lappend xs $t
        lappend ys [apply [list t $body] $t]
    }
    return [list $xs $ys]
}

# Check the windowed line fit
lassign [sampled 1.0 0.01 {expr {$t < 0.5 ? 3.0 * $t + 0.2 : 0.0}}] xs ys
case fit_window_slope {
    lassign [blockfit::window_fit $xs $ys 0.1 0.4] slope intercept
    expr {[near $slope 3.0 1e-6] && [near $intercept 0.2 1e-6]}
}
case_fails fit_window_empty {blockfit::window_fit $xs $ys 2.0 3.0} {points between}

# Check the stage's delays on a record with known edges
# The command rises at 100 ns and falls at 700 ns. SW leaves the low side 3 ns
# after the rise, reaches VIN 12 ns after it, leaves VIN 4 ns after the fall
# and the diode 16 ns after it. The command's crossings fall half a sample
# early and SW's half an edge late, so each delay reads about 0.1 ns long.
proc pwl {corners t} {
    set previous_x ""
    foreach {x y} $corners {
        if {$x > $t} {
            return [expr {$previous_y + ($y - $previous_y) * ($t - $previous_x) / ($x - $previous_x)}]
        }
        set previous_x $x
        set previous_y $y
    }
    return $previous_y
}
proc stage_record {ls_off hs_on hs_off ls_on} {
    set corners [list 0 -0.01 [expr {100e-9 + $ls_off}] -0.01 [expr {100.1e-9 + $ls_off}] -0.7 \
                     [expr {100e-9 + $hs_on}] -0.7 [expr {100.1e-9 + $hs_on}] 5.0 \
                     [expr {700e-9 + $hs_off}] 5.0 [expr {700.1e-9 + $hs_off}] -0.7 \
                     [expr {700e-9 + $ls_on}] -0.7 [expr {700.1e-9 + $ls_on}] -0.01 2e-6 -0.01]
    set xs {}
    set command {}
    set sw {}
    for {set index 0} {$index <= 10000} {incr index} {
        set t [expr {$index * 1e-10}]
        lappend xs $t
        lappend command [expr {$t >= 100e-9 && $t < 700e-9 ? 1.8 : 0.0}]
        lappend sw [pwl $corners $t]
    }
    return [list $xs $command $sw]
}
lassign [stage_record 3e-9 12e-9 4e-9 16e-9] xs command sw
set timing [blockfit::stage_timing $xs $command $sw 0.9 2.5 -0.35]
case stage_ls_off {near [dict get $timing ls_off] 3.1e-9 0.01}
case stage_hs_on {near [dict get $timing hs_on] 12.1e-9 0.01}
case stage_hs_off {near [dict get $timing hs_off] 4.1e-9 0.01}
case stage_ls_on {near [dict get $timing ls_on] 16.1e-9 0.01}
lassign [stage_record 5e-9 20e-9 2e-9 30e-9] xs command sw
set timing [blockfit::stage_timing $xs $command $sw 0.9 2.5 -0.35]
case stage_other_order {expr {[near [dict get $timing ls_on] 30.1e-9 0.01] && [near [dict get $timing hs_off] 2.1e-9 0.01]}}
case_fails stage_diode_level_sign {blockfit::stage_timing $xs $command $sw 0.9 2.5 0.35} {diode level}
set flat [lmap value $sw {expr {$value < 0 ? -0.01 : $value}}]
case_fails stage_no_dead_time {blockfit::stage_timing $xs $command $flat 0.9 2.5 -0.35} {no fall crossing|did not leave}

# Check the first-order step of the sense path, rising and falling
set shape {expr {$t < 120e-9 ? 0.2 : 0.2 + 0.3 * (1 - exp(-($t - 120e-9) / 30e-9))}}
lassign [sampled 600e-9 0.1e-9 $shape] xs ys
lassign [blockfit::first_order $xs $ys 100e-9 0.2 0.5] delay tau
case sense_tau {near $tau 30e-9 0.02}
case sense_delay {near $delay 20e-9 0.03}
lassign [sampled 600e-9 0.1e-9 {expr {$t < 140e-9 ? 0.5 : 0.5 - 0.2 * (1 - exp(-($t - 140e-9) / 15e-9))}}] xs ys
lassign [blockfit::first_order $xs $ys 100e-9 0.5 0.3] delay tau
case sense_falling {expr {[near $tau 15e-9 0.02] && [near $delay 40e-9 0.03]}}
case_fails sense_no_step {blockfit::first_order $xs $ys 100e-9 0.5 0.5004} {too small}

# Check the network fit on admittances made from known parts
proc admittance {frequency ro rz cz cp} {
    set w [expr {2 * acos(-1) * $frequency}]
    lassign [blockfit::inverse $rz [expr {-1.0 / ($w * $cz)}]] real imaginary
    return [list $frequency [list [expr {1.0 / $ro + $real}] [expr {$w * $cp + $imaginary}]]]
}
foreach {name ro rz cz cp} {nominal 7.3e8 387e3 13.5e-12 0.5e-12 other 6.2e6 190e3 27e-12 0.25e-12} {
    case network_$name {
        lassign [blockfit::network [admittance 1e-3 $ro $rz $cz $cp] [admittance 1e3 $ro $rz $cz $cp] \
                     [admittance 1e6 $ro $rz $cz $cp]] ro_fit rz_fit cz_fit cp_fit
        expr {[near $ro_fit $ro 0.01] && [near $rz_fit $rz 0.01] && [near $cz_fit $cz 0.01] && [near $cp_fit $cp 0.01]}
    }
}
case_fails network_order {
    blockfit::network [admittance 1e3 7.3e8 387e3 13.5e-12 0.5e-12] [admittance 1e-3 7.3e8 387e3 13.5e-12 0.5e-12] \
        [admittance 1e6 7.3e8 387e3 13.5e-12 0.5e-12]
} {must rise}
case_fails network_negative_conductance {
    blockfit::network {1e-3 {-1e-9 0}} [admittance 1e3 7.3e8 387e3 13.5e-12 0.5e-12] \
        [admittance 1e6 7.3e8 387e3 13.5e-12 0.5e-12]
} {not positive}

# Check the drive table's sign and balance
set record [dict create x {0.708 0.758 0.808 0.858 0.908} current {2e-6 1.1e-6 0.1e-6 -0.9e-6 -1.8e-6}]
set drive [blockfit::drive_table $record 0.808]
case drive_rises {expr {[lindex $drive 0 0] < 0 && [lindex $drive end 0] > 0}}
case drive_balance {expr {[near [lindex $drive 2 1] 0.0 1e-9] || abs([lindex $drive 2 1]) < 1e-15}}
case drive_sign {near [lindex $drive end 1] 1.9e-6 1e-6}
case_fails drive_outside {blockfit::drive_table $record 1.2} {does not reach}

# Check the ramp line and MAX timing on a 1 us oscillator
# ON is high for 880 ns from each whole microsecond, the ramp rises at
# 0.75 V/us from 0.1 V while ON is high, and MAX rises 2 ns before ON falls
# for 14 ns.
proc oscillator {lead width} {
    set xs {}
    set on {}
    set max {}
    set ramp {}
    for {set index 0} {$index <= 8000} {incr index} {
        set t [expr {$index * 1e-9}]
        set phase [expr {$t * 1e6 - floor($t * 1e6 + 1e-9)}]
        set high [expr {$phase < 0.88}]
        lappend xs $t
        lappend on [expr {$high ? 1.8 : 0.0}]
        set since [expr {$phase * 1e-6 - (0.88e-6 - $lead)}]
        lappend max [expr {$since >= 0 && $since < $width ? 1.8 : 0.0}]
        lappend ramp [expr {$high ? 0.1 + 0.75e6 * $phase * 1e-6 : 0.1}]
    }
    return [list $xs $on $max $ramp]
}
lassign [oscillator 2e-9 14e-9] xs on max ramp
case ramp_line_rate {
    lassign [blockfit::ramp_line $xs $on $ramp 0.9 1.5e-6] rate intercept count
    expr {[near $rate 0.75e6 0.01] && [near $intercept 0.1 0.02] && $count >= 3}
}
case_fails ramp_line_short {blockfit::ramp_line $xs $on $ramp 0.9 6.5e-6} {whole ramps}
case max_before_fall {
    lassign [blockfit::max_timing $xs $on $max 0.9 1.5e-6] lead width
    expr {[near $lead 2e-9 0.3] && [near $width 14e-9 0.1]}
}
lassign [oscillator -3e-9 20e-9] xs on max ramp
case max_after_fall {
    lassign [blockfit::max_timing $xs $on $max 0.9 1.5e-6] lead width
    expr {[near $lead -3e-9 0.3] && [near $width 20e-9 0.1]}
}

# Check the comparator delays each way
# The ramp crosses the 0.5 V reference 533 ns into each cycle, the output
# rises 15 ns later and falls 4 ns after the ramp drops back at ON's fall.
set reference [lmap value $ramp {expr {0.5}}]
set trip {}
foreach x $xs value $ramp {
    set phase [expr {$x * 1e6 - floor($x * 1e6 + 1e-9)}]
    set cross [expr {0.4 / 0.75}]
    lappend trip [expr {($phase >= $cross + 0.015 && $phase < 0.88 + 0.004) ? 1.8 : 0.0}]
}
case comparator_rise {near [blockfit::crossing_delay $xs $ramp $reference $trip 0.9 rise 1.5e-6] 15e-9 0.1}
case comparator_fall {near [blockfit::crossing_delay $xs $ramp $reference $trip 0.9 fall 1.5e-6] 4e-9 0.3}
case_fails comparator_none {blockfit::crossing_delay $xs $ramp $reference [lmap value $trip {expr 0}] 0.9 rise 1.5e-6} {delays}

# Check the parameter file's writer
case params_written {
    set path [file join $::scratch params.txt]
    blockfit::write_params $path {sense_gain 24.5 osc_period_s 1e-6}
    set text [read [set handle [open $path]]][close $handle]
    expr {[string match "sense_gain 24.5\nosc_period_s 1e-06*" $text]}
}
case_fails params_nan {blockfit::write_params [file join $::scratch bad.txt] {sense_gain nan}} {no number}
case_fails params_text {blockfit::write_params [file join $::scratch bad.txt] {sense_gain {}}} {no number}
case_fails params_name {blockfit::write_params [file join $::scratch bad.txt] {{sense gain} 1}} {no parameter name}

# Check a tone's phasor against a 1 MHz ripple
set tone {expr {0.01 * cos(2 * acos(-1) * 1e5 * $t + 0.5) + 0.005 * sin(2 * acos(-1) * 1e6 * $t)}}
lassign [sampled 100e-6 7e-9 $tone] xs ys
lassign [loopfit::tone $xs $ys 1e5 20e-6 5] real imaginary
case tone_amplitude {near [expr {hypot($real, $imaginary)}] 0.01 1e-3}
case tone_phase {near [expr {atan2($imaginary, $real)}] 0.5 1e-3}
case_fails tone_uncovered {loopfit::tone $xs $ys 1e5 80e-6 5} {does not cover}
case_fails tone_fraction {loopfit::tone $xs $ys 1e5 20e-6 2.5} {whole number}

# Check the loop gain's sign and phase
# The return is half the injection and 60 degrees behind its inverse, so the
# loop gain -y/x is 0.5 at -60 degrees.
set injected [lmap x $xs {expr {cos(2 * acos(-1) * 1e5 * $x)}}]
set returned [lmap x $xs {expr {-0.5 * cos(2 * acos(-1) * 1e5 * $x - acos(-1) / 3)}}]
case gain_known {
    lassign [loopfit::gain $xs $injected $returned 1e5 20e-6 5] magnitude phase
    expr {[near $magnitude 0.5 1e-3] && [near $phase -60 1e-3]}
}
case_fails gain_silent {loopfit::gain $xs [lmap x $xs {expr 0.0}] $returned 1e5 20e-6 5} {no injected}

# Check the crossover on a 1/f loop at 80 kHz with known phases, in both orders
set frequencies {25e3 50e3 100e3 200e3}
set magnitudes [lmap f $frequencies {expr {80e3 / $f}}]
set phases {-100 -110 -130 -160}
case crossover_known {
    lassign [loopfit::crossover $frequencies $magnitudes $phases] crossover margin
    set share [expr {log(80e3 / 50e3) / log(2)}]
    expr {[near $crossover 80e3 1e-6] && [near $margin [expr {180 - 110 - 20 * $share}] 1e-6]}
}
case crossover_reversed {
    lassign [loopfit::crossover [lreverse $frequencies] [lreverse $magnitudes] [lreverse $phases]] crossover margin
    near $crossover 80e3 1e-6
}
case crossover_wrapped {
    lassign [loopfit::crossover $frequencies $magnitudes {-150 -170 170 150}] crossover margin
    expr {$margin < 0}
}
case_fails crossover_wrong_sign {loopfit::crossover $frequencies $magnitudes {10 -20 -40 -60}} {sign is wrong}
case_fails crossover_never {loopfit::crossover $frequencies {4 3 2 1.5} $phases} {stays above}
case_fails crossover_low {loopfit::crossover $frequencies {0.9 0.5 0.3 0.2} $phases} {under 1}
case_fails crossover_nan {loopfit::crossover $frequencies {4 nan 0.5 0.2} $phases} {no number}

# Check duty at SW over whole cycles, and the inverted record
proc switching {duty} {
    set xs {}
    set clock {}
    set sw {}
    for {set index 0} {$index <= 30000} {incr index} {
        set t [expr {$index * 1e-9}]
        set phase [expr {$t * 1e6 - floor($t * 1e6 + 1e-9)}]
        lappend xs $t
        lappend clock [expr {$phase < 0.5 ? 1.0 : 0.0}]
        lappend sw [expr {$phase >= 0.03 && $phase < 0.03 + $duty ? 5.0 : -0.02}]
    }
    return [list $xs $clock $sw]
}
lassign [switching 0.45] xs clock sw
case duty_known {near [lindex [loopfit::duty $xs $clock $sw 0.5 2.5 20] 0] 0.45 2e-3}
case duty_inverted {near [lindex [loopfit::duty $xs $clock [lmap v $sw {expr {5 - $v}}] 0.5 2.5 20] 0] 0.55 2e-3}
lassign [switching 0.76] xs clock sw
case duty_other {near [lindex [loopfit::duty $xs $clock $sw 0.5 2.5 20] 0] 0.76 2e-3}
case_fails duty_short {loopfit::duty $xs $clock $sw 0.5 2.5 40} {clock edges}

# Run the model itself from a kept parameter file
# The file was written by model/model.tcl at tt. The model must regulate VOUT
# at 1.8 V from a start 3% low, and refuse a file with a line missing or garbled.
set image [file join $::scratch diopcm_model.vvp]
exec iverilog -g2012 -o $image [file join $root model diopcm_model.sv] [file join $root rtl pwm_logic.sv]
proc model_run {params {inject_hz 0} {inject_v 0} {start {0.3 1.746 0.9 0.9}}} {
    global image
    lassign $start il vout comp cz
    set record [file join $::scratch model_record.txt]
    exec vvp -n $image +params=$params +out=$record +stop_us=60 +sample_ns=10 +load_ohm=6 +step_us=0 \
        +step_load_ohm=6 +step_edge_ns=100 +inject_hz=$inject_hz +inject_v=$inject_v +inject_us=5 +il0=$il \
        +vout0=$vout +comp0=$comp +cz0=$cz 2>@1
    return [wave::read $record {on sw il vout comp top cz gate}]
}
set kept [file join $root tests cases model_params_tt.txt]
case model_regulates {
    set record [model_run $kept]
    set xs [dict get $record x]
    set vout [wave::mean $xs [dict get $record vout] 40e-6 60e-6]
    set il [wave::mean $xs [dict get $record il] 40e-6 60e-6]
    expr {abs($vout - 1.8) < 0.01 && abs($il - 0.3) < 0.01}
}

# Keep regulating at ff_cold with 10 mV injected at a fifth of the switching frequency
# A comparator that let a late rising edge land after the falling edge that
# followed it stuck high from this start, the bench's, and VOUT fell to 0.3 V.
case model_injected_ff_cold {
    set params [file join $root tests cases model_params_ff_cold.txt]
    set period [lindex [regexp -inline -line {^osc_period_s (\S+)} [read [set handle [open $params]]][close $handle]] 1]
    set record [model_run $params [expr {1.0 / (5 * $period)}] 0.01 {0.30094 1.80568 0.76446 0.76462}]
    set vout [wave::mean [dict get $record x] [dict get $record vout] 40e-6 60e-6]
    expr {abs($vout - 1.8) < 0.02}
}

set lines [split [string trim [read [set handle [open $kept]]][close $handle]] \n]
set missing [scratch params_missing.txt [join [lsearch -all -inline -not -regexp $lines {^sense_tau_s }] \n]]
case_fails model_missing_param {model_run $missing} {sense_tau_s is missing}
set garbled [scratch params_garbled.txt [join [lmap line $lines {regsub {^(ea_rz_ohm) .*} $line {\1 387k}}] \n]]
case_fails model_garbled_param {model_run $garbled} {ea_rz_ohm is no number}
set extra [scratch params_extra.txt [join [lmap line $lines {regsub {^(ea_cz_f .*)} $line {\1 pF}}] \n]]
case_fails model_unparsed_line {model_run $extra} {unparsed line}
case_fails model_missing_control {
    exec vvp -n $image +params=$kept +out=[file join $::scratch none.txt] +stop_us=1 2>@1
} {sample_ns is missing}
