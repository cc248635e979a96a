# Constraints of inv3_path.v at 1.80 V (test input for tests/test_independent.py). Units: the
# sample Liberty's (time_unit "1ns", capacitive_load_unit (1.0, "pf")): time in ns, load in pF.
set_units -time ns -capacitance pF

# Virtual clock, no port: period 10 ns.
create_clock -name vclk -period 10.0
set_input_delay 0.0 -clock vclk [get_ports gbw_in]
set_output_delay 0.0 -clock vclk [get_ports gbw_out]
# Input transition 0.10 ns; output load 5 fF = 0.005 pF.
set_input_transition 0.1 [get_ports gbw_in]
set_load 0.005 [get_ports gbw_out]
