* {{ cell.name }}: voltage transfer characteristic (VTC) {{ related_pin }} -> {{ pin }} at vdd {{ '%.6g' % vdd_v }} V,
* {{ '%.6g' % temp_c }} C (guardbandwatch.hysteresis); side inputs {{ side }}.
{% if analysis == 'dc' %}
* Two DC sweeps of the input in one session: up (0 -> vdd) then down (vdd -> 0), step
* vdd/{{ steps }}. Each sweep point starts Newton from the previous point's solution, so a
* bistable cell (Schmitt trigger) stays on its branch until that branch ends: the up sweep
* starts from the unique state at input 0 V, the down sweep from the one at vdd.
{% else %}
* A transient: the input ramps linearly 0 -> vdd in {{ '%.6g' % ramp_s }} s, then vdd -> 0 in as long,
* from the DC state at 0 V: quasi-static only if the cell is far faster than the ramp near its
* thresholds (a Schmitt at 0.40 V needs ~100 s: see guardbandwatch/hysteresis.py).
{% endif %}
* Switching threshold per direction: the input voltage where the output crosses vdd/2; a second
* crossing in one direction is looked for too (it must not measure).

.lib {{ kit.models_lib }} {{ corner }}
.include {{ cell.netlist }}
{% if options %}
.options {% for k, v in options.items() %}{{ k }}={{ v }} {% endfor %}

{% endif %}
.temp {{ '%.9g' % temp_c }}
Vvpwr vpwr 0 {{ '%.9g' % vdd_v }}
Vvgnd vgnd 0 0
{% if analysis == 'dc' %}
Vin in vgnd 0
{% else %}
Vin in vgnd PWL(0 0 {{ '%.12g' % ramp_s }} {{ '%.9g' % vdd_v }} {{ '%.12g' % (2 * ramp_s) }} 0)
{% endif %}
Xdut {% for p in cell.ports %}{{ nets[p] }} {% endfor %}{{ cell.name }}

.control
set num_threads=1
{% if analysis == 'dc' %}
dc Vin 0 {{ '%.9g' % vdd_v }} {{ '%.9g' % (vdd_v / steps) }}
set upplot = $curplot
meas dc up_v WHEN v(out)={{ '%.9g' % (vdd_v / 2) }} CROSS=1
meas dc up_v2 WHEN v(out)={{ '%.9g' % (vdd_v / 2) }} CROSS=2
* the output at the sweep's first and last points (meas AT fails at an interval end)
let out_up_start = v(out)[0]
let out_up_end = v(out)[length(v(out)) - 1]
wrdata vtc_up.txt v(out)
dc Vin {{ '%.9g' % vdd_v }} 0 {{ '%.9g' % (-vdd_v / steps) }}
set downplot = $curplot
meas dc down_v WHEN v(out)={{ '%.9g' % (vdd_v / 2) }} CROSS=1
meas dc down_v2 WHEN v(out)={{ '%.9g' % (vdd_v / 2) }} CROSS=2
let out_down_start = v(out)[0]
let out_down_end = v(out)[length(v(out)) - 1]
wrdata vtc_down.txt v(out)
{% else %}
tran {{ '%.9g' % (ramp_s / steps) }} {{ '%.12g' % (2 * ramp_s) }} 0 {{ '%.9g' % (ramp_s / steps) }}
set upplot = $curplot
set downplot = $curplot
meas tran up_v FIND v(in) WHEN v(out)={{ '%.9g' % (vdd_v / 2) }} CROSS=1
meas tran up_v2 FIND v(in) WHEN v(out)={{ '%.9g' % (vdd_v / 2) }} CROSS=3
let out_up_start = v(out)[0]
meas tran out_up_end FIND v(out) AT={{ '%.12g' % ramp_s }}
meas tran down_v FIND v(in) WHEN v(out)={{ '%.9g' % (vdd_v / 2) }} CROSS=2
meas tran down_v2 FIND v(in) WHEN v(out)={{ '%.9g' % (vdd_v / 2) }} CROSS=4
meas tran out_down_start FIND v(out) AT={{ '%.12g' % ramp_s }}
let out_down_end = v(out)[length(v(out)) - 1]
wrdata vtc_tran.txt v(in) v(out)
{% endif %}
* each meas into one row of a fresh plot; a failed meas leaves the unmeasured marker (one
* padding row: ngspice cannot index a length-1 vector)
setplot new
{% for n, plot in (('up_v', 'upplot'), ('up_v2', 'upplot'), ('out_up_start', 'upplot'), ('out_up_end', 'upplot'),
                   ('down_v', 'downplot'), ('down_v2', 'downplot'), ('out_down_start', 'downplot'), ('out_down_end', 'downplot')) %}
compose r_{{ n }} values {{ unmeasured }} 0
let r_{{ n }}[0] = {${{ plot }}}.{{ n }}
{% endfor %}
set wr_vecnames
set wr_singlescale
wrdata {{ results_file }} r_up_v r_up_v2 r_out_up_start r_out_up_end r_down_v r_down_v2 r_out_down_start r_out_down_end
.endc
.end
