{% import '_independent.j2' as ind %}
* {{ cell.name }}: {{ stages }} copies in series on {{ related_pin }} -> {{ pin }}, each output loaded by
* {{ fanout }} inputs of the cell (the next stage and {{ fanout - 1 }} more; {{ fanout }} after the last stage):
* fanout {{ fanout }} (guardbandwatch.independent). Input: from the DC state at 0 V a linear ramp to
* vdd at t_rise, held, back to 0 V at t_fall, held. Each stage's output transition is measured
* between the slew thresholds (/ derate in Python); the stages converge towards the transition
* of a cell driven by a like cell, each at fanout {{ fanout }}.
* Settled: the last output within 0.1 % of vdd of its DC level at the input's level.
* Thresholds (V): {% for k, v in volts.items() %}{{ k }} {{ '%.6g' % v }} {% endfor %}


{{ ind.header(kit, corner, cell.netlist, options, vdd_v, temp_c) }}
Vin n0 vgnd PWL(0 0 {{ '%.12g' % t_rise }} 0 {{ '%.12g' % (t_rise + ramp_s) }} {{ vdd_v }} {{ '%.12g' % t_fall }} {{ vdd_v }} {{ '%.12g' % (t_fall + ramp_s) }} 0)
{% for inst in instances %}
X{{ inst.name }} {% for p in cell.ports %}{{ inst.nets[p] }} {% endfor %}{{ cell.name }}
{% endfor %}

.control
set num_threads=1
tran {{ '%.9g' % tmax }} {{ '%.12g' % tstop }} 0 {{ '%.9g' % tmax }}
set tranplot = $curplot
{% for s in range(1, stages + 1) %}
{% for in_edge in ('rise', 'fall') %}
{% set oe = out_edge[s][in_edge] %}
meas tran t{{ s }}_{{ in_edge }} TRIG v(n{{ s }}) VAL={{ '%.9g' % volts['first_' + oe] }} {{ oe | upper }}=1 TARG v(n{{ s }}) VAL={{ '%.9g' % volts['second_' + oe] }} {{ oe | upper }}=1
{% endfor %}
{% endfor %}
meas tran out_after_rise FIND v(n{{ stages }}) AT={{ '%.12g' % t_fall }}
meas tran out_after_fall FIND v(n{{ stages }}) AT={{ '%.12g' % t_end }}
{{ ind.dc_levels('Vin', 'n0', 'n%d' % stages, vdd_v) }}
{{ ind.results(names, results_file, unmeasured) }}
.endc
.end
