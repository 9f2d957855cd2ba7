# Closed-loop deck of the controller and bench stage

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] trim.tcl]
source [file join [file dirname [file normalize [info script]]] spicerun.tcl]
namespace eval loopdeck {}

# Return the core's text with a copy of the logic's image in folder
# ngspice lowercases the strings of a model that a subcircuit uses, so the image
# is named without a path, from the run folder where spicerun starts ngspice.
proc loopdeck::core {root folder} {
    file copy -force [file join $root build rtl pwm_logic.vvp] [file join $folder pwm_logic.vvp]
    set handle [open [file join $root spice diopcm.spice]]
    set core [string map [list {$ROOT/build/rtl/pwm_logic.vvp} pwm_logic.vvp] [read $handle]]
    close $handle
    if {[string first {$ROOT} $core] >= 0} {
        error "loop: the core names another file under the project root"
    }
    return $core
}

# Return the input supply and logic rail with their source resistances and filters
proc loopdeck::supplies {} {
    return [string trim {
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
}]
}

# Return the circuit with its reset, enable and run commands
# output sets the output stage's initial inductor current and load.
proc loopdeck::circuit {root core code reset enable commands {output il0=0.3}} {
    return [string map [list @ROOT@ $root @CORE@ $core @SUPPLIES@ [supplies] @TRIM@ [trim::ties $code] @OUTPUT@ $output \
                            @RESET@ $reset @ENABLE@ $enable @COMMANDS@ $commands] {
@CORE@
.include "@ROOT@/benches/stage.spice"

* Input supply with its source resistance and input capacitor
* The controller and the drivers each take VIN through their own filter.
@SUPPLIES@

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

# Power the controller up idle, with the logic in reset and the stage off; returns the state file
# The whole circuit has no operating point that ngspice finds at every corner,
# so the runs start from this idle state rather than from an operating point.
proc loopdeck::idle {root core code folder name {output il0=0.3}} {
    set idle [file join $folder $name.ic]
    spicerun::run $folder $name [circuit $root $core $code 0 0 [join [list \
        ".control" "tran 5n 4u uic" "wrnodev [file tail $idle]" ".endc"] \n] $output]
    return $idle
}

# Return a run from the idle state with the preset output, inductor and COMP
# Cz's node takes COMP's preset too, so that COMP holds it. The runs integrate
# with gear, because the trapezoidal rule stopped with a timestep error in the
# oscillator at a maximum-duty cycle of the high start at tt. more adds
# initial conditions, such as FB's.
proc loopdeck::start {root core code idle folder name vout comp stop_us saves vectors {more ""}} {
    set commands [join [list \
        ".include \"$idle\"" \
        ".options method=gear" \
        [string trimright ".ic v(sw)=$vout v(out)=$vout v(xout.cesr)=0 v(comp)=$comp v(xdut.xea.nz)=$comp $more"] \
        ".control" \
        "save $saves" \
        "tran 5n ${stop_us}u uic" \
        "wrdata [file join $folder $name.txt] $vectors" \
        ".endc"] \n]
    return [spicerun::start $folder $name [circuit $root $core $code {pwl(0 0 2n {vdd18})} {pwl(0 0 2n {vdd})} $commands]]
}
