* isthmus__xor2_2: X = A ^ B
* A NOR2 gives nor = !(A | B), and an AOI21 in two fingers gives X = !(A & B | nor), as in
* isthmus__xor2_1 with the output stage doubled. Sixteen transistors. nfets at 0.65 and pfets at 1.4.
* The NOR2 stays single and drives twice the gate load of the _1 cell, so both rows are wider
* than the _1 cell's, which puts the worst rise and the worst fall within about 4% of each other
* at tt and at ss with 20 fF in the schematic study.
.SUBCKT isthmus__xor2_2 A B VGND VNB VPB VPWR X
* NOR2
MN0 nor A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN1 nor B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP0 pullup_nor A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.4 L=0.15
MP1 nor B pullup_nor VPB sky130_fd_pr__pfet_01v8 W=1.4 L=0.15
* AOI21, two fingers
MN2 X nor VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN3 X nor VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN4 X B pulldown0 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN5 pulldown0 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN6 X B pulldown1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN7 pulldown1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP2 X A pullup VPB sky130_fd_pr__pfet_01v8 W=1.4 L=0.15
MP3 X A pullup VPB sky130_fd_pr__pfet_01v8 W=1.4 L=0.15
MP4 X B pullup VPB sky130_fd_pr__pfet_01v8 W=1.4 L=0.15
MP5 X B pullup VPB sky130_fd_pr__pfet_01v8 W=1.4 L=0.15
MP6 pullup nor VPWR VPB sky130_fd_pr__pfet_01v8 W=1.4 L=0.15
MP7 pullup nor VPWR VPB sky130_fd_pr__pfet_01v8 W=1.4 L=0.15
.ENDS
