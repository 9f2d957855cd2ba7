# Load step from 150 to 300 mA

set root [pwd]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts trim.tcl]
source [file join $root scripts loopdeck.tcl]
source [file join $root scripts loadstep.tcl]
lassign [spicerun::inputs] header netlist folder
fconfigure stdout -buffering line

set step_us [dict get $loopdeck::lengths loadstep_before]
set stop_us [expr {$step_us + [dict get $loopdeck::lengths loadstep_after]}]
set band 0.02

# Average over whole windows of about ten cycles
# VOUT ripples by about 15 mV at 1 MHz, and halves of a 5 us window left up to
# 2 mV of it in the drift.
set window 10e-6

# Start from the model's settled state at 150 mA, with the trim code it chose
set prediction [loopdeck::predict $root $folder 0 12.0]
set code [dict get $prediction code]
set comp_start [dict get $prediction comp]
set cz_start [dict get $prediction cz]
set vout_start [dict get $prediction vout]
set fb_start [expr {$vout_start * 808.0 / 1800.0}]

# Build the controller at 150 mA and power it up idle
set core [loopdeck::core $root $folder]
set output [format "il0=%.5f rl=12" [dict get $prediction il_start]]
set idle [loopdeck::idle $root $core $code $folder loop_idle $output [list comp_hold $comp_start]]

# Switch a second 12 ohm load in at the step
# The switch's gate is driven from VIN through 100 ohm with 20 ns edges, and
# at 20 mm it adds about 0.2 ohm to the load.
puts [format "loadstep: from COMP %.4f V and VOUT %.4f V, step at %s us of %s us" $comp_start $vout_start \
          $step_us $stop_us]
set data [file join $folder loadstep.txt]
set commands [join [list \
    {*}[loopdeck::ss_hold] \
    ".include \"$idle\"" \
    ".options method=gear" \
    [format ".ic v(out)=%.5f v(xout.cesr)=0 v(comp)=%.5f v(xdut.xea.nz)=%.5f v(fb)=%.5f v(ss)=%.3f" \
         $vout_start $comp_start $cz_start $fb_start $loopdeck::ss_preset] \
    "rstep out dstep 12" \
    "xswitch dstep gstep 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20000 nf=400" \
    "+ ad=2900 as=2914.5 pd=20116 ps=20216.58" \
    "vstep steps 0 pulse(0 {vdd} ${step_us}u 20n 20n 1 2)" \
    "rgate steps gstep 100" \
    ".control" \
    $loopdeck::trtol \
    "save v(out) v(comp) v(hs_on) l.xout.lout#branch v(dstep)" \
    "stop when v(hs_on) > 0.9" \
    "tran 5n ${stop_us}u uic" \
    "alter rss_hold = 1e12" \
    "delete all" \
    "resume" \
    "wrdata [file join $folder loadstep.txt] v(out) l.xout.lout#branch v(comp) v(hs_on) v(dstep)" \
    ".endc"] \n]
spicerun::run $folder loadstep [loopdeck::circuit $root $core $code \
    {pwl(0 0 2n {vdd18})} {{vdd}} $commands $output]

# Measure the step
set record [wave::read $data {vout current comp gate switched}]
set xs [dict get $record x]
set step [expr {$step_us * 1e-6}]
set result [loadstep::measure $xs [dict get $record vout] $step $window $window $band]
set before [wave::mean $xs [dict get $record current] [expr {$step - $window}] $step]
set after [wave::mean $xs [dict get $record current] [expr {$stop_us * 1e-6 - $window}] [expr {$stop_us * 1e-6}]]
puts [format "loadstep: VOUT %.4f V before and %.4f V after, lowest %.4f V" \
          [dict get $result initial] [dict get $result final] [dict get $result minimum]]
puts [format "loadstep: inductor current %.1f mA before and %.1f mA after" \
          [expr {$before * 1e3}] [expr {$after * 1e3}]]
puts [format "loadstep: VOUT drift %.2f mV over the %.0f us before the step" \
          [expr {[dict get $result drift] * 1e3}] [expr {$window * 1e6}]]

# Refuse a step taken before the loop had settled
if {abs([dict get $result drift]) > 0.005} {
    puts stderr "loadstep: the output had not settled at 150 mA before the step"
    exit 1
}
puts [format "undershoot_mv = %.2f" [expr {[dict get $result undershoot] * 1e3}]]
puts [format "recovery_us = %.2f" [expr {[dict get $result recovery] * 1e6}]]
