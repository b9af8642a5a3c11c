* unit cell: 3.5 um mim unit over its own inverter between vref and vss
.subckt unitinv_3p5 top in out vref vss
xc1 top out sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 out in vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends unitinv_3p5
