* bottom-plate driver of cdac7 for the split LSB, at the sizes of the first sizing
.subckt bpdrv_cdac7_b0 d out vref vdd vss
xn1 dn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp1 dn d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xn2 out dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xp2 out dn vref vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 nf=1
.ends bpdrv_cdac7_b0
