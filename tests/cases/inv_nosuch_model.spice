* inv_nosuch_model: an inverter whose NMOS uses a model the kit does not have.
.subckt inv_nosuch_model A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_nosuch w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends inv_nosuch_model
