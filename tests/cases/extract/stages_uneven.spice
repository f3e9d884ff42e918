* A NAND of A and A delayed by two inverters, which is !A but falls only once the delayed copy rises

.subckt stages_uneven VPWR VGND VPB VNB A Y
X0 n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 d n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 d n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 Y d VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 Y A m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 m d VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
