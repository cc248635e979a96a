{% import '_independent.j2' as ind %}
* A timing path of {{ instances | length }} cell instances in series (guardbandwatch.independent),
* {{ input_port }} -> {{ output_port }}:
{% for inst in instances %}
*   {{ inst.name }} {{ inst.cell }} {{ inst.in_pin }}->{{ inst.out_pin }} (n{{ loop.index0 }} -> n{{ loop.index }}), side inputs {{ inst.side }}
{% endfor %}
* Each internal net is loaded by the next stage's input only; the path output by {{ '%.6g' % load_f }} F.
* Input: from the DC state at 0 V, a linear ramp to vdd at t_rise (0-100 % in {{ '%.6g' % ramp_rise_s }} s
* = Liberty slew {{ '%.6g' % slew_s }} s x slew_derate_from_library / (upper - lower slew threshold)),
* held, a ramp back to 0 V at t_fall ({{ '%.6g' % ramp_fall_s }} s), held. Which way the output goes
* is not assumed: its level before each input edge and after it is measured, and the crossing of
* both output thresholds after each input edge; Python takes the one the levels say happened.
* Delay (Python): output at output_threshold_pct_* minus input at input_threshold_pct_*.
* Settled: each output level within 0.1 % of vdd of its DC level at that input level.
* Thresholds (V): {% for k, v in volts.items() %}{{ k }} {{ '%.6g' % v }} {% endfor %}


{{ ind.header_cells(kit, corner, netlists, options, vdd_v, temp_c) }}
Vin n0 vgnd PWL(0 0 {{ '%.12g' % t_rise }} 0 {{ '%.12g' % (t_rise + ramp_rise_s) }} {{ vdd_v }} {{ '%.12g' % t_fall }} {{ vdd_v }} {{ '%.12g' % (t_fall + ramp_fall_s) }} 0)
{% for inst in instances %}
X{{ inst.name }} {% for n in inst.nets %}{{ n }} {% endfor %}{{ inst.cell }}
{% endfor %}
Cload {{ out_net }} vgnd {{ '%.9g' % load_f }}

.control
set num_threads=1
tran {{ '%.9g' % tmax }} {{ '%.12g' % tstop }} 0 {{ '%.9g' % tmax }}
set tranplot = $curplot
* input crossings of its delay thresholds
meas tran t_in_rise WHEN v(n0)={{ '%.9g' % volts.in_rise }} RISE=1
meas tran t_in_fall WHEN v(n0)={{ '%.9g' % volts.in_fall }} FALL=1
* output levels: the DC state, after the rising input has settled, after the falling one
meas tran out_before_rise FIND v({{ out_net }}) AT={{ '%.12g' % t_rise }}
meas tran out_after_rise FIND v({{ out_net }}) AT={{ '%.12g' % t_fall }}
meas tran out_after_fall FIND v({{ out_net }}) AT={{ '%.12g' % t_end }}
* first crossing of each output threshold after each input edge starts (either may be absent)
{% for in_edge, td in (('rise', t_rise), ('fall', t_fall)) %}
meas tran t_out_rise_in_{{ in_edge }} WHEN v({{ out_net }})={{ '%.9g' % volts.out_rise }} RISE=1 TD={{ '%.12g' % td }}
meas tran t_out_fall_in_{{ in_edge }} WHEN v({{ out_net }})={{ '%.9g' % volts.out_fall }} FALL=1 TD={{ '%.12g' % td }}
{% endfor %}
{{ ind.dc_levels('Vin', 'n0', out_net, vdd_v) }}
{{ ind.results(names, results_file, unmeasured) }}
.endc
.end
