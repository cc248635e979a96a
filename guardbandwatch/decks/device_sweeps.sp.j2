* {{ model }}, corner {{ corner }}: DC sweeps of every distinct device (model, W, L) of the cells
* (guardbandwatch.devices). Each device on its own drain and bulk sources, all on one gate node
* and one drain node driven by ideal sources, so one DC sweep measures every device at once:
*   i(Vd_k): the drain current; i(Vb_k): the bulk current, the junction/GIDL leakage (bulk at source).
{% if sign < 0 %}
* PMOS: source and bulk at 0 V, gate and drain negative; the sweeps below are the magnitudes
* times -1, and the bench reports magnitudes.
{% endif %}
{% for d in devices %}
*   {{ loop.index0 }}: {{ d.name }} ({{ d.used_by | join(', ') }})
{% endfor %}

.lib {{ kit.models_lib }} {{ corner }}
{% if options %}
.options {% for k, v in options.items() %}{{ k }}={{ v }} {% endfor %}

{% endif %}
.temp {{ '%.9g' % sweeps[0].temp_c }}
Vg g 0 0
Vd d 0 0
{% for d in devices %}
Vd_{{ loop.index0 }} d d_{{ loop.index0 }} 0
Vb_{{ loop.index0 }} b_{{ loop.index0 }} 0 0
X{{ loop.index0 }} d_{{ loop.index0 }} g 0 b_{{ loop.index0 }} {{ model }} w={{ d.w_um }} l={{ d.l_um }}
{% endfor %}

.control
set num_threads=1
* one table per sweep, appended in the order below: the swept voltage, then per device its
* drain and bulk currents (wr_vecnames: every table starts with its column names)
set wr_vecnames
set wr_singlescale
set appendwrite
{% for s in sweeps %}
* sweep {{ loop.index0 }}: {{ s.kind }} at {{ '%.9g' % s.temp_c }} C, {{ 'Vds' if s.kind == 'id_vg' else 'Vgs' }} = {{ '%.9g' % s.bias_v }} V
option temp={{ '%.9g' % s.temp_c }}
{% if s.kind == 'id_vg' %}
alter Vd dc={{ '%.9g' % (sign * s.bias_v) }}
dc Vg {{ '%.9g' % (sign * s.start_v) }} {{ '%.9g' % (sign * s.stop_v) }} {{ '%.9g' % (sign * s.step_v) }}
{% else %}
alter Vg dc={{ '%.9g' % (sign * s.bias_v) }}
dc Vd {{ '%.9g' % (sign * s.start_v) }} {{ '%.9g' % (sign * s.stop_v) }} {{ '%.9g' % (sign * s.step_v) }}
{% endif %}
wrdata {{ results_file }} {% for k in s.devices %}i(Vd_{{ k }}) i(Vb_{{ k }}) {% endfor %}

{% endfor %}
.endc
.end
