# Stock OpenROAD flow on the PWM logic
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flowreport.tcl]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        error "flow: $name is not set or names no folder"
    }
}
set work [file join $root build flow]
set results [file join $work results sky130hd pwm_logic base]
set logs [file join $work logs sky130hd pwm_logic base]
set reports [file join $work reports sky130hd pwm_logic base]
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

# Run ORFS from synthesis to the final GDS on two threads
# An outer make's job server must not reach ORFS, or it could run steps in parallel.
file delete -force $work
file mkdir $work
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}
set start [clock seconds]
puts "flow: ORFS on pwm_logic for sky130hd, log in [file join $work flow.log]"
set make [list make -f [file join $env(FLOW_HOME) Makefile] -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]
if {[catch {exec {*}$make > [file join $work flow.log] 2>@1} message]} {
    error "flow: ORFS failed: $message (see [file join $work flow.log])"
}
puts "flow: ORFS took [expr {[clock seconds] - $start}] s"
foreach name {6_final.v 6_final.spef 6_final.odb 6_final.gds} {
    if {![file exists [file join $results $name]]} {
        error "flow: ORFS wrote no $name"
    }
}

# Count routing violations in the router's log and its report
set violations [flowreport::route_violations [flowreport::read_file [file join $logs 5_2_route.log]]]
set listed [flowreport::drc_entries [flowreport::read_file [file join $reports 5_route_drc.rpt]]]
if {$listed != $violations} {
    error "flow: the route log counts $violations violations and its DRC report lists $listed"
}

# Time the routed netlist with its parasitics, one corner at a time
set corners [list slow max sky130_fd_sc_hd__ss_100C_1v60.lib fast min sky130_fd_sc_hd__ff_n40C_1v95.lib]
foreach {corner kind lib} $corners {
    set script [file join $work sta_$corner.tcl]
    set handle [open $script w]
    puts $handle [join [list \
        "read_liberty [file join $library $lib]" \
        "read_verilog [file join $results 6_final.v]" \
        "link_design pwm_logic" \
        "read_sdc [file join $root flow constraint.sdc]" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef [file join $results 6_final.spef]" \
        "report_parasitic_annotation -report_unannotated" \
        "report_checks -path_delay $kind -digits 4 -fields {slew cap}" \
        "report_worst_slack -$kind -digits 4"] \n]
    close $handle
    set log [file join $work sta_$corner.log]
    if {[catch {exec sta -no_splash -exit $script > $log 2>@1} message]} {
        error "flow: OpenSTA failed at the $corner corner: $message"
    }
    set text [flowreport::read_file $log]
    flowreport::sta_clean $text
    set loose [flowreport::unannotated $text]
    if {[llength $loose]} {
        error "flow: no parasitics at the $corner corner on $loose"
    }
    set slack($corner) [flowreport::worst_slack $text $kind]
    puts "flow: $corner corner, worst $kind slack $slack($corner) ns (see $log)"
}

if {[info exists env(SIGNOFF_DIR)] && [file isdirectory $env(SIGNOFF_DIR)]} {
    foreach path [list [file join $work sta_slow.log] [file join $work sta_fast.log] \
            [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]] {
        file copy -force $path $env(SIGNOFF_DIR)
    }
}

puts "flow: wall time [expr {[clock seconds] - $start}] s"
puts "route_violations = $violations"
puts "setup_slack_ns = $slack(slow)"
puts "hold_slack_ns = $slack(fast)"
