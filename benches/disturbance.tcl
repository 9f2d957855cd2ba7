# VIN dip during regulation at 300 mA

set root [pwd]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts trim.tcl]
source [file join $root scripts loopdeck.tcl]
source [file join $root scripts loadstep.tcl]
lassign [spicerun::inputs] header netlist folder
fconfigure stdout -buffering line

# Dip VIN by 1 V for 20 us with 1 us edges, through the supply's source resistance
set dip_v 1.0
set fall_us 10
set low_us 20
set edge_us 1
set stop_us [expr {$fall_us + 2 * $edge_us + $low_us + 30}]
set rise_us [expr {$fall_us + $edge_us + $low_us}]
set supply [format "pwl(0 {vdd} %gu {vdd} %gu {vdd-%g} %gu {vdd-%g} %gu {vdd})" $fall_us \
                [expr {$fall_us + $edge_us}] $dip_v $rise_us $dip_v [expr {$rise_us + $edge_us}]]

# Start from the model's settled state, with the trim code it chose, held as the loop bench holds it
set prediction [loopdeck::predict $root $folder]
set code [dict get $prediction code]
set vout [dict get $prediction vout_on]
set core [loopdeck::core $root $folder]
set idle [loopdeck::idle $root $core $code $folder loop_idle il0=0.3 [list comp_hold [dict get $prediction comp]]]
puts [format "disturbance: VIN down by %.1f V at %s us and back at %s us, %s us in all" $dip_v $fall_us $rise_us $stop_us]
set run [loopdeck::start $root $core $code $idle $folder disturbance $vout [dict get $prediction comp] $stop_us \
             {v(out) v(comp) v(vinp) v(xstage.lg) l.xout.lout#branch} \
             {v(out) v(comp) v(vinp) v(xstage.lg) l.xout.lout#branch} \
             [format "v(fb)=%.5f" [expr {$vout * 808.0 / 1800.0}]] \
             [dict merge [dict create cz [dict get $prediction cz] supply $supply \
                              output [format "il0=%.5f" [dict get $prediction il_hold]]] \
                  [loopdeck::hold_options [dict get $prediction gap_us] [dict get $prediction period_us]]]]
spicerun::finish $run

# Report VOUT's excursions during the dip and after it
set record [wave::read [file join $folder disturbance.txt] {vout comp vinp gate current}]
set xs [dict get $record x]
set before [wave::mean $xs [dict get $record vout] [expr {($fall_us - 5) * 1e-6}] [expr {$fall_us * 1e-6}]]
set after [wave::mean $xs [dict get $record vout] [expr {($stop_us - 5) * 1e-6}] [expr {$stop_us * 1e-6}]]
set lowest ""
set highest ""
foreach x $xs y [dict get $record vout] {
    if {$x >= $fall_us * 1e-6} {
        if {$lowest eq "" || $y < $lowest} {
            set lowest $y
        }
        if {$highest eq "" || $y > $highest} {
            set highest $y
        }
    }
}
set lowest_vin [tcl::mathfunc::min {*}[dict get $record vinp]]
puts [format "disturbance: VIN down to %.3f V, VOUT %.4f V before and %.4f V at the end" $lowest_vin $before $after]
puts [format "vout_low_mv = %.2f" [expr {($before - $lowest) * 1e3}]]
puts [format "vout_high_mv = %.2f" [expr {($highest - $before) * 1e3}]]
puts [format "vout_end_v = %.4f" $after]
