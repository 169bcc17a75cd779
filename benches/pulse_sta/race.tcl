# ------------------------------------------------------------------
# race.tcl    How OpenSTA times a pulsed latch column
# ------------------------------------------------------------------

read_liberty toy.lib
read_verilog column.v
link_design column

create_clock -name clk -period 2.0 [get_ports CLK]
set_input_delay 0.2 -clock clk [get_ports IN]
set_output_delay 0.2 -clock clk [get_ports OUT]

# P as a propagated copy of CLK
set_propagated_clock [all_clocks]
puts "=== propagated CLK: hold of l1/D"
report_checks -path_delay min -to l1/D -format full_clock_expanded
puts "=== propagated CLK: pulse width at l0/P"
report_check_types -min_pulse_width -verbose

# P as a pulse of 0.2 ns after each rising CLK
create_generated_clock -name pulse -source [get_ports CLK] -edges {1 1 3} -edge_shift {0 0.2 0} [get_pins g/P]
set_propagated_clock [all_clocks]
puts "=== generated pulse: hold of l1/D"
report_checks -path_delay min -to l1/D -format full_clock_expanded
puts "=== generated pulse: pulse width at l0/P"
report_check_types -min_pulse_width -verbose
