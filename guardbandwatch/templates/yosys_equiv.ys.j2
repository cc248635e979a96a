# Yosys: equivalence of a mapped netlist with its RTL (rendered by guardbandwatch.signoff.yosys_equiv).
# Run: yosys -q -l <log> -s <this file>. The Liberty is read without -lib, so each cell is a
# module built from its `function`: the proof is against the Liberty's own logic functions.
# A cell without a function (-ignore_miss_func) stays a blackbox: the select below refuses a
# gate netlist that uses one.
# equiv_status -assert fails (non-zero exit) on any output not proven equal.
read_liberty -ignore_miss_func {{ lib }}
read_verilog {{ gold }}
rename {{ top }} gbw_gold
read_verilog {{ gate }}
rename {{ top }} gbw_gate
hierarchy -check
proc
flatten gbw_gate
select -assert-none gbw_gate/t:gbw_*
equiv_make gbw_gold gbw_gate gbw_equiv
hierarchy -top gbw_equiv
equiv_simple
equiv_induct
equiv_status -assert
log GBW_YOSYS_DONE
