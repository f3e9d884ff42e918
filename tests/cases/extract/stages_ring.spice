* A NAND of A and the end of a two-inverter loop, which oscillates once A is high

.subckt stages_ring VPWR VGND VPB VNB A Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y r2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A n0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n0 r2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 r1 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 r1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 r2 r1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 r2 r1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
