# ngspice log checks

source [file join $root scripts spicerun.tcl]

proc log_text {name} {
    global root
    set handle [open [file join $root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Pass a finished run
case clean_log_passes {
    spicerun::check clean log_clean.txt [log_text log_clean.txt]
    expr 1
}

# Fail a run whose logic image is missing
case_fails missing_logic_fails {
    spicerun::check logic log_logic_missing.txt [log_text log_logic_missing.txt]
} {unable to open input file|Unable to open input file}

# Fail a run whose logic has other ports than the netlist
case_fails port_mismatch_fails {
    spicerun::check ports log_port_mismatch.txt [log_text log_port_mismatch.txt]
} {mismatched XSPICE/co-simulator output counts}

# Fail a run stopped by the timestep
case_fails timestep_fails {
    spicerun::check timestep log_timestep.txt [log_text log_timestep.txt]
} {Timestep too small}

# Fail a run that could not read an include file
case_fails include_missing_fails {
    spicerun::check idle log_include_missing.txt [log_text log_include_missing.txt]
} {Error: Could not find include file}

# Fail a run that could not write its state file
case_fails state_unwritten_fails {
    spicerun::check idle log_state_unwritten.txt [log_text log_state_unwritten.txt]
} {No such file or directory}

# Pass a line that only begins with the word's letters
case word_boundary_kept {
    spicerun::check words none "errorless start\nfatalistic note\n"
    expr 1
}

# Name the run and its log in the failure
case_fails failure_names_run_and_log {
    spicerun::check loop_low runs/loop_low.log [log_text log_timestep.txt]
} {^spicerun: loop_low failed: .* \(see runs/loop_low.log\)$}

# Read SPICE numbers with their scales, and refuse others
case seconds_scales {
    expr {[near [spicerun::seconds 75u] 75e-6] && [near [spicerun::seconds 2.2e-6] 2.2e-6]
          && [near [spicerun::seconds 5n] 5e-9] && [near [spicerun::seconds 1meg] 1e6] && [near [spicerun::seconds 3m] 3e-3]}
}
case_fails seconds_garbled {spicerun::seconds u75} {no number}
case_fails seconds_unknown_scale {spicerun::seconds 75x} {unknown scale}

# Take the longest transient of a deck, and none from a DC run
case stop_time_longest {near [spicerun::stop_time "tran 2n 12u\nwrdata a b\n  tran 5n 40u uic\n"] 40e-6}
case stop_time_none {expr {[spicerun::stop_time "dc vfb 0.3 1.3 0.01\n"] == 0}}

# Pace a long transient with breakpoints at each tenth, and leave a short one alone
set paced [spicerun::paced ".control\ntran 5n 40u uic\nwrdata x v(out)\n.endc"]
case paced_marks {
    set lines [split $paced \n]
    expr {[lindex $lines 1] eq "stop when time > 4u" && [lindex $lines 2] eq "tran 5n 40u uic"
          && [llength [lsearch -all $lines resume]] == 9 && [llength [lsearch -all $lines {delete all}]] == 9
          && [lsearch $lines {echo "spicerun: 36 of 40 us"}] > 0 && [lindex $lines end-1] eq "wrdata x v(out)"}
}
case paced_short_kept {
    set body ".control\ntran 5n 4u uic\nwrnodev idle.ic\n.endc"
    expr {[spicerun::paced $body] eq $body}
}

# Leave a transient that the body stops itself, and resume it with marks after from only
case paced_self_stopped_kept {
    set body ".control\nstop when v(hs_on) > 0.9\ntran 5n 40u uic\nalter rhold = 1e12\n.endc"
    expr {[spicerun::paced $body] eq $body}
}
case onward_after_from {
    set lines [spicerun::onward 14e-6 2.5e-6]
    expr {[lindex $lines 0] eq "stop when time > 2.8u" && [lindex $lines 1] eq "resume"
          && [lsearch $lines {echo "spicerun: 1.4 of 14 us"}] < 0 && [lsearch $lines {echo "spicerun: 12.6 of 14 us"}] > 0
          && [llength [lsearch -all $lines resume]] == 9 && [lindex $lines end] eq "resume"}
}
case onward_past_every_mark {expr {[spicerun::onward 14e-6 14e-6] eq "resume"}}

# Read the last time that a paced run echoed
case reached_last {near [spicerun::reached "a\nspicerun: 8 of 40 us\nb\nspicerun: 16 of 40 us\nc"] 16e-6}
case reached_none {expr {[spicerun::reached "Doing analysis at TEMP = 27\n"] == -1}}

# Read the CPU time of a live process, and none of a missing one
case cpu_of_this_process {expr {[spicerun::cpu_seconds [pid]] >= 0 && ![spicerun::exited [pid]]}}
case cpu_of_missing_process {expr {[spicerun::cpu_seconds 999999999] == -1 && [spicerun::exited 999999999]}}
