* inv_stuck: two inverters on one input A (test input for tests/test_failures.py).
* Z is a sound inverter. Y has an extra always-on PMOS (gate tied to VGND) fighting its
* pull-down: switch-level it is still !A, but in the simulator its static level with A high is
* 0.21 V (12 % of vdd, beyond the 5 % of a logic level), so every point of arc A->Y stays
* unmeasured while arc A->Z measures.
.subckt inv_stuck A VGND VNB VPB VPWR Y Z
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMK Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNZ Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPZ Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends inv_stuck
