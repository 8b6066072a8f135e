* Rise and fall balance of the logic cells, 50 ps input slew, 10 fF load on a _1 cell and 20 fF on a _2 cell

* Each input rises at 0.2 ns and falls at 3.2 ns on a straight ramp of 50 ps from 20% to 80%
.param slew=50p ramp={slew/0.6} start=0.2n edge=3.2n load=10f load2=20f half={vdd/2}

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

* isthmus__a21oi_1, A1 and A2 each with the other high, B1 in its three side states
va21oi_a1_a21b10 a21oi_a1_a21b10 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xa21oi_a1_a21b10 a21oi_a1_a21b10 high 0 0 0 vpwr vpwr a21oi_a1_a21b10_y isthmus__a21oi_1
ca21oi_a1_a21b10 a21oi_a1_a21b10_y 0 {load}
va21oi_a2_a11b10 a21oi_a2_a11b10 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xa21oi_a2_a11b10 high a21oi_a2_a11b10 0 0 0 vpwr vpwr a21oi_a2_a11b10_y isthmus__a21oi_1
ca21oi_a2_a11b10 a21oi_a2_a11b10_y 0 {load}
va21oi_b1_a10a20 a21oi_b1_a10a20 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xa21oi_b1_a10a20 0 0 a21oi_b1_a10a20 0 0 vpwr vpwr a21oi_b1_a10a20_y isthmus__a21oi_1
ca21oi_b1_a10a20 a21oi_b1_a10a20_y 0 {load}
va21oi_b1_a10a21 a21oi_b1_a10a21 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xa21oi_b1_a10a21 0 high a21oi_b1_a10a21 0 0 vpwr vpwr a21oi_b1_a10a21_y isthmus__a21oi_1
ca21oi_b1_a10a21 a21oi_b1_a10a21_y 0 {load}
va21oi_b1_a11a20 a21oi_b1_a11a20 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xa21oi_b1_a11a20 high 0 a21oi_b1_a11a20 0 0 vpwr vpwr a21oi_b1_a11a20_y isthmus__a21oi_1
ca21oi_b1_a11a20 a21oi_b1_a11a20_y 0 {load}

* isthmus__buf_2
vbuf_a buf_a 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xbuf_a buf_a 0 0 vpwr vpwr buf_a_x isthmus__buf_2
cbuf_a buf_a_x 0 {load2}

* isthmus__xor2_2, each input in both states of the other
vxor2_2_a_b0 xor2_2_a_b0 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor2_2_a_b0 xor2_2_a_b0 0 0 0 vpwr vpwr xor2_2_a_b0_x isthmus__xor2_2
cxor2_2_a_b0 xor2_2_a_b0_x 0 {load2}
vxor2_2_a_b1 xor2_2_a_b1 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor2_2_a_b1 xor2_2_a_b1 high 0 0 vpwr vpwr xor2_2_a_b1_x isthmus__xor2_2
cxor2_2_a_b1 xor2_2_a_b1_x 0 {load2}
vxor2_2_b_a0 xor2_2_b_a0 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor2_2_b_a0 0 xor2_2_b_a0 0 0 vpwr vpwr xor2_2_b_a0_x isthmus__xor2_2
cxor2_2_b_a0 xor2_2_b_a0_x 0 {load2}
vxor2_2_b_a1 xor2_2_b_a1 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor2_2_b_a1 high xor2_2_b_a1 0 0 vpwr vpwr xor2_2_b_a1_x isthmus__xor2_2
cxor2_2_b_a1 xor2_2_b_a1_x 0 {load2}

* isthmus__xnor2_2, each input in both states of the other
vxnor2_2_a_b0 xnor2_2_a_b0 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxnor2_2_a_b0 xnor2_2_a_b0 0 0 0 vpwr vpwr xnor2_2_a_b0_y isthmus__xnor2_2
cxnor2_2_a_b0 xnor2_2_a_b0_y 0 {load2}
vxnor2_2_a_b1 xnor2_2_a_b1 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxnor2_2_a_b1 xnor2_2_a_b1 high 0 0 vpwr vpwr xnor2_2_a_b1_y isthmus__xnor2_2
cxnor2_2_a_b1 xnor2_2_a_b1_y 0 {load2}
vxnor2_2_b_a0 xnor2_2_b_a0 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxnor2_2_b_a0 0 xnor2_2_b_a0 0 0 vpwr vpwr xnor2_2_b_a0_y isthmus__xnor2_2
cxnor2_2_b_a0 xnor2_2_b_a0_y 0 {load2}
vxnor2_2_b_a1 xnor2_2_b_a1 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxnor2_2_b_a1 high xnor2_2_b_a1 0 0 vpwr vpwr xnor2_2_b_a1_y isthmus__xnor2_2
cxnor2_2_b_a1 xnor2_2_b_a1_y 0 {load2}

* isthmus__xor3_1, each input in all four states of the other two
vxor3_a_b0c0 xor3_a_b0c0 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor3_a_b0c0 xor3_a_b0c0 0 0 0 0 vpwr vpwr xor3_a_b0c0_x isthmus__xor3_1
cxor3_a_b0c0 xor3_a_b0c0_x 0 {load}
vxor3_a_b0c1 xor3_a_b0c1 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor3_a_b0c1 xor3_a_b0c1 0 high 0 0 vpwr vpwr xor3_a_b0c1_x isthmus__xor3_1
cxor3_a_b0c1 xor3_a_b0c1_x 0 {load}
vxor3_a_b1c0 xor3_a_b1c0 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor3_a_b1c0 xor3_a_b1c0 high 0 0 0 vpwr vpwr xor3_a_b1c0_x isthmus__xor3_1
cxor3_a_b1c0 xor3_a_b1c0_x 0 {load}
vxor3_a_b1c1 xor3_a_b1c1 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor3_a_b1c1 xor3_a_b1c1 high high 0 0 vpwr vpwr xor3_a_b1c1_x isthmus__xor3_1
cxor3_a_b1c1 xor3_a_b1c1_x 0 {load}
vxor3_b_a0c0 xor3_b_a0c0 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor3_b_a0c0 0 xor3_b_a0c0 0 0 0 vpwr vpwr xor3_b_a0c0_x isthmus__xor3_1
cxor3_b_a0c0 xor3_b_a0c0_x 0 {load}
vxor3_b_a0c1 xor3_b_a0c1 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor3_b_a0c1 0 xor3_b_a0c1 high 0 0 vpwr vpwr xor3_b_a0c1_x isthmus__xor3_1
cxor3_b_a0c1 xor3_b_a0c1_x 0 {load}
vxor3_b_a1c0 xor3_b_a1c0 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor3_b_a1c0 high xor3_b_a1c0 0 0 0 vpwr vpwr xor3_b_a1c0_x isthmus__xor3_1
cxor3_b_a1c0 xor3_b_a1c0_x 0 {load}
vxor3_b_a1c1 xor3_b_a1c1 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor3_b_a1c1 high xor3_b_a1c1 high 0 0 vpwr vpwr xor3_b_a1c1_x isthmus__xor3_1
cxor3_b_a1c1 xor3_b_a1c1_x 0 {load}
vxor3_c_a0b0 xor3_c_a0b0 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor3_c_a0b0 0 0 xor3_c_a0b0 0 0 vpwr vpwr xor3_c_a0b0_x isthmus__xor3_1
cxor3_c_a0b0 xor3_c_a0b0_x 0 {load}
vxor3_c_a0b1 xor3_c_a0b1 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor3_c_a0b1 0 high xor3_c_a0b1 0 0 vpwr vpwr xor3_c_a0b1_x isthmus__xor3_1
cxor3_c_a0b1 xor3_c_a0b1_x 0 {load}
vxor3_c_a1b0 xor3_c_a1b0 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor3_c_a1b0 high 0 xor3_c_a1b0 0 0 vpwr vpwr xor3_c_a1b0_x isthmus__xor3_1
cxor3_c_a1b0 xor3_c_a1b0_x 0 {load}
vxor3_c_a1b1 xor3_c_a1b1 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge} {vdd} {edge+ramp} 0)
xxor3_c_a1b1 high high xor3_c_a1b1 0 0 vpwr vpwr xor3_c_a1b1_x isthmus__xor3_1
cxor3_c_a1b1 xor3_c_a1b1_x 0 {load}

* KLU and a largest step of 5 ps. Against a largest step of 1 ps, both with KLU, no delay at ss
* moved by more than 0.05 ps, and the run took 86 s in place of 295 s. Without KLU, the 1 ps run
* took 1141 s.
.options klu
.tran 1p 6.2n 0 5p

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
.meas tran a21oi_1_a1_a21b10_fall trig v(a21oi_a1_a21b10) val=half rise=1 targ v(a21oi_a1_a21b10_y) val=half fall=1
.meas tran a21oi_1_a1_a21b10_rise trig v(a21oi_a1_a21b10) val=half fall=1 targ v(a21oi_a1_a21b10_y) val=half rise=1
.meas tran a21oi_1_a2_a11b10_fall trig v(a21oi_a2_a11b10) val=half rise=1 targ v(a21oi_a2_a11b10_y) val=half fall=1
.meas tran a21oi_1_a2_a11b10_rise trig v(a21oi_a2_a11b10) val=half fall=1 targ v(a21oi_a2_a11b10_y) val=half rise=1
.meas tran a21oi_1_b1_a10a20_fall trig v(a21oi_b1_a10a20) val=half rise=1 targ v(a21oi_b1_a10a20_y) val=half fall=1
.meas tran a21oi_1_b1_a10a20_rise trig v(a21oi_b1_a10a20) val=half fall=1 targ v(a21oi_b1_a10a20_y) val=half rise=1
.meas tran a21oi_1_b1_a10a21_fall trig v(a21oi_b1_a10a21) val=half rise=1 targ v(a21oi_b1_a10a21_y) val=half fall=1
.meas tran a21oi_1_b1_a10a21_rise trig v(a21oi_b1_a10a21) val=half fall=1 targ v(a21oi_b1_a10a21_y) val=half rise=1
.meas tran a21oi_1_b1_a11a20_fall trig v(a21oi_b1_a11a20) val=half rise=1 targ v(a21oi_b1_a11a20_y) val=half fall=1
.meas tran a21oi_1_b1_a11a20_rise trig v(a21oi_b1_a11a20) val=half fall=1 targ v(a21oi_b1_a11a20_y) val=half rise=1
.meas tran buf_2_a_rise trig v(buf_a) val=half rise=1 targ v(buf_a_x) val=half rise=1
.meas tran buf_2_a_fall trig v(buf_a) val=half fall=1 targ v(buf_a_x) val=half fall=1
.meas tran xor2_2_a_b0_rise trig v(xor2_2_a_b0) val=half rise=1 targ v(xor2_2_a_b0_x) val=half rise=1
.meas tran xor2_2_a_b0_fall trig v(xor2_2_a_b0) val=half fall=1 targ v(xor2_2_a_b0_x) val=half fall=1
.meas tran xor2_2_a_b1_fall trig v(xor2_2_a_b1) val=half rise=1 targ v(xor2_2_a_b1_x) val=half fall=1
.meas tran xor2_2_a_b1_rise trig v(xor2_2_a_b1) val=half fall=1 targ v(xor2_2_a_b1_x) val=half rise=1
.meas tran xor2_2_b_a0_rise trig v(xor2_2_b_a0) val=half rise=1 targ v(xor2_2_b_a0_x) val=half rise=1
.meas tran xor2_2_b_a0_fall trig v(xor2_2_b_a0) val=half fall=1 targ v(xor2_2_b_a0_x) val=half fall=1
.meas tran xor2_2_b_a1_fall trig v(xor2_2_b_a1) val=half rise=1 targ v(xor2_2_b_a1_x) val=half fall=1
.meas tran xor2_2_b_a1_rise trig v(xor2_2_b_a1) val=half fall=1 targ v(xor2_2_b_a1_x) val=half rise=1
.meas tran xnor2_2_a_b0_fall trig v(xnor2_2_a_b0) val=half rise=1 targ v(xnor2_2_a_b0_y) val=half fall=1
.meas tran xnor2_2_a_b0_rise trig v(xnor2_2_a_b0) val=half fall=1 targ v(xnor2_2_a_b0_y) val=half rise=1
.meas tran xnor2_2_a_b1_rise trig v(xnor2_2_a_b1) val=half rise=1 targ v(xnor2_2_a_b1_y) val=half rise=1
.meas tran xnor2_2_a_b1_fall trig v(xnor2_2_a_b1) val=half fall=1 targ v(xnor2_2_a_b1_y) val=half fall=1
.meas tran xnor2_2_b_a0_fall trig v(xnor2_2_b_a0) val=half rise=1 targ v(xnor2_2_b_a0_y) val=half fall=1
.meas tran xnor2_2_b_a0_rise trig v(xnor2_2_b_a0) val=half fall=1 targ v(xnor2_2_b_a0_y) val=half rise=1
.meas tran xnor2_2_b_a1_rise trig v(xnor2_2_b_a1) val=half rise=1 targ v(xnor2_2_b_a1_y) val=half rise=1
.meas tran xnor2_2_b_a1_fall trig v(xnor2_2_b_a1) val=half fall=1 targ v(xnor2_2_b_a1_y) val=half fall=1
.meas tran xor3_1_a_b0c0_rise trig v(xor3_a_b0c0) val=half rise=1 targ v(xor3_a_b0c0_x) val=half rise=1
.meas tran xor3_1_a_b0c0_fall trig v(xor3_a_b0c0) val=half fall=1 targ v(xor3_a_b0c0_x) val=half fall=1
.meas tran xor3_1_a_b0c1_fall trig v(xor3_a_b0c1) val=half rise=1 targ v(xor3_a_b0c1_x) val=half fall=1
.meas tran xor3_1_a_b0c1_rise trig v(xor3_a_b0c1) val=half fall=1 targ v(xor3_a_b0c1_x) val=half rise=1
.meas tran xor3_1_a_b1c0_fall trig v(xor3_a_b1c0) val=half rise=1 targ v(xor3_a_b1c0_x) val=half fall=1
.meas tran xor3_1_a_b1c0_rise trig v(xor3_a_b1c0) val=half fall=1 targ v(xor3_a_b1c0_x) val=half rise=1
.meas tran xor3_1_a_b1c1_rise trig v(xor3_a_b1c1) val=half rise=1 targ v(xor3_a_b1c1_x) val=half rise=1
.meas tran xor3_1_a_b1c1_fall trig v(xor3_a_b1c1) val=half fall=1 targ v(xor3_a_b1c1_x) val=half fall=1
.meas tran xor3_1_b_a0c0_rise trig v(xor3_b_a0c0) val=half rise=1 targ v(xor3_b_a0c0_x) val=half rise=1
.meas tran xor3_1_b_a0c0_fall trig v(xor3_b_a0c0) val=half fall=1 targ v(xor3_b_a0c0_x) val=half fall=1
.meas tran xor3_1_b_a0c1_fall trig v(xor3_b_a0c1) val=half rise=1 targ v(xor3_b_a0c1_x) val=half fall=1
.meas tran xor3_1_b_a0c1_rise trig v(xor3_b_a0c1) val=half fall=1 targ v(xor3_b_a0c1_x) val=half rise=1
.meas tran xor3_1_b_a1c0_fall trig v(xor3_b_a1c0) val=half rise=1 targ v(xor3_b_a1c0_x) val=half fall=1
.meas tran xor3_1_b_a1c0_rise trig v(xor3_b_a1c0) val=half fall=1 targ v(xor3_b_a1c0_x) val=half rise=1
.meas tran xor3_1_b_a1c1_rise trig v(xor3_b_a1c1) val=half rise=1 targ v(xor3_b_a1c1_x) val=half rise=1
.meas tran xor3_1_b_a1c1_fall trig v(xor3_b_a1c1) val=half fall=1 targ v(xor3_b_a1c1_x) val=half fall=1
.meas tran xor3_1_c_a0b0_rise trig v(xor3_c_a0b0) val=half rise=1 targ v(xor3_c_a0b0_x) val=half rise=1
.meas tran xor3_1_c_a0b0_fall trig v(xor3_c_a0b0) val=half fall=1 targ v(xor3_c_a0b0_x) val=half fall=1
.meas tran xor3_1_c_a0b1_fall trig v(xor3_c_a0b1) val=half rise=1 targ v(xor3_c_a0b1_x) val=half fall=1
.meas tran xor3_1_c_a0b1_rise trig v(xor3_c_a0b1) val=half fall=1 targ v(xor3_c_a0b1_x) val=half rise=1
.meas tran xor3_1_c_a1b0_fall trig v(xor3_c_a1b0) val=half rise=1 targ v(xor3_c_a1b0_x) val=half fall=1
.meas tran xor3_1_c_a1b0_rise trig v(xor3_c_a1b0) val=half fall=1 targ v(xor3_c_a1b0_x) val=half rise=1
.meas tran xor3_1_c_a1b1_rise trig v(xor3_c_a1b1) val=half rise=1 targ v(xor3_c_a1b1_x) val=half rise=1
.meas tran xor3_1_c_a1b1_fall trig v(xor3_c_a1b1) val=half fall=1 targ v(xor3_c_a1b1_x) val=half fall=1

.end
