* isthmus__fill_1: wells, implants and rails, no devices
.SUBCKT isthmus__fill_1 VGND VNB VPB VPWR
.ENDS
