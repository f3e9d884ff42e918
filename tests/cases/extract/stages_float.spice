* An open-drain inverter, whose output floats while A is low

.subckt stages_float VPWR VGND VPB VNB A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
