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
