* The kit's combined sky130 models, corner tt, with one parameter set again after them: the
* nfet_01v8 threshold shift sw_vth0_sky130_fd_pr__nfet_01v8 (0 in the kit's tt; ngspice keeps a
* .param's last value). The provenance tests copy this file, run, alter the value in the copy and
* run again: the same file name, another hash, and the arcs it moves.
.lib tt
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param sw_vth0_sky130_fd_pr__nfet_01v8 = 0.0
.endl tt
