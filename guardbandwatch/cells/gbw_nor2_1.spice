* gbw_nor2_1: our two-input NOR, sized as the kit's sky130_fd_sc_hd__nor2_1: PMOS hvt
* W=1.0u L=0.15u in series, A on the one next to VPWR, B on the one next to Y (as the kit);
* NMOS W=0.65u L=0.15u in parallel; pins in the kit's order.
.subckt gbw_nor2_1 A B VGND VNB VPB VPWR Y
XMPA pa A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB Y B pa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends gbw_nor2_1
