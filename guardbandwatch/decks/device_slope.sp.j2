* {{ model }} w={{ w_um }} l={{ l_um }}: subthreshold slope by a plain DC sweep (guardbandwatch.independent)
* A separate deck from the devices stage's: one device, gate swept in 1 mV steps at
* |Vds| = {{ '%.9g' % vds_v }} V, drain current through its own source; the slope is read in Python.
* {{ 'PMOS: source and bulk at 0 V, gate and drain negative.' if sign < 0 else 'NMOS.' }}
.lib {{ kit.models_lib }} {{ corner }}
.options abstol=1e-18
.temp {{ '%.9g' % temp_c }}
Vgate gate 0 0
Vdrain drain 0 {{ '%.9g' % (sign * vds_v) }}
Vsense drain dut_d 0
Xdut dut_d gate 0 0 {{ model }} w={{ w_um }} l={{ l_um }}
.control
set num_threads=1
dc Vgate {{ '%.9g' % (sign * vg_from_v) }} {{ '%.9g' % (sign * vg_to_v) }} {{ '%.9g' % (sign * 1e-3) }}
set wr_vecnames
set wr_singlescale
wrdata {{ results_file }} i(Vsense)
.endc
.end
