* A three-state buffer with its feet gated by the rails they sit on, so that no level of TE_B
* turns its output stage on

.subckt stages_disabled VPWR VGND VPB VNB A TE_B Z
X0 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 an A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 en TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 en TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 up VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 Z an up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 Z an down VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 down VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
