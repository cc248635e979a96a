* gbw_inv_1_wide: test input, the inverter with its NMOS 0.70 um wide: LVS against inv_1 must fail.
* (NMOS W=0.70u instead of 0.65u, PMOS hvt W=1.0u L=0.15u); pins in the kit's order.
.subckt gbw_inv_1_wide A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends gbw_inv_1_wide
