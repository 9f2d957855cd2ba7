# Closed-loop deck of the controller and bench stage

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] trim.tcl]
source [file join [file dirname [file normalize [info script]]] spicerun.tcl]
source [file join [file dirname [file normalize [info script]]] wave.tcl]
namespace eval loopdeck {
    # Whole-circuit run lengths in us, for every closed-loop bench
    # Each run is judged over its last 20 cycles (10 for the model's compare). The
    # regulation, offset and compare runs hold VOUT and COMP through the logic's
    # first held period and one cycle, and then run one cycle more than they judge
    # (held_length), in the corner's own periods: at ss_hot the oscillator, trimmed
    # at 27 C, runs at about 0.92 MHz, and a fixed 24 us left the first judged cycle
    # inside the hold. At tt they met the drift gates over the first 20 cycles after
    # the holds went. The idle runs idle_op us from an operating point, or idle us
    # from zero where ngspice finds none, which outlasts ron_ref's 7 us start at
    # ss_cold, and then to the next fall of ON, within 1.5 us (2 from zero).
    variable lengths {idle_op 2 idle 10 loadstep_before 30 loadstep_after 60}

    # Lengths in us of the wrong starts, which start off their answer on purpose
    # Over the 20 cycles that end at 58 us, the runs of the clean-clone CI run of
    # ecd947c drifted -1.34 mV (tt, high), 0.54 mV (tt, low) and -1.68 mV (ss_hot,
    # high); the low start at ss_hot drifted 3.37 mV at 58, 2.66 at 60 and 1.65 at
    # 65 us, against the 2.5 mV of recovery_drift.
    variable wrong_start_lengths {tt {high 58 low 58} ss_hot {high 58 low 65}}

    # Turn-ons over which the regulation runs hold VOUT and COMP: the logic's first, and one settled cycle
    variable held_turn_ons 2

    # Truncation-error tolerance of the whole-circuit runs: ngspice's default of 7
    # ngspice lowers trtol to 1 for a circuit with XSPICE devices (the logic's
    # bridges and d_cosim) unless xtrtol is set. At 7, as in every block bench, the
    # held ff_cold regulation deck of 996bf14 took 23% fewer time points than at 1,
    # and moved VOUT by 0.04 mV, COMP by 0.4 mV, the on-time by 0.05 ns and the
    # largest peak step from 0.348 to 0.353%.
    variable trtol "set xtrtol=7"

    # Offset run: SNSP raised by 4 mV, a sense offset of -4 mV that lifts COMP by about 0.1 V
    variable offset_v 0.004

    # Soft-start preset of every regulation run, past REF + 0.6 V, where its input device is off
    variable ss_preset 1.6
}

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

# Run the model bench's prediction in its own folder; returns a dict of code, comp, cz, vout, il, il_start,
# duty, vout_on, il_on, il_hold, gap_us and period_us
# il_start is the inductor current for a run that starts as ON falls, vout_on and il_on
# are VOUT and IL at a settled cycle's turn-on, and il_hold is the inductor current
# for a start that holds VOUT over the gap_us before the logic's first turn-on.
# shift_v is the source in series with SNSP, which the model takes as a sense offset.
proc loopdeck::predict {root folder {shift_v 0} {load_ohm 6.0}} {
    global env
    set place [file join $folder model]
    file mkdir $place
    set saved $env(SIGNOFF_DIR)
    set env(SIGNOFF_DIR) $place
    set failed [catch {exec tclsh [file join $root model model.tcl] predict $shift_v $load_ohm >@ stdout 2>@ stderr} message]
    set env(SIGNOFF_DIR) $saved
    if {$failed} {
        error "loop: the model's prediction failed: $message"
    }
    return [read_prediction [file join $place model_prediction.txt]]
}

# Read the model's prediction file; every key must be present once, as a number
proc loopdeck::read_prediction {path} {
    if {![file exists $path]} {
        error "loop: the model wrote no prediction ($path)"
    }
    set prediction [dict create]
    foreach line [split [string trim [read [set handle [open $path]]][close $handle]] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]
                || [string match -nocase *nan* [lindex $line 1]]} {
            error "loop: unparsed line in the model's prediction: $line"
        }
        dict set prediction {*}$line
    }
    foreach key {code comp cz vout il il_start duty vout_on il_on il_hold gap_us period_us} {
        if {![dict exists $prediction $key]} {
            error "loop: the model's prediction has no $key"
        }
    }
    if {[dict get $prediction comp] < 0.1 || [dict get $prediction comp] > 1.9
            || abs([dict get $prediction vout] - 1.8) > 0.1 || abs([dict get $prediction vout_on] - 1.8) > 0.1
            || [dict get $prediction il] <= 0 || [dict get $prediction il_start] <= 0
            || [dict get $prediction il_hold] <= [dict get $prediction il_on] || [dict get $prediction gap_us] <= 0
            || [dict get $prediction period_us] <= 0} {
        error [format "loop: the model's prediction (COMP %s V, VOUT %s V) is no regulated state" \
                   [dict get $prediction comp] [dict get $prediction vout]]
    }
    return $prediction
}

# Return the input supply and logic rail with their source resistances and filters
# source is the input supply's value, a PWL for a supply disturbance.
proc loopdeck::supplies {{source {{vdd}}}} {
    return [string map [list @SOURCE@ $source] [string trim {
vsup sup 0 @SOURCE@
rsup sup vinp 10m
cinp vinp 0 10u
rvin sup vin 10
cvin vin 0 100n
rdrv sup vdrv 0.2
cdrv vdrv 0 1u
vlog log 0 {vdd18}
rlog log vdd18 1
cvdd18 vdd18 0 10n
}]]
}

# Return the circuit with its reset, enable and run commands
# output sets the output stage's initial inductor current and load. options may
# set offset_v, a source in series with the Kelvin tap that raises SNSP by that
# much (a sense offset of minus that value), and supply, the input supply's value.
proc loopdeck::circuit {root core code reset enable commands {output il0=0.3} {options {}}} {
    set options [dict merge {offset_v 0 supply {{vdd}}} $options]
    set offset_v [dict get $options offset_v]
    if {![string is double -strict $offset_v]} {
        error "loop: the inserted offset is no number: $offset_v"
    }
    set tap snsp
    set offset ""
    if {$offset_v != 0} {
        set tap snsp_tap
        set offset [format "voffset snsp snsp_tap %.6g" $offset_v]
    }
    return [string map [list @ROOT@ $root @CORE@ $core @SUPPLIES@ [supplies [dict get $options supply]] \
                            @TRIM@ [trim::ties $code] @OUTPUT@ $output @TAP@ $tap @OFFSET@ $offset \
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

xdut vin 0 vdd18 snsp snsn ref fb trim0 trim1 trim2 trim3 clk rst_n hs_on comp ss diopcm
ven ens 0 @ENABLE@
ren ens en 1k
xstage hs_on en vinp vdrv vdd18 0 sw @TAP@ snsn stage
@OFFSET@
xout sw out fb 0 stage_output @OUTPUT@
@COMMANDS@
}]
}

# Power the controller up idle, with the logic in reset and the low side on; returns the state file
# The idle starts from the operating point that ngspice finds with the logic in
# reset, which holds ron_ref's ITAIL at its settled value from the start, and runs
# idle_op us for the oscillator to run. Where ngspice finds no operating point, it
# starts from zero instead and runs idle us, which outlasts the start of ron_ref's
# ITAIL. FB is held at REF through 1 kohm and COMP at comp_hold (an option, 0.9 V
# if not given) through 10 kohm. An amplifier and clamp left at the idle output's
# state kicked COMP by 0.2 to 0.5 V in the first microsecond of every run, and
# the amplifier still sank 2.7 uA 4 us after VIN came up. The state is written
# at the first fall of ON after the idle length, so that every run starts at
# the beginning of an off-time and its inductor preset can allow for it.
proc loopdeck::idle {root core code folder name {output il0=0.3} {options {}}} {
    set idle [file join $folder $name.ic]
    set comp_hold [expr {[dict exists $options comp_hold] ? [dict get $options comp_hold] : 0.9}]
    set holds [list "vfb_hold fb_hold 0 0.808" "rfb_hold fb_hold fb 1k" \
                   [format "vcomp_hold comp_hold 0 %.5f" $comp_hold] "rcomp_hold comp_hold comp 10k" \
                   {*}[ss_hold]]
    foreach {start key margin} {"" idle_op 1.5 uic idle 2} {
        set length [dict get $loopdeck::lengths $key]
        set stop_us [expr {$length + $margin}]
        set body [circuit $root $core $code 0 {{vdd}} [join [list {*}$holds \
            ".control" $loopdeck::trtol "stop when time > ${length}u" [string trimright "tran 5n ${stop_us}u $start"] \
            "delete all" "stop when v(xdut.osc_on) > 0.8" "resume" \
            "delete all" "stop when v(xdut.osc_on) < 0.8" "resume" \
            "delete all" "wrnodev [file tail $idle]" ".endc"] \n] \
            $output $options]
        if {![catch {spicerun::run $folder $name $body} message]} {
            set written [written_at $idle]
            if {$written >= $stop_us * 1e-6 * (1 - 1e-6)} {
                error "loop: the idle reached its end at [expr {$written * 1e6}] us with no fall of ON"
            }
            puts [format "loop: idle state written at %.3f us" [expr {$written * 1e6}]]
            return $idle
        }
        if {$start eq "uic"} {
            error $message
        }
        puts "loop: no operating point for the idle ($message), so it starts from zero"
    }
}

# Length in us of a held run that judges its last count cycles
# The holds go at the held_turn_ons-th turn-on, gap_us plus a period for each
# turn-on after the first; the run then goes on for count cycles and one more, so
# that the first cycle judged starts after the holds went, plus 0.2 us, rounded up
# to 0.1 us.
proc loopdeck::held_length {gap_us period_us count} {
    foreach value [list $gap_us $period_us $count] {
        if {![string is double -strict $value] || $value <= 0} {
            error "loop: a held run's length needs positive numbers, not '$value'"
        }
    }
    variable held_turn_ons
    set length [expr {$gap_us + ($held_turn_ons - 1 + $count + 1) * $period_us + 0.2}]
    return [expr {ceil($length * 10 - 1e-9) / 10.0}]
}

# Options for start that hold a run over held_turn_ons turn-ons, from the gap to the first and the period
proc loopdeck::hold_options {gap_us period_us} {
    variable held_turn_ons
    return [dict create hold $held_turn_ons hold_us [expr {$gap_us + ($held_turn_ons - 1) * $period_us}]]
}

# When a held run let go, and the first of the last count cycles that it is judged on
# gate rises at each turn-on and clock at each cycle start; returns a list of the
# held_turn_ons-th turn-on and that first cycle start, and fails if the record has
# too few of either. A run is judged fairly only if the first is not earlier.
proc loopdeck::released {xs gate clock threshold count} {
    variable held_turn_ons
    set turn_ons [wave::crossings $xs $gate $threshold rise]
    set edges [wave::crossings $xs $clock $threshold rise]
    if {[llength $turn_ons] < $held_turn_ons || [llength $edges] < $count + 1} {
        error "loop: the run has [llength $turn_ons] turn-ons and [llength $edges] cycles"
    }
    return [list [lindex $turn_ons [expr {$held_turn_ons - 1}]] [lindex $edges end-$count]]
}

# The simulation time at which wrnodev wrote a state file, in seconds
proc loopdeck::written_at {path} {
    if {![file exists $path]} {
        error "loop: no state file $path"
    }
    set text [read [set handle [open $path]]][close $handle]
    if {![regexp -line {^\*\s*Recorded at simulation time:\s*(\S+)\s*$} $text -> time]
            || ![string is double -strict $time]} {
        error "loop: $path does not say when it was written"
    }
    return $time
}

# The soft-start's hold at its preset, through 10 kohm
# While the logic is in reset the soft-start follows FB with a few microamperes,
# so the hold keeps SS within a few tens of millivolts of its preset until run rises.
proc loopdeck::ss_hold {} {
    variable ss_preset
    return [list [format "vss_hold ss_hold 0 %.3f" $ss_preset] "rss_hold ss_hold ss 10k"]
}

# Return a run from the idle state with the preset output, inductor and COMP
# The stage stays enabled from the idle on, so with the logic in reset the low
# side already conducts when the run starts, as in an off-time, and SW keeps the
# idle's level near ground while the preset inductor current flows in the low
# side. Forcing SW to VOUT, or enabling the stage at the start with the current
# on the low side's diode, stepped SW through the low-side switch's Cgd at the
# first step, and every run at ss_hot stopped with a timestep error in the
# low-side driver.
# Cz's node takes COMP's preset too, so that COMP holds it. The runs integrate
# with gear, because the trapezoidal rule stopped with a timestep error in the
# oscillator at a maximum-duty cycle of the high start at tt. more adds
# initial conditions, such as FB's. options go to circuit, and may also set
# cz, Cz's node when it differs from COMP, output, and hold with hold_us.
# With hold, a count of turn-ons, VOUT is held at its preset through 10 mohm and
# COMP at its own through 10 kohm until the logic's hold-th turn-on, and then both
# are let go. The logic holds its first period after reset, which with VOUT free
# lifted VOUT by 58 mV and then sagged it by 135 mV at ss_cold before the loop
# caught it; held, the run starts on a settled cycle at that turn-on. hold_us, the
# time by which the holds should have gone, only sets the first progress line.
proc loopdeck::start {root core code idle folder name vout comp stop_us saves vectors {more ""} {options {}}} {
    return [spicerun::start $folder $name [run_body $root $core $code $idle $folder $name $vout $comp $stop_us \
                                               $saves $vectors $more $options]]
}

# The deck body of a run that start begins
proc loopdeck::run_body {root core code idle folder name vout comp stop_us saves vectors {more ""} {options {}}} {
    set cz [expr {[dict exists $options cz] ? [dict get $options cz] : $comp}]
    set output [expr {[dict exists $options output] ? [dict get $options output] : "il0=0.3"}]
    set hold [expr {[dict exists $options hold] ? [dict get $options hold] : 0}]
    if {![string is integer -strict $hold] || $hold < 0} {
        error "loop: the count of held turn-ons is no count: $hold"
    }
    set run [list "tran 5n ${stop_us}u uic"]
    set holds [ss_hold]
    if {$hold == 0} {
        if {"v(hs_on)" ni $saves} {
            lappend saves v(hs_on)
        }
        set run [list "stop when v(hs_on) > 0.9" [lindex $run 0] "alter rss_hold = 1e12" "delete all" \
                     {*}[spicerun::onward [expr {$stop_us * 1e-6}] 0]]
    } else {
        # The breakpoints on hs_on read it from the saved vectors
        if {"v(hs_on)" ni $saves} {
            lappend saves v(hs_on)
        }
        lappend holds [format "vout_hold out_hold 0 %.6f" $vout] "rout_hold out_hold out 10m" \
                       [format "vcomp_hold comp_hold 0 %.6f" $comp] "rcomp_hold comp_hold comp 10k"
        set run [list "stop when v(hs_on) > 0.9" [lindex $run 0]]
        for {set count 1} {$count < $hold} {incr count} {
            lappend run "delete all" "stop when v(hs_on) < 0.9" "resume" "delete all" "stop when v(hs_on) > 0.9" "resume"
        }
        set hold_us [expr {[dict exists $options hold_us] ? [dict get $options hold_us] : 0}]
        lappend run "alter rout_hold = 1e12" "alter rcomp_hold = 1e12" "alter rss_hold = 1e12" "delete all" \
            "let opened = time\[length(time) - 1\] * 1e6" "echo \"loop: holds opened at \$&opened us\"" \
            {*}[spicerun::onward [expr {$stop_us * 1e-6}] [expr {$hold_us * 1e-6}]]
    }
    set commands [join [list \
        {*}$holds \
        ".include \"$idle\"" \
        ".options method=gear" \
        [string trimright [format ".ic v(out)=$vout v(xout.cesr)=0 v(comp)=$comp v(xdut.xea.nz)=$cz v(ss)=%.3f $more" \
                               $loopdeck::ss_preset]] \
        ".control" \
        $loopdeck::trtol \
        "save $saves" \
        {*}$run \
        "wrdata [file join $folder $name.txt] $vectors" \
        ".endc"] \n]
    return [circuit $root $core $code {pwl(0 0 2n {vdd18})} {{vdd}} $commands $output $options]
}
