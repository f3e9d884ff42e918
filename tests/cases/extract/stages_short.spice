* An inverter whose output a pfet with its gate at VGND also holds high, so Y goes to X when A is high

.subckt stages_short VPWR VGND VPB VNB A Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
