* A transmission gate from A to Y, one stage that does not invert

.subckt stages_pass VPWR VGND VPB VNB A Y
X0 A VPWR Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 A VGND Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
