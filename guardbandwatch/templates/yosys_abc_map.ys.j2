# Yosys: technology mapping with abc -liberty (rendered by guardbandwatch.signoff).
# Run: yosys -q -l <log> -s <this file> with TERM set and a short TMPDIR.
read_liberty -lib {{ lib }}
read_verilog {{ design }}
synth -top gbw_top -flatten -noabc
abc -liberty {{ lib }}
opt_clean
tee -q -o {{ stat_json }} stat -json
write_verilog -noattr {{ mapped }}
log GBW_YOSYS_DONE
