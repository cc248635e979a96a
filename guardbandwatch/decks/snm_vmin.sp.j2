* {{ cell.name }}: gate-pair butterfly SNM against supply, and Vmin, at {{ corner }}, {{ '%.6g' % temp_c }} C
* (guardbandwatch.vmin). Per input pin (side inputs at their sensitising values) two circuits:
*  - the VTC: one gate, its input swept up (0 -> vdd) then down (vdd -> 0) by DC sweep: the
*    butterfly of method (a), computed from it in numpy (vmin/snm.py);
*  - the SNM bench of "Ultra-low Voltage Digital Circuits and Extreme Temperature Electronics
*    Design", section 2.3 (Figure 43; Figure 44 for a positive-unate gate): two gates, each
*    driving the other through VCVS noise sources in the 45-degree frame u = x - y, v = x + y.
*    Gate 1 is the curve y = f(x), gate 2 the mirror x = f(y); a positive-unate gate has gate 1's
*    input and gate 2's output inverted (vdd - V), which keeps the squares (section 2.1.2). For a
*    given u the circuit solves v1 (gate 1) and v2 (gate 2); the side of the largest square is
*    (v1 - v2)/2 at the same u. u swept up from -vdd gives the lobe u < 0 (max of v1 - v2), swept
*    down from +vdd the lobe u > 0 (max of v2 - v1): each sweep starts inside its lobe's stable
*    state, so a Schmitt gate follows the branches that form that lobe. SNM = the smaller lobe.
* Supplies: the scan (descending) at every pin, to the first supply whose SNM is not above
* {{ '%.3g' % (res_v * 1e3) }} mV (the stated resolution): it brackets Vmin with the one above it; bisection
* then halves the bracket, at most {{ max_bisect }} times, until it is {{ '%.3g' % (tol_v * 1e3) }} mV wide: Vmin is
* its upper end (the lowest supply simulated whose SNM is positive, all above it positive too).
* Last, the SNM at Vmin + {{ '%.3g' % (gmin_check_dv * 1e3) }} mV again with gmin one decade lower: it must not move.
.lib {{ kit.models_lib }} {{ corner }}
.include {{ cell.netlist }}
.options {% for k, v in options.items() %}{{ k }}={{ v }} {% endfor %}

.temp {{ '%.9g' % temp_c }}
Vvpwr vpwr 0 {{ '%.9g' % scan_v[0] }}
Vvgnd vgnd 0 0
* One VTC gate and one bench pair serve every pin: each input of each gate is a B source that
* gives either the swept signal (the pin whose selector node sel_<pin> is 1) or the side value
* side_<pin> x vdd (0 or 1, set per pin in .control); the output each pin's arc follows, and its
* sense (pos = 1: positive unate), are selected the same way.
{% for q in cell_inputs %}
Vsel_{{ q }} sel_{{ q }} 0 0
Vside_{{ q }} side_{{ q }} 0 0
Bvtc_{{ q }} vtc_{{ q }} 0 V={v(sel_{{ q }})*v(vtc_drive)+(1-v(sel_{{ q }}))*v(side_{{ q }})*v(vpwr)}
Bg1_{{ q }} g1_{{ q }} 0 V={v(sel_{{ q }})*v(g1in)+(1-v(sel_{{ q }}))*v(side_{{ q }})*v(vpwr)}
Bg2_{{ q }} g2_{{ q }} 0 V={v(sel_{{ q }})*v(g2in)+(1-v(sel_{{ q }}))*v(side_{{ q }})*v(vpwr)}
{% endfor %}
{% for o in cell_outputs %}
Vosel_{{ o }} osel_{{ o }} 0 0
{% endfor %}
Vpos pos 0 0
Bvtco vtc_out 0 V={ {% for o in cell_outputs %}{{ '+' if not loop.first }}v(osel_{{ o }})*v(vtc_o_{{ o }}){% endfor %} }
Bg1o g1out 0 V={ {% for o in cell_outputs %}{{ '+' if not loop.first }}v(osel_{{ o }})*v(g1_o_{{ o }}){% endfor %} }
Bg2o g2out 0 V={ {% for o in cell_outputs %}{{ '+' if not loop.first }}v(osel_{{ o }})*v(g2_o_{{ o }}){% endfor %} }
Xvtc {% for n in vtc_nets %}{{ n }} {% endfor %}{{ cell.name }}
Xg1 {% for n in gate1_nets %}{{ n }} {% endfor %}{{ cell.name }}
Xg2 {% for n in gate2_nets %}{{ n }} {% endfor %}{{ cell.name }}
Vin vtc_drive 0 0
* The bench: gate 1 is y = f(x) at x = (u + v1)/2 (vdd - that for a positive-unate gate), and
* v1 = u + 2 y; gate 2 is x = f(y) at y = (v2 - u)/2, and v2 = 2 x - u with x its output (vdd -
* it for a positive-unate gate)
Vu u 0 0
Ex1 g1in 0 value={(1-v(pos))*(v(u)+v(v1))/2+v(pos)*(v(vpwr)-(v(u)+v(v1))/2)}
Ev1 v1 0 value={v(u)+2*v(g1out)}
Ey2 g2in 0 value={(v(v2)-v(u))/2}
Ev2 v2 0 value={2*((1-v(pos))*v(g2out)+v(pos)*(v(vpwr)-v(g2out)))-v(u)}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
setplot new
set resplot = $curplot
* one row per SNM evaluation: pin, kind (0 scan, 1 bisection, 2 gmin check at the deck's gmin,
* 3 the same one decade lower), supply, the two lobes of the bench (b)
* (the first vector of the plot is its scale: the row index; rows left unused keep pin -1)
{% set nrows = pins | length * (scan_v | length + max_bisect + 2) %}
let point = vector({{ nrows }})
let r_pin = point * 0 - 1
let r_kind = point * 0
let r_vdd = point * 0
let r_low = point * 0
let r_high = point * 0
let row = 0
compose scan values {% for v in scan_v %}{{ '%.9g' % v }} {% endfor %}0

{% macro evaluate(p, kind) -%}
  alter vvpwr dc = $&vdd
  * steps: vdd/{{ vtc_steps }} and vdd/{{ bench_steps }}, both halved where the first is coarser than {{ '%.3g' % (vtc_step_max_v * 1e3) }} mV while
  * the pin sweeps both ways (a Schmitt gate's jump is placed to a step)
  * (doubled, not any count: a step ngspice passes as 6-digit text must stay exact)
  let nvtc = {{ vtc_steps }}
  if both = 1
    if vdd/nvtc > {{ vtc_step_max_v }}
      let nvtc = 2*nvtc
    end
  end
  let vstep = vdd/nvtc
  let ustep = 2*vdd/nvtc
  let half = vdd/2
  set vstep = "$&vstep"
  set ustep = "$&ustep"
  set vdds = "$&vdd"
  set halfs = "$&half"
  set rowname = "$&row"
  dc Vin 0 $vdds $vstep
  wrdata vtc_p{{ p.k }}_r{$rowname}_up.txt v(vtc_out)
  meas dc th_x WHEN v(vtc_out)=$halfs CROSS=1
  set dcplot = $curplot
  setplot $resplot
  let thup = {{ unmeasured }}
  let thup = {$dcplot}.th_x
  destroy $dcplot
  if both = 1
    dc Vin $vdds 0 -$vstep
    wrdata vtc_p{{ p.k }}_r{$rowname}_down.txt v(vtc_out)
    meas dc th_x WHEN v(vtc_out)=$halfs CROSS=1
    set dcplot = $curplot
    setplot $resplot
    let thdown = -{{ unmeasured }}
    let thdown = {$dcplot}.th_x
    destroy $dcplot
  end
  dc Vu -$vdds $vdds $ustep
  let lobe = vecmax((v(v1) - v(v2)) * (v(u) lt 0) - 1e3 * (v(u) ge 0))/2
  let lobe2 = vecmax((v(v2) - v(v1)) * (v(u) gt 0) - 1e3 * (v(u) le 0))/2
  set dcplot = $curplot
  setplot $resplot
  let r_low[row] = {$dcplot}.lobe
  let r_high[row] = {$dcplot}.lobe2
  destroy $dcplot
  if both = 1
    dc Vu $vdds -$vdds -$ustep
    let lobe = vecmax((v(v2) - v(v1)) * (v(u) gt 0) - 1e3 * (v(u) le 0))/2
    set dcplot = $curplot
    setplot $resplot
    let r_high[row] = {$dcplot}.lobe
    destroy $dcplot
  end
  let r_pin[row] = {{ p.k }}
  let r_kind[row] = {{ kind }}
  let r_vdd[row] = vdd
  let snm = r_low[row]
  if r_high[row] < snm
    let snm = r_high[row]
  end
  let row = row + 1
{%- endmacro %}
{% for p in pins %}
* ---- pin {{ p.pin }} -> {{ p.out }} ({{ p.sense }}), side inputs {{ p.side }}: scan, bracket, bisection, gmin check
{% for q in cell_inputs %}
alter Vsel_{{ q }} dc = {{ 1 if q == p.pin else 0 }}
alter Vside_{{ q }} dc = {{ p.side.get(q, 0) }}
{% endfor %}
{% for o in cell_outputs %}
alter Vosel_{{ o }} dc = {{ 1 if o == p.out else 0 }}
{% endfor %}
alter Vpos dc = {{ 1 if p.sense == 'positive_unate' else 0 }}
let hi = -1
let lo = -1
let i = 0
* the first supply sweeps both ways; a pin whose up and down VTC thresholds agree within vdd/1000
* (no hysteresis: no positive feedback, at any supply) sweeps up only from then on: one VTC, and
* one bench sweep over -vdd..+vdd gives both lobes
let both = 1
while (i < {{ scan_v | length }}) and (lo < 0)
  let vdd = scan[i]
  {{ evaluate(p, 0) }}
  if i = 0
    if abs(thup - thdown) < vdd/1000
      let both = 0
    end
  end
  if (lo < 0) and (snm <= {{ res_v }})
    let lo = vdd
    if i > 0
      let hi = scan[i - 1]
    end
  end
  let i = i + 1
end
if (lo > 0) and (hi > 0)
  let nb = 0
  while ((hi - lo) > {{ tol_v }}) and (nb < {{ max_bisect }})
    * the midpoint on a 0.1 mV grid: ngspice passes a supply to alter and dc as text of 6 digits
    let vdd = floor((hi + lo)/2*1e4 + 0.5)/1e4
    {{ evaluate(p, 1) }}
    if snm > {{ res_v }}
      let hi = vdd
    else
      let lo = vdd
    end
    let nb = nb + 1
  end
  let vdd = hi + {{ gmin_check_dv }}
  {{ evaluate(p, 2) }}
  option gmin={{ gmin_lower }}
  {{ evaluate(p, 3) }}
  option gmin={{ options['gmin'] }}
end
{% endfor %}
wrdata {{ results_file }} r_pin r_kind r_vdd r_low r_high
.endc
.end
