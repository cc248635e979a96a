{#- Control-block building blocks shared by the transient decks. ngspice has no
    functions, so these are Jinja macros; each expands to plain ngspice control code. -#}

{% macro thresholds(pct) -%}
{# Threshold voltages from the kit header's percentages, as shell variables. #}
{% for edge in ('rise', 'fall') %}
  let v_in_{{ edge }} = vdd*{{ pct['input_threshold_pct_' + edge] / 100 }}
  let v_out_{{ edge }} = vdd*{{ pct['output_threshold_pct_' + edge] / 100 }}
  let v_lo_{{ edge }} = vdd*{{ pct['slew_lower_threshold_pct_' + edge] / 100 }}
  let v_hi_{{ edge }} = vdd*{{ pct['slew_upper_threshold_pct_' + edge] / 100 }}
  set v_in_{{ edge }} = "$&v_in_{{ edge }}"
  set v_out_{{ edge }} = "$&v_out_{{ edge }}"
  set v_lo_{{ edge }} = "$&v_lo_{{ edge }}"
  set v_hi_{{ edge }} = "$&v_hi_{{ edge }}"
{% endfor %}
{%- endmacro %}

{% macro settled_tran(source, outputs, settle_frac, max_tries, steps_per_run, search_steps, unmeasured, level_frac) -%}
{#  One input pulse: ramp up at td, hold pw, ramp down, hold pw. The plateau is searched with
    coarse runs (max step = run length / search_steps) growing pw x4 until every output in
    `outputs` [(node, 'low'|'high' after the input rise)] sits within settle_frac x vdd of its
    static level at the end of both plateaus: the DC operating point with the input held low and
    held high (near Vmin a cell's static output stays short of the rail: gbw_inv_1 pulls to
    2.5 mV, 1.9 % of 0.13 V, so a rail-based criterion could never be met; at 0.40 V and above the
    static level is within microvolts of the rail). A static level farther than level_frac x vdd
    from the rail the output's edge makes is no logic level: no run, tries = -1; then the run at that pw is repeated at full resolution (run length
    / steps_per_run), and only that run is measured (if it is not settled too, the search goes
    on). At most max_tries runs in all. A coarse search run costs search_steps / steps_per_run of
    a full one: the 0.40 V ranging chain of a NAND2 needs 9 plateaus (8 ns to 0.5 ms).
    Needs vectors vdd trf tff pw (resplot); leaves settled, tries, $tranplot, $td, $t_in_fall,
    $t_rise_end, $t_end, $tstop.
    A time set as a string has 6 significant digits: $t_in_fall (0.000873817 for 873.8167 us)
    can land inside a short fall edge (1.67 ns at 873.8163 us on the 0.40 V ranging chain), so
    the rise plateau is sampled one max step before it ($t_rise_end), the fall plateau one max
    step before tstop ($t_end). #}
  * the static levels of every settled output, input held low (dc0_*) and held high (dc1_*)
{% for hold in (0, 1) %}
  alter @{{ source }}[pulse] = [ {{ '$vdd $vdd' if hold else '0 0' }} 1e9 1 1 1 1e10 ]
  op
  set dcplot = $curplot
{% for node, _ in outputs %}
  let lvl{{ loop.index0 }} = v({{ node }})
{% endfor %}
  setplot $resplot
{% for node, _ in outputs %}
  let dc{{ hold }}_{{ loop.index0 }} = {$dcplot}.lvl{{ loop.index0 }}
{% endfor %}
  destroy $dcplot
{% endfor %}
  let settled = 0
  let tries = 0
  let fine = 0
{% for node, level in outputs %}
{% if level == 'low' %}
  if (dc1_{{ loop.index0 }} > {{ level_frac }}*vdd) or (dc0_{{ loop.index0 }} < (1-{{ level_frac }})*vdd)
{% else %}
  if (dc1_{{ loop.index0 }} < (1-{{ level_frac }})*vdd) or (dc0_{{ loop.index0 }} > {{ level_frac }}*vdd)
{% endif %}
    let tries = -1
  end
{% endfor %}
  while (settled = 0) and (tries >= 0)
    if tries >= {{ max_tries }}
      break
    end
    let td = trf
    let t_in_fall = td + trf + pw
    let tstop = t_in_fall + tff + pw
    let tmax = tstop/{{ search_steps }}
    if fine = 1
      let tmax = tstop/{{ steps_per_run }}
    end
    set td = "$&td"
    set pw = "$&pw"
    set t_in_fall = "$&t_in_fall"
    set tstop = "$&tstop"
    let t_end = tstop - tmax
    let t_rise_end = t_in_fall - tmax
    let tper = 2*tstop
    set tper = "$&tper"
    set tmax = "$&tmax"
    set t_end = "$&t_end"
    set t_rise_end = "$&t_rise_end"
    alter @{{ source }}[pulse] = [ 0 $vdd $td $trf $tff $pw $tper ]
    tran $tmax $tstop 0 $tmax
    set tranplot = $curplot
{% for node, _ in outputs %}
    meas tran y{{ loop.index0 }}_after_rise FIND v({{ node }}) AT=$t_rise_end
    meas tran y{{ loop.index0 }}_after_fall FIND v({{ node }}) AT=$t_end
{% endfor %}
    setplot $resplot
    let tries = tries + 1
    let ok = 1
{% for node, level in outputs %}
    let y1 = {{ unmeasured }}
    let y2 = {{ unmeasured }}
    let y1 = {$tranplot}.y{{ loop.index0 }}_after_rise
    let y2 = {$tranplot}.y{{ loop.index0 }}_after_fall
    if (y1 >= {{ unmeasured }}) or (y2 >= {{ unmeasured }})
      let ok = 0
    end
    if (abs(y1 - dc1_{{ loop.index0 }}) > {{ settle_frac }}*vdd) or (abs(y2 - dc0_{{ loop.index0 }}) > {{ settle_frac }}*vdd)
      let ok = 0
    end
{% endfor %}
    if (ok = 1) and (fine = 1)
      let settled = 1
    else
      destroy $tranplot
      if ok = 1
        let fine = 1
      else
        let fine = 0
        let pw = pw*4
      end
    end
  end
{%- endmacro %}

{% macro models_and_supplies(kit, corner, cell, options, vdd_v) -%}
{# Models, the cell netlist, simulator options, and the supplies (VPB on vpwr, VNB on vgnd). #}
.lib {{ kit.models_lib }} {{ corner }}
.include {{ cell.netlist }}
{% if options %}
.options {% for k, v in options.items() %}{{ k }}={{ v }} {% endfor %}

{% endif %}

Vvpwr vpwr 0 {{ vdd_v }}
Vvgnd vgnd 0 0
{%- endmacro %}

{% macro point_columns(points, columns) -%}
{# The point list as vectors, one row per point, SI units. Each column has one unused
   padding row at the end: ngspice cannot index a length-1 vector. ngspice drops a line longer
   than about 8000 characters without a word (a 1183-point column read as no vector at all), so
   a longer column is composed in parts of 400 values and copied in. #}
{% set n = points | length %}
{% if n <= 400 %}
compose point values {% for p in points %}{{ loop.index0 }} {% endfor %}{{ n }}

{% for col in columns %}
compose {{ col }} values {% for p in points %}{{ '%.9g' % p[col] }} {% endfor %}0

{% endfor %}
{% else %}
let point = vector({{ n + 1 }})
{% for col in columns %}
let {{ col }} = point * 0
{% for part in points | batch(400) %}
compose part_v values {% for p in part %}{{ '%.9g' % p[col] }} {% endfor %}0
let j = 0
while j < {{ part | length }}
  let {{ col }}[{{ loop.index0 * 400 }} + j] = part_v[j]
  let j = j + 1
end
{% endfor %}
{% endfor %}
{% endif %}
{%- endmacro %}
