* gbw_mux2_1: a two-input multiplexer X = S ? A1 : A0 (test input for the `when`-condition
* test), sized and connected as the kit's sky130_fd_sc_hd__mux2_1: an inverter of S (node sb),
* an inverting transmission stage onto node m (per data input a PMOS pair and an NMOS pair in
* series, W=0.42u; A0 enabled by S low, A1 by S high; the data gate next to m), and an output
* inverter X = !m (NMOS W=0.65u, PMOS hvt W=1.0u); all L=0.15u; pins in the kit's order.
.subckt gbw_mux2_1 A0 A1 S VGND VNB VPB VPWR X
XMPS sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNS sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0S p0 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP0 m A0 p0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN0S n0 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0 m A0 n0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1S p1 sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1 m A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1S n1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 m A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNX X m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends gbw_mux2_1
