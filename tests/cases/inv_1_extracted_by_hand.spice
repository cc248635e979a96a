* The kit's inv_1 as its layout gives it, every device parameter written by hand from the GDS
* (sky130_fd_sc_hd__inv_1, read in KLayout): NMOS gate x 0.6..0.75 um on diffusion x 0.34..1.01 um
* (y 0.235..0.885), PMOS gate the same x on diffusion y 1.485..2.485 um: 0.26 um of diffusion past
* each gate edge. Junctions: area = W x 0.26, perimeter = 2 (W + 0.26) (Magic's convention: the
* gate edge counted). The test appends the parasitic capacitors of Magic's extraction (not written
* here: they are the extraction's, not the device parameters under test) and the .ends line.
.subckt sky130_fd_sc_hd__inv_1 VPB VNB VGND VPWR A Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82 sa=0.26 sb=0.26
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52 sa=0.26 sb=0.26
