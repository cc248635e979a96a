* gbw_inv_1: our inverter, sized as the kit's sky130_fd_sc_hd__inv_1
* (NMOS W=0.65u L=0.15u, PMOS hvt W=1.0u L=0.15u); pins in the kit's order.
.subckt gbw_inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends gbw_inv_1
