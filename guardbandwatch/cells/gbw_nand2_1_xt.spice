* gbw_nand2_1_xt: gbw_nand2_1 (sized as the kit's sky130_fd_sc_hd__nand2_1) for extreme
* temperature: every NMOS doubled in W and L ("Ultra-low Voltage Digital Circuits and Extreme
* Temperature Electronics Design", section 3.2), PMOS unchanged.
* NMOS W=1.3u L=0.30u in series (A next to Y, B next to VGND), PMOS hvt W=1.0u L=0.15u in
* parallel; pins in the kit's order.
.subckt gbw_nand2_1_xt A B VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNA Y A nb VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.30
XMNB nb B VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.30
.ends gbw_nand2_1_xt
