* isthmus__xnor2_2: Y = !(A ^ B)
* A NAND2 gives nand = !(A & B), and an OAI21 in two fingers gives Y = !((A | B) & nand), as in
* isthmus__xnor2_1 with the output stage doubled. Sixteen transistors, the dual of isthmus__xor2_2.
* nfets at 0.65 and pfets at 1.3. The NAND2 stays single and drives twice the gate load of the _1
* cell, so both rows are wider than the _1 cell's, which puts the worst rise and the worst fall
* within about 1% of each other at tt and at ss with 20 fF in the schematic study.
.SUBCKT isthmus__xnor2_2 A B VGND VNB VPB VPWR Y
* NAND2
MP0 nand A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.3 L=0.15
MP1 nand B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.3 L=0.15
MN0 pulldown_nand A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN1 nand B pulldown_nand VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* OAI21, two fingers
MP2 Y nand VPWR VPB sky130_fd_pr__pfet_01v8 W=1.3 L=0.15
MP3 Y nand VPWR VPB sky130_fd_pr__pfet_01v8 W=1.3 L=0.15
MP4 Y B pullup0 VPB sky130_fd_pr__pfet_01v8 W=1.3 L=0.15
MP5 pullup0 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.3 L=0.15
MP6 Y B pullup1 VPB sky130_fd_pr__pfet_01v8 W=1.3 L=0.15
MP7 pullup1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.3 L=0.15
MN2 Y A pulldown VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN3 Y A pulldown VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN4 Y B pulldown VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN5 Y B pulldown VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN6 pulldown nand VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN7 pulldown nand VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ENDS
