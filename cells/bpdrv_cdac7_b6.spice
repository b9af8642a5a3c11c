* bottom-plate driver of cdac7 for the MSB, at the sizes of the first sizing
.subckt bpdrv_cdac7_b6 d out vref vdd vss
xn1 dn d vss vss sky130_fd_pr__nfet_01v8 w=2.37 l=0.15 nf=1
xp1 dn d vdd vdd sky130_fd_pr__pfet_01v8 w=4.74 l=0.15 nf=1
xn2 out dn vss vss sky130_fd_pr__nfet_01v8 w=9.48 l=0.15 nf=4
xp2 out dn vref vdd sky130_fd_pr__pfet_01v8 w=34.96 l=0.15 nf=4
.ends bpdrv_cdac7_b6
