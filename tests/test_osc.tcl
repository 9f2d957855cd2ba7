# Oscillator trim step on transistors

source [file join $root scripts trim.tcl]

# Write a typical-corner header the way signoff does, and the two cells' netlist
proc osc_inputs {folder} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    foreach name {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice
        continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice
        continuous/models_resistors.spice continuous/models_capacitors.spice
        corners/tt.spice corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice
    } {
        lappend lines ".include [file join $kit $name]"
    }
    lappend lines ".temp 27" ".param vdd=5.0" ".param vdd18=1.8"
    set header [scratch osc/header.spice [join $lines \n]\n]

    set text ""
    foreach cell {osc bias} {
        set path [file join $::root build xschem $cell.spice]
        if {![file exists $path]} {
            error "no netlist $path; run make build first"
        }
        append text [read [set handle [open $path]]][close $handle] \n
    }
    set netlist [scratch osc/cells.spice $text]
    return [list $header $netlist]
}

file mkdir [file join $::scratch osc]
set saved [array get env SIGNOFF_*]
case trim_step_raises_frequency {
    lassign [osc_inputs [file join $::scratch osc]] env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
    set env(SIGNOFF_DIR) [file join $::scratch osc]
    set low [trim::frequency $env(SIGNOFF_DIR) 7]
    set high [trim::frequency $env(SIGNOFF_DIR) 8]
    puts [format "  code 7 gives %.4f MHz, code 8 gives %.4f MHz" $low $high]

    # One step adds one unit to 23, so about 4.3%
    set ratio [expr {$high / $low}]
    expr {$ratio > 1.02 && $ratio < 1.07}
}
array unset env SIGNOFF_*
array set env $saved
