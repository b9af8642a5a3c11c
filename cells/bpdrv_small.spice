* bottom-plate driver, least devices, d = 1 puts out at vref
.subckt bpdrv_small d out vref vdd vss
xn1 dn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 dn d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn2 out dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2 out dn vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends bpdrv_small
