* gbw_inv_1_xt: gbw_inv_1 (sized as the kit's sky130_fd_sc_hd__inv_1) for extreme temperature:
* every NMOS doubled in W and L ("Ultra-low Voltage Digital Circuits and Extreme Temperature
* Electronics Design", section 3.2), PMOS unchanged.
* NMOS W=1.3u L=0.30u, PMOS hvt W=1.0u L=0.15u; pins in the kit's order.
.subckt gbw_inv_1_xt A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.30
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends gbw_inv_1_xt
