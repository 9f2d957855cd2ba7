# Closed-loop deck writer and its settling measure

source [file join $root scripts loopdeck.tcl]
source [file join $root scripts cycles.tcl]

# Read the model's prediction, and refuse a missing, garbled or unregulated one
set good "code 13\ncomp 1.402200\ncz 1.402150\nvout 1.794000\nil 0.299000\nil_start 0.262000\nduty 0.661000\nvout_on 1.790000\nil_on 0.262000\nil_hold 0.795000\ngap_us 1.150000\nperiod_us 1.003500\n"
case prediction_read {
    set prediction [loopdeck::read_prediction [scratch prediction.txt $good]]
    expr {[dict get $prediction code] == 13 && [near [dict get $prediction comp] 1.4022]
          && [near [dict get $prediction cz] 1.40215]}
}
case_fails prediction_missing_file {loopdeck::read_prediction [file join $::scratch none.txt]} {wrote no prediction}
case_fails prediction_missing_key {
    loopdeck::read_prediction [scratch prediction_short.txt [regsub {cz [^\n]*\n} $good ""]]
} {has no cz}
case_fails prediction_garbled {
    loopdeck::read_prediction [scratch prediction_garbled.txt [regsub {comp 1.402200} $good {comp 1.4V}]]
} {unparsed line}
case_fails prediction_hold_below_turn_on {
    loopdeck::read_prediction [scratch prediction_hold.txt [regsub {il_hold 0.795000} $good {il_hold 0.200000}]]
} {no regulated state}
case_fails prediction_unregulated {
    loopdeck::read_prediction [scratch prediction_low.txt [regsub {vout 1.794000} $good {vout 1.500000}]]
} {no regulated state}

# Insert the sense offset at SNSP with the sign that raises SNSP
case offset_source_sign {
    set text [loopdeck::circuit /root "" 8 0 0 "" il0=0.3 {offset_v 0.004}]
    expr {[regexp -line {^xstage .* sw snsp_tap snsn stage$} $text] && [regexp -line {^voffset snsp snsp_tap 0.004$} $text]}
}
case offset_none_by_default {
    set text [loopdeck::circuit /root "" 8 0 0 ""]
    expr {[regexp -line {^xstage .* sw snsp snsn stage$} $text] && ![string match *voffset* $text]}
}
case supply_disturbance {
    set text [loopdeck::circuit /root "" 8 0 0 "" il0=0.3 {supply {pwl(0 {vdd} 10u {vdd} 11u 4.5)}}]
    regexp -line {^vsup sup 0 pwl\(0 \{vdd\} 10u \{vdd\} 11u 4.5\)$} $text
}
case_fails offset_garbled {loopdeck::circuit /root "" 8 0 0 "" il0=0.3 {offset_v 4mV}} {no number}

# Find when a decaying output meets the drift gates for good
# VOUT = 1.8 + A exp(-t / tau) with a 1 MHz clock. Over a window of 20 cycles
# ending at T the drift is A tau / 10 us exp(-T / tau) (exp(10 us / tau) - 1)^2,
# which meets 5 mV at T = 40.78 us for A = 0.1 V and tau = 10 us, so the first
# window end that passes for good is the clock edge at 41 us.
proc decaying {vout_amplitude comp_amplitude tau} {
    set xs {}
    set clock {}
    set vout {}
    set comp {}
    for {set index 0} {$index <= 8000} {incr index} {
        set t [expr {$index * 10e-9}]
        lappend xs $t
        lappend clock [expr {$t * 1e6 - floor($t * 1e6 + 1e-9) < 0.5 ? 1.0 : 0.0}]
        lappend vout [expr {1.8 + $vout_amplitude * exp(-$t / $tau)}]
        lappend comp [expr {0.9 + $comp_amplitude * exp(-$t / $tau)}]
    }
    return [list $xs $clock $vout $comp]
}
lassign [decaying 0.1 0.0 10e-6] xs clock vout comp
case settled_vout_known {near [cycles::settled_from $xs $clock $vout $comp 0.5 20 0.005 0.02] 41e-6 0.005}
case settled_comp_known {
    lassign [decaying 0.0 0.4 10e-6] xs clock vout comp
    near [cycles::settled_from $xs $clock $vout $comp 0.5 20 0.005 0.02] 41e-6 0.005
}
case settled_slower_later {
    lassign [decaying 0.1 0.0 20e-6] xs clock vout comp
    expr {[cycles::settled_from $xs $clock $vout $comp 0.5 20 0.005 0.02] > 55e-6}
}
case settled_never {
    set ramp [lmap x $xs {expr {1.8 + 1000.0 * $x}}]
    expr {[cycles::settled_from $xs $clock $ramp $comp 0.5 20 0.005 0.02] == -1}
}
case_fails settled_odd_count {cycles::settled_from $xs $clock $vout $comp 0.5 19 0.005 0.02} {must be even}
case_fails settled_short_record {cycles::settled_from $xs $clock $vout $comp 0.5 100 0.005 0.02} {clock edges}

# Hold VOUT and COMP until the given turn-on, then let both go and pace the rest
proc held_body {hold} {
    loopdeck::run_body /root "" 8 idle.ic /run loop_preset 1.79 0.88 24 {v(out)} {v(out)} "" \
        [list hold $hold hold_us 2.1 output il0=0.77]
}
case hold_two_turn_ons {
    set lines [split [held_body 2] \n]
    set tran [lsearch $lines {tran 5n 24u uic}]
    set opened [lsearch $lines {alter rout_hold = 1e12}]
    expr {[lindex $lines [expr {$tran - 1}]] eq "stop when v(hs_on) > 0.9"
          && [llength [lsearch -all $lines {stop when v(hs_on) > 0.9}]] == 2
          && [llength [lsearch -all $lines {stop when v(hs_on) < 0.9}]] == 1
          && $opened > $tran && [lindex $lines [expr {$opened + 1}]] eq "alter rcomp_hold = 1e12"
          && [lindex $lines [expr {$opened + 2}]] eq "alter rss_hold = 1e12"
          && [lsearch $lines {vss_hold ss_hold 0 1.600}] >= 0 && [lsearch $lines {rss_hold ss_hold ss 10k}] >= 0
          && [lsearch $lines {stop when time > 2.4u}] > $opened
          && [lsearch $lines {vout_hold out_hold 0 1.790000}] >= 0 && [lsearch $lines {rout_hold out_hold out 10m}] >= 0
          && [lsearch $lines {vcomp_hold comp_hold 0 0.880000}] >= 0 && [lsearch $lines {save v(out) v(hs_on)}] >= 0}
}
# Without held turn-ons only SS is held, and it goes at the first turn-on
case hold_none_by_default {
    set text [loopdeck::run_body /root "" 8 idle.ic /run loop_low 1.854 0.3 65 {v(out)} {v(out)}]
    set lines [split $text \n]
    set tran [lsearch $lines {tran 5n 65u uic}]
    expr {![string match *vout_hold* $text] && ![string match *comp_hold* $text]
          && [lindex $lines [expr {$tran - 1}]] eq "stop when v(hs_on) > 0.9"
          && [lindex $lines [expr {$tran + 1}]] eq "alter rss_hold = 1e12"
          && [llength [lsearch -all $lines {stop when v(hs_on) > 0.9}]] == 1
          && [lsearch $lines {rss_hold ss_hold ss 10k}] >= 0 && [regexp -line {^\.ic .* v\(ss\)=1\.600$} $text]
          && [regexp {\n\.control\nset xtrtol=7\n} $text]}
}
case_fails hold_garbled {held_body two} {no count}
case_fails hold_negative {held_body -1} {no count}

# Read when the idle state was written, and refuse a state file that does not say
case written_at_read {
    near [loopdeck::written_at [scratch idle_ok.ic "* Intermediate Transient Solution\n* Circuit: * loop_idle\n* Recorded at simulation time: 2.91e-06\n.ic v(out) = 0.003\n"]] 2.91e-6
}
case_fails written_at_missing {loopdeck::written_at [file join $::scratch none.ic]} {no state file}
case_fails written_at_garbled {
    loopdeck::written_at [scratch idle_bad.ic "* Recorded at simulation time: soon\n.ic v(out) = 0.003\n"]
} {does not say}

# Length of a held run: the gap, a period for the second turn-on, the judged cycles and one more
case held_length_tt {near [loopdeck::held_length 1.12 1.0 20] 23.4}
case held_length_slow_corner {near [loopdeck::held_length 1.2 1.087 20] 25.4}
case held_length_compare {near [loopdeck::held_length 1.12 1.0 10] 13.4}
case_fails held_length_garbled {loopdeck::held_length 1.12 1us 20} {positive numbers}
case_fails held_length_zero_period {loopdeck::held_length 1.12 0 20} {positive numbers}

# Hold options: the held turn-ons and the time of the last of them, a period after the first per turn-on
case hold_options_time {
    set options [loopdeck::hold_options 1.12 1.0035]
    expr {[dict get $options hold] == $loopdeck::held_turn_ons
          && [near [dict get $options hold_us] [expr {1.12 + ($loopdeck::held_turn_ons - 1) * 1.0035}]]}
}

# Find the turn-on at which a held run let go and the first judged cycle start
# Cycles start at 0.2 + k us and the gate turns on 0.1 us later from the second cycle on.
proc held_record {cycles} {
    set xs {}
    set gate {}
    set clock {}
    for {set index 0} {$index <= $cycles * 100} {incr index} {
        set x [expr {$index * 1e-8}]
        set phase [expr {fmod($x * 1e6 + 0.8, 1.0)}]
        lappend xs $x
        lappend clock [expr {$phase < 0.5 ? 1.8 : 0.0}]
        lappend gate [expr {$x > 1.0e-6 && $phase >= 0.1 && $phase < 0.45 ? 1.8 : 0.0}]
    }
    return [list $xs $gate $clock]
}
lassign [held_record 25] xs gate clock
case released_turn_on_and_first {
    lassign [loopdeck::released $xs $gate $clock 0.9 20] opened first
    expr {abs($opened - (0.3 + $loopdeck::held_turn_ons) * 1e-6) < 2e-8 && abs($first - 4.2e-6) < 2e-8}
}
case released_gate_not_clock {
    lassign [loopdeck::released $xs $gate $clock 0.9 20] opened
    lassign [loopdeck::released $xs $clock $gate 0.9 20] swapped
    expr {$opened > $swapped}
}
case_fails released_too_short {loopdeck::released $xs $gate $clock 0.9 30} {turn-ons and}
