{% import '_independent.j2' as ind %}
* {{ cell.name }}: output levels of {{ instances | length }} arc state(s) at the two input levels
* (guardbandwatch.independent). One instance per state: its related_pin on the swept net `in`,
* its side inputs on the rails of their values, its output on its own net, unloaded. A DC sweep
* of `in` from 0 V to vdd in one step gives each output's operating point with the input low and
* with it high: the output's level before and after each input edge (a DC operating point is what
* a transient settles to), so which edge it makes, found here, not taken from the truth table.
{% for inst in instances %}
*   state {{ loop.index0 }}: {{ inst.related_pin }} -> {{ inst.pin }} on out{{ loop.index0 }}, side inputs {{ inst.side }}
{% endfor %}

{{ ind.header(kit, corner, cell.netlist, options, vdd_v, temp_c) }}
Vin in vgnd 0
{% for inst in instances %}
Xs{{ loop.index0 }} {% for p in cell.ports %}{{ inst.nets[p] }} {% endfor %}{{ cell.name }}
{% endfor %}

.control
set num_threads=1
dc Vin 0 {{ '%.9g' % vdd_v }} {{ '%.9g' % vdd_v }}
set wr_vecnames
set wr_singlescale
wrdata {{ results_file }} v(in){% for inst in instances %} v(out{{ loop.index0 }}){% endfor %}

.endc
.end
