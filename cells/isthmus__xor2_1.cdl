* isthmus__xor2_1: X = A ^ B
* A NOR2 gives nor = !(A | B), and an AOI21 gives X = !(A & B | nor). Ten transistors.
* nfets at the unit width 0.52. pfets at 1.5, wider than the unit Wp of 1.1, because the slowest
* rising path is the NOR2 falling and then X rising through two pfets in series.
.SUBCKT isthmus__xor2_1 A B VGND VNB VPB VPWR X
* NOR2
MN0 nor A VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MN1 nor B VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MP0 pullup_nor A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.5 L=0.15
MP1 nor B pullup_nor VPB sky130_fd_pr__pfet_01v8 W=1.5 L=0.15
* AOI21
MN2 X nor VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MN3 X B pulldown VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MN4 pulldown A VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MP2 X A pullup VPB sky130_fd_pr__pfet_01v8 W=1.5 L=0.15
MP3 X B pullup VPB sky130_fd_pr__pfet_01v8 W=1.5 L=0.15
MP4 pullup nor VPWR VPB sky130_fd_pr__pfet_01v8 W=1.5 L=0.15
.ENDS
