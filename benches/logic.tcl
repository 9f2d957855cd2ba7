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

# Start the model's converter away from regulation, as a wrong start would
# COMP and Cz start at 1.5 V with VOUT 3% low, as the loop bench's high recovery start does.
set model_arguments [list +params=[file join $benches logic_model_params.txt] \
    +out=[file join $folder logic_model.txt] +check_us=50 +stop_us=60 +sample_ns=10 \
    +load_ohm=6 +step_us=0 +step_load_ohm=6 +step_edge_ns=100 +inject_hz=0 +inject_v=0 +inject_us=0 \
    +il0=0.3 +vout0=1.746 +comp0=1.5 +cz0=1.5]

# Compile and run each bench, then read its count
set figures {failures 0 unknown_outputs 0}
foreach {name sources arguments figure} [list \
    logic_tb [list logic_tb.sv logic_stimulus.sv logic_checker.sv] {} failures \
    logic_model_tb [list logic_model_tb.sv logic_checker.sv ../model/diopcm_model.sv] $model_arguments failures \
    logic_reset_tb [list logic_reset_tb.sv] {} unknown_outputs] {
    puts "logic: compile $name"
    set image [file join $folder $name.vvp]
    file delete $image
    set files {}
    foreach source $sources {
        lappend files [file join $benches $source]
    }
    simlog::run iverilog -g2012 -o $image {*}$files $rtl

    puts "logic: run $name"
    set log [simlog::run vvp -n $image {*}$arguments]
    set handle [open [file join $folder $name.log] w]
    puts $handle $log
    close $handle
    puts [simlog::narrative $log [list $figure]]
    dict incr figures $figure [simlog::count $log $figure]
}

foreach {figure value} $figures {
    puts "$figure = $value"
}
