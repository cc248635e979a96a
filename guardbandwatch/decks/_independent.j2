{#- Building blocks of the independent decks (guardbandwatch.independent): plain .tran and meas,
    no loop, every time and voltage a number computed in Python. Shared with nothing else, so a
    fault in the bench's own decks (nldm.sp.j2, chain.sp.j2, _control.j2) cannot hide in both. -#}

{% macro header(kit, corner, netlist, options, vdd_v, temp_c) -%}
{{ header_cells(kit, corner, [netlist], options, vdd_v, temp_c) }}
{%- endmacro %}

{% macro header_cells(kit, corner, netlists, options, vdd_v, temp_c) -%}
.lib {{ kit.models_lib }} {{ corner }}
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}
{% if options %}
.options {% for k, v in options.items() %}{{ k }}={{ v }} {% endfor %}

{% endif %}
.temp {{ '%.9g' % temp_c }}
Vvpwr vpwr 0 {{ '%.9g' % vdd_v }}
Vvgnd vgnd 0 0
{%- endmacro %}

{% macro integrator(name, source) -%}
* charge integrator: a CCCS copies i({{ source }}) into a 1 F capacitor, so v({{ name }}) is the
* charge {{ source }} has delivered, integrated by the simulator at its own steps (the 1e15 ohm
* is a DC path only: tau 1e15 s)
F{{ name }} 0 {{ name }} {{ source }} 1
C{{ name }} {{ name }} 0 1
R{{ name }} {{ name }} 0 1e15
{%- endmacro %}

{% macro results(names, results_file, unmeasured) -%}
{# Each meas into one row of a fresh plot; a failed meas leaves the unmeasured marker (one
   padding row: ngspice cannot index a length-1 vector). #}
setplot new
{% for n in names %}
compose r_{{ n }} values {{ unmeasured }} 0
let r_{{ n }}[0] = {$tranplot}.{{ n }}
{% endfor %}
set wr_vecnames
set wr_singlescale
wrdata {{ results_file }} {% for n in names %}r_{{ n }} {% endfor %}

{%- endmacro %}

{% macro dc_levels(source, in_node, out_node, vdd_v) -%}
* Where a settled output must end: v({{ out_node }}) at its DC operating point with {{ source }} at
* 0 V and at vdd, by a .dc of the same source in the same session (not assumed at a rail: at 0.40 V
* a leaking stack leaves it up to 0.2 % of vdd short of one). Copied into the .tran plot as
* dc_out_in_low / dc_out_in_high, with the swept input's two values (dc_vin_low / dc_vin_high).
dc {{ source }} 0 {{ '%.9g' % vdd_v }} {{ '%.9g' % vdd_v }}
set dcplot = $curplot
let dc_vin_low = v({{ in_node }})[0]
let dc_vin_high = v({{ in_node }})[1]
let dc_out_in_low = v({{ out_node }})[0]
let dc_out_in_high = v({{ out_node }})[1]
setplot $tranplot
{% for n in ('dc_vin_low', 'dc_vin_high', 'dc_out_in_low', 'dc_out_in_high') %}
let {{ n }} = {$dcplot}.{{ n }}
{% endfor %}
{%- endmacro %}
