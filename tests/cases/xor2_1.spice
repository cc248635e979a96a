* gbw_xor2_1: a two-input XOR (test input for the `when`-condition test), sized and connected as
* the kit's sky130_fd_sc_hd__xor2_1: a NOR2 of A and B (node nr: NMOS W=0.65u in parallel, PMOS
* hvt W=1.0u in series, B next to nr) feeding an AOI21 X = !((A&B) | nr) (NMOS W=0.65u: A next
* to VGND, B next to X, and nr; PMOS hvt W=1.0u: A and B in parallel from VPWR to node pab,
* then nr to X); all L=0.15u; pins in the kit's order.
.subckt gbw_xor2_1 A B VGND VNB VPB VPWR X
XMNR1 nr A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNR2 nr B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPR1 pr A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPR2 nr B pr VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNX X nr VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA na A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB X B na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA pab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB pab B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPX X nr pab VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends gbw_xor2_1
