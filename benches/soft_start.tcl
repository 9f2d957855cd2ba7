# Soft-start figures
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts softstart.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
puts "soft_start: reading [file join $folder soft_start.dat]"
set figures [softstart::measure [file join $folder soft_start.dat]]

# Log the follower offset at each FB level and the current in each state
foreach level $softstart::follow_levels mean [dict get $figures follow_offsets_mv] {
    puts [format "soft_start: SS - FB at FB = %.2f V is %.2f mV" $level $mean]
}
puts [format "soft_start: VIN current %.3f uA with RUN low, %.3f uA while SS ramps" \
          [dict get $figures vin_current_low_run_ua] [dict get $figures vin_current_high_run_ua]]

foreach name {ss_time_us ss_slope_v_us ss_top_v uv_rise_v uv_fall_v follow_offset_mv dip_follow_mv vin_current_ua} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
