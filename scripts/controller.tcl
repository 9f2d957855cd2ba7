# Whole controller with the bench stage

package require Tcl 8.6
namespace eval controller {}

# Inline the core with a copy of the logic's image in the run folder
# ngspice lowercases the strings of a model that a subcircuit uses, so the image
# is named without a path, from the run folder where spicerun starts ngspice.
proc controller::core {root folder} {
    file copy -force [file join $root build rtl pwm_logic.vvp] [file join $folder pwm_logic.vvp]
    set handle [open [file join $root spice diopcm.spice]]
    set core [string map [list {$ROOT/build/rtl/pwm_logic.vvp} pwm_logic.vvp] [read $handle]]
    close $handle
    if {[string first {$ROOT} $core] >= 0} {
        error "controller: the core names another file under the project root"
    }
    return $core
}

# Write the circuit with its trim ties, reset, enable, output options and run commands
proc controller::circuit {root core ties reset enable output commands} {
    return [string map [list @ROOT@ $root @CORE@ $core @TRIM@ $ties @OUTPUT@ $output \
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
xout sw out fb 0 stage_output @OUTPUT@
@COMMANDS@
}]
}

# Power the controller up idle, with the logic in reset and the stage off
# The whole circuit has no operating point that ngspice finds at every corner,
# so the runs start from this idle state rather than from an operating point.
# Returns the state file, named without a path for the run folder.
proc controller::idle {root folder core ties output} {
    set idle [file join $folder loop_idle.ic]
    spicerun::run $folder loop_idle [circuit $root $core $ties 0 0 $output [join [list \
        ".control" "tran 5n 4u uic" "wrnodev [file tail $idle]" ".endc"] \n]]
    return $idle
}
