* isthmus__buf_2: X = A
* An inverter of unit width drives a second inverter of two unit fingers.
.SUBCKT isthmus__buf_2 A VGND VNB VPB VPWR X
MN0 inner A VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MP0 inner A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.1 L=0.15
MN1 X inner VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MN2 X inner VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MP1 X inner VPWR VPB sky130_fd_pr__pfet_01v8 W=1.1 L=0.15
MP2 X inner VPWR VPB sky130_fd_pr__pfet_01v8 W=1.1 L=0.15
.ENDS
