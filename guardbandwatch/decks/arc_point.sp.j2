{% import '_independent.j2' as ind %}
* {{ cell.name }}: arc {{ related_pin }} -> {{ pin }} ({{ timing_sense }}) at one point, slew
* {{ '%.6g' % slew_s }} s, load {{ '%.6g' % load_f }} F (guardbandwatch.independent); side inputs {{ side }}
* Input: from the DC state at 0 V, a linear ramp to vdd at t_rise (0-100 % in {{ '%.6g' % ramp_rise_s }} s
* = slew x slew_derate_from_library / (upper - lower slew threshold)), held, a ramp back to 0 V at
* t_fall ({{ '%.6g' % ramp_fall_s }} s), held. Delays: input at input_threshold_pct_* to output at
* output_threshold_pct_*; transition times between the slew thresholds (/ derate in Python).
* Settled: each output level within 0.1 % of vdd of its DC operating point at that input level.
* Thresholds (V): {% for k, v in volts.items() %}{{ k }} {{ '%.6g' % v }} {% endfor %}


{{ ind.header(kit, corner, cell.netlist, options, vdd_v, temp_c) }}
Vin in vgnd PWL(0 0 {{ '%.12g' % t_rise }} 0 {{ '%.12g' % (t_rise + ramp_rise_s) }} {{ vdd_v }} {{ '%.12g' % t_fall }} {{ vdd_v }} {{ '%.12g' % (t_fall + ramp_fall_s) }} 0)
Xdut {% for p in cell.ports %}{{ nets[p] }} {% endfor %}{{ cell.name }}
Cload out vgnd {{ '%.9g' % load_f }}

.control
set num_threads=1
tran {{ '%.9g' % tmax }} {{ '%.12g' % tstop }} 0 {{ '%.9g' % tmax }}
set tranplot = $curplot
* input rises: the output {{ after_rise }}s
meas tran d_in_rise TRIG v(in) VAL={{ '%.9g' % volts.in_rise }} RISE=1 TARG v(out) VAL={{ '%.9g' % volts['out_' + after_rise] }} {{ after_rise | upper }}=1
meas tran t_in_rise TRIG v(out) VAL={{ '%.9g' % volts['first_' + after_rise] }} {{ after_rise | upper }}=1 TARG v(out) VAL={{ '%.9g' % volts['second_' + after_rise] }} {{ after_rise | upper }}=1
meas tran out_after_rise FIND v(out) AT={{ '%.12g' % t_fall }}
* input falls: the output {{ after_fall }}s
meas tran d_in_fall TRIG v(in) VAL={{ '%.9g' % volts.in_fall }} FALL=1 TARG v(out) VAL={{ '%.9g' % volts['out_' + after_fall] }} {{ after_fall | upper }}=1
meas tran t_in_fall TRIG v(out) VAL={{ '%.9g' % volts['first_' + after_fall] }} {{ after_fall | upper }}=1 TARG v(out) VAL={{ '%.9g' % volts['second_' + after_fall] }} {{ after_fall | upper }}=1
meas tran out_after_fall FIND v(out) AT={{ '%.12g' % t_end }}
{{ ind.dc_levels('Vin', 'in', 'out', vdd_v) }}
{{ ind.results(names, results_file, unmeasured) }}
.endc
.end
