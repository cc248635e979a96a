# Yosys: map {{ n }} inverters onto {{ cell }} without abc (rendered by guardbandwatch.signoff).
# Run: yosys -q -l <log> -s <this file>. Any failing command or assert exits non-zero.
read_liberty -lib {{ lib }}
read_verilog {{ design }}
synth -top gbw_top -flatten -noabc
techmap -map {{ techmap }}
opt_clean
tee -q -o {{ stat_json }} stat -json
write_verilog -noattr {{ mapped }}
select -assert-none t:$_NOT_ t:$not
log GBW_YOSYS_DONE
