{% import '_independent.j2' as ind %}
* {{ cell.name }}: {{ edge }}-only charge of input {{ pin }} (guardbandwatch.independent)
* From the DC state with {{ pin }} at {{ v_start }} V: one linear ramp to {{ v_end }} V over
* {{ '%.6g' % (t1 - t0) }} s at t0, then held {{ '%.6g' % (t_end - t1) }} s until the output
* settles. Charge = v(qin) at t_end - v(qin) at t0 (integrator below); {{ edge }}_capacitance =
* |charge| / vdd. Settled: v(out) at t_end within 0.1 % of vdd of its DC level with the input at
* {{ v_end }} V.

{{ ind.header(kit, corner, cell.netlist, options, vdd_v, temp_c) }}
Vin in vgnd PWL(0 {{ v_start }} {{ '%.12g' % t0 }} {{ v_start }} {{ '%.12g' % t1 }} {{ v_end }})
{{ ind.integrator('qin', 'Vin') }}
Xdut {% for p in cell.ports %}{{ nets[p] }} {% endfor %}{{ cell.name }}
Cload out vgnd {{ '%.9g' % load_f }}

.control
set num_threads=1
tran {{ '%.9g' % tmax }} {{ '%.12g' % tstop }} 0 {{ '%.9g' % tmax }}
set tranplot = $curplot
meas tran q_start FIND v(qin) AT={{ '%.12g' % t0 }}
meas tran q_end FIND v(qin) AT={{ '%.12g' % t_end }}
meas tran out_end FIND v(out) AT={{ '%.12g' % t_end }}
{{ ind.dc_levels('Vin', 'in', 'out', vdd_v) }}
{{ ind.results(names, results_file, unmeasured) }}
.endc
.end
