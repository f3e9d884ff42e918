* An inverter with its gate at VGND, so Y stays high whatever A does

.subckt stages_stuck VPWR VGND VPB VNB A Y
X0 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
