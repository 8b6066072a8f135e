* isthmus__inv_1: Y = !A
* Wp/Wn = 1.1/0.52, from the template's sizing sweep, balances rise and fall at tt and ss.
.SUBCKT isthmus__inv_1 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.1 L=0.15
.ENDS
