* gbw_stbuf_1: our Schmitt-trigger buffer. Stage 1 is the 6-transistor Schmitt inverter of the
* Figure 12 architecture of "Ultra-low Voltage Digital Circuits and Extreme Temperature
* Electronics Design", section 2.1.4: the pull-down and pull-up networks each duplicated (MN1
* over MN2, MP1 over MP2, the virtual ground vn and virtual power vp between them), and weak
* feedback transistors, gates on the stage output sb, driving the virtual rails to the opposite
* rail: an NMOS from VPWR to vn, a PMOS from VGND to vp.
* Stage 2 is an inverter, so X = A (positive_unate).
* Sizes: the four stack devices and the two feedback devices at inv_1 widths, NMOS W=0.65u,
* PMOS hvt W=1.0u, all L=0.15u; the output inverter as inv_1 (NMOS W=0.65u, PMOS hvt W=1.0u,
* L=0.15u). Pins as the kit's buf_1.
.subckt gbw_stbuf_1 A VGND VNB VPB VPWR X
XMN1 sb A vn VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 vn A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF VPWR sb vn VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 sb A vp VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2 vp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPF VGND sb vp VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNX X sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends gbw_stbuf_1
