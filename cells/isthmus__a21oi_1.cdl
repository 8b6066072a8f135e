* isthmus__a21oi_1: Y = !((A1 & A2) | B1)
* The pull-down is B1 beside A1 and A2 in series, A1 next to the output. The pull-up is B1 in
* series with A1 and A2 in parallel. Every rise and every fall but B1's passes a two-high stack,
* so both networks are sized as stacks: nfets 0.65 and pfets 1.72, which put the worst rise and
* the worst fall within about 12% of each other at tt and at ss in the schematic sweep.
.SUBCKT isthmus__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
MN0 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN1 Y A1 pulldown VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN2 pulldown A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP0 Y B1 pullup VPB sky130_fd_pr__pfet_01v8 W=1.72 L=0.15
MP1 pullup A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.72 L=0.15
MP2 pullup A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.72 L=0.15
.ENDS
