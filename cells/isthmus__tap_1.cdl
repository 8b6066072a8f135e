* isthmus__tap_1: well and substrate taps, no devices
.SUBCKT isthmus__tap_1 VGND VPWR
.ENDS
