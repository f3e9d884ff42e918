* A buffer of two inverters

.subckt stages_buffer VPWR VGND VPB VNB A Y
X0 n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
