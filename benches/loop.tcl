# Closed-loop regulation at 300 mA

set root [pwd]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts cycles.tcl]
source [file join $root scripts trim.tcl]
source [file join $root scripts controller.tcl]
lassign [spicerun::inputs] header netlist folder

# Trim the oscillator as production test would
set code [trim::for_corner $folder loop]

# Choose the starting states
# COMP starts at mid-range in the regulation run, and clearly off its working
# level in the recovery runs. The inductor starts at 0.3 A in every run.
set mode [lindex $argv 0]
switch -- $mode {
    regulation {
        set starts {preset {comp 0.9 vout 1.8}}
        set stop_us 55
    }
    recovery {
        set starts {high {comp 1.5 vout 1.746} low {comp 0.3 vout 1.854}}
        set stop_us 60
    }
    default {
        error "loop: give regulation or recovery"
    }
}
set cycles_kept 20

# Build the controller and power it up idle
set core [controller::core $root $folder]
set ties [trim::ties $code]
set idle [controller::idle $root $folder $core $ties il0=0.3]

# Start every run from the idle state with the preset output, inductor and COMP
# Cz's node takes COMP's preset too, so that COMP holds it. The runs integrate
# with gear, because the trapezoidal rule stopped with a timestep error in the
# oscillator at a maximum-duty cycle of the high start at tt. The runs go side
# by side, because each takes minutes.
set runs {}
foreach {name start} $starts {
    set vout [dict get $start vout]
    set comp [dict get $start comp]
    set commands [join [list \
        ".include \"$idle\"" \
        ".options method=gear" \
        ".ic v(sw)=$vout v(out)=$vout v(xout.cesr)=0 v(comp)=$comp v(xdut.xea.nz)=$comp" \
        ".control" \
        "save v(out) v(comp) v(hs_on) v(xdut.osc_on) l.xout.lout#branch" \
        "tran 5n ${stop_us}u uic" \
        "wrdata [file join $folder loop_$name.txt] v(xdut.osc_on) v(hs_on) l.xout.lout#branch v(out) v(comp)" \
        ".endc"] \n]
    lappend runs [spicerun::start $folder loop_$name [controller::circuit $root $core $ties \
        {pwl(0 0 2n {vdd18})} {pwl(0 0 2n {vdd})} il0=0.3 $commands]]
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
    set data [file join $folder loop_$name.txt]

    # Judge only a settled loop
    set data [wave::read $data {clock gate current vout comp}]
    set result [cycles::analyse [dict get $data x] [dict get $data clock] [dict get $data gate] \
                    [dict get $data current] [dict get $data vout] [dict get $data comp] 0.8 $cycles_kept]
    set vout_drift [dict get $result vout_drift]
    set comp_drift [dict get $result comp_drift]
    puts [format "loop: start %s, VOUT drift %.2f mV and COMP drift %.2f mV over the last %d cycles" \
              $name [expr {$vout_drift * 1e3}] [expr {$comp_drift * 1e3}] $cycles_kept]
    if {abs($vout_drift) > 0.005 || abs($comp_drift) > 0.02} {
        puts stderr "loop: start $name has not settled after $stop_us us"
        exit 1
    }
    foreach on_time [dict get $result on_times] {
        puts [format "on_time_ns = %.2f" [expr {$on_time * 1e9}]]
    }
    puts [format "vout_drift_mv = %.3f" [expr {$vout_drift * 1e3}]]
    puts [format "comp_v = %.4f" [dict get $result comp]]
    puts [format "vout_v = %.4f" [dict get $result vout]]
    puts [format "peak_step_pct = %.3f" [dict get $result peak_step_pct]]
}
