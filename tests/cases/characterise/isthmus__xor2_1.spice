* isthmus__xor2_1 in the form that signoff extract writes, written from its CDL for the characteriser's tests
.subckt isthmus__xor2_1 A B VGND VNB VPB VPWR X
X0 nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X1 nor B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X2 pullup_nor A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
X3 nor B pullup_nor VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
X4 X nor VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X5 X A pulldown VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X6 pulldown B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X7 pullup nor VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
X8 X A pullup VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
X9 X B pullup VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
C0 X VGND 3e-16
.ends isthmus__xor2_1
