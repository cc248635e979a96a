* {{ cell.name }}: static noise margin of a cross-coupled pair by the noise-source definition, at
* {{ corner }}, {{ '%.6g' % temp_c }} C (guardbandwatch.vmin.independent). "Ultra-low Voltage Digital Circuits and
* Extreme Temperature Electronics Design", section 2.1.2, Figure 2: two interlocked gates with a DC
* noise source in series with each input, of opposite polarity. Per lobe one pair: gate 1 drives
* y from x + n, gate 2 drives x from y - n (lobe x_low, held with x low) or gate 1 from x - n and
* gate 2 from y + n (lobe x_high, held with x high). Each sweep starts at n = 0 in its lobe's
* state (the .nodeset below, applied at the sweep's first operating point) and raises n in steps
* of vdd/{{ steps }} (n = t x vdd, t swept 0..1/2: every step a number written here, at any supply),
* each point continuing from the previous solution; the lobe's SNM is the last n before x crosses
* vdd/2 (the latch flips), found in Python from the written sweep. Each gate: input {{ pin }}, output {{ out }}.
.lib {{ kit.models_lib }} {{ corner }}
.include {{ cell.netlist }}
.options {% for k, v in options.items() %}{{ k }}={{ v }} {% endfor %}

.temp {{ '%.9g' % temp_c }}
Vvpwr vpwr 0 {{ '%.9g' % vdd_v[0] }}
Vvgnd vgnd 0 0
{% for lobe, sign in (('x_low', 1), ('x_high', -1)) %}
* lobe {{ lobe }}: noise n_{{ lobe }} = t_{{ lobe }} x vdd (t swept; the other lobe's stays at 0)
Vt_{{ lobe }} t_{{ lobe }} 0 0
Bn_{{ lobe }} n_{{ lobe }} 0 V={v(t_{{ lobe }})*v(vpwr)}
E1_{{ lobe }} in1_{{ lobe }} x_{{ lobe }} n_{{ lobe }} 0 {{ sign }}
E2_{{ lobe }} in2_{{ lobe }} y_{{ lobe }} n_{{ lobe }} 0 {{ -sign }}
X1_{{ lobe }} {% for n in nets[lobe][0] %}{{ n }} {% endfor %}{{ cell.name }}
X2_{{ lobe }} {% for n in nets[lobe][1] %}{{ n }} {% endfor %}{{ cell.name }}
{% endfor %}
* the held states: the node held low at 0 V, its partner follows through gate 1 or 2
.nodeset v(x_x_low)=0 v(y_x_high)=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
setplot new
set resplot = $curplot
* the supplies swept, one row each (the plot's first vector is its scale: the row index), and one
* padding row and value (ngspice cannot index a length-1 vector)
let point = vector({{ vdd_v | length + 1 }})
let r_vdd = point * 0
compose supplies values {% for v in vdd_v %}{{ '%.9g' % v }} {% endfor %}0

let i = 0
while i < {{ vdd_v | length }}
  let vdd = supplies[i]
  alter vvpwr dc = vdd
  set k = "$&i"
{% for lobe in ('x_low', 'x_high') %}
  dc Vt_{{ lobe }} 0 0.5 {{ '%.9g' % (1 / steps) }}
  wrdata flip_{{ lobe }}_{$k}.txt v(n_{{ lobe }}) v(x_{{ lobe }}) v(y_{{ lobe }})
  set dcplot = $curplot
  setplot $resplot
  destroy $dcplot
{% endfor %}
  let r_vdd[i] = vdd
  let i = i + 1
end
wrdata {{ results_file }} r_vdd
.endc
.end
