* gbw_nand2_1 with a planted fault, for the bench to catch: as guardbandwatch/cells/gbw_nand2_1.spice
* (the kit's sky130_fd_sc_hd__nand2_1 sizes) with the device parameters its kit layout gives it
* (junctions from Magic's extraction, sa/sb/sd from the GDS; the job writes the same values), except
* the pull-down NMOS next to VGND (XMNB, gate B) has L=0.30u, doubled from 0.15u. Same subckt name
* on purpose; the config runs it with device_params = "netlist" (its kit layout no longer matches).
.subckt gbw_nand2_1 A B VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.135 as=0.26 pd=1.27 ps=2.52 sa=0.68 sb=0.26 sd=0.27
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.135 as=0.26 pd=1.27 ps=2.52 sa=0.26 sb=0.68 sd=0.27
XMNA Y A nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.08775 pd=1.82 ps=0.92 sa=0.68 sb=0.26 sd=0.27
XMNB nb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.30 ad=0.08775 as=0.169 pd=0.92 ps=1.82 sa=0.26 sb=0.68 sd=0.27
.ends gbw_nand2_1
