{% import '_control.j2' as ctl %}
* {{ cell.name }}: chain deck (guardbandwatch)
* Chains of the cell, each on one arc state (side inputs of every copy tied to the levels
* that sensitise it), each stage driving the next plus
* (fanout - 1) copies of the cell; the last stage drives `fanout` copies and load_f.
* All chains share one input ramp; one ngspice process loops over the conditions.
* Measured per stage i: delay from the chain input (input_threshold_pct) to the stage
* output (output_threshold_pct), the stage output transition (slew thresholds / derate),
* and the charge the input source delivers (one cell input: the pin capacitance x vdd), by a
* charge integrator: `meas INTEG` trapezoid-sums the saved samples and read 1.295 fF for
* 1.391 fF on the 0.40 V ranging chain (1.67 ns edge, max step tstop/4000).

{{ ctl.models_and_supplies(kit, corner, cell, options, points[0].vdd_v) }}
Vin in vgnd PULSE(0 0 1e9 1 1 1 1e10)
{% for ch in chains %}
{% set c = loop.index0 %}
* chain {{ c }} "{{ ch.name }}": arc {{ arcs[c].name }}, {{ arcs[c].timing_sense }}; {{ ch.stages }} stages, fanout {{ ch.fanout }}, load {{ ch.load_f }} F
Vq{{ c }} in n{{ c }}_0 0
* charge into the chain: a CCCS copies i(Vq{{ c }}) into a 1 F capacitor, so v(qin{{ c }}) = integral
* of i dt, integrated by the simulator at its own steps (Rqin: DC path only, tau 1e15 s)
Fqin{{ c }} 0 qin{{ c }} Vq{{ c }} 1
Cqin{{ c }} qin{{ c }} 0 1
Rqin{{ c }} qin{{ c }} 0 1e15
{# stage_nets[c][s - 1]: port -> net of stage s ('stage') and of its fanout load ('load', standing
   for 'copies' copies: fanout - 1 beside stage s + 1, fanout after the last stage) #}
{% for st in stage_nets[c] %}
{% set s = loop.index %}
Xs{{ c }}_{{ s }} {% for p in cell.ports %}{{ st.stage[p] }} {% endfor %}{{ cell.name }}
{% if st.copies > 0 %}
* fanout load of stage {{ s }}: {{ st.copies }} identical copies, each input on n{{ c }}_{{ s }} and each
* output unloaded, draw {{ st.copies }} x the input current of one: one copy behind a 0 V sense
* source, and a CCCS drawing the other {{ st.copies - 1 }} x its current (exact for identical copies;
* 16 copies of and4_1 per stage made the 0.40 V ranging deck 2100 transistors)
Vld{{ c }}_{{ s }} n{{ c }}_{{ s }} ld{{ c }}_{{ s }} 0
Xd{{ c }}_{{ s }} {% for p in cell.ports %}{{ st.load[p] }} {% endfor %}{{ cell.name }}
{% if st.copies > 1 %}
Fld{{ c }}_{{ s }} n{{ c }}_{{ s }} 0 Vld{{ c }}_{{ s }} {{ st.copies - 1 }}
{% endif %}
{% endif %}
{% endfor %}
Cl{{ c }} n{{ c }}_{{ ch.stages }} vgnd {{ ch.load_f if ch.load_f > 0 else 1e-21 }}
{% endfor %}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
setplot new
set resplot = $curplot
{{ ctl.point_columns(points, ('cond', 'vdd_v', 'temp_c', 'trise_full_s', 'tfall_full_s')) }}
{% for name in quantities %}
let {{ name }} = unitvec({{ points | length + 1 }}) * {{ unmeasured }}
{% endfor %}
let k = 0
while k < {{ points | length }}
  let vdd = vdd_v[k]
  let trf = trise_full_s[k]
  let tff = tfall_full_s[k]
  let tc = temp_c[k]
  set vdd = "$&vdd"
  set tc = "$&tc"
  set trf = "$&trf"
  set tff = "$&tff"
  let pw = 4*(trf + tff)
{{ ctl.thresholds(pct) }}
  alter vvpwr $vdd
  option temp = $tc
{{ ctl.settled_tran('vin', settle_nodes, settle_frac, max_settle_tries, steps_per_run, search_steps, unmeasured, level_frac) }}
  if settled = 1
    setplot $tranplot
{% for ch in chains %}
{% set c = loop.index0 %}
    meas tran q{{ c }}_0 FIND v(qin{{ c }}) AT=$td
    meas tran q{{ c }}_1 FIND v(qin{{ c }}) AT=$t_rise_end
    meas tran q{{ c }}_2 FIND v(qin{{ c }}) AT=$t_end
{% for s in range(1, ch.stages + 1) %}
{% for in_edge in ('rise', 'fall') %}
{% set oe = out_edge[(ch.name, s, in_edge)] %}
    meas tran d{{ c }}_{{ s }}_{{ in_edge }} TRIG v(in) VAL=$v_in_{{ in_edge }} {{ in_edge | upper }}=1 TARG v(n{{ c }}_{{ s }}) VAL=$v_out_{{ oe }} {{ oe | upper }}=1
    meas tran lo{{ c }}_{{ s }}_{{ in_edge }} WHEN v(n{{ c }}_{{ s }})=$v_lo_{{ oe }} {{ oe | upper }}=1
    meas tran hi{{ c }}_{{ s }}_{{ in_edge }} WHEN v(n{{ c }}_{{ s }})=$v_hi_{{ oe }} {{ oe | upper }}=1
{% endfor %}
{% endfor %}
{% endfor %}
    setplot $resplot
{% for ch in chains %}
{% set c = loop.index0 %}
    let c{{ c }}_qin_rise[k] = {$tranplot}.q{{ c }}_1 - {$tranplot}.q{{ c }}_0
    let c{{ c }}_qin_fall[k] = {$tranplot}.q{{ c }}_2 - {$tranplot}.q{{ c }}_1
{% for s in range(1, ch.stages + 1) %}
{% for in_edge in ('rise', 'fall') %}
    let c{{ c }}_s{{ s }}_delay_in_{{ in_edge }}[k] = {$tranplot}.d{{ c }}_{{ s }}_{{ in_edge }}
    let c{{ c }}_s{{ s }}_transition_in_{{ in_edge }}[k] = abs({$tranplot}.hi{{ c }}_{{ s }}_{{ in_edge }} - {$tranplot}.lo{{ c }}_{{ s }}_{{ in_edge }})/{{ derate }}
{% endfor %}
{% endfor %}
{% endfor %}
    destroy $tranplot
  end
  let k = k + 1
end
wrdata {{ results_file }} point cond vdd_v temp_c {% for name in quantities %}{{ name }} {% endfor %}

.endc
.end
