* A made-up input net for the resistance study's tests: A's pin reaches a near gate through 152 and
* 148 ohms and a far gate across a bridge of 829 and 515 ohms more, 1644 ohms from the pin in all
.subckt isthmus__inv_1 A VGND VNB VPB VPWR Y
X0 Y A__label4xt1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X1 Y A__label4xt2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
Rw0 A A__label4xn0 152
Rw1 A__label4xn0 A__label4xt1 148
Rw2 A__label4xt1 A__label4xt0 829
Rw3 A__label4xt0 A__label4xt2 515
Rw4 A__label4xn0 A__label4xt2 2000
Rw5 Y Y__label5xt0 220
Cw0 A__label4xt0 VNB 2e-17
Cw1 A__label4xt2 Y__label5xt0 1e-17
.ends isthmus__inv_1
