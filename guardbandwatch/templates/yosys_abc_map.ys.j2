# Yosys: technology mapping with abc -liberty (rendered by guardbandwatch.signoff.yosys_abc_map).
# Run: yosys -q -l <log> -s <this file> with TERM set and a short TMPDIR.
# ABC script ({{ abc_script }}): Yosys' default one for -liberty without its two sequential
# steps, scorr and dretime, which on a combinational design do nothing but print
# "Warning: The network is combinational", and with the area mapper amap for &dch -f; &nf:
# &nf ends in "ABC failed with status B" on a library without a buffer (an extracted one: no
# buffer has a kit layout), amap maps it (and warns). print_lib first logs the library as ABC
# reads it (its cells, areas and delay estimates: Yosys' cached Liberty-to-SCL conversion prints
# nothing).
read_liberty -lib {{ lib }}
read_verilog {{ design }}
synth -top gbw_top -flatten -noabc
abc -liberty {{ lib }} -script {{ abc_script }}
opt_clean -purge
{% if buffer %}
# ABC maps no wire to a buffer: the buffered output's direct connection gets {{ buffer[0] }}.
insbuf -buf {{ buffer[0] }} {{ buffer[1] }} {{ buffer[2] }}
{% endif %}
opt_clean
select -assert-none t:$*
tee -q -o {{ stat_json }} stat -json
write_verilog -noattr {{ mapped }}
log GBW_YOSYS_DONE
