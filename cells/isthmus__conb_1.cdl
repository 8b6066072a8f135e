* isthmus__conb_1: HI = 1, LO = 0
* A cross-coupled pair: the pfet pulls HI up with its gate on LO, and the nfet pulls LO down with
* its gate on HI. No gate is tied to a rail. Unit widths.
.SUBCKT isthmus__conb_1 HI LO VGND VNB VPB VPWR
MN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 W=1.1 L=0.15
.ENDS
