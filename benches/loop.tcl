# Closed-loop regulation at 300 mA, and the wrong starts that only a working amplifier corrects

set root [pwd]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts cycles.tcl]
source [file join $root scripts trim.tcl]
source [file join $root scripts loopdeck.tcl]
lassign [spicerun::inputs] header netlist folder
fconfigure stdout -buffering line

set mode [lindex $argv 0]
if {$mode ni {regulation offset}} {
    error "loop: give regulation or offset"
}
set cycles_kept 20
set vout_gate 0.005
set comp_gate 0.02

# Corners of the wrong starts (scripts/loopdeck.tcl): those of regulation_after_wrong_start and recovery_drift
# They run beside the regulation run at those corners, so that their long runs
# begin with the first closed-loop runs of a sign-off, which starts its runs in
# the order of the rows, the specification's first. signoff also runs this bench
# at each corner with VIN = 3.0 V for peak_current_period2, with the same corner
# name, in a folder named after the corner and the condition (ss_hot_vdd_3.0 is
# the same run as ss_hot), so the wrong starts run only in the folder named after
# the corner alone. A row left without its figure fails in signoff.
set wrong_start_corners [dict keys $loopdeck::wrong_start_lengths]
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
set wrong_starts [expr {$mode eq "regulation" && $corner in $wrong_start_corners && [file tail $folder] eq $corner}]

# Choose the starting states
# The regulation and offset runs start from the model's settled state at the
# corner, found in this run: VOUT at the model's turn-on value and held there
# with COMP over the logic's first turn-ons, and the inductor at the current
# that falls to the model's turn-on current over the held gap. The wrong starts
# begin clearly off the working level, with the inductor at 0.3 A, Cz's node at
# COMP and nothing held, so that only a working amplifier brings them back, and
# print their figures under names of their own. FB starts on the divider's share
# of VOUT in every run.
set options {}
set shift_v [expr {$mode eq "offset" ? $loopdeck::offset_v : 0.0}]
if {$shift_v != 0} {
    puts [format "loop: SNSP raised by %.1f mV, a sense offset of %+.1f mV" [expr {$shift_v * 1e3}] \
              [expr {-$shift_v * 1e3}]]
    dict set options offset_v $shift_v
}
set prediction [loopdeck::predict $root $folder $shift_v]
set code [dict get $prediction code]
set gap_us [dict get $prediction gap_us]
set period_us [dict get $prediction period_us]
set starts [list preset [dict merge [dict create comp [dict get $prediction comp] cz [dict get $prediction cz] \
    vout [dict get $prediction vout_on] il [dict get $prediction il_hold] prefix "" \
    stop_us [loopdeck::held_length $gap_us $period_us $cycles_kept]] [loopdeck::hold_options $gap_us $period_us]]]
if {$wrong_starts} {
    set lengths [dict get $loopdeck::wrong_start_lengths $corner]
    lappend starts high [dict create comp 1.5 vout 1.746 prefix recovery_ stop_us [dict get $lengths high]] \
                   low [dict create comp 0.3 vout 1.854 prefix recovery_ stop_us [dict get $lengths low]]
}

# Inline the core with a copy of the logic's image in the run folder
set core [loopdeck::core $root $folder]

# Power the controller up idle, then start every run from that state
# The runs go side by side, because each takes minutes.
set idle_options [dict merge $options [dict create comp_hold [dict get $prediction comp]]]
set idle [loopdeck::idle $root $core $code $folder loop_idle il0=0.3 $idle_options]
set runs {}
foreach {name start} $starts {
    set run_options $options
    foreach key {cz hold hold_us} {
        if {[dict exists $start $key]} {
            dict set run_options $key [dict get $start $key]
        }
    }
    if {[dict exists $start il]} {
        dict set run_options output [format "il0=%.5f" [dict get $start il]]
    }
    set fb [format "v(fb)=%.5f" [expr {[dict get $start vout] * 808.0 / 1800.0}]]
    puts [format "loop: start %s from COMP %.4f V and VOUT %.4f V, %s us" $name [dict get $start comp] \
              [dict get $start vout] [dict get $start stop_us]]
    lappend runs [loopdeck::start $root $core $code $idle $folder loop_$name \
                      [dict get $start vout] [dict get $start comp] [dict get $start stop_us] \
                      {v(out) v(comp) v(hs_on) v(xdut.osc_on) l.xout.lout#branch} \
                      {v(xdut.osc_on) v(hs_on) l.xout.lout#branch v(out) v(comp)} $fb $run_options]
}
set failures {}
foreach run $runs {
    if {[catch {spicerun::finish $run} message]} {
        lappend failures $message
    }
}
if {[llength $failures]} {
    error [join $failures \n]
}

foreach {name start} $starts {
    set data [wave::read [file join $folder loop_$name.txt] {clock gate current vout comp}]
    set xs [dict get $data x]
    set stop_us [dict get $start stop_us]
    set prefix [dict get $start prefix]

    # A held run is judged only on cycles after its holds were let go
    if {[dict exists $start hold]} {
        lassign [loopdeck::released $xs [dict get $data gate] [dict get $data clock] 0.8 $cycles_kept] opened first
        puts [format "loop: start %s let go of VOUT and COMP at %.2f us, and is judged from %.2f us" \
                  $name [expr {$opened * 1e6}] [expr {$first * 1e6}]]
        if {$opened > $first} {
            puts stderr "loop: start $name was still held inside the cycles that it is judged on"
            exit 1
        }
    }

    # Report when the drift gates were first met for good, the measure behind the run's length
    set since [cycles::settled_from $xs [dict get $data clock] [dict get $data vout] [dict get $data comp] 0.8 \
                   $cycles_kept $vout_gate $comp_gate]
    if {$since > 0} {
        puts [format "loop: start %s met the drift gates from %.1f us on, of %s us" $name [expr {$since * 1e6}] $stop_us]
    }

    # Judge only a settled loop
    set result [cycles::analyse $xs [dict get $data clock] [dict get $data gate] \
                    [dict get $data current] [dict get $data vout] [dict get $data comp] 0.8 $cycles_kept]
    set vout_drift [dict get $result vout_drift]
    set comp_drift [dict get $result comp_drift]
    puts [format "loop: start %s, VOUT drift %.2f mV and COMP drift %.2f mV over the last %d cycles" \
              $name [expr {$vout_drift * 1e3}] [expr {$comp_drift * 1e3}] $cycles_kept]
    if {abs($vout_drift) > $vout_gate || abs($comp_drift) > $comp_gate} {
        puts stderr "loop: start $name has not settled after $stop_us us"
        exit 1
    }
    foreach on_time [dict get $result on_times] {
        puts [format "${prefix}on_time_ns = %.2f" [expr {$on_time * 1e9}]]
    }
    puts [format "${prefix}vout_drift_mv = %.3f" [expr {$vout_drift * 1e3}]]
    puts [format "${prefix}comp_v = %.4f" [dict get $result comp]]
    puts [format "${prefix}vout_v = %.4f" [dict get $result vout]]
    puts [format "${prefix}peak_step_pct = %.3f" [dict get $result peak_step_pct]]
}
