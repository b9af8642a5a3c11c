* bottom-plate driver with a four-finger output stage, d = 1 puts out at vref
.subckt bpdrv_large d out vref vdd vss
xn1 dn d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xp1 dn d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xn2 out dn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
xp2 out dn vref vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
.ends bpdrv_large
