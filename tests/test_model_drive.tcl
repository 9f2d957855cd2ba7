# The model with a drive table that has a dead zone and a steep boost

source [file join $root scripts wave.tcl]
source [file join $root scripts cycles.tcl]

set drive_image [file join $::scratch diopcm_model_drive.vvp]
exec iverilog -g2012 -o $drive_image [file join $root model diopcm_model.sv] [file join $root rtl pwm_logic.sv]

# Write a parameter file from the kept tt file with another drive table
# The table is Gm times REF - FB inside the dead zone and adds boost amperes
# beyond it, rising linearly over ramp volts, from -0.5 to 0.5 V in steps of step.
proc drive_params {name dead boost ramp {step 0.01}} {
    global root
    set lines {}
    set gm ""
    foreach line [split [string trim [read [set handle [open [file join $root tests cases model_params_tt.txt]]]][close $handle]] \n] {
        if {[regexp {^ea_drive_} $line]} {
            continue
        }
        if {[regexp {^ea_gm_s (\S+)} $line -> gm]} {
        }
        lappend lines $line
    }
    set count [expr {int(round(1.0 / $step)) + 1}]
    lappend lines "ea_drive_count $count"
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {-0.5 + $index * $step}]
        set beyond [expr {abs($x) - $dead}]
        set extra [expr {$beyond <= 0 ? 0.0 : $boost * min(1.0, $beyond / $ramp)}]
        set current [expr {$gm * $x + ($x < 0 ? -$extra : $extra)}]
        lappend lines [format "ea_drive_v_%d %.6f" $index $x] [format "ea_drive_a_%d %.6e" $index $current]
    }
    return [scratch $name [join $lines \n]]
}

# Run the model; returns the record
proc drive_run {params stop_us start args} {
    global drive_image
    lassign $start il vout comp cz
    set record [file join $::scratch drive_record.txt]
    set controls [dict merge [dict create stop_us $stop_us sample_ns 10 load_ohm 6 step_us 0 step_load_ohm 6 \
                                  step_edge_ns 100 inject_hz 0 inject_v 0 inject_us 0] $args]
    set arguments [list +params=$params +out=$record +il0=$il +vout0=$vout +comp0=$comp +cz0=$cz]
    dict for {key value} $controls {
        lappend arguments +$key=$value
    }
    exec vvp -n $drive_image {*}$arguments 2>@1
    return [wave::read $record {on sw il vout comp top cz gate}]
}

# Return the settled figures over the last 20 cycles
proc drive_settled {record} {
    return [cycles::analyse [dict get $record x] [dict get $record on] [dict get $record gate] [dict get $record il] \
                [dict get $record vout] [dict get $record comp] 0.5 20]
}

set linear [drive_params drive_linear.txt 1.0 0 0.02]
set boosted [drive_params drive_boosted.txt 0.03 5e-6 0.02]

# The dead zone and boost leave the working point where the linear table puts it
# A boost acts only beyond 30 mV at FB, so the settled VOUT and COMP must agree
# within a millivolt and a few, and the loop must hold still: no limit cycle in
# VOUT, COMP or the peak current over the last 20 cycles.
set start {0.3 1.746 0.9 0.9}
set plain [drive_settled [drive_run $linear 70 $start]]
set dead [drive_settled [drive_run $boosted 70 $start]]
case drive_dead_zone_same_point {
    expr {abs([dict get $dead vout] - [dict get $plain vout]) < 1e-3
          && abs([dict get $dead comp] - [dict get $plain comp]) < 3e-3 && abs([dict get $dead vout] - 1.8) < 0.01}
}
case drive_dead_zone_no_limit_cycle {
    expr {abs([dict get $dead vout_drift]) < 1e-3 && abs([dict get $dead comp_drift]) < 2e-3
          && [dict get $dead peak_step_pct] < 1.0}
}

# The boost must cut the undershoot of a 150 to 300 mA step
# The linear table's undershoot from this start is about 112 mV, 50 mV at FB,
# past the 30 mV dead zone, so 5 uA of boost must take a clear share off it.
proc drive_undershoot {params} {
    set record [drive_run $params 100 {0.15 1.8 0.7 0.7} load_ohm 12 step_us 60 step_load_ohm 6]
    set xs [dict get $record x]
    set before [wave::mean $xs [dict get $record vout] 50e-6 60e-6]
    set lowest $before
    foreach x $xs y [dict get $record vout] {
        if {$x > 60e-6 && $y < $lowest} {
            set lowest $y
        }
    }
    return [expr {$before - $lowest}]
}
set plain_undershoot [drive_undershoot $linear]
set boosted_undershoot [drive_undershoot $boosted]
puts [format "  undershoot %.1f mV with the linear table, %.1f mV with the boost" \
          [expr {$plain_undershoot * 1e3}] [expr {$boosted_undershoot * 1e3}]]
case drive_boost_cuts_undershoot {
    expr {$plain_undershoot > 0.08 && $boosted_undershoot < 0.9 * $plain_undershoot && $boosted_undershoot > 0.02}
}

# Show the limit cycle of a boost that jumps COMP into its clamp
# 10 uA beyond 20 mV moves COMP by the boost times Rz (about 2.6 V) at once, so
# the peak current swings from cycle to cycle, and the model must not average
# that away.
set violent [drive_params drive_violent.txt 0.02 10e-6 0.02]
case drive_violent_boost_cycles {
    expr {[dict get [drive_settled [drive_run $violent 70 $start]] peak_step_pct] > 10}
}

# Refuse a table too coarse to place the dead zone's edges
set coarse [drive_params drive_coarse.txt 0.04 10e-6 0.02 0.05]
case_fails drive_coarse_refused {drive_run $coarse 5 $start} {steps by 0.05 V near REF}
