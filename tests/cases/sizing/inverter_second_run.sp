* Second simulation of the sizing sweep's inverter at tt_025C_1v80, Wn 0.52 and Wp 1.1
.lib {models} tt
.temp 25
vsupply vdd 0 1.8
* Input starts high so that the output rises first, the other way round from the sweep's deck
vinput in 0 pwl(0 1.8 0.3n 1.8 0.38333n 0 2.3n 0 2.38333n 1.8)
xpull_up out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xpull_down out in 0 0 sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
cload out 0 10f
.control
set num_threads=1
tran 0.5p 4.3n
wrdata {waveform} v(in) v(out)
quit
.endc
.end
