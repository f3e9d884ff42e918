* An inverter with resistor nodes on A and Y, as Magic writes them in RC mode

.subckt stages_resistors VPWR VGND VPB VNB A Y
X0 Y.n0 A.n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y.n0 A.n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A.n1 12.5
R1 Y.n0 Y 30.1
C0 Y VGND 0.5f
.ends
