* isthmus__xor3_1: X = A ^ B ^ C
* Each input has an inverter, a complex gate gives xnor = !(A ^ B ^ C), and an inverter gives X.
* Each network of the complex gate has six stacks of three, two for each input, so that the
* netlist maps onto itself under the renaming A to B to C to A and each input sees the same stacks.
* The lone stack of an input conducts when that input alone differs from the other two, with the
* input at the rail and the inverted other two above it. The equal stack conducts when all three
* are equal, and the equal stacks of the three inputs hold the three rotations of A, B and C.
* Every nfet is 0.64 and every pfet 1.52 wide, but the output inverter's nfets, which are 0.8.
* The four inverters have two fingers each, so the cell has 52 transistors.
.SUBCKT isthmus__xor3_1 A B C VGND VNB VPB VPWR X
* Input inverter of A
MNA0 inverted_a A VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNA1 inverted_a A VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MPA0 inverted_a A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPA1 inverted_a A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
* Input inverter of B
MNB0 inverted_b B VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNB1 inverted_b B VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MPB0 inverted_b B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPB1 inverted_b B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
* Input inverter of C
MNC0 inverted_c C VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNC1 inverted_c C VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MPC0 inverted_c C VPWR VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPC1 inverted_c C VPWR VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
* Stacks of A, rail to xnor: lone A !B !C, equal A B C
MNAL0 pulldown_a_lone_1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNAL1 pulldown_a_lone_2 inverted_b pulldown_a_lone_1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNAL2 xnor inverted_c pulldown_a_lone_2 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNAE0 pulldown_a_equal_1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNAE1 pulldown_a_equal_2 B pulldown_a_equal_1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNAE2 xnor C pulldown_a_equal_2 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MPAL0 pullup_a_lone_1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPAL1 pullup_a_lone_2 inverted_b pullup_a_lone_1 VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPAL2 xnor inverted_c pullup_a_lone_2 VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPAE0 pullup_a_equal_1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPAE1 pullup_a_equal_2 B pullup_a_equal_1 VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPAE2 xnor C pullup_a_equal_2 VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
* Stacks of B, rail to xnor: lone B !C !A, equal B C A
MNBL0 pulldown_b_lone_1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNBL1 pulldown_b_lone_2 inverted_c pulldown_b_lone_1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNBL2 xnor inverted_a pulldown_b_lone_2 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNBE0 pulldown_b_equal_1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNBE1 pulldown_b_equal_2 C pulldown_b_equal_1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNBE2 xnor A pulldown_b_equal_2 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MPBL0 pullup_b_lone_1 B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPBL1 pullup_b_lone_2 inverted_c pullup_b_lone_1 VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPBL2 xnor inverted_a pullup_b_lone_2 VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPBE0 pullup_b_equal_1 B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPBE1 pullup_b_equal_2 C pullup_b_equal_1 VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPBE2 xnor A pullup_b_equal_2 VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
* Stacks of C, rail to xnor: lone C !A !B, equal C A B
MNCL0 pulldown_c_lone_1 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNCL1 pulldown_c_lone_2 inverted_a pulldown_c_lone_1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNCL2 xnor inverted_b pulldown_c_lone_2 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNCE0 pulldown_c_equal_1 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNCE1 pulldown_c_equal_2 A pulldown_c_equal_1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNCE2 xnor B pulldown_c_equal_2 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MPCL0 pullup_c_lone_1 C VPWR VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPCL1 pullup_c_lone_2 inverted_a pullup_c_lone_1 VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPCL2 xnor inverted_b pullup_c_lone_2 VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPCE0 pullup_c_equal_1 C VPWR VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPCE1 pullup_c_equal_2 A pullup_c_equal_1 VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPCE2 xnor B pullup_c_equal_2 VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
* Output inverter, two fingers
MNX0 X xnor VGND VNB sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
MNX1 X xnor VGND VNB sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
MPX0 X xnor VPWR VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
MPX1 X xnor VPWR VPB sky130_fd_pr__pfet_01v8 W=1.52 L=0.15
.ENDS
