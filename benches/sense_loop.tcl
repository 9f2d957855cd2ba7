# Sense amplifier local loop gain

set root [pwd]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts loopgain.tcl]
lassign [spicerun::inputs] header netlist folder

# Open the loop at the sink's gate in a copy of the leaf
set text [read [set handle [open $netlist]]][close $handle]
lassign [loopgain::cut $text sense_amp sense_amp_open D2 G3] opened moved
puts "sense_loop: $moved gate(s) moved from D2 to G3"
set body [read [set handle [open [file join $root benches sense_loop_ac.spice]]]][close $handle]

# Run the AC analyses and pass the figures on
set log [spicerun::run $folder sense_loop [join [list $opened $body] \n]]
foreach name {unity_idle_mhz unity_full_mhz phase_margin_deg} {
    puts [format "%s = %.4g" $name [spicerun::value $log $name]]
}
