* isthmus__inv_1 cut off in the middle of a transistor, for the characteriser's tests
.subckt isthmus__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0806 pd=0.83 as=0.0806 ps=0.83 w=0.52 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pf
