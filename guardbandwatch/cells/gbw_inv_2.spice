* gbw_inv_2: our inverter, sized as the kit's sky130_fd_sc_hd__inv_2: two parallel fingers per
* device as the kit writes them (NMOS 2 x W=0.65u L=0.15u, PMOS hvt 2 x W=1.0u L=0.15u);
* pins in the kit's order.
.subckt gbw_inv_2 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends gbw_inv_2
