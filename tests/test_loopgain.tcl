# Loop breaking and margin cases

source [file join $root scripts loopgain.tcl]

# Build a small netlist with the oscillator's reference loop, in schematic and extracted forms
set schematic {* cells
.subckt other A B
XM1 A FB B B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1
.ends
.subckt osc VIN GND REF OUT
XMOA OA REF TO VIN sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1
+ ad=1 as=1 pd=1 ps=1
XMOB GVI FB TO VIN sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1
+ ad=1 as=1 pd=1 ps=1
XMVI OUT GVI FB GND sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=1 ad=1 as=1 pd=1 ps=1
XRREF GND FB GND sky130_fd_pr__res_high_po_0p69 L=162 mult=1 m=1
CWG GVI GND 5f m=1
.ends
}
set extracted {* extracted
.subckt osc VIN GND REF OUT
X0 GVI fb TO VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=5 l=2
X1 TO REF OA VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=10 l=2
X2 TO fb GVI VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=5 l=2
X3 OUT GVI fb GND sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=40 l=1
C0 fb GND 1.2f
.ends
}

# Copy the loop open at the amplifier's gate
case cut_moves_only_the_gate {
    lassign [loopgain::cut $schematic osc osc_open FB FB_GATE] copy moved
    set lines [split $copy \n]
    expr {$moved == 1
          && [lindex $lines 0] eq ".subckt osc_open VIN GND REF OUT FB FB_GATE"
          && [lsearch -glob $lines "XMOB GVI FB_GATE TO VIN *"] >= 0
          && [lsearch -glob $lines "XMVI OUT GVI FB GND *"] >= 0
          && [lsearch -glob $lines "XRREF GND FB GND *"] >= 0
          && [lsearch -glob $lines "XMOA OA REF TO VIN *ad=1*"] >= 0
          && [lindex $lines end] eq ".ends"}
}
case cut_leaves_other_subcircuits {
    lassign [loopgain::cut $schematic osc osc_open FB FB_GATE] copy
    expr {[string first "XM1" $copy] < 0 && [string first ".subckt other" $copy] < 0}
}
case cut_finds_renumbered_fingers {
    # Extracted devices have other names and split fingers, and SPICE ignores case
    lassign [loopgain::cut $extracted osc osc_open FB FB_GATE] copy moved
    set lines [split $copy \n]
    expr {$moved == 2
          && [lsearch -glob $lines "X0 GVI FB_GATE TO VIN *"] >= 0
          && [lsearch -glob $lines "X2 TO FB_GATE GVI VIN *"] >= 0
          && [lsearch -glob $lines "X3 OUT GVI fb GND *"] >= 0
          && [lsearch -exact $lines "C0 fb GND 1.2f"] >= 0}
}
case_fails cut_missing_subcircuit {loopgain::cut $schematic bias bias_open FB FB_GATE} {no subcircuit bias}
case_fails cut_missing_ends {
    loopgain::cut [string range $schematic 0 end-6] osc osc_open FB FB_GATE
} {no .ends}
case_fails cut_net_on_no_gate {loopgain::cut $schematic osc osc_open GVIX FB_GATE} {no MOSFET gate}
case_fails cut_gate_net_taken {loopgain::cut $schematic osc osc_open FB TO} {already exists}
case_fails cut_net_is_a_port {loopgain::cut $schematic osc osc_open REF FB_GATE} {already a port}

# Judge the sign and the margin
case margin_plain {near [loopgain::margin 38.2 -0.2 -110.5] 69.5}
case margin_low_phase_wrapped {near [loopgain::margin 38.2 359.8 249.5] 69.5}
case margin_small_is_small {near [loopgain::margin 20 0 -170] 10}
case_fails margin_wrong_sign {loopgain::margin 38.2 179.8 69.5} {wrong sign}
case_fails margin_wrong_sign_negative {loopgain::margin 38.2 -180.1 -290} {wrong sign}
case_fails margin_no_gain {loopgain::margin -3 0 -20} {no crossover}
case_fails margin_garbled {loopgain::margin 38.2 x -110} {no number}
case_fails margin_nan {loopgain::margin 38.2 nan -110} {no number}

# Write the injections at the opened net and read a run's log
case tian_names_net_and_band {
    set lines [loopgain::tian x 10 1g]
    expr {[string match "*ac1.ix*v(x)-ac1.vx*" $lines] && [string match "*ac dec 40 10 1g*" $lines]
          && [string match "*find gain_db at=10\n*" $lines] && ![regexp {@(NET|LOW|HIGH)@} $lines]}
}
set tian_log "low_gain_db = 38.2\nlow_phase = -0.2\ncrossover_hz = 1.846e+05\ncrossover_phase = -110.5\n"
case judge_known {
    lassign [loopgain::judge $tian_log] margin crossover low_gain low_phase
    expr {[near $margin 69.5] && [near $crossover 1.846e5] && [near $low_gain 38.2] && [near $low_phase -0.2]}
}
case_fails judge_wrong_sign {loopgain::judge [string map {"low_phase = -0.2" "low_phase = 179.8"} $tian_log]} {wrong sign}
case_fails judge_missing_crossover {loopgain::judge [string map {"crossover_hz = 1.846e+05\n" ""} $tian_log]} {no value crossover_hz}
case_fails judge_garbled {loopgain::judge [string map {"= -110.5" "= x"} $tian_log]} {not a number}
