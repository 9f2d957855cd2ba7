# Loop-breaking netlist copy cases

source [file join $root scripts loopbreak.tcl]
set leaf [read [set handle [open [file join $root tests cases loop_leaf.spice]]]][close $handle]

# Move the two gates on D2, and nothing else
case loopbreak_moves_gates_only {
    set copy [loopbreak::copy $leaf leaf leaf_open D2 G3]
    expr {[regexp -line {^\.subckt leaf_open VIN GND A D2$} $copy]
          && [regexp -line {^XM3 R3T G3 A VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=24 nf=1 ad=1} $copy]
          && [regexp -line {^X7 out G3 GND GND } $copy]
          && [regexp -line {^XMN2 D2 NB GND GND } $copy]
          && [regexp -line {^XCC D2 VIN } $copy]
          && [regexp -line {^Vloop G3 D2 0$} $copy]
          && ![regexp {R1 A B} $copy]}
}
case loopbreak_other_net {
    set copy [loopbreak::copy $leaf leaf leaf_open NB G9]
    expr {[regexp -line {^XMN2 D2 G9 GND GND } $copy] && [regexp -line {^XM3 R3T D2 A } $copy]}
}
case_fails loopbreak_no_cell {loopbreak::copy $leaf nothing nothing_open D2 G3} {no subcircuit}
case_fails loopbreak_no_gate_on_net {loopbreak::copy $leaf leaf leaf_open R3T G3} {no MOSFET gate}
case_fails loopbreak_probe_exists {loopbreak::copy $leaf leaf leaf_open D2 NB} {already exists}
case_fails loopbreak_probe_is_port {loopbreak::copy $leaf leaf leaf_open D2 A} {is a port}
case_fails loopbreak_unterminated {
    loopbreak::copy [string map {.ends {}} $leaf] leaf leaf_open D2 G3
} {no .ends}
case_fails loopbreak_empty {loopbreak::copy "" leaf leaf_open D2 G3} {no subcircuit}
