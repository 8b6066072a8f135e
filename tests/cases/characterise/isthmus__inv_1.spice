* isthmus__inv_1 in the form that signoff extract writes, written from its CDL for the characteriser's tests, with one resistor in the input as rc extraction gives
.subckt isthmus__inv_1 A VGND VNB VPB VPWR Y
X0 Y A_gate VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0806 pd=0.83 as=0.0806 ps=0.83 w=0.52 l=0.15
X1 Y A_gate VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1705 pd=1.41 as=0.1705 ps=1.41 w=1.1 l=0.15
C0 Y VGND 2e-16
C1 A VGND 1e-16
Rw0 A A_gate 300
.ends isthmus__inv_1
