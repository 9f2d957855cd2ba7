# Progress of a signoff sim run

# Print a bench log written after the start, with its bench and corner, once the process has ended
set run [file join $::scratch follow]
file mkdir [file join $run spec loop tt] [file join $run spec osc ss_hot]
set handle [open [file join $run spec loop tt command.log] w]
puts $handle "spicerun: loop_preset, 23.4 us\nloop: start preset met the drift gates"
close $handle
file mtime [file join $run spec loop tt command.log] [expr {[clock seconds] + 60}]
set handle [open [file join $run spec osc ss_hot command.log] w]
puts $handle "an earlier run's line"
close $handle
file mtime [file join $run spec osc ss_hot command.log] [expr {[clock seconds] - 60}]
set printed [exec tclsh [file join $root scripts follow.tcl] $run 999999999]
case follow_prints_new_log {
    expr {[string match "*loop tt: spicerun: loop_preset, 23.4 us*" $printed]
          && [string match "*loop tt: loop: start preset met the drift gates*" $printed]}
}
case follow_skips_old_log {expr {![string match "*earlier run*" $printed]}}

# Refuse a missing process id
case_fails follow_no_process {exec tclsh [file join $root scripts follow.tcl] $run} {give the run folder}
