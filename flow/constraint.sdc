current_design nilecho_ctrl

# VIRTUAL CLOCK
# The pins are static between transmit bursts, so the clock only gives the paths a budget.
set period 10.0
create_clock -name vclk -period $period

set_input_delay  [expr {0.2 * $period}] -clock vclk [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock vclk [all_outputs]

# The benches drive each pin through a kit inverter.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# SWITCH GATE LOADS
# Each load is the gate capacitance that the output drives in cells/nilecho_lna.sp and
# its cells, at 8.3 fF/um2 of gate area (toxe 4.15 nm) and 0.49 fF/um of gate width for
# the two overlaps, plus 10 fF of route. The top level gives az and azb 10 fF of wire,
# and the other outputs get the same.
proc gate_load {area_um2 width_um} {
    expr {(8.3 * $area_um2 + 0.49 * $width_um + 10.0) * 1e-3}
}

set_load [gate_load 5.15 12.84] [get_ports az]
set_load [gate_load 3.97 10.44] [get_ports azb]
set_load [gate_load 2.40 16.00] [get_ports ga]
set_load [gate_load 3.15 21.00] [get_ports gab]
set_load [gate_load 15.00 100.00] [get_ports gb]
set_load [gate_load 14.55 97.00] [get_ports gbb]
set_load [gate_load 14.60 18.42] [get_ports pd]
set_load [gate_load 0.72 2.42] [get_ports pdb]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
