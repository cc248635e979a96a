{% import '_control.j2' as ctl %}
* {{ cell.name }}: chain deck (guardbandwatch)
* Chains of the cell ({{ arc.related_pin }} -> {{ arc.pin }}), each stage driving the next plus
* (fanout - 1) copies of the cell; the last stage drives `fanout` copies and load_f.
* All chains share one input ramp; one ngspice process loops over the conditions.
* Measured per stage i: delay from the chain input (input_threshold_pct) to the stage
* output (output_threshold_pct), the stage output transition (slew thresholds / derate),
* and the charge the input source delivers (one cell input: the pin capacitance x vdd).

{{ ctl.models_and_supplies(kit, corner, cell, options, points[0].vdd_v) }}
Vin in vgnd PULSE(0 0 1 1p 1p 1 2)
{% for ch in chains %}
{% set c = loop.index0 %}
* chain {{ c }} "{{ ch.name }}": {{ ch.stages }} stages, fanout {{ ch.fanout }}, load {{ ch.load_f }} F
Vq{{ c }} in n{{ c }}_0 0
{% for s in range(1, ch.stages + 1) %}
Xs{{ c }}_{{ s }} {% for p in cell.ports %}{{ net(p, 'n%d_%d' % (c, s - 1), 'n%d_%d' % (c, s), 's%d_%d' % (c, s)) }} {% endfor %}{{ cell.name }}
{% set n_dummy = ch.fanout if s == ch.stages else ch.fanout - 1 %}
{% for d in range(n_dummy) %}
Xd{{ c }}_{{ s }}_{{ d }} {% for p in cell.ports %}{{ net(p, 'n%d_%d' % (c, s), 'nd%d_%d_%d' % (c, s, d), 'd%d_%d_%d' % (c, s, d)) }} {% endfor %}{{ cell.name }}
{% endfor %}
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
{{ ctl.settled_tran('vin', settle_nodes, settle_frac, max_settle_tries, steps_per_run, unmeasured) }}
  if settled = 1
    setplot $tranplot
{% for ch in chains %}
{% set c = loop.index0 %}
    meas tran q{{ c }}_rise INTEG i(vq{{ c }}) FROM=$td TO=$t_in_fall
    meas tran q{{ c }}_fall INTEG i(vq{{ c }}) FROM=$t_in_fall TO=$tstop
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
    let c{{ c }}_qin_rise[k] = {$tranplot}.q{{ c }}_rise
    let c{{ c }}_qin_fall[k] = {$tranplot}.q{{ c }}_fall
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
