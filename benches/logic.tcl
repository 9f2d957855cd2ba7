# Logic testbench and reset test in Icarus
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts simlog.tcl]

if {[info exists env(SIGNOFF_DIR)] && [file isdirectory $env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build icarus]
    file mkdir $folder
}
set rtl [file join $root rtl pwm_logic.sv]
set benches [file join $root benches]

# Compile and run each bench, then read its count
set figures {}
foreach {name sources figure} [list \
    logic_tb [list logic_tb.sv logic_stimulus.sv logic_checker.sv] failures \
    logic_reset_tb [list logic_reset_tb.sv] unknown_outputs] {
    puts "logic: compile $name"
    set image [file join $folder $name.vvp]
    file delete $image
    set files {}
    foreach source $sources {
        lappend files [file join $benches $source]
    }
    simlog::run iverilog -g2012 -o $image {*}$files $rtl

    puts "logic: run $name"
    set log [simlog::run vvp -n $image]
    set handle [open [file join $folder $name.log] w]
    puts $handle $log
    close $handle
    puts [simlog::narrative $log [list $figure]]
    lappend figures $figure [simlog::count $log $figure]
}

foreach {figure value} $figures {
    puts "$figure = $value"
}
