* gbw_and4_1: our four-input AND, sized as the kit's sky130_fd_sc_hd__and4_1: a NAND4 (PMOS hvt
* W=0.42u L=0.15u in parallel; NMOS W=0.42u L=0.15u in series, A next to the NAND node nd, then
* B, C, D next to VGND, as the kit) driving an inverter (NMOS W=0.65u, PMOS hvt W=1.0u,
* L=0.15u); pins in the kit's order.
.subckt gbw_and4_1 A B C D VGND VNB VPB VPWR X
XMPA nd A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPB nd B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPC nd C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPD nd D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNA nd A na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB na B nb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC nb C nc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMND nc D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNX X nd VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X nd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends gbw_and4_1
