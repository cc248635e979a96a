{% import '_control.j2' as ctl %}
* {{ cell.name }}: NLDM transient deck (guardbandwatch)
* One ngspice process; the .control block loops over every arc state (related_pin switching,
* side inputs held at the levels that sensitise it) and every (supply, temperature, input slew,
* output load) point, and writes the measurements with wrdata. One instance of the cell: each
* input has its own source; per arc state the related_pin's source ramps and the side inputs'
* sources hold 0 or vdd, so a state with a `when` is set the same way as one without.
*
* Input: a linear ramp whose full 0-100 % swing is the Liberty slew x slew_derate_from_library
* / (slew_upper - slew_lower), Liberty's definition of a table slew (columns trise_full_s,
* tfall_full_s). Delay: input at input_threshold_pct_* to output at output_threshold_pct_*.
* Transition: output time between slew_lower/upper_threshold_pct_*, / slew_derate_from_library.
* Output edge: the arc state's own timing_sense (from the switch-level truth table): positive
* follows the input edge, negative opposes it; a non_unate pin pair is one state per `when`,
* each unate.
* Pin charge: the related_pin source's charge over each input edge and its plateau, by a charge
* integrator (a CCCS copying i(Vin) into a 1 F capacitor: v(qin) = integral of i dt, integrated
* by the simulator at its own steps). `meas INTEG` trapezoid-sums the saved samples instead:
* 2.178 fF for 2.058 fF (inv_1, 1.80 V, 1 us ramp, 50 ns max step); 0.59 % high in this deck
* at 10 ps / 181 fF.
* A point whose output has not settled within {{ settle_frac * 100 }} % of vdd of its static level after
* {{ max_settle_tries }} runs (plateau x4 each time) stays unmeasured.
* A source held at a level is a PULSE whose corners lie at 1e9 s, beyond any run: near Vmin a run
* lasts seconds, and a 1 ps edge inside one stopped ngspice (timestep too small).

{{ ctl.models_and_supplies(kit, corner, cell, options, points[0].vdd_v) }}
{% for p in cell.inputs %}
* input {{ p }}: its source, and v(qin_{{ p }}) = charge it delivers (Rqin: DC path only, tau 1e15 s)
Vin_{{ p }} in_{{ p }} vgnd PULSE(0 0 1e9 1 1 1 1e10)
Fqin_{{ p }} 0 qin_{{ p }} Vin_{{ p }} 1
Cqin_{{ p }} qin_{{ p }} 0 1
Rqin_{{ p }} qin_{{ p }} 0 1e15
{% endfor %}
Xdut {% for p in cell.ports %}{{ nets[p] }} {% endfor %}{{ cell.name }}
{% for p in cell.outputs %}
Cload_{{ p }} out_{{ p }} vgnd 1f
{% endfor %}
{% for arc in arcs %}
* arc state {{ loop.index0 }}: {{ arc.related_pin }} -> {{ arc.pin }}, {{ arc.timing_sense }}{% if arc.when %}, when {{ arc.when }}{% endif %}; side inputs {{ arc.side_inputs }}
{% endfor %}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
setplot new
set resplot = $curplot
{{ ctl.point_columns(points, ('cond', 'vdd_v', 'temp_c', 'slew_s', 'load_f', 'trise_full_s', 'tfall_full_s')) }}
{% for arc in arcs %}
{% set a = loop.index0 %}
{% set rel = arc.related_pin %}
{% set out_after_rise = 'fall' if arc.timing_sense == 'negative_unate' else 'rise' %}
{% set out_after_fall = 'rise' if arc.timing_sense == 'negative_unate' else 'fall' %}
* ---- arc {{ a }}: results start as the unmeasured marker {{ unmeasured }} and are only
* overwritten by a successful meas; Python refuses any point still marked.
{% for q in quantities %}
let a{{ a }}_{{ q }} = unitvec({{ points | length + 1 }}) * {{ unmeasured }}
{% endfor %}
let k = 0
let pw = 0
let last_cond = -1
while k < {{ points | length }}
  let vdd = vdd_v[k]
  let trf = trise_full_s[k]
  let tff = tfall_full_s[k]
  let cl = load_f[k]
  let tc = temp_c[k]
  set vdd = "$&vdd"
  set tc = "$&tc"
  set cl = "$&cl"
  set trf = "$&trf"
  set tff = "$&tff"
  * start from the last settled plateau of this condition, never shorter than 4 ramps
  let pw = pw/4
  if cond[k] ne last_cond
    let pw = 0
  end
  let last_cond = cond[k]
  if pw < 4*(trf + tff)
    let pw = 4*(trf + tff)
  end
{{ ctl.thresholds(pct) }}
  alter vvpwr $vdd
{% for p in cell.outputs %}
  alter cload_{{ p }} $cl
{% endfor %}
  option temp = $tc
  * side inputs of this state, at this point's supply
{% for p, v in arc.side_inputs %}
  alter @vin_{{ p }}[pulse] = [ {{ '$vdd $vdd' if v else '0 0' }} 1e9 1 1 1 1e10 ]
{% endfor %}
{{ ctl.settled_tran('vin_' ~ rel, [('out_' ~ arc.pin, 'low' if out_after_rise == 'fall' else 'high')], settle_frac, max_settle_tries, steps_per_run, search_steps, unmeasured, level_frac) }}
  let a{{ a }}_settle_tries[k] = tries
  * only a settled point carries its plateau to the next
  if settled = 0
    let pw = 0
  end
  if settled = 1
    setplot $tranplot
    * input rises at td: the output {{ out_after_rise }}s
    meas tran d_after_rise TRIG v(in_{{ rel }}) VAL=$v_in_rise RISE=1 TARG v(out_{{ arc.pin }}) VAL=$v_out_{{ out_after_rise }} {{ out_after_rise | upper }}=1
    meas tran s1_after_rise WHEN v(out_{{ arc.pin }})=$v_lo_{{ out_after_rise }} {{ out_after_rise | upper }}=1
    meas tran s2_after_rise WHEN v(out_{{ arc.pin }})=$v_hi_{{ out_after_rise }} {{ out_after_rise | upper }}=1
    meas tran q_at_rise FIND v(qin_{{ rel }}) AT=$td
    meas tran q_at_fall FIND v(qin_{{ rel }}) AT=$t_rise_end
    * input falls at t_in_fall: the output {{ out_after_fall }}s
    meas tran d_after_fall TRIG v(in_{{ rel }}) VAL=$v_in_fall FALL=1 TARG v(out_{{ arc.pin }}) VAL=$v_out_{{ out_after_fall }} {{ out_after_fall | upper }}=1
    meas tran s1_after_fall WHEN v(out_{{ arc.pin }})=$v_lo_{{ out_after_fall }} {{ out_after_fall | upper }}=1
    meas tran s2_after_fall WHEN v(out_{{ arc.pin }})=$v_hi_{{ out_after_fall }} {{ out_after_fall | upper }}=1
    meas tran q_at_end FIND v(qin_{{ rel }}) AT=$t_end
    setplot $resplot
    let a{{ a }}_cell_{{ out_after_rise }}[k] = {$tranplot}.d_after_rise
    let a{{ a }}_{{ out_after_rise }}_transition[k] = abs({$tranplot}.s2_after_rise - {$tranplot}.s1_after_rise)/{{ derate }}
    let a{{ a }}_qin_rise[k] = {$tranplot}.q_at_fall - {$tranplot}.q_at_rise
    let a{{ a }}_cell_{{ out_after_fall }}[k] = {$tranplot}.d_after_fall
    let a{{ a }}_{{ out_after_fall }}_transition[k] = abs({$tranplot}.s2_after_fall - {$tranplot}.s1_after_fall)/{{ derate }}
    let a{{ a }}_qin_fall[k] = {$tranplot}.q_at_end - {$tranplot}.q_at_fall
    destroy $tranplot
  end
  let k = k + 1
end
* park this state's related_pin so it does not switch while the next state runs
alter @vin_{{ rel }}[pulse] = [ 0 0 1e9 1 1 1 1e10 ]
{% endfor %}
wrdata {{ results_file }} point cond vdd_v temp_c slew_s load_f {% for arc in arcs %}{% set a = loop.index0 %}{% for q in quantities %}a{{ a }}_{{ q }} {% endfor %}{% endfor %}

.endc
.end
