# Sequencer constraints: tester clock at its fastest, ports at a fifth of the period

current_design sequencer

set period 10.0
set port_delay [expr {0.2 * $period}]

# Clock
# The registers are clocked from the kit's and2b clock gate, and STA carries clk through its B to X arc.
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Ports
set inputs [get_ports {rst_n start test_en pdn cmp}]
set outputs [get_ports {ref_sel strobe det_clear done pass}]
set_input_delay $port_delay -clock clk $inputs
set_output_delay $port_delay -clock clk $outputs

# Clock gate
# pdn is a static control, so it needs no gating hold check against the falling edge at clock_gate/A_N. When it
# changes it also clears every register through the reset synchroniser, so a runt pulse at the gate does no harm.
# The gating setup check and the recovery and removal checks of the synchroniser stay.
set_false_path -hold -from [get_ports pdn] -through [get_pins clock_gate/A_N]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
