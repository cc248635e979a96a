# Constraints of the six-cell path (mixed_path.v) at 0.15 V, the lowest supply step whose library holds the six cells (read by guardbandwatch.signoff).
# Units. OpenSTA reads every SDC number in its command units, which are the units of the first
# Liberty read (our writer: time_unit "1ns", capacitive_load_unit (1.0, "pf")); set_units does
# not convert, it only checks them against the Liberty's and warns on a mismatch.
# So: time in ns, capacitance in pF.
set_units -time ns -capacitance pF

# Virtual clock, no port: period 1 s = 1000000000 ns.
create_clock -name vclk -period 1000000000.0
# Input edge at arrival 0, output required at the clock edge.
set_input_delay 0.0 -clock vclk [get_ports gbw_in]
set_output_delay 0.0 -clock vclk [get_ports gbw_out]
# Input transition 3 ms = 3000000 ns (inside the 0.15 V inverter's index, 0.42-27 ms).
set_input_transition 3000000.0 [get_ports gbw_in]
# Output load 5 fF = 0.005 pF.
set_load 0.005 [get_ports gbw_out]

# Side inputs at their non-controlling values. (guardbandwatch.signoff.sta_path also disables
# each side input's arc, set_disable_timing: OpenSTA otherwise takes a stage's output slew as
# the worst over all its arcs, the constant side input's included.)
set_case_analysis 1 [get_ports gbw_nand_b]
set_case_analysis 0 [get_ports gbw_nor_b]
set_case_analysis 1 [get_ports gbw_and_b]
set_case_analysis 1 [get_ports gbw_and_c]
set_case_analysis 1 [get_ports gbw_and_d]
