* Deliberate test case: the mux2i_1 fixture with its select inverter (X1, X6) removed and a_283_205# tied to S

.subckt sky130_fd_sc_hd__mux2i_1 VPB VNB VGND VPWR A0 Y A1 S
X0 a_27_297# S VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.3 ps=1.6 w=1 l=0.15
X2 a_204_297# A1 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1975 pd=1.395 as=0.1525 ps=1.305 w=1 l=0.15
X3 a_193_47# A1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.08775 ps=0.92 w=0.65 l=0.15
X4 Y A0 a_27_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1525 pd=1.305 as=0.28 ps=2.56 w=1 l=0.15
X5 VPWR S a_204_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=1.6 as=0.1975 ps=1.395 w=1 l=0.15
X7 VGND S a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X8 a_193_47# S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X9 Y A0 a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
C0 A1 a_27_47# 0.01114f
C1 VPB S 0.11335f
C2 A0 a_27_47# 0.0426f
C3 VGND a_27_47# 0.20806f
C4 VPB S 0.06265f
C5 S a_27_297# 0.02234f
C6 S a_27_297# 0.18421f
C7 S Y 0
C8 Y S 0.00161f
C9 A1 A0 0.05053f
C10 S a_204_297# 0
C11 A1 VGND 0.01183f
C12 A0 VGND 0.01088f
C13 S VPWR 0.07204f
C14 S VPWR 0.10132f
C15 a_193_47# S 0.01494f
C16 a_193_47# S 0.15768f
C17 VPB a_27_297# 0.02141f
C18 VPB Y 0.0033f
C19 S a_27_47# 0
C20 Y a_27_297# 0.08484f
C21 a_204_297# a_27_297# 0.01589f
C22 S a_27_47# 0.00387f
C23 VPB VPWR 0.09888f
C24 Y a_204_297# 0
C25 VPB a_193_47# 0
C26 a_27_297# VPWR 0.35525f
C27 A1 S 0
C28 S VGND 0.06495f
C29 Y VPWR 0.00824f
C30 A1 S 0.06173f
C31 a_193_47# a_27_297# 0.00244f
C32 a_204_297# VPWR 0.00362f
C33 VGND S 0.09836f
C34 a_193_47# Y 0.01826f
C35 a_193_47# a_204_297# 0.00171f
C36 VPB a_27_47# 0
C37 a_27_47# a_27_297# 0.00362f
C38 a_193_47# VPWR 0.00272f
C39 Y a_27_47# 0.04395f
C40 A1 VPB 0.0359f
C41 A0 VPB 0.03983f
C42 VPB VGND 0.00795f
C43 A1 a_27_297# 0.08128f
C44 A0 a_27_297# 0.04793f
C45 VGND a_27_297# 0.00613f
C46 a_27_47# VPWR 0.00239f
C47 A1 Y 0.10305f
C48 A1 a_204_297# 0.01189f
C49 A0 Y 0.03664f
C50 VGND Y 0.00764f
C51 a_193_47# a_27_47# 0.07426f
C52 VGND a_204_297# 0.00154f
C54 A1 VPWR 0.01345f
C55 A0 VPWR 0.01053f
C56 VGND VPWR 0.0738f
C57 A1 a_193_47# 0.02339f
C58 A0 a_193_47# 0
C59 a_193_47# VGND 0.09706f
C60 VGND VNB 0.45072f
C61 VPWR VNB 0.37562f
C62 Y VNB 0.01696f
C63 S VNB 0.25269f
C64 A1 VNB 0.07032f
C65 A0 VNB 0.11055f
C66 VPB VNB 0.78196f
C67 a_193_47# VNB 0.01226f
C68 a_27_47# VNB 0.03562f
C69 a_27_297# VNB 0.03605f
C70 S VNB 0.11836f
.ends
