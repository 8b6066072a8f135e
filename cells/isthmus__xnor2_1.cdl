* isthmus__xnor2_1: Y = !(A ^ B)
* A NAND2 gives nand = !(A & B), and an OAI21 gives Y = !((A | B) & nand). Ten transistors,
* the dual of isthmus__xor2_1. pfets at the unit width 1.1. nfets at 0.6, wider than the unit Wn
* of 0.52, because the slowest falling path is the NAND2 rising and then Y falling through two
* nfets in series.
.SUBCKT isthmus__xnor2_1 A B VGND VNB VPB VPWR Y
* NAND2
MP0 nand A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.1 L=0.15
MP1 nand B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.1 L=0.15
MN0 pulldown_nand A VGND VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MN1 nand B pulldown_nand VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
* OAI21
MP2 Y nand VPWR VPB sky130_fd_pr__pfet_01v8 W=1.1 L=0.15
MP3 Y B pullup VPB sky130_fd_pr__pfet_01v8 W=1.1 L=0.15
MP4 pullup A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.1 L=0.15
MN2 Y A pulldown VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MN3 Y B pulldown VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MN4 pulldown nand VGND VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
.ENDS
