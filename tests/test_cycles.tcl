# Closed-loop cycle figures

source [file join $root scripts cycles.tcl]

# Build a buck-like record: 1 us cycles, on for duty, current ramps up then down
# peaks gives each cycle's peak, cycle by cycle, repeating.
proc record {cycles duty peaks {vout_slope 0.0} {step 2e-9}} {
    set xs {}
    set clock {}
    set gate {}
    set current {}
    set vout {}
    set comp {}
    set total [expr {int($cycles * 1e-6 / $step)}]
    for {set index 0} {$index <= $total} {incr index} {
        set x [expr {$index * $step}]
        set cycle [expr {int($x / 1e-6)}]
        set phase [expr {$x / 1e-6 - $cycle}]
        set peak [lindex $peaks [expr {$cycle % [llength $peaks]}]]
        lappend xs $x
        lappend clock [expr {$phase < 0.05 ? 1.8 : 0.0}]
        lappend gate [expr {$phase >= 0.02 && $phase < 0.02 + $duty ? 1.8 : 0.0}]
        if {$phase < 0.02} {
            set level [expr {$peak - 0.1}]
        } elseif {$phase < 0.02 + $duty} {
            set level [expr {$peak - 0.1 + 0.1 * ($phase - 0.02) / $duty}]
        } else {
            set level [expr {$peak - 0.1 * ($phase - 0.02 - $duty) / (0.98 - $duty)}]
        }
        lappend current $level
        lappend vout [expr {1.8 + $vout_slope * $x}]
        lappend comp 0.9
    }
    return [list $xs $clock $gate $current $vout $comp]
}

# Check a steady record with a known duty and peak
lassign [record 45 0.4 {0.4}] xs clock gate current vout comp
set steady [cycles::analyse $xs $clock $gate $current $vout $comp 0.9 20]
case cycles_vout {near [dict get $steady vout] 1.8 1e-6}
case cycles_on_time {near [lindex [dict get $steady on_times] 3] 0.4e-6 0.02}
case cycles_peak {near [lindex [dict get $steady peaks] 5] 0.4 0.01}
case cycles_steady_step {expr {[dict get $steady peak_step_pct] < 0.5}}

# Check period-2 peaks in both orders
lassign [record 45 0.4 {0.40 0.44}] xs clock gate current vout comp
set alternating [cycles::analyse $xs $clock $gate $current $vout $comp 0.9 20]
case cycles_period2 {near [dict get $alternating peak_step_pct] [expr {100 * 0.04 / 0.42}] 0.02}
lassign [record 45 0.4 {0.44 0.40}] xs clock gate current vout comp
set swapped [cycles::analyse $xs $clock $gate $current $vout $comp 0.9 20]
case cycles_period2_swapped {near [dict get $swapped peak_step_pct] [expr {100 * 0.04 / 0.42}] 0.02}

# Check that one large step among small ones is the one reported
lassign [record 45 0.4 {0.40 0.40 0.40 0.40 0.40 0.40 0.40 0.40 0.40 0.50}] xs clock gate current vout comp
set single [cycles::analyse $xs $clock $gate $current $vout $comp 0.9 20]
case cycles_largest_step {near [dict get $single peak_step_pct] [expr {100 * 0.10 / 0.41}] 0.03}

# Check that a drifting output shows its drift with its sign
lassign [record 45 0.4 {0.4} 1000.0] xs clock gate current vout comp
set drifting [cycles::analyse $xs $clock $gate $current $vout $comp 0.9 20]
case cycles_drift_sign {near [dict get $drifting vout_drift] 0.01 0.02}

# Check that too short a record fails
lassign [record 10 0.4 {0.4}] xs clock gate current vout comp
case_fails cycles_odd_count {cycles::analyse $xs $clock $gate $current $vout $comp 0.9 7} {even}
case_fails cycles_too_short {cycles::analyse $xs $clock $gate $current $vout $comp 0.9 20} {clock edges}

# Read the current at the switch's turn-on: the valley, not the peak at turn-off
lassign [record 45 0.4 {0.4}] xs clock gate current vout comp
case at_edges_valley {near [cycles::at_edges $xs $gate $current 0.9 10] 0.3 0.01}
case at_edges_vout {near [cycles::at_edges $xs $gate $vout 0.9 10] 1.8 1e-6}

# Take the last edges, in both orders of unequal cycles, and average over the count
lassign [record 45 0.4 {0.40 0.44}] xs clock gate current vout comp
case at_edges_last_low {near [cycles::at_edges $xs $gate $current 0.9 1] 0.30 0.01}
case at_edges_pair_mean {near [cycles::at_edges $xs $gate $current 0.9 2] 0.32 0.01}
lassign [record 45 0.4 {0.44 0.40}] xs clock gate current vout comp
case at_edges_last_high {near [cycles::at_edges $xs $gate $current 0.9 1] 0.34 0.01}

# Refuse too few edges, unequal lists and a garbled value
lassign [record 3 0.4 {0.4}] xs clock gate current vout comp
case_fails at_edges_too_few {cycles::at_edges $xs $gate $current 0.9 10} {rising edges}
case_fails at_edges_unequal {cycles::at_edges $xs $gate [lrange $current 1 end] 0.9 1} {values for}
case_fails at_edges_garbled {cycles::at_edges $xs $gate [lreplace $current 1000 1000 0.3A] 0.9 3} {no number}
