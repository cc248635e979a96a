* gbw_nand2_1: our two-input NAND, sized as the kit's sky130_fd_sc_hd__nand2_1: PMOS hvt
* W=1.0u L=0.15u in parallel, NMOS W=0.65u L=0.15u in series, A on the NMOS next to Y, B on the
* one next to VGND (as the kit); pins in the kit's order.
.subckt gbw_nand2_1 A B VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNA Y A nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB nb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends gbw_nand2_1
