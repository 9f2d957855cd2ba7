# Closed-loop regulation at 300 mA

set root [pwd]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts cycles.tcl]
source [file join $root scripts trim.tcl]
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
        set stop_us 75
    }
    recovery {
        set starts {high {comp 1.5 vout 1.746} low {comp 0.3 vout 1.854}}
        set stop_us 85
    }
    default {
        error "loop: give regulation or recovery"
    }
}
set cycles_kept 20

# Inline the core with a copy of the logic's image in the run folder
# ngspice lowercases the strings of a model that a subcircuit uses, so the image
# is named without a path, from the run folder where spicerun starts ngspice.
file copy -force [file join $root build rtl pwm_logic.vvp] [file join $folder pwm_logic.vvp]
set handle [open [file join $root spice diopcm.spice]]
set core [string map [list {$ROOT/build/rtl/pwm_logic.vvp} pwm_logic.vvp] [read $handle]]
close $handle
if {[string first {$ROOT} $core] >= 0} {
    error "loop: the core names another file under the project root"
}

# Write the circuit with its reset, enable and run commands
proc circuit {reset enable commands} {
    global root core code
    return [string map [list @ROOT@ $root @CORE@ $core @TRIM@ [trim::ties $code] \
                            @RESET@ $reset @ENABLE@ $enable @COMMANDS@ $commands] {
@CORE@
.include "@ROOT@/benches/stage.spice"

* Input supply with its source resistance and input capacitor
* The controller and the drivers each take VIN through their own filter.
vsup sup 0 {vdd}
rsup sup vinp 10m
cinp vinp 0 10u
rvin sup vin 10
cvin vin 0 100n
rdrv sup vdrv 0.2
cdrv vdrv 0 1u
vlog log 0 {vdd18}
rlog log vdd18 1
cvdd18 vdd18 0 10n

* Reference, clock and reset through their source resistance
vref refs 0 0.808
rref refs ref 1k
vclk clks 0 pulse(0 {vdd18} 0 1n 1n 4n 10n)
rclk clks clk 50
vrst rsts 0 @RESET@
rrst rsts rst_n 1k
@TRIM@

xdut vin 0 vdd18 snsp snsn ref fb trim0 trim1 trim2 trim3 clk rst_n hs_on comp diopcm
ven ens 0 @ENABLE@
ren ens en 1k
xstage hs_on en vinp vdrv vdd18 0 sw snsp snsn stage
xout sw out fb 0 stage_output il0=0.3
@COMMANDS@
}]
}

# Power the controller up idle, with the logic in reset and the stage off
# The whole circuit has no operating point that ngspice finds at every corner,
# so the runs start from this idle state rather than from an operating point.
set idle [file join $folder loop_idle.ic]
spicerun::run $folder loop_idle [circuit 0 0 [join [list \
    ".control" "tran 5n 4u uic" "wrnodev [file tail $idle]" ".endc"] \n]]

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
    lappend runs [spicerun::start $folder loop_$name [circuit {pwl(0 0 2n {vdd18})} {pwl(0 0 2n {vdd})} $commands]]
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
