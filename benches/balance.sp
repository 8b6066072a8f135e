* Rise and fall balance of the logic cells, 50 ps input slew and 10 fF load

* Each input rises at 0.2 ns and falls at 3.2 ns on a straight ramp of 50 ps from 20% to 80%
.param slew=50p ramp={slew/0.6} start=0.2n edge=3.2n load=10f half={vdd/2}

vpwr vpwr 0 {vdd}
vhigh high 0 {vdd}

* isthmus__inv_1
vinv_a inv_a 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xinv_a inv_a 0 0 vpwr vpwr inv_a_y isthmus__inv_1
cinv_a inv_a_y 0 {load}

* isthmus__xor2_1, each input in both states of the other
vxor_a_b0 xor_a_b0 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor_a_b0 xor_a_b0 0 0 0 vpwr vpwr xor_a_b0_x isthmus__xor2_1
cxor_a_b0 xor_a_b0_x 0 {load}
vxor_a_b1 xor_a_b1 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor_a_b1 xor_a_b1 high 0 0 vpwr vpwr xor_a_b1_x isthmus__xor2_1
cxor_a_b1 xor_a_b1_x 0 {load}
vxor_b_a0 xor_b_a0 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor_b_a0 0 xor_b_a0 0 0 vpwr vpwr xor_b_a0_x isthmus__xor2_1
cxor_b_a0 xor_b_a0_x 0 {load}
vxor_b_a1 xor_b_a1 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor_b_a1 high xor_b_a1 0 0 vpwr vpwr xor_b_a1_x isthmus__xor2_1
cxor_b_a1 xor_b_a1_x 0 {load}

* isthmus__xnor2_1, each input in both states of the other
vxnor_a_b0 xnor_a_b0 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxnor_a_b0 xnor_a_b0 0 0 0 vpwr vpwr xnor_a_b0_y isthmus__xnor2_1
cxnor_a_b0 xnor_a_b0_y 0 {load}
vxnor_a_b1 xnor_a_b1 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxnor_a_b1 xnor_a_b1 high 0 0 vpwr vpwr xnor_a_b1_y isthmus__xnor2_1
cxnor_a_b1 xnor_a_b1_y 0 {load}
vxnor_b_a0 xnor_b_a0 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxnor_b_a0 0 xnor_b_a0 0 0 vpwr vpwr xnor_b_a0_y isthmus__xnor2_1
cxnor_b_a0 xnor_b_a0_y 0 {load}
vxnor_b_a1 xnor_b_a1 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxnor_b_a1 high xnor_b_a1 0 0 vpwr vpwr xnor_b_a1_y isthmus__xnor2_1
cxnor_b_a1 xnor_b_a1_y 0 {load}

.tran 1p 6.2n

* Output edges at 50% of the supply. A negative arc's output falls on the input's rising edge.
.meas tran inv_1_a_fall trig v(inv_a) val=half rise=1 targ v(inv_a_y) val=half fall=1
.meas tran inv_1_a_rise trig v(inv_a) val=half fall=1 targ v(inv_a_y) val=half rise=1
.meas tran xor2_1_a_b0_rise trig v(xor_a_b0) val=half rise=1 targ v(xor_a_b0_x) val=half rise=1
.meas tran xor2_1_a_b0_fall trig v(xor_a_b0) val=half fall=1 targ v(xor_a_b0_x) val=half fall=1
.meas tran xor2_1_a_b1_fall trig v(xor_a_b1) val=half rise=1 targ v(xor_a_b1_x) val=half fall=1
.meas tran xor2_1_a_b1_rise trig v(xor_a_b1) val=half fall=1 targ v(xor_a_b1_x) val=half rise=1
.meas tran xor2_1_b_a0_rise trig v(xor_b_a0) val=half rise=1 targ v(xor_b_a0_x) val=half rise=1
.meas tran xor2_1_b_a0_fall trig v(xor_b_a0) val=half fall=1 targ v(xor_b_a0_x) val=half fall=1
.meas tran xor2_1_b_a1_fall trig v(xor_b_a1) val=half rise=1 targ v(xor_b_a1_x) val=half fall=1
.meas tran xor2_1_b_a1_rise trig v(xor_b_a1) val=half fall=1 targ v(xor_b_a1_x) val=half rise=1
.meas tran xnor2_1_a_b0_fall trig v(xnor_a_b0) val=half rise=1 targ v(xnor_a_b0_y) val=half fall=1
.meas tran xnor2_1_a_b0_rise trig v(xnor_a_b0) val=half fall=1 targ v(xnor_a_b0_y) val=half rise=1
.meas tran xnor2_1_a_b1_rise trig v(xnor_a_b1) val=half rise=1 targ v(xnor_a_b1_y) val=half rise=1
.meas tran xnor2_1_a_b1_fall trig v(xnor_a_b1) val=half fall=1 targ v(xnor_a_b1_y) val=half fall=1
.meas tran xnor2_1_b_a0_fall trig v(xnor_b_a0) val=half rise=1 targ v(xnor_b_a0_y) val=half fall=1
.meas tran xnor2_1_b_a0_rise trig v(xnor_b_a0) val=half fall=1 targ v(xnor_b_a0_y) val=half rise=1
.meas tran xnor2_1_b_a1_rise trig v(xnor_b_a1) val=half rise=1 targ v(xnor_b_a1_y) val=half rise=1
.meas tran xnor2_1_b_a1_fall trig v(xnor_b_a1) val=half fall=1 targ v(xnor_b_a1_y) val=half fall=1

.end
